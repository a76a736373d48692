#!/usr/bin/env python3
# ==============================================================================
# fa_crossing.py   merged crossing run against the own benches
# ==============================================================================

import argparse
import sys
from pathlib import Path

import fa_record
import fa_times

MERGED = "crossing"

# Figure, own bench, bound, bound taken relative to the own figure.
# The start-up figure moves in whole windows of 200 ns and otherwise only with
# the frame edge. The bias window follows 0.3 V in both runs, so what is left
# of earlier windows in its held output is about 1e-4 of it, and the bound is
# ten times that. The turn-off error is a held-minus-tracked step of 1 to
# 2 mV, which moves by some uV with the time points around track-off, and
# 0.01 points is 45 to 80 uV of the held difference. The offset bound lies
# under the 0.9 mV that the start-up input would leave in the next window.
# Every driver edge sees the same codes and zero input as in its own bench,
# so only the time points that it is interpolated between differ.
FIGURES = (
    ("settle_ns",         "startup",     1.0,   False),
    ("ratio",             "bias",        1e-3,  True),
    ("error_pct",         "sample_hold", 0.01,  False),
    ("offset_mv",         "offset",      0.5,   False),
    ("track_to_reset_ps", "drivers",     1.0,   False),
    ("reset_to_bit_ps",   "drivers",     1.0,   False),
    ("bit_skew_ps",       "drivers",     1.0,   False),
    ("code_hold_ps",      "drivers",     1.0,   False),
)


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_figures(run):
    """Every 'name = value' line of a run's log and of its post script's log."""
    run = Path(run)
    log = run / "run.log"
    if not log.is_file():
        raise CrossingError(f"{log} is missing")
    found = {}
    try:
        for path in (log, run / "post.log"):
            if path.is_file():
                found.update(fa_record.read_measures(path))
    except fa_record.RecordError as error:
        raise CrossingError(str(error)) from None
    return found


def figure(figures, name, run):
    try:
        return fa_record.value(figures, name)
    except fa_record.RecordError as error:
        raise CrossingError(f"{run}: {error}") from None


def crossings(folder):
    merged = Path(folder) / MERGED
    if not merged.is_dir():
        raise CrossingError(f"{merged} is missing")
    names = sorted(path.name for path in merged.iterdir() if path.is_dir())
    if not names:
        raise CrossingError(f"{merged} holds no crossing")
    return names


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(folder, crossing):
    """Rows (figure, own, merged, difference, bound, within) of one crossing."""
    folder = Path(folder)
    merged_run = folder / MERGED / crossing
    merged = read_figures(merged_run)
    rows = []
    for name, bench, bound, relative in FIGURES:
        own_run = folder / bench / crossing
        own = figure(read_figures(own_run), name, own_run)
        value = figure(merged, name, merged_run)
        limit = bound * abs(own) if relative else bound
        rows.append((name, own, value, value - own, limit, abs(value - own) <= limit))
    return rows


def wall_times(folder, crossing):
    """Seconds of the merged run and the sum of the own benches' runs."""
    folder = Path(folder)
    own = sorted({bench for _, bench, _, _ in FIGURES})
    try:
        merged = fa_times.run_seconds(folder / MERGED / crossing / "run.log")
        total = sum(fa_times.run_seconds(folder / bench / crossing / "run.log") for bench in own)
    except fa_times.TimesError as error:
        raise CrossingError(str(error)) from None
    return merged, total


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the merged crossing run with the own benches.")
    parser.add_argument("folder", help="the spec folder of a signoff sim run of both, such as build/crossing_check/spec")
    arguments = parser.parse_args(argv)

    try:
        outside = 0
        for crossing in crossings(arguments.folder):
            rows = compare(arguments.folder, crossing)
            merged, total = wall_times(arguments.folder, crossing)
            print(f"{crossing}")
            print(f"  {'figure':18s} {'own':>12s} {'merged':>12s} {'difference':>12s} {'bound':>10s}")
            for name, own, value, difference, limit, within in rows:
                verdict = "within" if within else "OUTSIDE"
                print(f"  {name:18s} {own:12.6g} {value:12.6g} {difference:12.4g} {limit:10.4g}  {verdict}")
                outside += not within
            print(f"  wall time: merged {merged:.1f} s, own benches {total:.1f} s")
    except CrossingError as error:
        print(f"fa_crossing: error: {error}", file=sys.stderr)
        return 2
    print("every figure within its bound" if not outside else f"{outside} figures outside their bounds")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
