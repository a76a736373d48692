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
WARMUP = 0.02                                # V, window before the first code
MEMORY = 5e-4                                # share of the previous reading
KICKBACK = 0.013                             # 1/V, on previous times own reading
ALTERNATE_ORDER = (0, 1, 254, 2, 253, 4, 251, 8, 247, 16, 239, 32, 223, 64, 191, 128,
                   127, 255)

# Window order of the weights bench
BENCH_ORDER = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 0, 255, 254, 253, 251, 247, 239, 223,
               191, 127)
BINARY = 2.0 ** np.arange(8)
MISMATCHED = BINARY * np.array([1.004, 0.997, 1.003, 0.998, 1.002, 0.996, 1.003, 0.999])


# ------------------------------------------------------------------------------
# Synthetic steered DAC behind the source and virtual ground
# ------------------------------------------------------------------------------

def clear_strings(code):
    return [bit for bit in range(4) if not code >> bit & 1]


def readings_of(lsb_weights, codes=REQUIRED_CODES, clear=clear_strings, memory=0.0,
                kickback=0.0):
    # In window order. Each reading carries memory times the reading before it,
    # and kickback times that reading times its own signal.
    conductance = np.asarray(lsb_weights) * UNIT_CONDUCTANCE
    readings = []
    previous = WARMUP
    for code in codes:
        set_total = sum(conductance[bit] for bit in range(8) if code >> bit & 1)
        clear_total = sum(conductance[bit] for bit in clear(code))
        current = INPUT * set_total / ((1 + SOURCE * clear_total)
                                       * (1 + VIRTUAL_GROUND * set_total)
                                       + SOURCE * set_total)
        signal = TRANSIMPEDANCE * current
        reading = signal + OFFSET + (previous - OFFSET) * (memory + kickback * signal)
        readings.append((code, reading))
        previous = reading
    return readings


def solve(readings, **options):
    return fa_weights.solve(readings, WARMUP, **options)


def span_of(readings):
    by_code = dict(reversed(readings))
    return by_code[255] - by_code[0]


def expected_weights(lsb_weights):
    return 255 * np.asarray(lsb_weights) / np.sum(lsb_weights)


def test_ideal_binary_dac_recovered():
    solution = solve(readings_of(BINARY))

    assert np.max(np.abs(solution.weights - BINARY)) < 1e-4
    assert solution.weight_error_lsb < 1e-4
    assert solution.offset == pytest.approx(OFFSET, abs=1e-7)
    assert solution.rho_s == pytest.approx(SOURCE / (TRANSIMPEDANCE * INPUT), rel=1e-4)
    assert solution.zeta == pytest.approx(VIRTUAL_GROUND / (TRANSIMPEDANCE * INPUT), rel=1e-4)
    assert solution.rho_s > 1.0 and solution.zeta < 0.7


def test_mismatched_dac_recovered():
    solution = solve(readings_of(MISMATCHED))
    truth = expected_weights(MISMATCHED)

    assert np.max(np.abs(solution.weights - truth)) < 1e-4
    assert solution.worst_bit == 6
    assert solution.weight_error_lsb == pytest.approx(np.max(np.abs(truth - BINARY)), abs=1e-4)


def test_memory_and_kickback_recovered():
    readings = readings_of(MISMATCHED, codes=BENCH_ORDER, memory=MEMORY, kickback=KICKBACK)
    solution = solve(readings)
    truth = expected_weights(MISMATCHED)

    assert np.max(np.abs(solution.weights - truth)) < 1e-4
    assert solution.memory == pytest.approx(MEMORY, rel=1e-4)
    assert solution.kickback == pytest.approx(KICKBACK * span_of(readings), rel=1e-4)
    assert solution.offset == pytest.approx(OFFSET, abs=1e-7)
    assert solution.rho_s == pytest.approx(SOURCE / (TRANSIMPEDANCE * INPUT), rel=1e-4)


def test_no_memory_fits_as_none():
    solution = solve(readings_of(BINARY))
    assert abs(solution.memory) < 1e-9
    assert abs(solution.kickback) < 1e-9


@pytest.mark.parametrize("memory, kickback", [(MEMORY, 0.0), (0.0, KICKBACK)],
                         ids=["memory", "kickback"])
def test_memory_terms_are_fitted_not_ignored(memory, kickback):
    # Each reading taken as if the window before had been cleared would move
    # the weights by far more than the 0.1 LSB of the recovery row.
    readings = readings_of(MISMATCHED, memory=memory, kickback=kickback)
    cleared = readings_of(MISMATCHED)
    shift = max(abs(value - clear) for (_, value), (_, clear) in zip(readings, cleared))
    assert shift / span_of(cleared) * 255 > 0.1
    assert np.max(np.abs(solve(readings).weights - expected_weights(MISMATCHED))) < 1e-4


