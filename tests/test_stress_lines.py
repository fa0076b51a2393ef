# ------------------------------------------------------------------------------
# test_stress_lines.py           known answers for the stress-line generator
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "stress")
SCRIPT = os.path.join(ROOT, "scripts", "stress_lines.py")

# stand-ins for the kit devices: the lines only read node voltages
STANDINS = """
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
r1 d s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
r1 d s 1g
.ends
.subckt res_half top mid vss
r1 top mid 1k
r2 mid vss 1k
.ends
"""


def generate(*words):
    if words[0] == "--save":
        words = ("--save", words[1], "xdut", "vmax") + words[2:]
    else:
        words = (words[0], "xdut", "vmax") + words[1:]
    return subprocess.run([sys.executable, SCRIPT] + list(words), cwd=CASE, capture_output=True, text=True)


def run_deck(lines, sources):
    saves = generate("--save", "cells/guardoff.spice", "block").stdout
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "case.sp")
        with open(deck, "w") as handle:
            handle.write("* stress case\n")
            for name in ("guardoff.spice", "block.spice"):
                with open(os.path.join(CASE, "cells", name)) as cell:
                    handle.write(cell.read())
            handle.write(STANDINS)
            handle.write(sources + "\nxdut a b c 0 guardoff\n")
            handle.write(".control\n" + saves + "\ntran 1u 100u\n" + lines + '\necho "vmax = $&vmax"\n.endc\n.end\n')
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    for line in result.stdout.splitlines():
        if line.startswith("vmax = "):
            return float(line.split("=")[1])
    raise AssertionError("no vmax printed:\n" + result.stdout + result.stderr)


class StressLines(unittest.TestCase):

    def lines(self):
        result = generate("cells/guardoff.spice", "block")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("2 devices", result.stdout)
        return result.stdout

    def test_gate_drain_of_first_device(self):
        # xm1 sees 1.5 V from gate to drain; a sign slip would give 0.5 V
        sources = "va a 0 1.0\nvb b 0 -0.5\nvc c 0 0.8"
        self.assertAlmostEqual(run_deck(self.lines(), sources), 1.5, places=3)

    def test_second_device_through_inner_node(self):
        # xm2 in the nested cell sees 2.0 V from gate to source, more than xm1
        sources = "va a 0 0.2\nvb b 0 0.1\nvc c 0 2.0"
        self.assertAlmostEqual(run_deck(self.lines(), sources), 2.0, places=3)

    def test_peak_over_time(self):
        # the drain of xm1 peaks at 1.2 V halfway through the run
        sources = "va a 0 pwl(0 0 50u 1.2 100u 0)\nvb b 0 0\nvc c 0 0.4"
        self.assertAlmostEqual(run_deck(self.lines(), sources), 1.2, places=2)

    def test_missing_block_fails(self):
        self.assertNotEqual(generate("cells/guardoff.spice", "nosuchblock").returncode, 0)

    def test_garbled_device_fails(self):
        result = generate("cells/guardoff_garbled.spice", "garbled")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("nodes", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
