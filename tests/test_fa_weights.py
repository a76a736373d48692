# ==============================================================================
# test_fa_weights.py   tests of the bit-weight solver
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import fa_weights  # noqa: E402
from fa_weights import REQUIRED_CODES, WeightsError  # noqa: E402

UNIT_CONDUCTANCE = 1 / (16 * 50e3 * 1.025)   # S, one LSB with its gate share
SOURCE = 500.0                               # ohm, one leg
VIRTUAL_GROUND = 250.0                       # ohm
TRANSIMPEDANCE = 14 * 12.5e-9 / 21e-12       # ohm, 14 slots into C_f
INPUT = 0.05                                 # V, DC input
OFFSET = 0.003                               # V
BINARY = 2.0 ** np.arange(8)
MISMATCHED = BINARY * np.array([1.004, 0.997, 1.003, 0.998, 1.002, 0.996, 1.003, 0.999])


# ------------------------------------------------------------------------------
# Synthetic steered DAC behind the source and virtual ground
# ------------------------------------------------------------------------------

def clear_strings(code):
    return [bit for bit in range(4) if not code >> bit & 1]


def readings_of(lsb_weights, codes=REQUIRED_CODES, clear=clear_strings):
    conductance = np.asarray(lsb_weights) * UNIT_CONDUCTANCE
    readings = []
    for code in codes:
        set_total = sum(conductance[bit] for bit in range(8) if code >> bit & 1)
        clear_total = sum(conductance[bit] for bit in clear(code))
        current = INPUT * set_total / ((1 + SOURCE * clear_total)
                                       * (1 + VIRTUAL_GROUND * set_total)
                                       + SOURCE * set_total)
        readings.append((code, TRANSIMPEDANCE * current + OFFSET))
    return readings


def expected_weights(lsb_weights):
    return 255 * np.asarray(lsb_weights) / np.sum(lsb_weights)


def test_ideal_binary_dac_recovered():
    solution = fa_weights.solve(readings_of(BINARY))

    assert np.max(np.abs(solution.weights - BINARY)) < 1e-4
    assert solution.weight_error_lsb < 1e-4
    assert solution.offset == pytest.approx(OFFSET, abs=1e-7)
    assert solution.rho_s == pytest.approx(SOURCE / (TRANSIMPEDANCE * INPUT), rel=1e-4)
    assert solution.zeta == pytest.approx(VIRTUAL_GROUND / (TRANSIMPEDANCE * INPUT), rel=1e-4)
    assert solution.rho_s > 1.0 and solution.zeta < 0.7


def test_mismatched_dac_recovered():
    solution = fa_weights.solve(readings_of(MISMATCHED))
    truth = expected_weights(MISMATCHED)

    assert np.max(np.abs(solution.weights - truth)) < 1e-4
    assert solution.worst_bit == 6
    assert solution.weight_error_lsb == pytest.approx(np.max(np.abs(truth - BINARY)), abs=1e-4)


def test_series_term_is_fitted_not_ignored():
    # Read without the series term, the compression would bend the weights by
    # far more than the tolerance.
    readings = dict(readings_of(BINARY))
    linear = [readings[code] - readings[0] for code in fa_weights.SINGLE_CODES]
    assert np.max(np.abs(fa_weights.normalise(linear) - BINARY)) > 1.0


@pytest.mark.parametrize("steered", [0, 8], ids=["one_term", "unit_branches_steered"])
def test_wrong_clear_load_in_the_fit_refused(steered):
    with pytest.raises(WeightsError, match="residual"):
        fa_weights.solve(readings_of(BINARY), steered=steered)


def test_clear_load_of_the_set_strings_refused():
    def set_strings(code):
        return [bit for bit in range(4) if code >> bit & 1]

    with pytest.raises(WeightsError):
        fa_weights.solve(readings_of(BINARY, clear=set_strings))


