"""Electrical tables of doc/datasheet.md from a sign-off run of the channel's configuration.

    python3 tools/datasheet.py doc/datasheet.md build/signoff/bhiqa signoff/bhiqa.limits.toml signoff/bhiqa.toml

Each table is written between a begin and an end marker line in the datasheet; the rest of the file is kept.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
NOTICE = "<!-- written by tools/datasheet.py (make datasheet) from {run}; edit the generator, not this table -->"


class DatasheetError(Exception):
    pass


def rows(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise DatasheetError(f"{path}: {problem}") from None
    found = config.get("spec", [])
    if not found:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    for row in found:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"{path}: a row without {key}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
    return found


def values(path):
    """{row: {corner: [values]}} from a run's spec/values.csv."""
    table = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: unexpected header {header}")
            for line in reader:
                if len(line) != 5:
                    raise DatasheetError(f"{path}: unparsed line {line}")
                name, where, value = line[:3]
                corner = re.split(r"[ ,]", where, maxsplit=1)[0]
                try:
                    number = float(value)
                except ValueError:
                    raise DatasheetError(f"{path}: row {name} has no number ({value!r})") from None
                table.setdefault(name, {}).setdefault(corner, []).append(number)
    except OSError as problem:
        raise DatasheetError(f"{path}: {problem}") from None
    if not table:
        raise DatasheetError(f"{path}: no values")
    return table


def worst(row, numbers):
    """The value nearest its limit: the largest under a maximum, the smallest over a minimum."""
    if not numbers:
        raise DatasheetError(f"row {row['name']}: no values")
    if "max" in row and "min" in row:
        middle = (row["max"] + row["min"]) / 2
        return max(numbers, key=lambda number: abs(number - middle))
    return max(numbers) if "max" in row else min(numbers)


def extracted_cells(run, bench):
    """Cells that the bench simulated from an extraction, read from the cells file of its run folders."""
    folders = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        raise DatasheetError(f"{run}: no run folder of bench {bench}")
    names = set()
    for folder in folders:
        for line in folder.read_text().splitlines():
            found = re.match(r"\* (\w+), extracted by ", line)
            if found:
                names.add(found.group(1))
    return sorted(names)


def source(run, row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model against transistors"
    cells = extracted_cells(run, bench)
    return "extracted " + ", ".join(cells) if cells else "schematic"


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def number(value):
    return f"{value:.4g}"


def table(run, spec_rows, measured):
    lines = ["| row | condition | limit | tt | ss_cold | ff_hot | unit | source |", "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        if row["name"] not in measured:
            raise DatasheetError(f"row {row['name']} has no value in the run")
        corners = measured[row["name"]]
        cells = [number(worst(row, corners[corner])) if corner in corners else "" for corner in CORNERS]
        about = row.get("about", "").replace("|", "/")
        lines.append(f"| {row['name']} | {about} | {limit(row)} | " + " | ".join(cells)
                     + f" | {row.get('unit', '')} | {source(run, row)} |")
    return lines


def replace(text, marker, lines):
    begin, end = f"<!-- begin {marker} -->", f"<!-- end {marker} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    sheet, run, locked, project = (Path(arg) for arg in argv[1:])
    try:
        measured = values(run / "spec" / "values.csv")
        text = sheet.read_text()
        locked_rows = rows(locked)
        locked_names = {row["name"] for row in locked_rows}
        own = [row for row in rows(project) if row["name"] not in locked_names]
        notice = NOTICE.format(run=run)
        text = replace(text, "specification rows", [notice, ""] + table(run, locked_rows, measured))
        text = replace(text, "project rows", [notice, ""] + table(run, own, measured))
    except (DatasheetError, OSError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    sheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
