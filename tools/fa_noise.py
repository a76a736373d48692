#!/usr/bin/env python3
# ==============================================================================
# fa_noise.py   sampled input noise from held-state spectra
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

T_SLOT = 12.5e-9               # s
SAMPLE_RATE = 5e6              # Hz
SAMPLE_TIME = 16 * T_SLOT      # end of slot 15, from the start of slot 0
BAND = (0.1e6, 2.5e6)          # Hz, input noise band
SIGNAL = 312.5e3               # Hz, passband reference
FLOOR_BAND = (0.1e6, 20e6)     # Hz, where every held integrator is ideal
BASEBAND_POINTS = 400
SUM_TOLERANCE = 1e-3           # groups against the total, relative
FLAT_TOLERANCE = 0.1           # held gain times w over the floor band
LEAST_TAIL_SLOPE = 1.5         # spectra must fall faster than 1/f^1.5 at the top
CATEGORIES = ("resistor", "inverter", "ktc", "other")
TABLE = Path("rtl/fa_table_pkg.sv")


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_table(path):
    """The 14 codes of the coefficient table, slot 1 first."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    taps = re.search(r"TAPS\s*=\s*(\d+)", text)
    body = re.search(r"COEFFICIENTS\s*=\s*\{([^}]*)\}", text)
    if not taps or not body:
        raise NoiseError(f"{path} has no TAPS and COEFFICIENTS")
    codes = [int(word) for word in re.findall(r"8'd(\d+)", body[1])]
    if len(codes) != int(taps[1]) or not all(0 < code < 256 for code in codes):
        raise NoiseError(f"{path} gives {len(codes)} codes for {taps[1]} taps, or a code out of 1 to 255")
    # The packed literal lists the last tap first.
    return codes[::-1]


def read_spectra(path):
    """Frequency and every noise density column of one wrdata file."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise NoiseError(f"{path} lacks the frequency, onoise_spectrum or inoise_spectrum columns")
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise NoiseError(f"{path} has fewer than 10 rows or a ragged row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise NoiseError(f"{path} holds a value that is not finite, or a negative density")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path} has frequencies that are not positive and rising")
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        if name != "frequency":
            columns[name] = data[:, index]
    return frequency, columns


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

def device_of(name):
    """(instance path, part) of a device noise vector, part '' for the device
    total; None for vectors that repeat a part of another, and for the sums."""
    if name in ("onoise_spectrum", "inoise_spectrum"):
        return None
    match = re.fullmatch(r"onoise\.[a-z]\.(.+)", name)
    if match:
        words = match[1].split(".")
        leaf = next((k for k, word in enumerate(words) if not word.startswith("x")), None)
        if not leaf:
            raise NoiseError(f"cannot read the device of {name}")
        part = ".".join(words[leaf + 1:])
        return ".".join(words[:leaf]), part
    match = re.fullmatch(r"onoise_r\.(.+)\.([^.]+)", name) or re.fullmatch(r"onoise_()([^.]+)", name)
    if match:
        if match[2].endswith(("_thermal", "_1overf")):
            return None
        return (match[1] or match[2]), ""
    raise NoiseError(f"unknown noise vector {name}")


def category_of(path):
    """Noise category of an instance path of the noise bench."""
    if re.fullmatch(r"xint[pn]\.xm[np]", path):
        return "inverter"
    if re.fullmatch(r"xint[pn]\.xr[np]|xsh[pn]\..*", path):
        return "ktc"
    if re.fullmatch(r"rs[pn]|xint[pn]\.xrs|xdac\..*", path):
        return "resistor"
    return "other"


