#!/usr/bin/env python3
# ==============================================================================
# fa_tones.py   rejection figures of the tones bench
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Record layout
# ------------------------------------------------------------------------------

WINDOWS = 35
RECORD = 16
OFFSET_WINDOWS = slice(1, 3)
RECORD_START = {"B": 3, "C": 19}
GRID = 312.5e3                 # Hz, one bin of a 16-sample record at 5 MHz
GRID_TOLERANCE = 1.0           # Hz
PASSBAND_EDGE = 2.5e6          # Hz
STOPBAND = (15e6, 40e6)        # Hz
EDGE_BINS = (0, RECORD // 2)   # real-valued bins, measured in two phases


class AnalysisError(Exception):
    pass


@dataclass
class Tone:
    record: str
    frequency: float
    amplitude: float
    phase: str


@dataclass
class ToneGain:
    frequency: float
    bin: int
    records: str
    gain: float
    rejection_db: float = math.nan


@dataclass
class Result:
    rejection_db: float
    gain_db: float
    worst_mhz: float
    offset_mv: float
    wanted: ToneGain
    stopband: list


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def _lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AnalysisError(f"cannot read {path}: {error.strerror}") from None
    return [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.strip().startswith("#")]


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise AnalysisError(f"{path}:{number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise AnalysisError(f"{path}:{number}: '{text}' is not finite")
    return value


def read_samples(path):
    values = [_number(line, path, number) for number, line in _lines(path)]
    if len(values) != WINDOWS:
        raise AnalysisError(f"{path}: {len(values)} samples, {WINDOWS} expected")
    return np.array(values)


def read_tones(path, sweep_set=None):
    """The tones of a list, or of one set of a sweep list, whose lines start
    with the set number."""
    tones = []
    for number, line in _lines(path):
        fields = line.split()
        if sweep_set is not None:
            if len(fields) != 5 or not fields[0].isdigit():
                raise AnalysisError(f"{path}:{number}: expected 'set record frequency amplitude phase'")
            if int(fields[0]) != sweep_set:
                continue
            fields = fields[1:]
        if len(fields) != 4:
            raise AnalysisError(f"{path}:{number}: expected 'record frequency amplitude phase'")
        record, phase = fields[0].upper(), fields[3].lower()
        if record not in RECORD_START:
            raise AnalysisError(f"{path}:{number}: record '{fields[0]}' is not B or C")
        if phase not in ("cos", "sin"):
            raise AnalysisError(f"{path}:{number}: phase '{fields[3]}' is not cos or sin")
        frequency = _number(fields[1], path, number)
        amplitude = _number(fields[2], path, number)
        if frequency <= 0 or amplitude <= 0:
            raise AnalysisError(f"{path}:{number}: frequency and amplitude must be positive")
        tones.append(Tone(record, frequency, amplitude, phase))
    if not tones:
        raise AnalysisError(f"{path}: no tones" + ("" if sweep_set is None else f" in set {sweep_set}"))
    return tones


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def alias_bin(frequency):
    index = round(frequency / GRID)
    if abs(index * GRID - frequency) > GRID_TOLERANCE:
        raise AnalysisError(f"{frequency:g} Hz is not on the {GRID:g} Hz grid")
    index %= RECORD
    return RECORD - index if index > RECORD // 2 else index


def _check_layout(tones):
    for record in RECORD_START:
        bins = sorted(alias_bin(tone.frequency) for tone in tones if tone.record == record)
        if bins != list(range(RECORD // 2 + 1)):
            raise AnalysisError(f"record {record} must hold one tone in each bin 0 to "
                                f"{RECORD // 2}, found bins {bins}")

    wanted = [tone for tone in tones if tone.frequency < PASSBAND_EDGE]
    if len(wanted) != 1:
        raise AnalysisError(f"{len(wanted)} tones below {PASSBAND_EDGE / 1e6:g} MHz, "
                            f"exactly one wanted tone expected")
    if alias_bin(wanted[0].frequency) in EDGE_BINS:
        raise AnalysisError("the wanted tone must not fall in bin 0 or 8")
    for tone in tones:
        if tone is not wanted[0] and not STOPBAND[0] <= tone.frequency <= STOPBAND[1]:
            raise AnalysisError(f"{tone.frequency / 1e6:g} MHz is neither the wanted "
                                f"tone nor in the stopband")
    return wanted[0]


def _edge_part(record, number):
    # Bins 0 and 8 of a real record are real, so each record sees only the
    # projection of the tone on its own phase.
    signs = np.ones(RECORD) if number == 0 else (-1.0) ** np.arange(RECORD)
    return float(np.mean(record * signs))


def analyse(samples, tones):
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (WINDOWS,):
        raise AnalysisError(f"{samples.size} samples, {WINDOWS} expected")
    if not np.all(np.isfinite(samples)):
        raise AnalysisError("samples hold a non-finite value")
    wanted_tone = _check_layout(tones)

    # offset from the zero-input windows
    offset = float(np.mean(samples[OFFSET_WINDOWS]))
    records = {name: samples[start:start + RECORD] - offset
               for name, start in RECORD_START.items()}
    spectra = {name: np.fft.fft(record) for name, record in records.items()}

    # full bins
    gains = []
    for tone in tones:
        number = alias_bin(tone.frequency)
        if number in EDGE_BINS:
            continue
        amplitude = 2 * abs(spectra[tone.record][number]) / RECORD
        gains.append((tone, ToneGain(tone.frequency, number, tone.record,
                                     amplitude / tone.amplitude)))

    # edge bins, cosine and sine phase combined
    edge = [tone for tone in tones if alias_bin(tone.frequency) in EDGE_BINS]
    for index in sorted({round(tone.frequency / GRID) for tone in edge}):
        pair = [tone for tone in edge if round(tone.frequency / GRID) == index]
        frequency = index * GRID
        phases = sorted(tone.phase for tone in pair)
        if phases != ["cos", "sin"] or pair[0].record == pair[1].record:
            raise AnalysisError(f"{frequency / 1e6:g} MHz needs one cos-phase and one "
                                f"sin-phase tone in different records")
        number = alias_bin(frequency)
        parts = [_edge_part(records[tone.record], number) / tone.amplitude for tone in pair]
        gains.append((pair[0], ToneGain(frequency, number, "BC", math.hypot(*parts))))

    # rejection against the wanted tone
    wanted = next(gain for tone, gain in gains if tone is wanted_tone)
    stopband = [gain for tone, gain in gains if tone is not wanted_tone]
    for gain in [wanted] + stopband:
        if not gain.gain > 0:
            raise AnalysisError(f"no output at {gain.frequency / 1e6:g} MHz")
    for gain in stopband:
        gain.rejection_db = 20 * math.log10(wanted.gain / gain.gain)
    worst = min(stopband, key=lambda gain: gain.rejection_db)

    return Result(rejection_db=worst.rejection_db,
                  gain_db=20 * math.log10(wanted.gain),
                  worst_mhz=worst.frequency / 1e6,
                  offset_mv=offset * 1e3,
                  wanted=wanted,
                  stopband=stopband)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Rejection of the tones bench from its 35 output samples.",
        epilog="SAMPLES_FILE holds one differential output sample in volts a line, "
               "window 0 first: window 0 warm-up, windows 1 and 2 zero input, "
               "windows 3 to 18 record B, windows 19 to 34 record C. TONES_FILE "
               "holds one tone a line as 'record frequency_hz amplitude_v phase' "
               "with record B or C, the differential peak amplitude and phase cos "
               "or sin. Lines starting with # are ignored in both.")
    parser.add_argument("samples", metavar="SAMPLES_FILE")
    parser.add_argument("tones", metavar="TONES_FILE")
    parser.add_argument("--set", dest="sweep_set", metavar="N",
                        help="read set N of a sweep list, whose lines start with the set number")
    arguments = parser.parse_args(argv)
    if arguments.sweep_set is not None:
        # sign-off passes a swept parameter as a number such as 3.0
        try:
            number = float(arguments.sweep_set)
        except ValueError:
            number = math.nan
        if not (number.is_integer() and number >= 0):
            parser.error(f"--set takes a whole number, not '{arguments.sweep_set}'")
        arguments.sweep_set = int(number)

    try:
        result = analyse(read_samples(arguments.samples), read_tones(arguments.tones, arguments.sweep_set))
    except AnalysisError as error:
        print(f"fa_tones: error: {error}", file=sys.stderr)
        return 2

    for gain in sorted(result.stopband, key=lambda gain: gain.frequency):
        print(f"tone {gain.records:2s} {gain.frequency / 1e6:8.4f} MHz  bin {gain.bin}  "
              f"rejection {gain.rejection_db:7.2f} dB")
    print(f"rejection_db = {result.rejection_db:.3f}")
    print(f"gain_db = {result.gain_db:.3f}")
    print(f"worst_mhz = {result.worst_mhz:.4f}")
    print(f"offset_mv = {result.offset_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
