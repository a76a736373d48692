#!/usr/bin/env python3
# ==============================================================================
# fa_plot_offset.py   output offset of the mismatch samples
# ==============================================================================

import argparse
import math
import statistics
import sys
from pathlib import Path

import fa_runs
from fa_runs import RunError

ROW = "offset"
FIGURE = "offset_mv"
LIMIT_MV = 12.0


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_offsets(run):
    """{corner: (sample offsets in mV, (mean - 3 sigma, mean + 3 sigma))} of the offset row."""
    run = Path(run)
    path = run / "spec" / "values.csv"
    rows = fa_runs.rows_named(fa_runs.read_values(path), ROW, path)

    bounds = {}
    for row in rows:
        match = fa_runs.STATISTIC.match(row["where"])
        if not match or match[2] != "3sigma":
            raise RunError(f"{path}: {ROW} at '{row['where']}' is not a 3sigma figure of samples")
        bounds.setdefault((match[1], int(match[3])), []).append(row["value"])

    found = {}
    for (corner, count), pair in bounds.items():
        if len(pair) != 2:
            raise RunError(f"{path}: {ROW} at {corner} has {len(pair)} values, not the two 3sigma bounds")
        folders = fa_runs.sample_folders(run / "spec" / "offset", corner)
        if len(folders) != count:
            raise RunError(f"{run}: {len(folders)} offset sample folders at {corner}, but {path} names {count}")
        offsets = [fa_runs.figure(fa_runs.read_figures(folder / "run.log"), FIGURE, folder / "run.log")
                   for folder in folders]
        mean, sigma = statistics.fmean(offsets), statistics.stdev(offsets)
        low, high = sorted(pair)
        if not (math.isclose(mean - 3 * sigma, low, rel_tol=1e-6, abs_tol=1e-9)
                and math.isclose(mean + 3 * sigma, high, rel_tol=1e-6, abs_tol=1e-9)):
            raise RunError(f"{run}: the samples at {corner} give {mean - 3 * sigma:.4g} to "
                           f"{mean + 3 * sigma:.4g} mV, but {path} gives {low:.4g} to {high:.4g}")
        found[corner] = (offsets, (low, high))
    return found


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(found, output, title, footnote):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=110)
    for index, (corner, (offsets, (low, high))) in enumerate(found.items()):
        count = len(offsets)
        spread = [index + 0.25 * ((sample % 5) - 2) / 2 for sample in range(count)]
        axes.plot(spread, offsets, "o", markersize=4, color="tab:blue", alpha=0.8)
        mean = (low + high) / 2
        axes.plot([index - 0.3, index + 0.3], [mean, mean], color="black", linewidth=1)
        axes.errorbar(index + 0.4, mean, yerr=(high - low) / 2, color="tab:green", capsize=4, linewidth=1.2)
        worst = max(abs(low), abs(high))
        axes.text(index + 0.47, high, f"3 sigma\n{low:.2f} to {high:.2f} mV\n|worst| {worst:.2f} mV",
                  fontsize=7, va="top", color="tab:green")

    for level in (LIMIT_MV, -LIMIT_MV):
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=1)
    axes.text(-0.45, LIMIT_MV, f"limit {LIMIT_MV:g} mV", va="bottom", fontsize=8, color="tab:red")
    axes.axhline(0, color="grey", linewidth=0.6)

    axes.set_xticks(range(len(found)))
    axes.set_xticklabels([f"{corner}\n{len(offsets)} samples" for corner, (offsets, _) in found.items()])
    axes.set_xlim(-0.6, len(found) - 0.1)
    axes.set_ylim(-1.25 * LIMIT_MV, 1.25 * LIMIT_MV)
    axes.set_ylabel("differential output offset (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    figure.text(0.01, 0.01, footnote, fontsize=6.5, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the offset of each mismatch sample of an offset run.")
    parser.add_argument("run", help="folder that signoff sim wrote (--out)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--command", default="", help="command that made the run, for the footnote")
    arguments = parser.parse_args(argv)

    try:
        found = read_offsets(arguments.run)
        note = fa_runs.netlist_note(arguments.run)
        title = f"Untrimmed output offset of the mismatch samples ({Path(arguments.run).name})"
        footnote = f"{arguments.command or 'run folder ' + arguments.run}\n{note}"
        draw(found, arguments.output, title, footnote)
    except RunError as error:
        print(f"fa_plot_offset: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"fa_plot_offset: error: cannot write {arguments.output}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
