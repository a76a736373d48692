#!/usr/bin/env python3
# ==============================================================================
# fa_weights.py   bit-weight solver of the weights bench
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

BITS = 8
FULL_CODE = (1 << BITS) - 1
SINGLE_CODES = tuple(1 << bit for bit in range(BITS))
REDUNDANT_CODES = tuple(FULL_CODE - code for code in SINGLE_CODES)
REQUIRED_CODES = (0,) + SINGLE_CODES + (FULL_CODE,) + REDUNDANT_CODES
REPEATABLE_CODES = (0, FULL_CODE)
WARMUP = "warmup"

# Bits 0 to 3 are series strings, which a steer gate holds on vd while clear.
STEERED_BITS = 4

# A weight 0.1 LSB off moves a reading by 0.1/255 (3.9e-4) of full scale. The
# fit absorbs part of a lone bad reading, so in the bench's order this limit
# refuses one that is more than 0.26 to 0.44 LSB off on most codes. The source
# and memory terms take up more of it on codes 8, 127, 128 and 247, which need
# about 0.72, 0.52, 0.56 and 0.52 LSB, and a smaller error there passes and
# moves a weight by up to three quarters of its size. The second readings of
# 0 and 255 mostly move the memory terms, by 0.03 and 0.05 LSB of weight for
# an error of 0.5 LSB.
RESIDUAL_LIMIT = 2e-4          # RMS residual over the full-scale reading

# The window before each code leaves two terms in its reading, both in units of
# the full-scale span. Reset leaves a share m of the previous sample on C_f
# (5e-4 at ss_cold). The track gate turns on while the last code slot still
# conducts, so the ADC load's charge from the previous sample kicks the
# virtual ground and adds k times the previous sample times the code's own
# reading (k near 2.5e-3 at every corner).
MEMORY_LIMIT   = 1e-2          # |m|
KICKBACK_LIMIT = 2e-2          # |k|


class WeightsError(Exception):
    pass


@dataclass
class Solution:
    weights: np.ndarray        # LSB, normalised to a 255 LSB sum
    bit_gains: np.ndarray      # V, g_i
    rho_s: float               # 1/V, source
    zeta: float                # 1/V, virtual ground
    offset: float              # V, y0
    memory: float              # m, share of the previous reading
    kickback: float            # k, over the previous and own readings
    residual: float            # V, RMS over the readings
    relative_residual: float   # of the full-scale reading
    weight_error_lsb: float
    worst_bit: int


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def bit_matrix(codes):
    return np.array([[(code >> bit) & 1 for bit in range(BITS)] for code in codes], dtype=float)


def clear_matrix(bits, steered=STEERED_BITS):
    clear = 1 - bits
    clear[:, steered:] = 0
    return clear


def model(parameters, bits, clear, previous):
    gains, rho_s, zeta, offset, memory, kickback = (
        parameters[:BITS], parameters[BITS], parameters[BITS + 1], parameters[BITS + 2],
        parameters[BITS + 3], parameters[BITS + 4])
    set_total = bits @ gains
    clear_total = clear @ gains
    current = set_total / ((1 + rho_s * clear_total) * (1 + zeta * set_total)
                           + rho_s * set_total)
    return current + offset + (previous - offset) * (memory + kickback * current)


def normalise(values):
    values = np.asarray(values, dtype=float)
    return FULL_CODE * values / values.sum()


# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

def _check_readings(readings):
    # Codes 0 and 255 may be read twice, after windows of other readings, which
    # pins the memory terms apart from the weights.
    codes = [code for code, _ in readings]
    repeated = sorted({code for code in codes
                       if codes.count(code) > (2 if code in REPEATABLE_CODES else 1)})
    if repeated:
        raise WeightsError(f"codes read more than once: {repeated}")
    missing = [code for code in REQUIRED_CODES if code not in codes]
    if missing:
        raise WeightsError(f"required codes missing: {missing}")
    for code, value in readings:
        if not 0 <= code <= FULL_CODE:
            raise WeightsError(f"code {code} is outside 0 to {FULL_CODE}")
        if not math.isfinite(value):
            raise WeightsError(f"reading of code {code} is not a finite number")


def _number(value, what):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise WeightsError(f"{what} is not a number: {value!r}") from None