def grouped(columns):
    """Output power density of each category, plus 'flicker' (the integrator
    inverters' 1/f part, which 'inverter' then leaves out)."""
    total = columns["onoise_spectrum"] ** 2
    powers = {key: np.zeros_like(total) for key in CATEGORIES + ("flicker",)}
    for name, density in columns.items():
        device = device_of(name)
        if device is None:
            continue
        path, part = device
        if path.startswith("xrchk"):
            continue
        category = category_of(path)
        if part == "":
            powers[category] += density ** 2
        elif part == "1overf" and category == "inverter":
            powers["inverter"] -= density ** 2
            powers["flicker"] += density ** 2
    summed = sum(powers.values())
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
        raise NoiseError("the device densities do not add up to the total output noise")
    return powers


# ------------------------------------------------------------------------------
# Held states
# ------------------------------------------------------------------------------

def white_floor(frequency, rate, band=FLOOR_BAND):
    """Level a of the fit a + b f^2 to a rate density over the band, so that
    the rise from the input capacitance of the inverter is left out."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise NoiseError("fewer than four points in the floor band")
    y = rate[inside]
    if np.all(y == 0):
        return 0.0
    if np.any(y <= 0):
        raise NoiseError("a held-state density is zero inside the floor band")
    matrix = np.column_stack((1 / y, frequency[inside] ** 2 / y))
    level, _ = np.linalg.lstsq(matrix, np.ones_like(y), rcond=None)[0]
    return float(min(max(level, 0.0), y.min()))


def integration_state(frequency, columns, baseband):
    """Charge-rate floors (V^2/s per category), the flicker rate on the
    baseband grid (V^2/s^2/Hz) and the signal rate G/C_f (1/s) of one code."""
    powers = grouped(columns)
    omega2 = (2 * math.pi * frequency) ** 2
    floors = {key: white_floor(frequency, powers[key] * omega2) for key in CATEGORIES}
    flicker = np.exp(np.interp(np.log(baseband), np.log(frequency), np.log(powers["flicker"] * omega2 + 1e-300)))
    inside = (frequency >= FLOOR_BAND[0]) & (frequency <= FLOOR_BAND[1])
    if np.any(columns["inoise_spectrum"][inside] <= 0):
        raise NoiseError("a held state has no input-referred noise, so its gain is unknown")
    gain = (columns["onoise_spectrum"] / columns["inoise_spectrum"] * 2 * math.pi * frequency)[inside]
    rate = float(np.median(gain))
    if np.any(np.abs(gain / rate - 1) > FLAT_TOLERANCE):
        raise NoiseError("a held integrator is not ideal over the floor band, so its charge rate is not defined")
    return floors, flicker, rate


def tail_slope(frequency, density):
    """Exponent a of the 1/f^a fall of a density over its top decade."""
    top = frequency >= frequency[-1] / 10
    if np.count_nonzero(top) < 3 or np.any(density[top] <= 0):
        raise NoiseError("the top decade is too short, or has zero density")
    slope = -np.polyfit(np.log(frequency[top]), np.log(density[top]), 1)[0]
    if slope < LEAST_TAIL_SLOPE:
        raise NoiseError(f"the spectrum falls as 1/f^{slope:.2f} at the top, so its integral does not converge")
    return float(slope)


def total_power(frequency, density, slope):
    """Integral of a power density over all frequencies, the tail above the
    last point falling as 1/f^slope."""
    body = np.sum(0.5 * (density[1:] * frequency[1:] + density[:-1] * frequency[:-1]) * np.diff(np.log(frequency)))
    return float(body + density[-1] * frequency[-1] / (slope - 1))


def sampled_state(frequency, columns):
    """Sampled power of each category for a state frozen by a switch opening.
    The inverters' 1/f part is left out, because the flicker term covers it.
    Every tail takes the slope of the total, because some small parts (an
    open switch seen through its junctions) stay flat up to the last point."""
    powers = grouped(columns)
    slope = tail_slope(frequency, columns["onoise_spectrum"] ** 2)
    return {key: total_power(frequency, powers[key], slope) for key in CATEGORIES}


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

def fir_response(rates, frequency):
    """Channel response sum_k T G_k / C_f exp(-j w t_k), slot k centred at (k + 1/2) T."""
    times = (np.arange(len(rates)) + 1.5) * T_SLOT
    phase = np.exp(-2j * math.pi * np.outer(np.atleast_1d(frequency), times))
    return phase @ (T_SLOT * np.asarray(rates))


def combine(table, states, track, reset):
    """Input noise in 0.1 to 2.5 MHz, in V rms, for each category and in all.

    table lists the codes of slots 1 to 14, states maps each code to the
    result of integration_state, and track and reset are sampled_state
    results. White noise follows Eq. A.5 of 'Programmable, High-Dynamic-Range
    Receiver Front-Ends Using Periodically Time-Varying Circuits', Appendix A,
    summed over slots: R_oo[0] = sum_k T S_k / 2, where S_k is the one-sided
    density of dV_cf/dt held at the code of slot k, so S_k / 2 stands for
    2kT R_n D^2 / C^2. For resistors this is Eq. A.7 without noise cancelling.
    Samples of one window are independent, so the sampled noise is flat over
    the Nyquist band (Eq. A.8). The inverters' 1/f noise is one slow source,
    so its slot amplitudes add coherently, with its direct path to the output.
    """
    missing = sorted(set(table) - set(states))
    if missing:
        raise NoiseError(f"no held state for codes {missing}")
    baseband = np.linspace(BAND[0], BAND[1], BASEBAND_POINTS)
    rates = np.array([states[code][2] for code in table])
    if np.any(rates <= 0):
        raise NoiseError("a held state has no signal gain")
    gain = abs(fir_response(rates, SIGNAL)[0])
    share = (BAND[1] - BAND[0]) / (SAMPLE_RATE / 2)

    power = {}
    for key in CATEGORIES:
        held = sum(T_SLOT / 2 * states[code][0][key] for code in table)
        power[key] = (held + track[key] + reset[key]) * share

    amplitude = sum(T_SLOT * np.sqrt(states[code][1]) for code in table)
    source = (amplitude / (T_SLOT * rates.sum())) ** 2
    direct = np.exp(-2j * math.pi * baseband * SAMPLE_TIME)
    flicker_density = source * np.abs(fir_response(rates, baseband) + direct) ** 2
    flicker = np.trapezoid(flicker_density, baseband)
    power["inverter"] = power["inverter"] + flicker

    result = {key: math.sqrt(value) / gain for key, value in power.items()}
    result["flicker"] = math.sqrt(flicker) / gain
    result["input"] = math.sqrt(sum(power.values())) / gain
    result["gain"] = gain
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(folder, table_path):
    table = read_table(table_path)
    folder = Path(folder)
    baseband = np.linspace(BAND[0], BAND[1], BASEBAND_POINTS)
    states = {}
    for code in sorted(set(table)):
        frequency, columns = read_spectra(folder / f"noise_code{code}.txt")
        states[code] = integration_state(frequency, columns, baseband)
    track = sampled_state(*read_spectra(folder / "noise_track.txt"))
    reset = sampled_state(*read_spectra(folder / "noise_reset.txt"))
    return combine(table, states, track, reset)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input noise of the channel from held-state .noise spectra.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of benches/noise.sp (default: $SIGNOFF_DIR)")
    parser.add_argument("--table", default=str(TABLE), help="coefficient table package")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.folder:
            raise NoiseError("no run folder given and SIGNOFF_DIR is not set")
        result = run(arguments.folder, arguments.table)
    except NoiseError as error:
        print(f"fa_noise: error: {error}", file=sys.stderr)
        return 2
    print(f"input_noise_uvrms = {result['input'] * 1e6:.2f}")
    for key in CATEGORIES:
        print(f"{key}_uvrms = {result[key] * 1e6:.2f}")
    print(f"flicker_uvrms = {result['flicker'] * 1e6:.2f}")
    print(f"noise_gain_db = {20 * math.log10(result['gain']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
