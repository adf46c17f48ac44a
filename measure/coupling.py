# Coupling capacitance between two nets of an extracted netlist

import argparse
import os
import re
import sys

from measure.data import MeasureError, logical_lines, progress

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?(f|farad)?")


def parse_farads(token):
    match = NUMBER.fullmatch(token.lower())
    if not match or match.group(2) == "mil":
        raise MeasureError(f"'{token}' is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_cell(path, cell):
    """Return the nets and the capacitors (name, net, net, farads) of one subcircuit."""
    lines = logical_lines(path)
    if not lines:
        raise MeasureError(f"{path}: no netlist in the file")
    inside, found, depth = False, False, 0
    nets, capacitors = set(), []
    for number, line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if inside:
                depth += 1
            elif len(words) > 1 and words[1] == cell:
                inside, found = True, True
                nets.update(word for word in words[2:] if "=" not in word and word != "params:")
            continue
        if words[0] == ".ends":
            if inside and depth:
                depth -= 1
            elif inside:
                inside = False
            continue
        if not inside or depth or words[0].startswith("."):
            continue
        if words[0].startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"{path}:{number}: capacitor without two nets and a value: {line}")
            value = words[3]
            if "=" in value:
                key, _, value = value.partition("=")
                if key not in ("c", "cap", "capacitance"):
                    raise MeasureError(f"{path}:{number}: capacitor without a value: {line}")
            try:
                farads = parse_farads(value.strip("{}'\""))
            except MeasureError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            capacitors.append((words[0], words[1], words[2], farads))
            nets.update(words[1:3])
        else:
            nets.update(word for word in words[1:] if "=" not in word)
    if not found:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if inside:
        raise MeasureError(f"{path}: subcircuit {cell} has no .ends")
    return nets, capacitors


def coupling(capacitors, first, second):
    return sum(farads for _, a, b, farads in capacitors if {a, b} == {first, second})


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m measure.coupling",
                                     description="Print the capacitance between two nets of an extracted subcircuit.")
    parser.add_argument("first", help="first net")
    parser.add_argument("second", help="second net")
    parser.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", required=True, help="subcircuit that holds both nets")
    arguments = parser.parse_args(argv)

    try:
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
        first, second = arguments.first.lower(), arguments.second.lower()
        if first == second:
            raise MeasureError(f"the two nets are both {first}")
        nets, capacitors = read_cell(netlist, arguments.cell.lower())
        missing = [net for net in (first, second) if net not in nets]
        if missing:
            raise MeasureError(f"{netlist}: subcircuit {arguments.cell} has no net {' or '.join(missing)}")
        farads = coupling(capacitors, first, second)
        count = sum(1 for _, a, b, _ in capacitors if {a, b} == {first, second})
        progress(f"read {len(capacitors)} capacitors in {arguments.cell}, {count} of them between {first} and {second}")
    except MeasureError as error:
        print(f"measure.coupling: {error}", file=sys.stderr)
        return 1
    print(f"{first}_{second}_ff = {farads * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
