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

SCHEMATIC = ("cells/guardoff.spice", "cells/block.spice")
DRAWN_DEEP = ("cells/guardoff_two.spice", "cells/block.spice", "extracted/deep.spice")
SCHEMATIC_DEEP = ("cells/guardoff_two.spice", "cells/block.spice", "cells/deep.spice")


def generate(top, *blocks, save=False, flat=(), extracted="extracted"):
    words = ["--save"] if save else []
    for block in flat:
        words += ["--flat", block]
    if flat:
        words += ["--extracted", extracted]
    words += [top, "xdut", "vmax", *blocks]
    return subprocess.run([sys.executable, SCRIPT] + words, cwd=CASE, capture_output=True, text=True)


def run_deck(lines, sources, files=SCHEMATIC, saves=None):
    if saves is None:
        saves = generate("cells/guardoff.spice", "block", save=True).stdout
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "case.sp")
        with open(deck, "w") as handle:
            handle.write("* stress case\n")
            for name in files:
                with open(os.path.join(CASE, name)) as cell:
                    handle.write(cell.read())
            handle.write(STANDINS)
            handle.write(sources + "\nxdut a b c 0 guardoff\n")
            handle.write(".control\n" + saves + "\ntran 1u 100u\n" + lines + '\necho "vmax = $&vmax"\n.endc\n.end\n')
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr

    # a line that reads a missing vector leaves vmax as it was
    if "no such vector" in output or "Error" in output:
        raise AssertionError("ngspice reported an error:\n" + output)
    for line in result.stdout.splitlines():
        if line.startswith("vmax = "):
            return float(line.split("=")[1])
    raise AssertionError("no vmax printed:\n" + output)


# ------------------------------------------------------------------------------
# Schematic blocks
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Drawn blocks, nets as extracted
# ------------------------------------------------------------------------------

# In deep, c feeds two halving dividers in series: xouter_mid is 0.4 c and
# xouter_xinner_low 0.2 c, so xm2 sees 0.4 c from gate to source.

class DrawnBlocks(unittest.TestCase):

    def generated(self, *blocks, save=False, flat=("deep",)):
        result = generate("cells/guardoff_two.spice", *blocks, save=save, flat=flat)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout

    def test_saved_names_as_extracted(self):
        # a dot for the underscore, or a level dropped, changes these names
        saves = self.generated("deep", save=True).splitlines()[1:]
        self.assertEqual(saves, ["save v(a) v(b) v(xdut.xdeep.xouter_mid) v(xdut.xdeep.xouter_xinner_low)"])

    def test_schematic_names_without_flat(self):
        saves = self.generated("deep", save=True, flat=()).splitlines()[1:]
        self.assertEqual(saves, ["save v(a) v(b) v(xdut.xdeep.xouter.mid) v(xdut.xdeep.xouter.xinner.low)"])

    def test_flat_device_largest(self):
        # xm2 sees 0.8 V from gate to source, xm1 no more than 0.2 V
        sources = "va a 0 0.2\nvb b 0 0.1\nvc c 0 2.0"
        vmax = run_deck(self.generated("deep"), sources, DRAWN_DEEP, self.generated("deep", save=True))
        self.assertAlmostEqual(vmax, 0.8, places=3)

    def test_plain_device_largest(self):
        # xm1 sees 1.7 V from gate to drain, more than the 0.8 V of xm2
        sources = "va a 0 1.5\nvb b 0 -0.2\nvc c 0 2.0"
        vmax = run_deck(self.generated("deep"), sources, DRAWN_DEEP, self.generated("deep", save=True))
        self.assertAlmostEqual(vmax, 1.7, places=3)

    def test_schematic_agrees(self):
        sources = "va a 0 0.2\nvb b 0 0.1\nvc c 0 2.0"
        lines = self.generated("deep", flat=())
        vmax = run_deck(lines, sources, SCHEMATIC_DEEP, self.generated("deep", save=True, flat=()))
        self.assertAlmostEqual(vmax, 0.8, places=3)

    def test_schematic_names_fail_on_extraction(self):
        sources = "va a 0 0.2\nvb b 0 0.1\nvc c 0 2.0"
        lines = self.generated("deep", flat=())
        with self.assertRaises(AssertionError):
            run_deck(lines, sources, DRAWN_DEEP, "")

    def test_order_of_blocks_and_options(self):
        first = self.generated("block", "deep", flat=("block", "deep"))
        second = self.generated("deep", "block", flat=("deep", "block"))
        self.assertEqual(first, second)
        self.assertIn("v(xdut.xblock.mid)", self.generated("deep", "block", save=True, flat=("deep", "block")))

    def test_missing_extraction_fails(self):
        result = generate("cells/guardoff_two.spice", "deep", flat=("deep",), extracted="nowhere")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no extracted netlist", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_renamed_net_fails(self):
        result = generate("cells/guardoff_two.spice", "deep", flat=("deep",), extracted="extracted_renamed")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no net xouter_xinner_low", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_port_order_fails(self):
        result = generate("cells/guardoff_two.spice", "deep", flat=("deep",), extracted="extracted_ports")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ports", result.stderr)

    def test_garbled_extraction_fails(self):
        result = generate("cells/guardoff_two.spice", "deep", flat=("deep",), extracted="extracted_garbled")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no subcircuit deep", result.stderr)

    def test_flat_block_not_placed_fails(self):
        result = generate("cells/guardoff_two.spice", "deep", flat=("deeper",))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not placed", result.stderr)

    def test_clashing_flat_names_fail(self):
        result = generate("cells/guardoff_clash.spice", "clash", flat=("clash",))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("xhalf.mid", result.stderr)


if __name__ == "__main__":
    unittest.main()
