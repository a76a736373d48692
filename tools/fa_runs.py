# ==============================================================================
# fa_runs.py   figures of a signoff sim run folder
# ==============================================================================

import csv
import math
import re
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
STATISTIC = re.compile(r"^(\S+), (\w+) of (\d+) samples$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Values table
# ------------------------------------------------------------------------------

def read_values(path):
    """Rows of values.csv as dicts, with the value as a float."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise RunError(f"{path} has no column {', '.join(missing)}")
            rows = list(reader)
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise RunError(f"{path} is not a CSV table: {error}") from None

    found = []
    for number, row in enumerate(rows, start=2):
        if None in row or any(row[name] is None for name in COLUMNS):
            raise RunError(f"{path} line {number} does not have the {len(COLUMNS)} columns")
        try:
            value = float(row["value"])
        except ValueError:
            raise RunError(f"{path} line {number}: '{row['value']}' is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path} line {number}: the value is not finite")
        found.append({**{name: row[name] for name in COLUMNS}, "value": value})
    if not found:
        raise RunError(f"{path} holds no values")
    return found


def rows_named(values, name, path="values.csv"):
    chosen = [row for row in values if row["row"] == name]
    if not chosen:
        raise RunError(f"{path} has no row {name}")
    return chosen


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def folder_name(where):
    # Same substitution as signoff uses for each run's folder
    return re.sub(r"[^\w.+-]", "_", where)


def read_figures(path):
    """The last value of every 'name = number' line of a log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return figures


def figure(figures, name, path):
    value = figures.get(name)
    if value is None:
        raise RunError(f"{path} prints no {name}")
    if not math.isfinite(value):
        raise RunError(f"{path}: {name} is not finite")
    return value


def sample_folders(bench_folder, corner):
    """Mismatch sample folders of one corner, in sample order."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = []
    if Path(bench_folder).is_dir():
        for entry in Path(bench_folder).iterdir():
            match = pattern.match(entry.name)
            if match and entry.is_dir():
                found.append((int(match[1]), entry))
    return [entry for _, entry in sorted(found)]


def netlists(run):
    """Cells simulated as extracted layout and as schematic in a run."""
    extracted, schematic = [], []
    for path in sorted(Path(run, "netlists").glob("*.spice")):
        name, _, kind = path.stem.partition(".")
        (schematic if kind == "schematic" else extracted).append(name)
    if not extracted and not schematic:
        raise RunError(f"{run} has no netlists folder, so it is not a signoff run folder")
    return extracted, schematic


def netlist_note(run):
    extracted, schematic = netlists(run)
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts)


# ------------------------------------------------------------------------------
# Generated blocks of a document
# ------------------------------------------------------------------------------

def write_block(path, begin, end, text):
    """Replace the one block between the begin and end markers of a document."""
    path = Path(path)
    try:
        content = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.DOTALL)
    if len(pattern.findall(content)) != 1:
        raise RunError(f"{path} must hold exactly one '{begin}' ... '{end}' block")
    path.write_text(pattern.sub(lambda _: f"{begin}\n{text}\n{end}", content))
