#!/usr/bin/env python3
"""Types out the README's results table and doc/results.rst from the tables of a signoff run."""
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results table, typed out by doc/results_table.py -->"
END = "<!-- end of results table -->"


def rows(table):
    lines = [line for line in Path(table).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{table}: no rows")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    return cells[0], cells[2:]


def status(text):
    # signoff words every row as judged on the schematic; the heading names the netlists
    return text.replace(" on the schematic", "")


def readme_table(tables):
    out = ["| Row | Limit | Worst | Where | Status | Configuration |", "|---|---|---|---|---|---|"]
    for config, (header, body) in tables:
        column = {name: index for index, name in enumerate(header)}
        for row in body:
            unit = row[column["Unit"]]
            limit = f"{row[column['Limit']]} {unit}".strip()
            worst = f"{row[column['Worst']]} {unit}".strip() if row[column["Worst"]] else ""
            out.append(f"| {row[column['Row']]} | {limit} | {worst} | {row[column['Where']]} "
                       f"| {status(row[column['Status']])} | {config} |")
    return out


def rst_table(config, header, body):
    out = [config, "-" * len(config), "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        out.append(f"   * - {row[0]}")
        out += [f"     - {status(cell)}" for cell in row[1:]]
    return out + [""]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run that made the tables, as the docs name it")
    parser.add_argument("tables", nargs="+", help="CONFIG=build/signoff/NAME/spec/table.md")
    args = parser.parse_args()
    tables = [(config, rows(table)) for config, table in (item.split("=", 1) for item in args.tables)]

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md: no results table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + "\n".join([BEGIN, ""] + readme_table(tables) + ["", END]) + tail)

    out = [".. Typed out by doc/results_table.py from the tables of a signoff run; do not edit.", "",
           "Results", "=======", "", f"From {args.run}.", ""]
    for config, (header, body) in tables:
        out += rst_table(config, header, body)
    (ROOT / "doc" / "results.rst").write_text("\n".join(out))


if __name__ == "__main__":
    main()
