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

# Bits 0 to 3 are series strings, which a steer gate holds on vd while clear.
STEERED_BITS = 4

# A weight 0.1 LSB off moves a reading by 0.1/255 (3.9e-4) of full scale. The
# fit absorbs part of a lone bad reading, so this limit refuses one that is
# more than 0.25 to 0.5 LSB off. On code 8 the source term takes up most of
# the error, so there it needs about 0.65 LSB, and a smaller one passes and
# moves bit 3 by about three quarters of its size (other codes about half).
RESIDUAL_LIMIT = 2e-4          # RMS residual over the full-scale reading


class WeightsError(Exception):
    pass


@dataclass
class Solution:
    weights: np.ndarray        # LSB, normalised to a 255 LSB sum
    bit_gains: np.ndarray      # V, g_i
    rho_s: float               # 1/V, source
    zeta: float                # 1/V, virtual ground
    offset: float              # V, y0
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


def model(parameters, bits, clear):
    gains, rho_s, zeta, offset = (parameters[:BITS], parameters[BITS],
                                  parameters[BITS + 1], parameters[BITS + 2])
    set_total = bits @ gains
    clear_total = clear @ gains
    return set_total / ((1 + rho_s * clear_total) * (1 + zeta * set_total)
                        + rho_s * set_total) + offset


def normalise(values):
    values = np.asarray(values, dtype=float)
    return FULL_CODE * values / values.sum()


# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

def _check_readings(readings):
    codes = [code for code, _ in readings]
    repeated = sorted({code for code in codes if codes.count(code) > 1})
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


def _number(value, code):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise WeightsError(f"reading of code {code} is not a number: {value!r}") from None


def solve(readings, steered=STEERED_BITS):
    # readings: (code, volts) pairs
    readings = [(int(code), _number(value, code)) for code, value in readings]
    _check_readings(readings)
    codes = np.array([code for code, _ in readings])
    values = np.array([value for _, value in readings], dtype=float)
    by_code = dict(readings)

    # Fit in units of the full-scale span to keep the unknowns near one.
    zero = by_code[0]
    span = by_code[FULL_CODE] - zero
    if not span > 0:
        raise WeightsError("full-scale reading does not exceed the zero-code reading")
    scaled = (values - zero) / span
    bits = bit_matrix(codes)
    clear = clear_matrix(bits, steered)

    start = np.concatenate([[(by_code[code] - zero) / span for code in SINGLE_CODES],
                            [0.0, 0.0, 0.0]])
    fit = least_squares(lambda parameters: model(parameters, bits, clear) - scaled, start,
                        method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    if not fit.success or not np.all(np.isfinite(fit.x)):
        raise WeightsError(f"fit did not converge: {fit.message}")

    gains = fit.x[:BITS] * span
    rho_s = fit.x[BITS] / span
    zeta = fit.x[BITS + 1] / span
    offset = fit.x[BITS + 2] * span + zero
    relative = float(np.sqrt(np.mean(fit.fun ** 2)))
    if relative > RESIDUAL_LIMIT:
        raise WeightsError(f"fit residual {relative:.2e} of full scale exceeds "
                           f"{RESIDUAL_LIMIT:.0e}, readings are inconsistent")
    if not np.all(gains > 0):
        raise WeightsError(f"fitted bit weights are not all positive: {gains}")
    if rho_s < 0 or zeta < 0:
        raise WeightsError(f"fitted source or virtual-ground term is negative: "
                           f"{rho_s:.4g} and {zeta:.4g} 1/V")

    weights = normalise(gains)
    errors = np.abs(weights - 2.0 ** np.arange(BITS))
    return Solution(weights=weights, bit_gains=gains, rho_s=float(rho_s), zeta=float(zeta),
                    offset=float(offset),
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

    readings, reference = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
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

    missing = [code for code in SINGLE_CODES if code not in reference]
    if missing:
        raise WeightsError(f"{path}: no reference conductance for codes {missing}")
    return readings, np.array([reference[code] for code in SINGLE_CODES])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Solve the eight DAC bit weights, the source and "
                    "virtual-ground terms and the offset from held-code "
                    "readings of the weights bench.",
        epilog="READINGS_FILE holds one line a test code: 'code reading "
               "[reference]'. The reading is the differential output in volts "
               "of a window that held the code in all 14 slots from a small "
               "positive DC input. The codes are 0, each single bit, 255 and "
               "255 minus each bit, every one exactly once. The single-bit lines "
               "also carry the reference, the conductance of that bit measured "
               "in the same run in siemens. Text after # is ignored.")
    parser.add_argument("readings", metavar="READINGS_FILE")
    arguments = parser.parse_args(argv)

    try:
        readings, reference = read(arguments.readings)
        solution = solve(readings)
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
    print(f"residual_uv = {solution.residual * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
