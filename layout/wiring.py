#!/usr/bin/env python3
"""Wiring capacitance of each net in an extracted netlist: its total and largest parts, in fF."""
import sys
from collections import defaultdict

NETS = ["DP", "DN", "GP", "GN", "XP", "XN", "OUTP", "OUTN", "TAIL", "DEC"]


def read(path):
    parts = defaultdict(lambda: defaultdict(float))
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        try:
            a, b = (name.removeprefix("xcore_").upper() for name in fields[1:3])
            farads = float(fields[3])
        except (ValueError, IndexError):
            raise SystemExit(f"{path}:{number}: not a capacitor line: {line.strip()}")
        parts[a][b] += farads * 1e15
        parts[b][a] += farads * 1e15
    return parts


def totals(parts, nets=NETS):
    missing = [net for net in nets if net not in parts]
    if missing:
        raise SystemExit(f"no wiring on {', '.join(missing)}")
    return {net: sum(parts[net].values()) for net in nets}


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/cmp_t140.spice"
    parts = read(path)
    for net, total in totals(parts).items():
        others = sorted(parts[net].items(), key=lambda item: -item[1])
        largest = ", ".join(f"{other} {value:.1f}" for other, value in others[:4])
        print(f"{net:5s} {total:5.1f}  {largest}")


if __name__ == "__main__":
    main()
