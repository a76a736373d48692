#!/usr/bin/env python3
# ==============================================================================
# fa_sweep.py   model sweep beside the transistor tones, per corner
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fa_model  # noqa: E402
import fa_runs   # noqa: E402
import fa_tones  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- sweep table: begin -->"
END = "<!-- sweep table: end -->"
LIMIT_DB = 40.0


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


def read_tones(folder, corner):
    path = Path(folder) / "spec" / "tones" / corner / "samples.txt"
    try:
        result = fa_tones.analyse(fa_tones.read_samples(path),
                                  fa_tones.read_tones(ROOT / "benches" / "tones_list.txt"))
    except fa_tones.AnalysisError as error:
        raise SweepError(str(error)) from None
    return result


def rejection(gains, frequency):
    wanted = fa_model._at(gains, fa_model.WANTED_HZ)
    return 20 * math.log10(wanted / fa_model._at(gains, frequency))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def mark(value, limit):
    return f"{value:.1f}" + (" (miss)" if value < limit else "")


def table(folder, runs, label):
    corners = [corner for corner in CORNERS if corner in runs]
    header = ["MHz"] + [f"{corner} model" for corner in corners] + [f"{corner} transistors" for corner in corners]
    lines = [
        f"The table was written by tools/fa_sweep.py from {label}. Rejection is in dB against the "
        "312.5 kHz tone. The model column comes from the model bench at that corner, and the transistor "
        "column from the tones bench (whole channel, extracted fa_dac, no mismatch) where it has a tone. "
        f"A figure under the {LIMIT_DB:.0f} dB limit is marked as a miss.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    frequencies = sorted(f for f in runs[corners[0]][0] if fa_model.STOPBAND_HZ[0] - 1 <= f <= fa_model.STOPBAND_HZ[1] + 1)
    measured = {corner: {round(tone.frequency): tone.rejection_db for tone in runs[corner][2].stopband}
                for corner in corners}
    for frequency in frequencies:
        cells = [f"{frequency / 1e6:.4f}"]
        cells += [mark(rejection(runs[corner][0], frequency), LIMIT_DB) for corner in corners]
        cells += [mark(measured[corner][round(frequency)], LIMIT_DB) if round(frequency) in measured[corner] else ""
                  for corner in corners]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "The least figures of the same runs are these.", "",
              "| Corner | Model least | At MHz | Transistors least | At MHz | Model gain dB | Transistor gain dB |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        _, figures, tones = runs[corner]
        lines.append(f"| {corner} | {figures['rejection_db']:.1f} | {figures['worst_mhz']:.4f} | "
                     f"{tones.rejection_db:.1f} | {tones.worst_mhz:.4f} | {figures['gain_db']:.2f} | {tones.gain_db:.2f} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(runs, label, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7.0, 4.0), dpi=110)
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    for corner, (gains, _, tones) in runs.items():
        frequencies = sorted(gains)
        axis.plot([f / 1e6 for f in frequencies], [20 * math.log10(gains[f]) for f in frequencies],
                  color=colours[corner], label=f"{corner} model")
        axis.plot([tone.frequency / 1e6 for tone in tones.stopband],
                  [tones.gain_db - tone.rejection_db for tone in tones.stopband],
                  "o", color=colours[corner], markersize=4, label=f"{corner} transistors")
    axis.axhline(-LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
    axis.axvspan(15, 40, color="grey", alpha=0.08)
    axis.set_xlim(0, 40)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("Input frequency (MHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Channel response, model and transistors", fontsize=10)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, label, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Model sweep beside the transistor tones at each corner.")
    parser.add_argument("folder", help="the signoff sim output folder of the model and tones benches")
    parser.add_argument("--label", required=True, help="the run, as the table and plot name it")
    parser.add_argument("--datasheet", help="datasheet whose sweep table block is rewritten")
    parser.add_argument("--plot", help="PNG of the response")
    args = parser.parse_args()
    try:
        runs = {}
        for corner in CORNERS:
            gains, figures = read_model(args.folder, corner)
            runs[corner] = (gains, figures, read_tones(args.folder, corner))
        text = table(args.folder, runs, args.label)
        if args.datasheet:
            fa_runs.write_block(args.datasheet, BEGIN, END, text)
        else:
            print(text)
        if args.plot:
            plot(runs, args.label, args.plot)
    except (SweepError, fa_runs.RunError) as error:
        print(f"fa_sweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
