#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress_lines.py                writes the terminal-stress lines of a bench
# ------------------------------------------------------------------------------
"""Type out ngspice control lines that find the largest gate-source, gate-drain
and drain-source voltage of every MOS device under the named blocks of the macro.

usage: stress_lines.py [--save] [--flat BLOCK ...] [--extracted FOLDER]
                       TOP_FILE INSTANCE FIGURE BLOCK [BLOCK ...]

The block netlists are read from cells/BLOCK.spice. The bench must connect the
macro's ports to nets of the same names, with vss on ground. The output is a
list of 'let' lines that leave in FIGURE the largest of those voltages, or with
--save the 'save' lines of every net that they read, for ahead of the analysis.

A block given with --flat is simulated from its extracted netlist, which is
flat: the net x1.n inside it is named x1_n there. Its nets are typed that way
and each is looked up in FOLDER/BLOCK.spice (default build/extracted).
"""

import argparse
import os
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")

# nodes of the elements that an extracted netlist holds besides subcircuit calls
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


def fail(message):
    raise SystemExit("stress_lines: " + message)


def read_subckts(paths):
    subckts = {}
    for path in paths:
        name = None
        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                name = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                subckts[name] = {"ports": ports, "lines": []}
            elif key.startswith(".ends"):
                name = None
            elif name is not None and key.startswith("x"):
                subckts[name]["lines"].append(words)
    if not subckts:
        fail("no subcircuit read")
    return subckts


def read_extracted(path, block):
    """(ports, every net) of the subcircuit BLOCK in an extracted netlist."""
    if not os.path.isfile(path):
        fail("no extracted netlist %s for the drawn block %s" % (path, block))
    ports, nets, inside, elements = None, set(), False, 0
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == block.lower():
            ports = [w.lower() for w in words[2:] if "=" not in w]
            nets.update(ports)
            inside = True
        elif key.startswith(".ends"):
            inside = False
        elif inside and key.startswith("x"):
            nets.update(w.lower() for w in [w for w in words if "=" not in w][1:-1])
            elements += 1
        elif inside and key[0] in TERMINALS:
            nets.update(w.lower() for w in words[1:1 + TERMINALS[key[0]]])
            elements += 1
    if ports is None:
        fail("no subcircuit %s in %s" % (block, path))
    if elements == 0:
        fail("the subcircuit %s in %s holds no element" % (block, path))
    return ports, nets


def devices(subckts, name, path, nets, base, flat, inner):
    """Yield (device path, drain net, gate net, source net) under one instance.

    A net that is no port of this subcircuit is named base + net. In a flat
    block every such name is also entered in inner, against the schematic's
    own path of that net.
    """
    for words in subckts[name]["lines"]:
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1]
        resolved = []
        for net in nodes[:-1]:
            if net in nets:
                resolved.append(nets[net])
                continue
            resolved.append(base + net)
            if flat:
                seen = inner.setdefault(base + net, path + "." + net)
                if seen != path + "." + net:
                    fail("the nets %s and %s are both %s once flattened" % (seen, path + "." + net, base + net))
        here = path + "." + words[0]
        if MOS.fullmatch(model):
            if len(resolved) != 4:
                fail("%s has %d nodes" % (here, len(resolved)))
            yield here, resolved[0], resolved[1], resolved[2]
        elif model in subckts:
            ports = subckts[model]["ports"]
            if len(ports) != len(resolved):
                fail("%s has %d of %d ports" % (here, len(resolved), len(ports)))
            below = base + words[0] + "_" if flat else here + "."
            yield from devices(subckts, model, here, dict(zip(ports, resolved)), below, flat, inner)


def check_extracted(block, instance, ports, named, path):
    """Every typed net inside one drawn instance must be a net of its extraction."""
    found_ports, found = read_extracted(path, block)
    if found_ports != [p.lower() for p in ports]:
        fail("%s has the ports %s, the schematic %s" % (path, " ".join(found_ports), " ".join(ports)))
    head = instance + "."
    missing = []
    for net, schematic in sorted(named.items()):
        local = net[len(head):].lower()
        if local in found_ports:
            fail("the net %s is named %s once flattened, as a port of %s" % (schematic, local, block))
        if local not in found:
            missing.append("%s (%s)" % (local, schematic))
    if missing:
        fail("%s has no net %s" % (path, ", ".join(missing)))


def voltage(net):
    return "0" if net in ("0", "gnd") else "v(%s)" % net


def arguments(argv):
    parser = argparse.ArgumentParser(prog="stress_lines.py", usage=__doc__.split("\n\n")[1])
    parser.add_argument("--save", action="store_true")
    parser.add_argument("--flat", action="append", default=[], metavar="BLOCK")
    parser.add_argument("--extracted", default=os.path.join("build", "extracted"), metavar="FOLDER")
    parser.add_argument("top_file")
    parser.add_argument("prefix")
    parser.add_argument("figure")
    parser.add_argument("blocks", nargs="+")
    return parser.parse_args(argv[1:])


def main(argv):
    options = arguments(argv)
    prefix, figure, blocks = options.prefix, options.figure, options.blocks
    subckts = read_subckts([options.top_file] + ["cells/%s.spice" % b for b in blocks])
    top = "guardoff"
    if top not in subckts:
        fail("no guardoff subcircuit in %s" % options.top_file)

    # drawn blocks must be placed by the top
    placed = {[w for w in words[1:] if "=" not in w][-1] for words in subckts[top]["lines"]}
    for block in options.flat:
        if block not in placed:
            fail("the drawn block %s is not placed in %s" % (block, top))

    nets = {p: p for p in subckts[top]["ports"]}
    nets.update({"vss": "0"})
    lines = ["let %s = 0" % figure]
    saved = set()
    count = 0
    for words in subckts[top]["lines"]:
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1]
        if model not in blocks:
            continue
        resolved = [nets.get(n, prefix + "." + n) for n in nodes[:-1]]
        ports = subckts[model]["ports"]
        if len(ports) != len(resolved):
            fail("%s.%s has %d of %d ports" % (prefix, words[0], len(resolved), len(ports)))
        instance = prefix + "." + words[0]
        flat = model in options.flat
        inner = {}
        found = list(devices(subckts, model, instance, dict(zip(ports, resolved)), instance + ".", flat, inner))
        if flat:
            typed = {net for device in found for net in device[1:]}
            named = {net: schematic for net, schematic in inner.items() if net in typed}
            check_extracted(model, instance, ports, named, os.path.join(options.extracted, model + ".spice"))
        for path, drain, gate, source in found:
            saved.update(n for n in (drain, gate, source) if n not in ("0", "gnd"))
            for label, a, b in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
                if a == b:
                    continue
                lines.append("let stress_v = vecmax(abs(%s - %s))" % (voltage(a), voltage(b)))
                lines.append("if stress_v gt %s" % figure)
                lines.append("let %s = stress_v" % figure)
                lines.append("echo stress %s %s %s $&stress_v" % (figure, path, label))
                lines.append("end")
            count += 1
    if count == 0:
        fail("no device found under %s" % " ".join(blocks))

    drawn = sorted(set(options.flat) & set(blocks))
    print("* generated by scripts/stress_lines.py from the cell netlists, %d devices%s"
          % (count, ", %s as extracted" % " ".join(drawn) if drawn else ""))
    if options.save:
        names = sorted(saved)
        for start in range(0, len(names), 8):
            print("save " + " ".join("v(%s)" % n for n in names[start:start + 8]))
    else:
        print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
