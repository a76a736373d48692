#!/usr/bin/env python3
# ==============================================================================
# fa_sweep.py   model sweep beside the transistor sweep, per corner
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fa_model  # noqa: E402
import fa_runs   # noqa: E402
import fa_table  # noqa: E402
import fa_tones  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- sweep table: begin -->"
END = "<!-- sweep table: end -->"
LIMIT_DB = 40.0
SWEEP_SETS = 10
SWEEP_LIST = ROOT / "benches" / "sweep_list.txt"
GRID = fa_table.tone_grid()
BANDS = tuple((low * 1e6, (low + 5) * 1e6) for low in range(15, 40, 5))


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_model(folder, corner):
    path = Path(folder) / "spec" / "model" / corner / "sweep.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].strip() != "frequency_hz,gain":
        raise SweepError(f"{path}: the header is not 'frequency_hz,gain'")
    gains = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            frequency, gain = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise SweepError(f"{path}:{number}: '{line}'") from None
        if len(fields) != 2 or not (math.isfinite(gain) and gain > 0):
            raise SweepError(f"{path}:{number}: '{line}'")
        gains[frequency] = gain
    try:
        figures = fa_model.sweep_figures(gains)
    except fa_model.ModelError as error:
        raise SweepError(f"{path}: {error}") from None
    return gains, figures


def merge(results):
    """{frequency: worst rejection} and the mean gain of several tones analyses.

    A tone that two records or two runs hold is measured more than once, and
    its worst figure is kept. The largest spread between repeats is returned
    too, as a check of the records against each other.
    """
    found, gains = {}, []
    for result in results:
        for tone in result.stopband:
            found.setdefault(int(round(tone.frequency)), []).append(tone.rejection_db)
        gains.append(result.gain_db)
    if not gains:
        raise SweepError("no sweep run to merge")
    spread = max((max(values) - min(values) for values in found.values()), default=0.0)
    return {frequency: min(values) for frequency, values in found.items()}, float(np.mean(gains)), spread


def read_transistors(folder, corner, sets=SWEEP_SETS):
    results = []
    for number in range(sets):
        path = Path(folder) / "spec" / "sweep" / f"{corner}_sweep_set_{number}.0" / "samples.txt"
        try:
            results.append(fa_tones.analyse(fa_tones.read_samples(path), fa_tones.read_tones(SWEEP_LIST, number)))
        except fa_tones.AnalysisError as error:
            raise SweepError(str(error)) from None
    rejections, gain, spread = merge(results)
    missing = sorted({int(round(f)) for f in GRID} - set(rejections))
    if missing:
        raise SweepError(f"the transistor sweep at {corner} lacks {len(missing)} grid tones, "
                         f"first {missing[0] / 1e6:g} MHz")
    return rejections, gain, spread


def rejection(gains, frequency):
    wanted = fa_model._at(gains, fa_model.WANTED_HZ)
    return 20 * math.log10(wanted / fa_model._at(gains, frequency))


def band_least(rejections):
    """Least rejection and its frequency in each 5 MHz band, the top band with 40 MHz."""
    least = []
    for low, high in BANDS:
        top = high == fa_model.STOPBAND_HZ[1]
        inside = {f: r for f, r in rejections.items()
                  if low - 1 <= f and (f < high - 1 or (top and f <= high + 1))}
        if not inside:
            raise SweepError(f"no tone from {low / 1e6:g} to {high / 1e6:g} MHz")
        worst = min(inside, key=inside.get)
        least.append((inside[worst], worst))
    return least


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def mark(value, limit):
    return f"{value:.1f}" + (" (miss)" if value < limit else "")


def model_rejections(gains):
    return {int(round(f)): rejection(gains, f) for f in GRID}


