#!/usr/bin/env python3
"""Types out doc/results.rst from a signoff run's table (spec/table.md)."""
import sys
from pathlib import Path


def rows(table):
    lines = [l for l in Path(table).read_text().splitlines() if l.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{table}: no rows")
    cells = [[c.strip() for c in l.strip("|").split("|")] for l in lines]
    return cells[0], cells[2:]


def main():
    table = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/albrix/spec/table.md"
    run = sys.argv[2] if len(sys.argv) > 2 else "signoff run signoff/albrix.toml"
    header, body = rows(table)
    out = [
        ".. Typed out by doc/results_table.py from the table of a signoff run; do not edit.",
        "",
        f"From {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [header] + body:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    Path(__file__).with_name("results.rst").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
