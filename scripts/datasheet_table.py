#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_table.py  electrical characteristics of a signoff run
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import CONDITIONS, CORNERS, number  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("signoff/stiquad.toml", "signoff/cp.toml")
FIELDS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
CELL_BREAK = re.compile(r"(?<!\\)\|")
NOT_MEASURED = "not measured"
NOT_NAMED = "n/a"


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration and limits
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error


def configuration_rows(configuration, root=ROOT):
    """Rows of the included limits files first, then the configuration's own."""
    own = read_toml(root / configuration)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for include in includes:
        rows += [dict(row, source="specification") for row in read_toml(root / include).get("spec", [])]
    rows += [dict(row, source="design") for row in own.get("spec", [])]
    if not rows:
        raise TableError(f"{configuration}: no [[spec]] row")
    for row in rows:
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise TableError(f"{configuration}: a [[spec]] row lacks its name, figure or limit")
    return own.get("name", Path(configuration).stem), rows


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    return ", ".join(bounds)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def read_values(path):
    values = {}
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    with stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != FIELDS:
            raise TableError(f"{path}: header {reader.fieldnames} is not {','.join(FIELDS)}")
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise TableError(f"{path}:{line}: not five fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{line}: value {record['value']!r} is not a number") from None
            sample = SAMPLE.match(record["where"]) or CONDITIONS.match(record["where"])
            if (sample.group(1) if sample else record["where"]) not in CORNERS:
                raise TableError(f"{path}:{line}: {record['where']!r} is no corner")
            found = values.setdefault(record["row"], {"where": {}, "unit": set(), "netlist": set()})
            if record["where"] in found["where"]:
                raise TableError(f"{path}:{line}: {record['row']} at {record['where']} twice")
            found["where"][record["where"]] = value
            found["unit"].add(record["unit"])
            found["netlist"].add(record["netlist"])
    return values


def cells(line):
    return [cell.strip().replace("\\|", "|") for cell in CELL_BREAK.split(line.strip())[1:-1]]


def read_statuses(path):
    """Limit, unit and status of every row, in order, from signoff's own table."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if len(lines) < 2 or not set(lines[1]) <= set("|-: "):
        raise TableError(f"{path}: no table")
    header = cells(lines[0])
    if not {"Row", "Limit", "Unit", "Status"} <= set(header):
        raise TableError(f"{path}: header {header} lacks Row, Limit, Unit or Status")
    statuses = []
    for line in lines[2:]:
        entry = cells(line)
        if len(entry) != len(header):
            raise TableError(f"{path}: {line!r} has {len(entry)} cells, not {len(header)}")
        statuses.append(dict(zip(header, entry)))
    return statuses


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def corner_cell(row, found, corner):
    samples = "samples" in row
    if corner not in row.get("corners", ["typical"] if samples else CORNERS):
        return NOT_NAMED
    where = found["where"] if found else {}
    if not samples:
        if corner in where:
            return number(where[corner])
        held = [(match.group(2).strip(), value) for key, value in where.items()
                if (match := CONDITIONS.match(key)) and match.group(1) == corner]
        return " and ".join(f"{number(value)} ({conditions})" for conditions, value in held) or NOT_MEASURED
    drawn = [value for key, value in where.items() if key.startswith(f"{corner} sample ")]
    if not drawn:
        return NOT_MEASURED
    count = f"{len(drawn)}" if len(drawn) == row["samples"] else f"{len(drawn)} of {row['samples']}"
    return f"{number(min(drawn))} to {number(max(drawn))} ({count} samples)"


def characteristics(configuration, run, root=ROOT):
    """One entry a row, in the configuration's order, with the run's figures."""
    name, rows = configuration_rows(configuration, root)
    spec = Path(run) / name / "spec"
    values = read_values(spec / "values.csv")
    statuses = read_statuses(spec / "table.md")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"{spec}: rows {', '.join(unknown)} are not in {configuration}")
    if len(statuses) != len(rows):
        raise TableError(f"{spec / 'table.md'}: {len(statuses)} rows against {len(rows)} in {configuration}")

    entries = []
    for row, status in zip(rows, statuses):
        unit = row.get("unit", "")
        if (status["Limit"], status["Unit"]) != (limit_text(row), unit):
            raise TableError(f"{spec / 'table.md'}: {status['Limit']} {status['Unit']} where row "
                             f"{row['name']} of {configuration} holds {limit_text(row)} {unit}")
        found = values.get(row["name"])
        if found and found["unit"] != {unit}:
            raise TableError(f"{spec / 'values.csv'}: {row['name']} in {sorted(found['unit'])}, not {unit!r}")
        if found and any(bool(SAMPLE.match(where)) != ("samples" in row) for where in found["where"]):
            raise TableError(f"{spec / 'values.csv'}: {row['name']} mixes corners and samples")
        netlist = ", ".join(sorted(found["netlist"])) if found else "none"
        if found and row["figure"].split(".")[0] == "model":
            netlist = f"model, {netlist}"
        entries.append({
            "name": row["name"],
            "source": row["source"],
            "parameter": status["Row"],
            "limit": f"{limit_text(row)} {unit}".strip(),
            "corners": [corner_cell(row, found, corner) for corner in CORNERS],
            "netlist": netlist,
            "status": status["Status"],
        })
    return name, entries


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def escaped(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def list_table(entries):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 30 12 10 10 10 10 14", ""]
    header = ["Row", "Parameter", "Limit", *(corner.capitalize() for corner in CORNERS), "Netlist", "Status"]
    for record in [header] + [[f"``{entry['name']}``", escaped(entry["parameter"]), entry["limit"],
                               *entry["corners"], entry["netlist"], entry["status"]] for entry in entries]:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return lines


def document(configurations, run, run_name, root=ROOT):
    folders = [str(Path(run) / configuration_rows(configuration, root)[0]) for configuration in configurations]
    lines = [f".. Generated by scripts/datasheet_table.py from the {run_name}",
             f".. ({', '.join(folders)}). Rerun the script to change it.",
             "",
             ".. " + "-" * 76,
             ".. datasheet_characteristics.rst  characteristics by corner",
             ".. " + "-" * 76]
    for configuration, folder in zip(configurations, folders):
        name, entries = characteristics(configuration, run, root)
        for source, words in (("specification", "rows of the specification"), ("design", "design rows")):
            chosen = [entry for entry in entries if entry["source"] == source]
            if chosen:
                lines += ["", f"The {words} in configuration ``{name}`` are given below, from {folder}.", ""]
                lines += list_table(chosen)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="electrical characteristics table of a signoff run")
    parser.add_argument("run", help="folder with one run folder a configuration, for example build/signoff")
    parser.add_argument("--name", required=True, help="the run in the header, for example 'whole run of 094197f'")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_characteristics.rst"))
    parser.add_argument("--config", action="append", help="configuration from the project root, once each")
    args = parser.parse_args(argv)
    try:
        text = document(args.config or CONFIGURATIONS, args.run, args.name)
    except TableError as error:
        sys.exit(f"datasheet table failed: {error}")
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