def table(runs, label):
    corners = [corner for corner in CORNERS if corner in runs]
    header = ["MHz"] + [f"{corner} model" for corner in corners] + [f"{corner} transistors" for corner in corners]
    lines = [
        f"The tables were written by tools/fa_sweep.py from {label}. Rejection is in dB against the "
        "312.5 kHz tone. The model columns come from the model bench at each corner, and the transistor "
        "columns from the transistor sweep (bench sweep, ten runs of the tones bench's records a corner, "
        "whole channel, extracted fa_dac, no mismatch), which holds every grid tone. Where a tone lies in "
        f"two records, the worse figure is given. A figure under the {LIMIT_DB:.0f} dB limit is marked as a miss.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    for frequency in sorted(int(round(f)) for f in GRID):
        cells = [f"{frequency / 1e6:.4f}"]
        cells += [mark(runs[corner]["model"][frequency], LIMIT_DB) for corner in corners]
        cells += [mark(runs[corner]["transistors"][frequency], LIMIT_DB) for corner in corners]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "The least figure in each 5 MHz band of the same runs is given below, model against "
              "transistors, with the frequency in MHz and the model's error (model less transistors).", "",
              "| Corner | Band MHz | Model least | At | Transistors least | At | Error dB |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        model = band_least(runs[corner]["model"])
        measured = band_least(runs[corner]["transistors"])
        for (low, high), (m_value, m_at), (t_value, t_at) in zip(BANDS, model, measured):
            lines.append(f"| {corner} | {low / 1e6:.0f} to {high / 1e6:.0f} | {m_value:.1f} | {m_at / 1e6:.4f} | "
                         f"{t_value:.1f} | {t_at / 1e6:.4f} | {m_value - t_value:+.1f} |")

    lines += ["", "The least figures over all 81 tones and the passband gain of the same runs are these.", "",
              "| Corner | Model least | At MHz | Transistors least | At MHz | Error dB | Model gain dB | Transistor gain dB | Repeat spread dB |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        run = runs[corner]
        model_at = min(run["model"], key=run["model"].get)
        measured_at = min(run["transistors"], key=run["transistors"].get)
        error = run["model"][model_at] - run["transistors"][measured_at]
        lines.append(f"| {corner} | {run['model'][model_at]:.1f} | {model_at / 1e6:.4f} | "
                     f"{run['transistors'][measured_at]:.1f} | {measured_at / 1e6:.4f} | {error:+.1f} | "
                     f"{run['figures']['gain_db']:.2f} | {run['gain_db']:.2f} | {run['spread']:.2f} |")
    return "\n".join(lines)


def render_picks(runs, label):
    """The transistor sweep's rejection of each grid tone, for the table script's picks."""
    corners = [corner for corner in CORNERS if corner in runs]
    lines = [
        "# ==============================================================================",
        "# sweep_transistors.txt   transistor sweep of the grid tones, for tools/fa_table.py",
        "# ==============================================================================",
        f"# Generated by tools/fa_sweep.py from {label}; do not edit.",
        "# frequency_hz  " + "  ".join(f"{corner}_db" for corner in corners),
    ]
    for frequency in sorted(int(round(f)) for f in GRID):
        lines.append(f"{frequency}  " + "  ".join(f"{runs[corner]['transistors'][frequency]:.2f}" for corner in corners))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(runs, model_gains, label, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7.0, 4.0), dpi=110)
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    for corner, run in runs.items():
        gains = model_gains[corner]
        frequencies = sorted(gains)
        axis.plot([f / 1e6 for f in frequencies], [20 * math.log10(gains[f]) for f in frequencies],
                  color=colours[corner], label=f"{corner} model")
        tones = sorted(run["transistors"])
        axis.plot([f / 1e6 for f in tones], [run["gain_db"] - run["transistors"][f] for f in tones],
                  "o", color=colours[corner], markersize=3, label=f"{corner} transistors")
    axis.axhline(-LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
    axis.axvspan(15, 40, color="grey", alpha=0.08)
    axis.set_xlim(0, 40)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("Input frequency (MHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Channel response, model and transistor sweep", fontsize=10)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, label, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Model sweep beside the transistor sweep at each corner.")
    parser.add_argument("--model", required=True, help="signoff sim output folder of the model bench")
    parser.add_argument("--transistors", required=True, help="signoff sim output folder of the sweep bench")
    parser.add_argument("--label", required=True, help="the run, as the tables and plot name it")
    parser.add_argument("--datasheet", help="datasheet whose sweep table block is rewritten")
    parser.add_argument("--plot", help="PNG of the response")
    parser.add_argument("--picks", help="file of the transistor figures for the table script's tone picks")
    args = parser.parse_args(argv)
    try:
        runs, model_gains = {}, {}
        for corner in CORNERS:
            gains, figures = read_model(args.model, corner)
            measured, gain_db, spread = read_transistors(args.transistors, corner)
            model_gains[corner] = gains
            runs[corner] = {"model": model_rejections(gains), "figures": figures,
                            "transistors": measured, "gain_db": gain_db, "spread": spread}
        text = table(runs, args.label)
        if args.datasheet:
            fa_runs.write_block(args.datasheet, BEGIN, END, text)
        else:
            print(text)
        if args.picks:
            Path(args.picks).write_text(render_picks(runs, args.label))
        if args.plot:
            plot(runs, model_gains, args.label, args.plot)
    except (SweepError, fa_runs.RunError) as error:
        print(f"fa_sweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