def solve(readings, warmup, steered=STEERED_BITS):
    # readings: (code, volts) pairs in the order of their windows, and warmup
    # the reading of the window before the first of them
    readings = [(int(code), _number(value, f"reading of code {code}")) for code, value in readings]
    _check_readings(readings)
    if warmup is None:
        raise WeightsError("no warm-up reading, the window before the first code")
    warmup = _number(warmup, "warm-up reading")
    if not math.isfinite(warmup):
        raise WeightsError("warm-up reading is not a finite number")
    codes = np.array([code for code, _ in readings])
    values = np.array([value for _, value in readings], dtype=float)
    by_code = dict(reversed(readings))     # first reading of each code

    # Fit in units of the full-scale span to keep the unknowns near one.
    zero = by_code[0]
    span = by_code[FULL_CODE] - zero
    if not span > 0:
        raise WeightsError("full-scale reading does not exceed the zero-code reading")
    scaled = (values - zero) / span
    previous = (np.concatenate([[warmup], values[:-1]]) - zero) / span
    bits = bit_matrix(codes)
    clear = clear_matrix(bits, steered)

    start = np.concatenate([[(by_code[code] - zero) / span for code in SINGLE_CODES],
                            [0.0, 0.0, 0.0, 0.0, 0.0]])
    fit = least_squares(lambda parameters: model(parameters, bits, clear, previous) - scaled,
                        start, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15,
                        max_nfev=20000)
    if not fit.success or not np.all(np.isfinite(fit.x)):
        raise WeightsError(f"fit did not converge: {fit.message}")

    gains = fit.x[:BITS] * span
    rho_s = fit.x[BITS] / span
    zeta = fit.x[BITS + 1] / span
    offset = fit.x[BITS + 2] * span + zero
    memory = float(fit.x[BITS + 3])
    kickback = float(fit.x[BITS + 4])
    relative = float(np.sqrt(np.mean(fit.fun ** 2)))
    if relative > RESIDUAL_LIMIT:
        raise WeightsError(f"fit residual {relative:.2e} of full scale exceeds "
                           f"{RESIDUAL_LIMIT:.0e}, readings are inconsistent")
    if not np.all(gains > 0):
        raise WeightsError(f"fitted bit weights are not all positive: {gains}")
    if rho_s < 0 or zeta < 0:
        raise WeightsError(f"fitted source or virtual-ground term is negative: "
                           f"{rho_s:.4g} and {zeta:.4g} 1/V")
    if abs(memory) > MEMORY_LIMIT or abs(kickback) > KICKBACK_LIMIT:
        raise WeightsError(f"fitted memory term {memory:.3g} or kickback term {kickback:.3g} "
                           f"exceeds {MEMORY_LIMIT:.0e} or {KICKBACK_LIMIT:.0e}")

    weights = normalise(gains)
    errors = np.abs(weights - 2.0 ** np.arange(BITS))
    return Solution(weights=weights, bit_gains=gains, rho_s=float(rho_s), zeta=float(zeta),
                    offset=float(offset), memory=memory, kickback=kickback,
                    residual=relative * span, relative_residual=relative,
                    weight_error_lsb=float(errors.max()), worst_bit=int(np.argmax(errors)))


def recovery_error(weights, reference):
    reference = np.asarray(reference, dtype=float)
    if reference.shape != (BITS,) or not np.all(np.isfinite(reference)) \
            or not np.all(reference > 0):
        raise WeightsError("reference needs one positive, finite conductance a bit")
    return float(np.max(np.abs(np.asarray(weights) - normalise(reference))))


# ------------------------------------------------------------------------------
# Input file
# ------------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WeightsError(f"cannot read {path}: {error.strerror}") from None

    readings, reference, warmup = [], {}, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"

        # Warm-up window, ahead of every code
        if fields[0] == WARMUP:
            if warmup is not None or readings:
                raise WeightsError(f"{where}: the warm-up reading must be the first, and only one")
            if len(fields) != 2:
                raise WeightsError(f"{where}: expected '{WARMUP} reading'")
            warmup = _number(fields[1], f"{where}: warm-up reading")
            if not math.isfinite(warmup):
                raise WeightsError(f"{where}: value is not finite")
            continue

        # Test codes in window order
        if len(fields) not in (2, 3):
            raise WeightsError(f"{where}: expected 'code reading [reference]'")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise WeightsError(f"{where}: '{line.strip()}' is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise WeightsError(f"{where}: value is not finite")
        readings.append((code, values[0]))
        if len(values) == 2:
            if code not in SINGLE_CODES:
                raise WeightsError(f"{where}: a reference belongs to a single-bit code")
            reference[code] = values[1]

    if warmup is None:
        raise WeightsError(f"{path}: no '{WARMUP}' line with the reading before the first code")
    missing = [code for code in SINGLE_CODES if code not in reference]
    if missing:
        raise WeightsError(f"{path}: no reference conductance for codes {missing}")
    return readings, warmup, np.array([reference[code] for code in SINGLE_CODES])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Solve the eight DAC bit weights, the source and "
                    "virtual-ground terms, the offset and the two terms "
                    "that the window before leaves in a reading (reset "
                    "memory and track kickback) from held-code readings of "
                    "the weights bench.",
        epilog="READINGS_FILE holds one line a window, in the order held. "
               "The first is 'warmup reading', the window before the first "
               "code, and then each test code has a line 'code reading "
               "[reference]'. A reading is the differential output in volts "
               "of a window, which for a code held it in all 14 slots from a "
               "small positive DC input. The codes are 0, each single bit, 255 "
               "and 255 minus each bit, every one exactly once. The single-bit "
               "lines also carry the reference, the conductance of that bit "
               "measured in the same run in siemens. Text after # is ignored.")
    parser.add_argument("readings", metavar="READINGS_FILE")
    arguments = parser.parse_args(argv)

    try:
        readings, warmup, reference = read(arguments.readings)
        solution = solve(readings, warmup)
        recovery = recovery_error(solution.weights, reference)
    except WeightsError as error:
        print(f"fa_weights: error: {error}", file=sys.stderr)
        return 2

    print(f"weight_error_lsb = {solution.weight_error_lsb:.4f}")
    print(f"recovery_error_lsb = {recovery:.4f}")
    for bit, weight in enumerate(solution.weights):
        print(f"weight_{bit} = {weight:.4f}")
    print(f"rho_s_per_v = {solution.rho_s:.5g}")
    print(f"zeta_per_v = {solution.zeta:.5g}")
    print(f"y0_mv = {solution.offset * 1e3:.4f}")
    print(f"memory_ppm = {solution.memory * 1e6:.2f}")
    print(f"kickback_ppm = {solution.kickback * 1e6:.1f}")
    print(f"residual_uv = {solution.residual * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
