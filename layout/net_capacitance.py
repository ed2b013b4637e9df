#!/usr/bin/env python3
"""Wire capacitance of extracted nets"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNAL_NETS = ["a1p", "a1n", "a2p", "a2n", "a3p", "a3n", "left", "right", "single", "mirror",
               "middle", "Q", "QB", "a1tail", "a2tail", "a3tail", "tail"]
SUPPLIES = {"vdd", "vss", "0"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)f?", text.lower())
    if not match:
        raise NetlistError(f"capacitor value {text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * (1e6 if suffix == "meg" else SCALE[suffix])


def read_cell(path, cell):
    """Lines of one .subckt, with continuations joined."""
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no extracted netlist (run signoff extract first)")
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(fields)
    if not body:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return body


def capacitance(body):
    """Per net: (to the supplies, to other nets) in farads, and every net that a device touches."""
    supply, coupling, known = {}, {}, set()
    for fields in body:
        if fields[0][0].lower() == "c":
            first, second, value = fields[1], fields[2], farads(fields[3])
            for net, other in ((first, second), (second, first)):
                table = supply if other.lower() in SUPPLIES else coupling
                table[net] = table.get(net, 0.0) + value
            known.update((first, second))
        else:
            known.update(field for field in fields[1:] if "=" not in field)
    return supply, coupling, known


def main():
    parser = argparse.ArgumentParser(description="wire capacitance of the signal nets of an extracted cell")
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "juradm_cmp.spice"))
    parser.add_argument("--cell", default="juradm_cmp")
    parser.add_argument("--nets", nargs="+", default=SIGNAL_NETS)
    arguments = parser.parse_args()

    # Read the extraction
    try:
        supply, coupling, known = capacitance(read_cell(arguments.netlist, arguments.cell))
    except NetlistError as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1
    missing = [net for net in arguments.nets if net not in known]
    if missing:
        print(f"net_capacitance: {arguments.netlist}: no net {', '.join(missing)} in {arguments.cell}",
              file=sys.stderr)
        return 1

    # Print the table in fF
    print(f"Wire capacitance of {arguments.cell}, from {arguments.netlist}\n")
    print("| Net | To VDD and VSS (fF) | To other nets (fF) | Total (fF) |")
    print("|---|---|---|---|")
    for net in arguments.nets:
        low, high = supply.get(net, 0.0) * 1e15, coupling.get(net, 0.0) * 1e15
        print(f"| {net} | {low:.2f} | {high:.2f} | {low + high:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
