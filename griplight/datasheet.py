"""Writes the results table of doc/datasheet.md and README.md from the spec table of a signoff run."""
import csv
import re
import sys
import tomllib
from pathlib import Path

from griplight.plots import git_commit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "griplight.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- results table: written by python3 -m griplight.datasheet -->"
END = "<!-- end of results table -->"


# LIMITS

def read_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    rows = []

    def read(path):
        data = tomllib.loads(path.read_text())
        if "include" in data:
            read(ROOT / data["include"])
        rows.extend(data.get("spec", []))

    read(config)
    if not rows:
        raise ValueError(f"{config}: no [[spec]] rows")
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise ValueError(f"row {row['name']} has no limit")


def margin(row, value):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, values):
    return min(values, key=lambda pair: margin(row, pair[1]))


# RUN

def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: header is not row,where,value,...")
        for line, entry in enumerate(reader, start=2):
            try:
                number = float(entry["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: line {line} has the value {entry['value']!r}") from error
            values.setdefault(entry["row"], []).append((entry["where"], number))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def netlist(run, row):
    """What was simulated for the row: the model, the drawn blocks that the deck holds as their
    extraction, or the schematics."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model, fitted to the extracted core"
    folders = sorted((Path(run) / "spec" / bench).glob("*/run.sp"))
    if not folders:
        raise ValueError(f"no run folder of bench {bench} under {run}")
    deck = folders[0].read_text(errors="replace")
    cells = (folders[0].parent / "cells.spice").read_text(errors="replace")
    drawn = re.findall(r"^\* (\w+), extracted", cells, re.MULTILINE)
    held = [block for block in drawn
            if re.search(rf"^x\S*\s.*\b{block}\s*$", deck, re.MULTILINE | re.IGNORECASE)]
    if held:
        return "extracted " + ", ".join(held)
    return "schematic"


# TABLE

def cell(row, pairs):
    if not pairs:
        return ""
    where, value = worst(row, pairs)
    return f"{value:.4g}"


def table(run, rows, values):
    lines = ["| Row | Limit | Unit | tt | slow_cold | fast_hot | Mismatch, worst sample | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], [])
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if not measured:
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | | | | | not measured |")
            continue
        by_corner = [cell(row, [pair for pair in measured if pair[0] == corner]) for corner in CORNERS]
        samples = [pair for pair in measured if "sample" in pair[0]]
        mismatch = ""
        if samples:
            where, value = worst(row, samples)
            mismatch = f"{value:.4g} ({where})"
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(by_corner)} | "
                     f"{mismatch} | {netlist(run, row)} |")
    return "\n".join(lines)


def write(run, title, datasheet=DATASHEET, commit=None):
    text = datasheet.read_text()
    if BEGIN not in text or END not in text:
        raise ValueError(f"{datasheet}: the results table's markers are missing")
    body = table(run, read_rows(), read_values(run))
    commit = commit or git_commit()
    note = (f"Figures of `{title}` on commit {commit}. Each cell is the worst value at that corner, "
            "and the mismatch column the worst of the fixed-seed samples.")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    datasheet.write_text(f"{head}{BEGIN}\n{note}\n\n{body}\n{END}{tail}")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m griplight.datasheet RUN_FOLDER 'RUN TITLE'", file=sys.stderr)
        return 2
    # The commit is read once, before either document changes the tree.
    try:
        commit = git_commit()
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for document in (DATASHEET, README):
        try:
            write(arguments[0], arguments[1], document, commit)
        except (ValueError, OSError, tomllib.TOMLDecodeError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        print(f"wrote the results table of {document.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
