#!/usr/bin/env python3
# ==============================================================================
# fa_table.py   coefficient table and tones of the FA window
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

ROOT = Path(__file__).resolve().parent.parent
PACKAGE_PATH = ROOT / "rtl" / "fa_table_pkg.sv"
STIMULUS_PATH = ROOT / "benches" / "tones_stimulus.inc"
TONES_PATH = ROOT / "benches" / "tones_list.txt"
SWEEP_STIMULUS_PATH = ROOT / "benches" / "sweep_stimulus.inc"
SWEEP_TONES_PATH = ROOT / "benches" / "sweep_list.txt"
MEASURED_PATH = ROOT / "benches" / "sweep_transistors.txt"

# ------------------------------------------------------------------------------
# Window and DAC
# ------------------------------------------------------------------------------

SLOT = 12.5e-9                 # s, one 80 MHz slot
TAPS = 14                      # slots 1 to 14
RECORD = 16                    # samples per record
GRID = 312.5e3                 # Hz, tone grid
PASSBAND = 312.5e3             # Hz, 0 dB reference
DROOP_FREQUENCY = 937.5e3      # Hz
STOPBAND = (15e6, 40e6)        # Hz
DROOP_LIMIT = 0.3              # dB, design target

UNIT_RESISTANCE = 50e3         # ohm, one res_high_po unit
SWITCH_SHARE = 0.025           # gate share of each branch resistance
FULL_CODE = 255
STRING_MASK = 0x0f             # bits 0 to 3 are series strings
SEARCH_SPAN = 2                # codes either side of the mapped ones

SOURCE_RESISTANCE = 500.0      # ohm, one leg of the 1 kOhm source
# Virtual-ground impedance of the integrator at tt, 300.8 ohm from
# `signoff sim signoff/channel.toml integrator --corner tt` (schematic).
VIRTUAL_GROUND = 301.0         # ohm
SERIES = SOURCE_RESISTANCE + VIRTUAL_GROUND

# corner spread for the tone picks
UNIT_SCALES = (0.85, 1.0, 1.15)
SERIES_SPREAD = (500.0, 750.0, 1000.0, 1250.0, 1500.0)
PICKED_BINS = range(2, 8)
TIE_DB = 0.05                  # measured figures this close leave a bin even

# tones bench stimulus, differential peak volts
WANTED = 312.5e3               # Hz, bin 1
RECORD_B = tuple(15e6 + n * GRID for n in range(9))   # band edge, bins 0 to 8
STOP_AMPLITUDE = 0.1
WANTED_AMPLITUDE = 0.03        # 0.06 Vpp at the output

# transistor sweep: bin 1 holds ten grid tones and only record B can take
# them, so ten runs of the tones bench's form cover the grid
SWEEP_SETS = 10


# ------------------------------------------------------------------------------
# Filter model
# ------------------------------------------------------------------------------

def unit_conductance(unit_resistance=UNIT_RESISTANCE):
    return 1.0 / (16 * unit_resistance * (1 + SWITCH_SHARE))


def dac_resistance(code, unit_resistance=UNIT_RESISTANCE):
    return 1.0 / (np.asarray(code, dtype=float) * unit_conductance(unit_resistance))


def clear_conductance(codes, unit_resistance=UNIT_RESISTANCE):
    # The clear strings of bits 0 to 3 conduct into vd, which sits at the
    # input common mode, so each leg sees them as a load to ground.
    lower = np.asarray(codes, dtype=int) & STRING_MASK
    return (STRING_MASK - lower) * unit_conductance(unit_resistance)


def conductances(codes, series=SERIES, unit_resistance=UNIT_RESISTANCE, source=SOURCE_RESISTANCE):
    # The source and the clear-string load divide the input ahead of the set
    # branches and the virtual ground, series - source.
    codes = np.asarray(codes, dtype=int)
    taps = np.zeros(codes.shape)
    on = codes > 0
    load = 1.0 + source * clear_conductance(codes[on], unit_resistance)
    taps[on] = 1.0 / (source + load * (series - source + dac_resistance(codes[on], unit_resistance)))
    return taps