def test_series_term_is_fitted_not_ignored():
    # Read without the series term, the compression would bend the weights by
    # far more than the tolerance.
    readings = dict(readings_of(BINARY))
    linear = [readings[code] - readings[0] for code in fa_weights.SINGLE_CODES]
    assert np.max(np.abs(fa_weights.normalise(linear) - BINARY)) > 1.0


@pytest.mark.parametrize("steered", [0, 8], ids=["one_term", "unit_branches_steered"])
def test_wrong_clear_load_in_the_fit_refused(steered):
    readings = readings_of(BINARY, codes=BENCH_ORDER, memory=MEMORY, kickback=KICKBACK)
    with pytest.raises(WeightsError, match="residual"):
        solve(readings, steered=steered)


def test_clear_load_of_the_set_strings_refused():
    def set_strings(code):
        return [bit for bit in range(4) if code >> bit & 1]

    with pytest.raises(WeightsError):
        solve(readings_of(BINARY, clear=set_strings))


@pytest.mark.parametrize("lsb_weights, worst", [
    (np.r_[BINARY[:6], 63.5, 128.9], 7),
    (np.r_[1.6, BINARY[1:7], 128.2], 0),
], ids=["worst_last", "worst_first"])
def test_unequal_weights_recovered(lsb_weights, worst):
    solution = solve(readings_of(lsb_weights))
    truth = expected_weights(lsb_weights)

    assert np.max(np.abs(solution.weights - truth)) < 0.01
    assert solution.worst_bit == worst
    assert solution.weight_error_lsb == pytest.approx(np.max(np.abs(truth - BINARY)), abs=0.01)
    assert solution.weight_error_lsb > 0.5


def test_reading_order_without_memory_does_not_matter():
    readings = readings_of(np.r_[BINARY[:6], 63.5, 128.9])
    forward = solve(readings)
    backward = solve(readings[::-1])
    assert np.allclose(forward.weights, backward.weights, atol=1e-6)


@pytest.mark.parametrize("lsb_weights", [np.r_[BINARY[:6], 63.5, 128.9],
                                         np.r_[1.6, BINARY[1:7], 128.2]],
                         ids=["worst_last", "worst_first"])
def test_either_window_order_with_memory(lsb_weights):
    truth = expected_weights(lsb_weights)
    for order in (BENCH_ORDER, REQUIRED_CODES, ALTERNATE_ORDER):
        solution = solve(readings_of(lsb_weights, codes=order, memory=MEMORY,
                                     kickback=KICKBACK))
        assert np.max(np.abs(solution.weights - truth)) < 0.01
        assert solution.memory == pytest.approx(MEMORY, rel=1e-3)


def test_small_noise_passes():
    generator = np.random.default_rng(5)
    readings = [(code, value + generator.normal(0, 2e-6))
                for code, value in readings_of(BINARY)]
    solution = solve(readings)
    assert solution.weight_error_lsb < 0.05


# ------------------------------------------------------------------------------
# Garbled readings
# ------------------------------------------------------------------------------

def test_swapped_bit_6_and_7_refused():
    readings = dict(readings_of(BINARY))
    readings[64], readings[128] = readings[128], readings[64]
    with pytest.raises(WeightsError):
        solve(list(readings.items()))


def test_missing_reading_refused():
    readings = [(code, value) for code, value in readings_of(BINARY) if code != 32]
    with pytest.raises(WeightsError, match="missing"):
        solve(readings)


def test_repeated_reading_refused():
    readings = readings_of(BINARY)
    readings.append(readings[4])
    with pytest.raises(WeightsError, match="more than once"):
        solve(readings)


def test_third_full_scale_reading_refused():
    readings = readings_of(BINARY, codes=BENCH_ORDER + (255,))
    with pytest.raises(WeightsError, match="more than once"):
        solve(readings)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.0l2"])
def test_reading_not_a_number_refused(value):
    readings = readings_of(BINARY)
    readings[5] = (readings[5][0], value)
    with pytest.raises(WeightsError, match="not a"):
        solve(readings)


@pytest.mark.parametrize("code", [16, 255 - 16, 255])
def test_wrong_sign_refused(code):
    readings = dict(readings_of(BINARY))
    readings[code] = 2 * readings[0] - readings[code]
    with pytest.raises(WeightsError):
        solve(list(readings.items()))


def test_missing_warmup_refused():
    with pytest.raises(WeightsError, match="warm-up"):
        fa_weights.solve(readings_of(BINARY, memory=MEMORY), None)


@pytest.mark.parametrize("value", [float("nan"), "v(out)"])
def test_warmup_not_a_number_refused(value):
    with pytest.raises(WeightsError, match="warm-up reading is not a"):
        fa_weights.solve(readings_of(BINARY), value)


