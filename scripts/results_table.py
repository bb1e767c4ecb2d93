import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib

SCRIPT = "scripts/results_table.py"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$")


class TableError(Exception):
    """A run folder or configuration that cannot make the results table."""


# CONFIGURATION

def load_config(root, path):
    """Corners and rows of a configuration, its included files first, in the order signoff keeps."""
    try:
        with open(os.path.join(root, path), "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"configuration {path}: {error}") from error
    includes = data.get("include", [])
    corners, rows, benches = [], [], {}
    for included in [includes] if isinstance(includes, str) else includes:
        more = load_config(root, included)
        corners += more[0]
        rows += more[1]
        benches.update(more[2])
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return corners, rows, benches


def read_pending(path):
    """Keys and reasons of a pending list. A missing list is empty."""
    if not os.path.exists(path):
        return {}
    pending = {}
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            key, _, reason = text.partition(" ")
            pending[key] = reason.strip()
    return pending


def pending_reason(pending, config_name, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# RUN FILES

def read_values(path):
    """Rows of values.csv as a map of row name to a list of (where, value, netlist)."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"no values: {error}") from error
    values = {}
    with handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: header {lines[0] if lines else 'missing'}, expected {VALUES_HEADER}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path} line {number}: {len(fields)} fields")
        row, where, text, _, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number}: '{text}' is no number") from None
        if not math.isfinite(value) or not row or not where:
            raise TableError(f"{path} line {number}: {fields}")
        values.setdefault(row, []).append((where, value, netlist))
    return values


def read_table(path):
    """Lines of table.md as dicts keyed by the table's own column names."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"no table: {error}") from error

    def cells(line, number):
        if not (line.startswith("| ") and line.endswith(" |")):
            raise TableError(f"{path} line {number}: not a table line")
        parts = re.split(r"(?<!\\) \| ", line[2:-2])
        if len(parts) != len(TABLE_HEADER):
            raise TableError(f"{path} line {number}: {len(parts)} columns")
        return [part.replace(r"\|", "|").strip() for part in parts]

    if len(lines) < 2 or cells(lines[0], 1) != TABLE_HEADER or lines[1] != "|---" * len(TABLE_HEADER) + "|":
        raise TableError(f"{path}: no table header")
    entries = []
    for number, line in enumerate(lines[2:], start=3):
        entry = dict(zip(TABLE_HEADER, cells(line, number)))
        if not STATUS.match(entry["Status"]):
            raise TableError(f"{path} line {number}: status '{entry['Status']}'")
        entries.append(entry)
    return entries


def cells_by_source(run, source):
    """Cells that the run simulated from netlists of one source, extracted or schematic."""
    folder = os.path.join(run, "netlists")
    found = []
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            if source in handle.readline():
                found.append(name.split(".")[0])
    return found


# TABLE

def number(value):
    return f"{value:.4g}"


def results(build, config, pending_path, root):
    """One dict a row: name, limit, corner values, unit, conditions, status and source."""
    name = os.path.splitext(os.path.basename(config))[0]
    run = os.path.join(build, "signoff", name)
    corners, rows, benches = load_config(root, config)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    table = read_table(os.path.join(run, "spec", "table.md"))
    pending = read_pending(pending_path)
    extracted = cells_by_source(run, "extracted")
    schematic = cells_by_source(run, "schematic")
    if len(table) != len(rows):
        raise TableError(f"table.md has {len(table)} rows and the configuration {len(rows)}")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"values.csv has rows {unknown} that the configuration lacks")

    made = []
    for row, entry in zip(rows, table):
        if entry["Row"] != row.get("about", row["name"]):
            raise TableError(f"table.md row '{entry['Row']}' where the configuration has {row['name']}")
        found = values.get(row["name"], [])
        if bool(found) == (entry["Status"].startswith("not measured")):
            raise TableError(f"row {row['name']}: status '{entry['Status']}' with {len(found)} values")
        by_corner, conditions = {}, []
        for where, value, _ in found:
            corner, _, rest = where.partition(" ")
            corner = corner.rstrip(",")
            if corner not in corners:
                raise TableError(f"row {row['name']}: unknown corner in '{where}'")
            by_corner.setdefault(corner, []).append(value)
            rest = rest.strip(", ")
            if rest and rest not in conditions:
                conditions.append(rest)
        cells = {corner: " to ".join(number(v) for v in sorted(set(numbers)))
                 for corner, numbers in by_corner.items()}

        status = entry["Status"].replace(" on the schematic", "")
        reason = pending_reason(pending, name, row["name"])
        if reason is not None:
            status = f"pending: {reason}"

        bench = benches.get(row["figure"].split(".")[0], {})
        if row.get("about", "").endswith("; model"):
            source = "model"
        elif "no_corners" in bench:
            source = "logic"
        elif not found:
            source = ""
        elif extracted:
            source = "extracted"
        else:
            source = "schematic"
        made.append({"name": row["name"], "limit": entry["Limit"], "cells": cells, "unit": row.get("unit", ""),
                     "conditions": "; ".join(conditions), "status": status, "source": source})
    return corners, made, (extracted, schematic)


def heading(revision, config, sources):
    extracted, schematic = sources
    words = f"Generated by {SCRIPT} from the signoff run of {config} at revision {revision}. Do not edit."
    if extracted:
        words += f" Extracted means {', '.join(extracted)} from their layouts"
        words += f", with {', '.join(schematic)} as schematics." if schematic else "."
    return words


def columns(corners, rows):
    used = [corner for corner in corners if any(corner in row["cells"] for row in rows)]
    return ["row", "limit", *used, "unit", "conditions", "status", "source"], used


def line_cells(row, used):
    return [row["name"], row["limit"], *(row["cells"].get(c, "") for c in used), row["unit"],
            row["conditions"], row["status"], row["source"]]


def rst(corners, rows, revision, config, sources):
    names, used = columns(corners, rows)
    lines = [f".. {heading(revision, config, sources)}", "",
             f"Figures of the signoff run of ``{config}`` at revision {revision}.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for cells in [names] + [line_cells(row, used) for row in rows]:
        lines.append(f"   * - {cells[0] or ' '}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def markdown(corners, rows, revision, config, sources):
    names, used = columns(corners, rows)
    lines = [f"<!-- {heading(revision, config, sources)} -->", "", "| " + " | ".join(names) + " |",
             "|---" * len(names) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in line_cells(row, used)) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table from a finished signoff run")
    parser.add_argument("build", help="the run's build folder, which holds signoff/<config>/spec")
    parser.add_argument("revision", help="revision of the project that the run was made from")
    parser.add_argument("--config", default="signoff/gemrail.toml", help="configuration, relative to the run's root")
    parser.add_argument("--root", help="the run's project root (default: the build folder's parent)")
    parser.add_argument("--pending", help="pending list (default: signoff/pending under the root)")
    parser.add_argument("--rst", default="doc/results.rst", help="RST file to write")
    args = parser.parse_args(argv)
    root = args.root or os.path.dirname(os.path.abspath(args.build))
    pending = args.pending or os.path.join(root, "signoff", "pending")
    try:
        corners, rows, sources = results(args.build, args.config, pending, root)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    with open(args.rst, "w") as handle:
        handle.write(rst(corners, rows, args.revision, args.config, sources))
    sys.stdout.write(markdown(corners, rows, args.revision, args.config, sources))
    return 0


if __name__ == "__main__":
    sys.exit(main())
