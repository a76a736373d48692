#!/usr/bin/env python3
# ==============================================================================
# fa_record.py   held samples of a bench run and their spectra
# ==============================================================================

import argparse
import math
import re
import sys

import numpy as np

RECORD = 16
OFFSET_WINDOWS = (1, 2)
RECORD_START = 3
WANTED_BIN = 1
THIRD_BIN = 3
HD3_SWING = 0.6                # Vpp differential output
READING = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)", re.IGNORECASE)


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def read_measures(path):
    """Every 'name = value' line of an ngspice log, by lower-case name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = READING.match(line)
        if match:
            found[match[1].lower()] = match[2]
    return found


def value(measures, name):
    if name not in measures:
        raise RecordError(f"the log has no measure {name}")
    try:
        number = float(measures[name])
    except ValueError:
        raise RecordError(f"measure {name} is '{measures[name]}', not a number") from None
    if not math.isfinite(number):
        raise RecordError(f"measure {name} is not finite")
    return number


def samples(measures, count):
    """Windows 0 to count - 1, from the measures w00, w01 and so on."""
    return np.array([value(measures, f"w{window:02d}") for window in range(count)])


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def record(held, start=RECORD_START):
    """One record with the offset of the zero-input windows taken out."""
    if len(held) < start + RECORD:
        raise RecordError(f"{len(held)} samples, a record needs {start + RECORD}")
    offset = np.mean([held[window] for window in OFFSET_WINDOWS])
    return held[start:start + RECORD] - offset


def amplitude(part, number):
    """Peak amplitude of bin number, 1 to 7, of a 16-sample record."""
    return 2 * abs(np.fft.fft(part)[number]) / len(part)


def droop(held):
    part = record(held)
    return 20 * math.log10(amplitude(part, WANTED_BIN) / amplitude(part, THIRD_BIN))


def third_harmonic(held, start=RECORD_START):
    """HD3 in dBc and the differential output swing in Vpp of one record."""
    part = record(held, start)
    fundamental = amplitude(part, WANTED_BIN)
    if fundamental == 0:
        raise RecordError("the record holds no wanted tone")
    return 20 * math.log10(amplitude(part, THIRD_BIN) / fundamental), 2 * fundamental


def third_harmonic_at(held, swing=HD3_SWING):
    """HD3 at the given output swing, read on the straight line in dB through
    the two records, which must bracket that swing."""
    points = [third_harmonic(held, start) for start in (RECORD_START, RECORD_START + RECORD)]
    (low_hd3, low_swing), (high_hd3, high_swing) = sorted(points, key=lambda point: point[1])
    if not low_swing <= swing <= high_swing:
        raise RecordError(f"the records swing {low_swing:.3f} and {high_swing:.3f} Vpp, which do not bracket {swing} Vpp")
    share = math.log10(swing / low_swing) / math.log10(high_swing / low_swing)
    return low_hd3 + share * (high_hd3 - low_hd3)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

SETTLE_TOLERANCE = 1e-3        # V, output samples and vcm
RAMP_END = 1e-6                # s
CONFIRMING = 3                 # samples that must agree at the end


def settle_time(times, outputs, references):
    """Time from the end of the supply ramp to the first sample after which
    the output samples and vcm all stay within tolerance of their last value."""
    if not len(times) == len(outputs) == len(references) or len(times) <= CONFIRMING:
        raise RecordError("start-up needs the same number of times, samples and vcm readings, more than three")
    inside = (np.abs(outputs - outputs[-1]) <= SETTLE_TOLERANCE) & (np.abs(references - references[-1]) <= SETTLE_TOLERANCE)
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    if first > len(inside) - CONFIRMING:
        raise RecordError("the last samples still move by more than 1 mV, so nothing shows that the channel settled")
    return times[first] - RAMP_END


# ------------------------------------------------------------------------------
# Weight readings
# ------------------------------------------------------------------------------

def weight_readings(measures, codes):
    """Lines for tools/fa_weights.py: 'warmup reading' of window 0, then
    'code reading [reference]' for each test code in window order.

    Test code k of the list is held in window k + 1. The reference of a
    single bit is the mean of the two halves' conductances, each the current
    through the integrator's input resistor (r) over the voltage between the
    DAC's input (x) and virtual-ground (g) ports. The leg current would also
    count the clear strings' current into vd.
    """
    windows = sum(1 for name in measures if re.fullmatch(r"w\d\d", name))
    if windows != len(codes) + 1:
        raise RecordError(f"the log holds {windows} windows, the warm-up and {len(codes)} codes need {len(codes) + 1}")
    lines = [f"warmup {value(measures, 'w00'):.9e}"]
    for index, code in enumerate(codes):
        reading = value(measures, f"w{index + 1:02d}")
        line = f"{code} {reading:.9e}"
        if code and code & (code - 1) == 0:
            bit = code.bit_length() - 1
            halves = [value(measures, f"r{side}{bit}") / (value(measures, f"x{side}{bit}") - value(measures, f"g{side}{bit}"))
                      for side in "pn"]
            if min(halves) <= 0:
                raise RecordError(f"bit {bit} has a conductance that is not positive: {halves}")
            line += f" {np.mean(halves):.9e}"
        lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from the held samples of a channel bench run.")
    parser.add_argument("mode", choices=("samples", "droop", "hd3", "weights", "settle"))
    parser.add_argument("log", help="ngspice log with measures w00, w01, ...")
    parser.add_argument("--windows", type=int, default=35, help="samples to read (mode samples)")
    parser.add_argument("--codes", default="", help="test codes in window order, with commas (mode weights)")
    arguments = parser.parse_args(argv)

    try:
        measures = read_measures(arguments.log)
        if arguments.mode == "samples":
            print("\n".join(f"{sample:.9e}" for sample in samples(measures, arguments.windows)))
        elif arguments.mode == "droop":
            print(f"droop_db = {droop(samples(measures, RECORD_START + RECORD)):.4f}")
        elif arguments.mode == "hd3":
            held = samples(measures, RECORD_START + 2 * RECORD)
            for start, name in ((RECORD_START, "low"), (RECORD_START + RECORD, "high")):
                hd3, swing = third_harmonic(held, start)
                print(f"hd3_{name}_dbc = {hd3:.3f}")
                print(f"swing_{name}_vpp = {swing:.4f}")
            print(f"hd3_dbc = {third_harmonic_at(held):.3f}")
        elif arguments.mode == "settle":
            count = sum(1 for name in measures if re.fullmatch(r"t\d\d", name))
            times = np.array([value(measures, f"t{k:02d}") for k in range(count)])
            outputs = np.array([value(measures, f"w{k:02d}") for k in range(count)])
            references = np.array([value(measures, f"c{k:02d}") for k in range(count)])
            print(f"settle_ns = {settle_time(times, outputs, references) * 1e9:.1f}")
        else:
            codes = [int(word) for word in arguments.codes.split(",") if word.strip()]
            if not codes:
                raise RecordError("mode weights needs --codes")
            print("\n".join(weight_readings(measures, codes)))
    except RecordError as error:
        print(f"fa_record: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
