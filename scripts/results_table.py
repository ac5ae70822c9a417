#!/usr/bin/env python3
# results table for the README

import re
import sys
import tomllib
from pathlib import Path

SOURCES = {
    "ladder": "extracted array alone",
    "array": "extracted array alone",
    "refstart": "bod_ref schematic with its loads",
    "refloop": "bod_ref schematic with its loads",
    "compdc": "bod_comp with bod_ref and bod_div, schematic",
    "vrefth": "bod_out with bod_ref, schematic",
    "model": "model against schematic blocks, extracted array",
    "logic_tb": "logic and model in Icarus",
    "flow": "routed logic, OpenROAD",
}
WHOLE = "schematic blocks, extracted array"


def rows_of(config):
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += tomllib.loads(Path(include).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def table_rows(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("| Row |"):
        sys.exit(f"results_table: {path} has no table header")
    out = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            sys.exit(f"results_table: cannot read line '{line}' in {path}")
        out.append(cells)
    return out


def main():
    if len(sys.argv) < 3 or len(sys.argv) % 2 == 0:
        sys.exit("usage: results_table.py CONFIG TABLE_MD [CONFIG TABLE_MD ...]")
    print("| row | limit | worst | where | state | source |")
    print("|---|---|---|---|---|---|")
    pairs = zip(sys.argv[1::2], sys.argv[2::2])
    for config, table in pairs:
        print(f"results_table: {config} with {table}", file=sys.stderr)
        # rows may share an about text (the two POR ramps, the two reset ramps), so each text keeps its
        # rows in the configuration's order, which is the table's
        by_about = {}
        for row in rows_of(config):
            by_about.setdefault(row.get("about", "").replace("|", "\\|"), []).append(row)
        for about, limit, worst, unit, where, _least, _greatest, status in table_rows(table):
            if not by_about.get(about):
                sys.exit(f"results_table: no row of {config} is about '{about}'")
            row = by_about[about].pop(0)
            bench = row["figure"].split(".")[0]
            source = SOURCES.get(bench, WHOLE)
            limit_text = f"{limit} {unit}".strip()
            state = status.replace(" on the schematic", "")
            print(f"| {row['name']} | {limit_text} | {worst} | {where} | {state} | {source} |")


if __name__ == "__main__":
    main()