@pytest.mark.parametrize("lsb_weights, worst", [
    (np.r_[BINARY[:6], 63.5, 128.9], 7),
    (np.r_[1.6, BINARY[1:7], 128.2], 0),
], ids=["worst_last", "worst_first"])
def test_unequal_weights_recovered(lsb_weights, worst):
    solution = fa_weights.solve(readings_of(lsb_weights))
    truth = expected_weights(lsb_weights)

    assert np.max(np.abs(solution.weights - truth)) < 0.01
    assert solution.worst_bit == worst
    assert solution.weight_error_lsb == pytest.approx(np.max(np.abs(truth - BINARY)), abs=0.01)
    assert solution.weight_error_lsb > 0.5


def test_reading_order_does_not_matter():
    readings = readings_of(np.r_[BINARY[:6], 63.5, 128.9])
    forward = fa_weights.solve(readings)
    backward = fa_weights.solve(readings[::-1])
    assert np.allclose(forward.weights, backward.weights, atol=1e-6)


def test_small_noise_passes():
    generator = np.random.default_rng(5)
    readings = [(code, value + generator.normal(0, 2e-6))
                for code, value in readings_of(BINARY)]
    solution = fa_weights.solve(readings)
    assert solution.weight_error_lsb < 0.05


# ------------------------------------------------------------------------------
# Garbled readings
# ------------------------------------------------------------------------------

def test_swapped_bit_6_and_7_refused():
    readings = dict(readings_of(BINARY))
    readings[64], readings[128] = readings[128], readings[64]
    with pytest.raises(WeightsError):
        fa_weights.solve(list(readings.items()))


def test_missing_reading_refused():
    readings = [(code, value) for code, value in readings_of(BINARY) if code != 32]
    with pytest.raises(WeightsError, match="missing"):
        fa_weights.solve(readings)


def test_repeated_reading_refused():
    readings = readings_of(BINARY)
    readings.append(readings[4])
    with pytest.raises(WeightsError, match="more than once"):
        fa_weights.solve(readings)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.0l2"])
def test_reading_not_a_number_refused(value):
    readings = readings_of(BINARY)
    readings[5] = (readings[5][0], value)
    with pytest.raises(WeightsError, match="not a"):
        fa_weights.solve(readings)


@pytest.mark.parametrize("code", [16, 255 - 16, 255])
def test_wrong_sign_refused(code):
    readings = dict(readings_of(BINARY))
    readings[code] = 2 * readings[0] - readings[code]
    with pytest.raises(WeightsError):
        fa_weights.solve(list(readings.items()))


def glitched(code, lsb):
    readings = dict(readings_of(BINARY))
    readings[code] += lsb / 255 * (readings[255] - readings[0])
    return list(readings.items())


@pytest.mark.parametrize("code", [1, 64, 255 - 1])
def test_half_lsb_glitch_refused(code):
    with pytest.raises(WeightsError, match="residual"):
        fa_weights.solve(glitched(code, 0.5))


@pytest.mark.xfail(strict=True, reason="a lone reading 0.25 LSB off leaves an RMS "
                   "residual near 1.3e-4 of full scale, under the 2e-4 limit, and "
                   "moves bit 0 by about 0.1 LSB")
def test_quarter_lsb_glitch_refused():
    with pytest.raises(WeightsError):
        fa_weights.solve(glitched(1, 0.25))


@pytest.mark.xfail(strict=True, reason="the source term absorbs most of a lone error "
                   "on codes 8 and 128, so 0.5 LSB leaves 1.5e-4 and 2.0e-4 of full "
                   "scale, and about 0.65 and 0.5 LSB is refused")
@pytest.mark.parametrize("code", [8, 128])
def test_half_lsb_glitch_on_a_weak_code_refused(code):
    with pytest.raises(WeightsError):
        fa_weights.solve(glitched(code, 0.5))


# ------------------------------------------------------------------------------
# Recovery against the reference
# ------------------------------------------------------------------------------

