#!/usr/bin/env python3
"""Time of every bench run in a signoff output folder, from its log files."""
import sys
from pathlib import Path


def run_times(folder):
    rows = []
    for cmd in sorted(Path(folder).glob("spec/*/*/run.log.cmd")):
        run = cmd.parent
        ends = [p.stat().st_mtime for p in run.glob("*.log") if p.exists()]
        rows.append((run.parent.name, run.name, max(ends) - cmd.stat().st_mtime))
    return rows


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/albrix"
    rows = run_times(folder)
    if not rows:
        print(f"run_times: no bench run under {folder}")
        return 1
    print("bench runs, wall seconds from start to last log line (one ngspice thread each):")
    total = 0.0
    for bench, corner, seconds in rows:
        print(f"  {bench:10s} {corner:22s} {seconds:8.0f}")
        total += seconds
    print(f"  {'all':10s} {len(rows):4d} runs {'':13s} {total:8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
