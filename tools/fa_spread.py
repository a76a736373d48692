#!/usr/bin/env python3
# ==============================================================================
# fa_spread.py   worst, mean and spread of sampled rows
# ==============================================================================

import argparse
import csv
import math
import re
import sys

import numpy as np

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class SpreadError(Exception):
    pass


# ------------------------------------------------------------------------------
# Values table
# ------------------------------------------------------------------------------

def read_values(path):
    """Sampled values of each row, as {row: {corner: [values]}}, from values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, row in enumerate(rows, start=2):
        if not row.get("row") or not row.get("where") or row.get("value") is None:
            raise SpreadError(f"{path} line {number} is not a row, place and value")
        try:
            value = float(row["value"])
        except ValueError:
            raise SpreadError(f"{path} line {number}: '{row['value']}' is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{path} line {number}: the value is not finite")
        match = SAMPLE.match(row["where"])
        if match:
            found.setdefault(row["row"], {}).setdefault(match[1], []).append(value)
    return found


def spread(values, worst):
    """Worst, mean and sample sigma of one row's samples; worst is 'min' or 'max'."""
    if len(values) < 2:
        raise SpreadError(f"{len(values)} samples give no spread")
    data = np.array(values)
    pick = data.min() if worst == "min" else data.max()
    return pick, data.mean(), data.std(ddof=1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst, mean and spread of sampled rows.")
    parser.add_argument("values", help="values.csv left by signoff sim")
    parser.add_argument("rows", nargs="+", help="ROW=min or ROW=max, the side on which the row fails")
    arguments = parser.parse_args(argv)

    try:
        found = read_values(arguments.values)
        for item in arguments.rows:
            name, _, worst = item.partition("=")
            if worst not in ("min", "max"):
                raise SpreadError(f"'{item}' must be ROW=min or ROW=max")
            if name not in found:
                raise SpreadError(f"{arguments.values} has no samples of row {name}")
            for corner, values in sorted(found[name].items()):
                pick, mean, sigma = spread(values, worst)
                print(f"{name} {corner}: {len(values)} samples, worst {pick:.4g}, "
                      f"mean {mean:.4g}, sigma {sigma:.3g}")
    except SpreadError as error:
        print(f"fa_spread: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
