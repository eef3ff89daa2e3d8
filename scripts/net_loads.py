#!/usr/bin/env python3
"""Print the wiring capacitance on named nets of an extracted netlist, and its largest parts."""

import argparse
import sys
from collections import Counter
from pathlib import Path


def loads(text, nets):
    """{net: (total, {other net: capacitance})} over the capacitors of a flat extracted netlist.

    A capacitor between two named nets counts on both. Device gates are not capacitors here, so
    they are left out.
    """
    totals = {net: Counter() for net in nets}
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nets and a value")
        try:
            value = float(fields[3])
        except ValueError:
            raise ValueError(f"line {number}: {fields[3]} is not a capacitance in farads") from None
        first, second = fields[1], fields[2]
        for net, other in ((first, second), (second, first)):
            if net in totals:
                totals[net][other] += value
                seen.add(net)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"no capacitor on {', '.join(missing)}")
    return {net: (sum(parts.values()), dict(parts)) for net, parts in totals.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="net_loads.py")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--parts", type=float, default=0.2, help="list the parts above this, in fF")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        print(f"error: {path}: no such file")
        return 1
    try:
        found = loads(path.read_text(), args.nets)
    except ValueError as error:
        print(f"error: {path}: {error}")
        return 1
    for net, (total, parts) in found.items():
        largest = sorted(parts.items(), key=lambda item: -item[1])
        listed = "  ".join(f"{other} {value * 1e15:.2f}" for other, value in largest if value * 1e15 > args.parts)
        print(f"{net:10s} {total * 1e15:7.2f} fF   {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