def response(taps, frequencies):
    taps = np.asarray(taps, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    delays = (np.arange(len(taps)) + 1.5) * SLOT
    phases = np.exp(-2j * np.pi * np.outer(frequencies, delays))
    return SLOT * np.sinc(frequencies * SLOT) * (phases @ taps)


def rejection(taps, frequencies):
    reference = abs(response(taps, PASSBAND)[0])
    return 20 * np.log10(reference / np.abs(response(taps, frequencies)))


def droop(taps):
    return rejection(taps, DROOP_FREQUENCY)[0]


def stopband_grid(points=2501):
    return np.linspace(STOPBAND[0], STOPBAND[1], points)


def tone_grid():
    return STOPBAND[0] + GRID * np.arange(81)


def alias_bin(frequency):
    index = int(np.rint(frequency / GRID)) % RECORD
    return RECORD - index if index > RECORD // 2 else index


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def amplitude(frequencies, half=TAPS // 2):
    """Rows that take half taps to the real amplitude of a symmetric table."""
    offsets = (half - 0.5 - np.arange(half)) * SLOT
    frequencies = np.atleast_1d(frequencies)
    return (np.sinc(frequencies * SLOT)[:, None]
            * 2 * np.cos(2 * np.pi * np.outer(frequencies, offsets)))


def design(points=2501, droop_limit=DROOP_LIMIT):
    # Symmetric taps make the response a real amplitude times a linear phase,
    # so the least rejection is a linear programme in the seven half taps.
    half = TAPS // 2
    stop = amplitude(stopband_grid(points), half)
    passband = amplitude(PASSBAND, half)
    droop_row = amplitude(DROOP_FREQUENCY, half)
    low, high = 10 ** (-droop_limit / 20), 10 ** (droop_limit / 20)

    # variables: half taps, then the stopband bound
    bound = -np.ones((len(stop), 1))
    inequality = np.vstack([
        np.hstack([stop, bound]),
        np.hstack([-stop, bound]),
        np.hstack([-droop_row, [[0.0]]]),
        np.hstack([droop_row, [[0.0]]]),
    ])
    limits = np.concatenate([np.zeros(2 * len(stop)), [-low, high]])
    cost = np.zeros(half + 1)
    cost[-1] = 1.0

    result = linprog(cost, A_ub=inequality, b_ub=limits,
                     A_eq=np.hstack([passband, [[0.0]]]), b_eq=[1.0],
                     bounds=[(0, None)] * (half + 1), method="highs")
    if not result.success:
        raise RuntimeError(f"table design failed: {result.message}")

    half_taps = result.x[:half]
    taps = np.concatenate([half_taps, half_taps[::-1]])
    return taps / taps.max()


def map_codes(taps, series=SERIES, unit_resistance=UNIT_RESISTANCE, source=SOURCE_RESISTANCE):
    # Each code is mapped through its own clear-string load, so the nearest
    # code is taken from the conductances of every code. The switch
    # resistance stays inside each branch and scales with the code.
    taps = np.asarray(taps, dtype=float)
    every = np.arange(1, FULL_CODE + 1)
    values = conductances(every, series, unit_resistance, source)
    wanted = taps / taps.max() * values[-1]
    codes = np.full(len(taps), FULL_CODE)
    for index in np.flatnonzero(taps < taps.max()):
        codes[index] = every[np.argmin(np.abs(values - wanted[index]))]
    return codes


def search_codes(codes, series=SERIES, unit_resistance=UNIT_RESISTANCE, source=SOURCE_RESISTANCE,
                 points=2501, span=SEARCH_SPAN, droop_limit=DROOP_LIMIT):
    """The symmetric table within span codes of each mapped one, peak kept,
    with the highest least rejection in the filter model and droop within
    its limit."""
    codes = np.asarray(codes, dtype=int)
    half = len(codes) // 2
    if not np.array_equal(codes, codes[::-1]):
        raise ValueError("the search needs a symmetric table")
    free = [index for index in range(half) if codes[index] < FULL_CODE]
    stop = amplitude(stopband_grid(points), half)
    reference = amplitude(PASSBAND, half)
    droop_row = amplitude(DROOP_FREQUENCY, half)
    values = np.concatenate([[0.0], conductances(np.arange(1, FULL_CODE + 1), series,
                                                 unit_resistance, source)])

    steps = np.array(np.meshgrid(*[np.arange(-span, span + 1)] * len(free), indexing="ij"))
    steps = steps.reshape(len(free), -1).T
    candidates = np.tile(codes[:half], (len(steps), 1))
    candidates[:, free] = np.clip(candidates[:, free] + steps, 1, FULL_CODE)
    halves = values[candidates].T
    passband = np.abs(reference @ halves)[0]
    least = (passband / np.abs(stop @ halves).max(axis=0))
    droop_db = 20 * np.log10(passband / np.abs(droop_row @ halves)[0])
    least[np.abs(droop_db) > droop_limit] = 0.0
    if not least.max() > 0:
        raise ValueError(f"no table within {span} codes keeps the droop within {droop_limit} dB")
    best = candidates[int(np.argmax(least))]
    return np.concatenate([best, best[::-1]])


# ------------------------------------------------------------------------------
# Tone picks
# ------------------------------------------------------------------------------

def corner_rejection(codes, frequencies):
    worst = np.full(len(frequencies), np.inf)
    for scale in UNIT_SCALES:
        for series in SERIES_SPREAD:
            taps = conductances(codes, series, UNIT_RESISTANCE * scale)
            worst = np.minimum(worst, rejection(taps, frequencies))
    return worst


def read_measured(path=MEASURED_PATH):
    """{frequency: least rejection over the corners} of the transistor sweep."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    measured = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: '{line}' is not a row of numbers") from None
        if len(values) < 2 or not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: expected a frequency and at least one rejection")
        frequency = values[0]
        if frequency in measured:
            raise ValueError(f"{path}:{number}: {frequency:g} Hz given twice")
        measured[frequency] = min(values[1:])
    grid = set(tone_grid())
    if set(measured) != grid:
        raise ValueError(f"{path}: {len(set(measured) & grid)} of the {len(grid)} grid tones")
    return measured


def pick_tones(codes, measured):
    # Record B already holds the band edge, where every bin is at its worst,
    # so record C takes the worst of the rest of the grid on transistors. A
    # bin whose worst tones the sweep leaves even takes the one the filter
    # model rejects least over the corner spread.
    grid = np.array([f for f in tone_grid() if min(abs(f - b) for b in RECORD_B) > 1.0])
    model = dict(zip(grid, corner_rejection(codes, grid)))
    picks = {}
    for number in PICKED_BINS:
        members = [f for f in grid if alias_bin(f) == number]
        if not members:
            raise ValueError(f"no grid frequency in bin {number}")
        least = min(measured[f] for f in members)
        even = [f for f in members if measured[f] <= least + TIE_DB]
        picks[number] = float(min(even, key=lambda f: model[f]))
    return picks


# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

def banner(mark, name, description, note=""):
    """The ruled title and generated-file line of a generated file."""
    rule = mark + " " + "=" * 78
    return [rule, f"{mark} {name}   {description}", rule,
            f"{mark} Generated by tools/fa_table.py; do not edit.{note}"]


def stimulus_head(name, description, note=""):
    return banner("*", name, description, note) + [
        f".param ab = {STOP_AMPLITUDE:g}",
        f".param aw = {WANTED_AMPLITUDE:g}",
        f".param fwanted = {int(round(WANTED))}",
    ]


def render_package(codes):
    entries = ", ".join(f"8'd{int(code)}" for code in reversed(list(codes)))
    return (
        "// ==============================================================================\n"
        "// fa_table_pkg.sv   coefficient table of the FA window\n"
        "// ==============================================================================\n"
        "// Generated by tools/fa_table.py; do not edit.\n"
        "package fa_table_pkg;\n"
        f"  localparam int TAPS = {len(codes)};\n"
        f"  localparam logic [8*TAPS-1:0] COEFFICIENTS = {{{entries}}};\n"
        "endpackage\n"
    )


def stimulus_tones(picks, record_b=RECORD_B):
    """(record, frequency, amplitude, phase) in the order of the bench's source."""
    tones = [("B", frequency, STOP_AMPLITUDE, ("cos", "sin")[n % 2]) for n, frequency in enumerate(record_b)]
    tones[-1] = ("B", record_b[-1], STOP_AMPLITUDE, "cos")
    tones.append(("C", WANTED, WANTED_AMPLITUDE, "cos"))
    tones.append(("C", record_b[0], STOP_AMPLITUDE, "sin"))
    tones += [("C", picks[number], STOP_AMPLITUDE, ("cos", "sin")[number % 2]) for number in sorted(picks)]
    tones.append(("C", record_b[-1], STOP_AMPLITUDE, "sin"))
    return tones


def sweep_sets(count=SWEEP_SETS):
    """Record B and record C tones of each run of the transistor sweep.

    Run s takes the s-th grid tone of each bin, in frequency order and
    cycling, into record B, and the tone half a bin's list further on into
    record C, so every grid tone lies in at least one run.
    """
    members = {number: [f for f in tone_grid() if alias_bin(f) == number] for number in range(RECORD // 2 + 1)}
    sets = []
    for index in range(count):
        record_b = tuple(float(members[n][index % len(members[n])]) for n in range(RECORD // 2 + 1))
        picks = {n: float(members[n][(index + len(members[n]) // 2) % len(members[n])]) for n in PICKED_BINS}
        sets.append((record_b, picks))
    return sets


def render_stimulus(picks):
    lines = stimulus_head("tones_stimulus.inc", "stopband and wanted tones of the tones bench")
    lines += [f".param fb{n} = {int(round(frequency))}" for n, frequency in enumerate(RECORD_B)]
    for number in sorted(picks):
        lines.append(f".param fc{number} = {int(round(picks[number]))}")
    return "\n".join(lines) + "\n"


def render_sweep_stimulus(sets):
    lines = stimulus_head("sweep_stimulus.inc", "tones of each run of the transistor sweep",
                          " sweep_set selects the run.")
    lines.insert(4, ".param sweep_set = 0")

    def chain(values):
        text = f"{int(round(values[-1]))}"
        for index in range(len(values) - 2, -1, -1):
            text = f"sweep_set == {index} ? {int(round(values[index]))} : {text}"
        return "{" + text + "}"

    for n in range(RECORD // 2 + 1):
        lines.append(f".param fb{n} = {chain([record_b[n] for record_b, _ in sets])}")
    for number in PICKED_BINS:
        lines.append(f".param fc{number} = {chain([picks[number] for _, picks in sets])}")
    return "\n".join(lines) + "\n"


def render_sweep_tones(sets):
    lines = banner("#", "sweep_list.txt", "tones of each run of the transistor sweep, for tools/fa_tones.py")
    lines.append("# set  record  frequency_hz  amplitude_v  phase")
    for index, (record_b, picks) in enumerate(sets):
        lines += [f"{index}  {record}  {int(round(frequency))}  {amplitude:g}  {phase}"
                  for record, frequency, amplitude, phase in stimulus_tones(picks, record_b)]
    return "\n".join(lines) + "\n"


def render_tones(picks):
    lines = banner("#", "tones_list.txt", "tones of the tones bench, for tools/fa_tones.py")
    lines.append("# record  frequency_hz  amplitude_v  phase")
    lines += [f"{record}  {int(round(frequency))}  {amplitude:g}  {phase}"
              for record, frequency, amplitude, phase in stimulus_tones(picks)]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Design the FA coefficient table, map it to DAC codes and "
                    "pick the record C tones of the tones bench.")
    parser.add_argument("--series", type=float, default=SERIES, metavar="OHMS",
                        help=f"common series term, source plus virtual ground "
                             f"(default {SERIES:g})")
    parser.add_argument("--check", action="store_true",
                        help="compare the generated files with those in the "
                             "tree and exit non-zero on a difference")
    arguments = parser.parse_args(argv)
    if not np.isfinite(arguments.series) or arguments.series < 0:
        parser.error("--series must be a finite, non-negative resistance")

    # The searched table gains 4.7 dB in the filter model and loses 3.5 to 4.7
    # dB on transistors at the band edge, so it is printed and not taken.
    taps = design()
    codes = map_codes(taps, arguments.series)
    searched = search_codes(codes, arguments.series)
    dense = stopband_grid()
    try:
        picks = pick_tones(codes, read_measured())
    except ValueError as error:
        print(f"fa_table: error: {error}", file=sys.stderr)
        return 2

    print("taps      " + " ".join(f"{tap:.4f}" for tap in taps))
    print(f"ideal     {rejection(taps, dense).min():.2f} dB least rejection, "
          f"{droop(taps):.3f} dB droop")
    for name, table in (("mapped", codes), ("searched", searched)):
        quantised = conductances(table, arguments.series)
        rejections = rejection(quantised, dense)
        worst = int(np.argmin(rejections))
        print(f"{name:<9} " + " ".join(str(code) for code in table[:len(table) // 2]))
        print(f"          {rejections[worst]:.2f} dB least rejection at "
              f"{dense[worst] / 1e6:.4f} MHz, {droop(quantised):.3f} dB droop, "
              f"series {arguments.series:g} ohm")
    print("picks     " + " ".join(f"bin {number} {picks[number] / 1e6:.4f} MHz"
                                  for number in sorted(picks)))

    sets = sweep_sets()
    outputs = {PACKAGE_PATH: render_package(codes), STIMULUS_PATH: render_stimulus(picks),
               TONES_PATH: render_tones(picks), SWEEP_STIMULUS_PATH: render_sweep_stimulus(sets),
               SWEEP_TONES_PATH: render_sweep_tones(sets)}
    if arguments.check:
        stale = [path for path, text in outputs.items()
                 if not path.exists() or path.read_text() != text]
        for path in stale:
            print(f"fa_table: {path.relative_to(ROOT)} differs from the script's output",
                  file=sys.stderr)
        return 1 if stale else 0

    for path, text in outputs.items():
        path.write_text(text)
        print(f"wrote     {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