def test_shuffled_windows_refused():
    # Pairs of windows swapped, each reading still with its own code, so the
    # readings before them are wrong.
    readings = readings_of(BINARY, memory=5e-3, kickback=KICKBACK)
    shuffled = readings[:1] + [readings[((index - 1) ^ 1) + 1] for index in range(1, 17)] + readings[17:]
    assert solve(readings).weight_error_lsb < 1e-4
    with pytest.raises(WeightsError, match="residual"):
        solve(shuffled)


def test_warmup_of_another_window_refused():
    readings = readings_of(BINARY, codes=BENCH_ORDER, memory=5e-3, kickback=KICKBACK)
    with pytest.raises(WeightsError, match="residual"):
        fa_weights.solve(readings, readings[9][1])


@pytest.mark.parametrize("memory, kickback", [(0.02, KICKBACK), (MEMORY, 0.2)],
                         ids=["memory", "kickback"])
def test_memory_terms_beyond_their_limits_refused(memory, kickback):
    with pytest.raises(WeightsError, match="memory term"):
        solve(readings_of(BINARY, memory=memory, kickback=kickback))


def glitched(code, lsb, occurrence=0):
    readings = readings_of(BINARY, codes=BENCH_ORDER, memory=MEMORY, kickback=KICKBACK)
    window = [index for index, (read, _) in enumerate(readings) if read == code][occurrence]
    readings[window] = (code, readings[window][1] + lsb / 255 * span_of(readings))
    return readings


@pytest.mark.parametrize("code", [0, 1, 64, 255 - 1, 255])
def test_half_lsb_glitch_refused(code):
    with pytest.raises(WeightsError, match="residual"):
        solve(glitched(code, 0.5))


@pytest.mark.xfail(strict=True, reason="a lone reading 0.25 LSB off leaves an RMS "
                   "residual near 1.2e-4 of full scale, under the 2e-4 limit, and "
                   "moves bit 0 by about 0.1 LSB")
def test_quarter_lsb_glitch_refused():
    with pytest.raises(WeightsError):
        solve(glitched(1, 0.25))


WEAK_CODE = ("the source term absorbs most of a lone error on codes 8 and 128, so 0.5 "
             "LSB leaves 1.4e-4 and 1.8e-4 of full scale, and about 0.72 and 0.56 LSB "
             "is refused")
MEMORY_WEAKENED = ("with the memory terms fitted, 0.5 LSB on code 127 or 247 leaves 1.9e-4 "
                   "of full scale and moves bit 7 by 0.29 or 0.22 LSB, and about 0.52 LSB "
                   "is refused (0.48 and 0.49 LSB without the terms)")


@pytest.mark.parametrize("code", [
    pytest.param(code, marks=pytest.mark.xfail(strict=True, reason=reason))
    for code, reason in ((8, WEAK_CODE), (128, WEAK_CODE),
                         (127, MEMORY_WEAKENED), (247, MEMORY_WEAKENED))])
def test_half_lsb_glitch_on_a_weak_code_refused(code):
    with pytest.raises(WeightsError):
        solve(glitched(code, 0.5))


# ------------------------------------------------------------------------------
# Recovery against the reference
# ------------------------------------------------------------------------------

def test_recovery_matches_reference():
    lsb_weights = np.r_[1.02, BINARY[1:6], 63.7, 128.4]
    solution = solve(readings_of(lsb_weights))
    reference = lsb_weights * UNIT_CONDUCTANCE
    assert fa_weights.recovery_error(solution.weights, reference) < 0.01


@pytest.mark.parametrize("bit", [0, 7])
def test_recovery_error_above_tenth_lsb(bit):
    lsb_weights = np.r_[1.02, BINARY[1:6], 63.7, 128.4]
    solution = solve(readings_of(lsb_weights))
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

def write_readings(path, readings, reference, warmup=WARMUP):
    lines = ["# code reading reference", f"warmup {warmup:.12e}"]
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
    readings = readings_of(lsb_weights, memory=MEMORY, kickback=KICKBACK)
    completed = run(write_readings(tmp_path / "weights.txt", readings, reference))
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
    assert found["memory_ppm"] == pytest.approx(MEMORY * 1e6, abs=0.5)
    assert found["kickback_ppm"] == pytest.approx(KICKBACK * span_of(readings) * 1e6, abs=1)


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


def warmup_moved(path, where):
    lines = path.read_text().splitlines()
    warmup = lines.pop(1)
    if where == "missing":
        pass
    elif where == "last":
        lines.append(warmup)
    elif where == "twice":
        lines[1:1] = [warmup, warmup]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("where, message", [("missing", "no 'warmup' line"),
                                            ("last", "must be the first"),
                                            ("twice", "must be the first")])
def test_command_line_warmup_out_of_place_fails(tmp_path, where, message):
    path = write_readings(tmp_path / "weights.txt", readings_of(BINARY),
                          BINARY * UNIT_CONDUCTANCE)
    assert_refused(run(warmup_moved(path, where)), message)
