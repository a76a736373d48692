#!/usr/bin/env python3
# ==============================================================================
# fa_plot_weights.py   recovered bit weights against binary
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import fa_runs
from fa_runs import RunError

BITS = 8
ROW = "bit_weights"
LIMIT_LSB = 0.75
# weight_error_lsb is printed to four decimals, and each weight also to four
AGREEMENT_LSB = 2e-4


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_errors(run):
    """{where: [error of bit 0 .. 7 against binary, LSB]} for every sample of the row."""
    run = Path(run)
    path = run / "spec" / "values.csv"
    rows = fa_runs.rows_named(fa_runs.read_values(path), ROW, path)
    errors = {}
    for row in rows:
        where = row["where"]
        if not fa_runs.SAMPLE.match(where):
            raise RunError(f"{path}: {ROW} at '{where}' is not one mismatch sample")
        log = run / "spec" / "weights" / fa_runs.folder_name(where) / "post.log"
        figures = fa_runs.read_figures(log)
        weights = [fa_runs.figure(figures, f"weight_{bit}", log) for bit in range(BITS)]
        if not math.isclose(sum(weights), 255, abs_tol=BITS * 1e-4):
            raise RunError(f"{log}: the weights add up to {sum(weights):.4f}, not 255")
        bit_errors = [weight - 2 ** bit for bit, weight in enumerate(weights)]
        worst = max(abs(error) for error in bit_errors)
        if abs(worst - row["value"]) > AGREEMENT_LSB:
            raise RunError(f"{log}: worst error {worst:.4f} LSB, but {path} gives {row['value']:.4f} at {where}")
        errors[where] = bit_errors
    return errors


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(errors, output, title, footnote):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(dict.fromkeys(where.split()[0] for where in errors))
    counts = {corner: sum(where.split()[0] == corner for where in errors) for corner in corners}
    colours = dict(zip(corners, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=110)

    for index, (where, bit_errors) in enumerate(errors.items()):
        corner = where.split()[0]
        shift = (corners.index(corner) - (len(corners) - 1) / 2) * 0.22
        bits = [bit + shift for bit in range(BITS)]
        first = all(other.split()[0] != corner for other in list(errors)[:index])
        axes.plot(bits, bit_errors, "o", markersize=3.5, color=colours.get(corner, "black"),
                  alpha=0.75, label=f"{corner}, {counts[corner]} samples" if first else None)

    for level in (LIMIT_LSB, -LIMIT_LSB):
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=1)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.text(BITS - 0.5, LIMIT_LSB, f"limit {LIMIT_LSB} LSB", ha="right", va="bottom", fontsize=8, color="tab:red")

    axes.set_xticks(range(BITS))
    axes.set_xlim(-0.6, BITS - 0.4)
    axes.set_ylim(-1.0, 1.0)
    axes.set_xlabel("bit")
    axes.set_ylabel("weight - 2^bit (LSB of 255)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, footnote, fontsize=6.5, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the recovered bit weights of a weights run against binary.")
    parser.add_argument("run", help="folder that signoff sim wrote (--out)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--command", default="", help="command that made the run, for the footnote")
    arguments = parser.parse_args(argv)

    try:
        errors = read_errors(arguments.run)
        note = fa_runs.netlist_note(arguments.run)
        worst = max(abs(error) for bit_errors in errors.values() for error in bit_errors)
        title = f"Bit weights against binary, worst {worst:.4f} LSB ({Path(arguments.run).name})"
        footnote = f"{arguments.command or 'run folder ' + arguments.run}\n{note}"
        draw(errors, arguments.output, title, footnote)
    except RunError as error:
        print(f"fa_plot_weights: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"fa_plot_weights: error: cannot write {arguments.output}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
