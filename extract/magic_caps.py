# Coupling capacitances of nets in a netlist that Magic extracted.
# python3 extract/magic_caps.py NETLIST NET [NET ...]; an array cell's net is named as Magic
# names it, for example xr3c3_sn.

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tables import format_table  # noqa: E402

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([afpnum]?)F?$", re.IGNORECASE)


class CapsError(Exception):
    pass


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise CapsError(f"{where}: capacitor value {text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read(path):
    """Every capacitor of the netlist as (net, net, farads)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CapsError(f"{path}: cannot read netlist ({error.strerror})")

    capacitors = []
    subckt = False
    for number, text in enumerate(lines, 1):
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = True
        elif head.startswith("c"):
            if len(words) != 4:
                raise CapsError(f"{path}:{number}: expected 'Cname net net value', got '{text.strip()}'")
            capacitors.append((words[1], words[2], farads(words[3], f"{path}:{number}")))
        elif head.startswith("+"):
            raise CapsError(f"{path}:{number}: continuation lines are not read here")
    if not subckt:
        raise CapsError(f"{path}: no .subckt, expected Magic's extracted cell")
    return capacitors


def couplings(capacitors, net, path):
    """Capacitance from net to each other net, in fF."""
    table = {}
    for first, second, value in capacitors:
        if net in (first, second):
            other = second if first == net else first
            if other == net:
                continue
            table[other] = table.get(other, 0.0) + value * 1e15
    if not table:
        raise CapsError(f"{path}: no capacitor on net {net}")
    return table


def main(argv):
    if len(argv) < 3:
        raise CapsError("usage: magic_caps.py NETLIST NET [NET ...]")
    path = argv[1]
    capacitors = read(path)
    for net in argv[2:]:
        print(format_table(net, couplings(capacitors, net, path)))
        print()


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CapsError as error:
        print(f"magic_caps.py: {error}", file=sys.stderr)
        sys.exit(1)