def test_recovery_matches_reference():
    lsb_weights = np.r_[1.02, BINARY[1:6], 63.7, 128.4]
    solution = fa_weights.solve(readings_of(lsb_weights))
    reference = lsb_weights * UNIT_CONDUCTANCE
    assert fa_weights.recovery_error(solution.weights, reference) < 0.01


@pytest.mark.parametrize("bit", [0, 7])
def test_recovery_error_above_tenth_lsb(bit):
    lsb_weights = np.r_[1.02, BINARY[1:6], 63.7, 128.4]
    solution = fa_weights.solve(readings_of(lsb_weights))
    reference = lsb_weights.copy()
    reference[bit] += 0.3
    error = fa_weights.recovery_error(solution.weights, reference * UNIT_CONDUCTANCE)
    assert error > 0.1
    assert error == pytest.approx(np.max(np.abs(solution.weights
                                                - expected_weights(reference))), abs=1e-9)


def test_reference_must_be_complete():
    with pytest.raises(WeightsError):
        fa_weights.recovery_error(np.ones(8), np.r_[np.ones(7), np.nan])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_readings(path, readings, reference):
    lines = ["# code reading reference"]
    for code, value in readings:
        if code in fa_weights.SINGLE_CODES:
            lines.append(f"{code} {value:.12e} {reference[code.bit_length() - 1]:.9e}")
        else:
            lines.append(f"{code} {value:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(TOOLS / "fa_weights.py"), str(path)],
                          capture_output=True, text=True)


def test_command_line_figures(tmp_path):
    lsb_weights = np.r_[BINARY[:6], 63.5, 128.9]
    reference = lsb_weights * UNIT_CONDUCTANCE
    completed = run(write_readings(tmp_path / "weights.txt", readings_of(lsb_weights),
                                   reference))
    assert completed.returncode == 0, completed.stderr

    found = {name.strip(): float(value) for name, value in
             (line.split("=") for line in completed.stdout.splitlines())}
    truth = expected_weights(lsb_weights)
    assert found["weight_error_lsb"] == pytest.approx(np.max(np.abs(truth - BINARY)), abs=0.01)
    assert found["recovery_error_lsb"] < 0.01
    for bit in range(8):
        assert found[f"weight_{bit}"] == pytest.approx(truth[bit], abs=0.01)
    assert found["y0_mv"] == pytest.approx(OFFSET * 1e3, abs=1e-3)
    assert found["rho_s_per_v"] == pytest.approx(SOURCE / (TRANSIMPEDANCE * INPUT), rel=1e-3)
    assert found["zeta_per_v"] == pytest.approx(VIRTUAL_GROUND / (TRANSIMPEDANCE * INPUT),
                                                rel=1e-3)


def assert_refused(completed, message):
    assert completed.returncode != 0
    assert "weight_error_lsb" not in completed.stdout
    assert message in completed.stderr


def test_command_line_missing_file_fails(tmp_path):
    assert_refused(run(tmp_path / "absent.txt"), "cannot read")


def test_command_line_missing_reference_fails(tmp_path):
    path = write_readings(tmp_path / "weights.txt", readings_of(BINARY),
                          BINARY * UNIT_CONDUCTANCE)
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:2]) if line.startswith("8 ") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run(path), "no reference")


def test_command_line_text_reading_fails(tmp_path):
    path = write_readings(tmp_path / "weights.txt", readings_of(BINARY),
                          BINARY * UNIT_CONDUCTANCE)
    path.write_text(path.read_text().replace("\n255 ", "\n255 v(out) "))
    assert_refused(run(path), "not numbers")


def test_command_line_swapped_readings_fail(tmp_path):
    readings = dict(readings_of(BINARY))
    readings[64], readings[128] = readings[128], readings[64]
    path = write_readings(tmp_path / "weights.txt", list(readings.items()),
                          BINARY * UNIT_CONDUCTANCE)
    assert_refused(run(path), "error")
