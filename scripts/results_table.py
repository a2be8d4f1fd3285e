#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py  figures of a signoff run by corner
# ----------------------------------------------------------------------------
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
# a row held at other conditions than its corner's own, as "fast temp=125"
CONDITIONS = re.compile(r"^(\w+)((?: \w+=[-+.\w]+)+)$")


def number(value):
    return f"{float(value):.4g}"


def table(path):
    figures = defaultdict(dict)
    samples = defaultdict(list)
    units, order = {}, []
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            row, where = record["row"], record["where"]
            if row not in units:
                order.append(row)
            units[row] = f"{record['unit']}, {record['netlist']}".strip(", ")
            if " sample " in where:
                samples[row].append(float(record["value"]))
            else:
                held = CONDITIONS.match(where)
                value = number(record["value"])
                if held:
                    figures[row][held.group(1)] = f"{value} ({held.group(2).strip()})"
                else:
                    figures[row][where] = value
    lines = ["| Row | Unit, netlist | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row in order:
        if samples[row]:
            cells = [f"{number(min(samples[row]))} to {number(max(samples[row]))} ({len(samples[row])} samples)", "", ""]
        else:
            cells = [figures[row].get(corner, "") for corner in CORNERS]
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2 or not Path(sys.argv[1]).is_file():
        sys.exit("usage: results_table.py build/signoff/NAME/spec/values.csv")
    print(table(sys.argv[1]))
