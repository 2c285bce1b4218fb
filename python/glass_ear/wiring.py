"""Capacitance of the macro's wiring between its cells, from the extractions.

Each net of the macro's netlist is taken with all its capacitors in the macro's
extraction, couplings to other nets included, less the same in the extraction of
each leaf cell that it reaches. What is left is the wiring that the macro draws
between the cells and to its pins. The SPICE top level puts these figures on the
nets between the leaf cells.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SUPPLIES = ("VDD", "VSS")


class WiringError(RuntimeError):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif inside and words[0].lower().startswith(".ends"):
            return ports, body
        elif inside:
            body.append(words)
    raise WiringError(f"no subcircuit {name}")


def net_capacitance(text, name):
    """Each net's total capacitance in fF, couplings counted on both nets."""
    _, body = subcircuit(text, name)
    total = defaultdict(float)
    for words in body:
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise WiringError(f"unparsed capacitor in {name}: {' '.join(words)}")
            value = float(words[3]) * 1e15
            total[words[1]] += value
            total[words[2]] += value
    return total


def cell_ports(netlist_text):
    """Macro net to the (cell, port) pairs that it joins, from the macro's instances."""
    _, body = subcircuit(netlist_text, "glass_ear")
    joined = defaultdict(list)
    for words in body:
        if words[0][0].lower() != "x":
            continue
        nets, cell = words[1:-1], words[-1]
        joined[cell].append(nets)
    return joined


def wiring(macro_text, cell_texts, netlist_text):
    """Wiring capacitance in fF of each net that leaves a cell, supplies aside."""
    macro = net_capacitance(macro_text, "glass_ear")
    own = defaultdict(float)
    for cell, instances in cell_ports(netlist_text).items():
        if cell not in cell_texts:
            raise WiringError(f"no extraction of {cell}")
        ports, _ = subcircuit(cell_texts[cell], cell)
        totals = net_capacitance(cell_texts[cell], cell)
        for nets in instances:
            if len(nets) != len(ports):
                raise WiringError(f"{cell} has {len(ports)} ports, its instance {len(nets)}")
            for net, port in zip(nets, ports):
                own[net] += totals[port]
    return {net: macro[net] - own[net] for net in own if net not in SUPPLIES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.wiring")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--netlist", default=str(ROOT / "spice" / "glass_ear.spice"))
    args = parser.parse_args(argv)
    folder = Path(args.extracted)
    try:
        netlist_text = Path(args.netlist).read_text()
        cells = {cell for cell in cell_ports(netlist_text)}
        missing = [path for path in [folder / "glass_ear.spice"] + [folder / f"{cell}.spice" for cell in cells]
                   if not path.is_file()]
        if missing:
            raise WiringError(f"missing {', '.join(str(path) for path in missing)}; run make extract")
        figures = wiring((folder / "glass_ear.spice").read_text(),
                         {cell: (folder / f"{cell}.spice").read_text() for cell in cells}, netlist_text)
    except WiringError as error:
        print(f"wiring failed: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(figures.items()):
        print(f"wiring {net} = {value:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
