# ==============================================================================
# test_fa_record.py   held-sample spectra of the channel benches
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_record  # noqa: E402


def write_log(path, held, extra=()):
    lines = ["Circuit: channel", "No. of Data Rows : 1234"]
    lines += [f"w{window:02d}                =  {sample:.9e}" for window, sample in enumerate(held)]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def tones(first, third, offset=2e-3, windows=19, phase=0.3):
    held = np.full(windows, offset)
    n = np.arange(16)
    held[3:19] += first * np.cos(2 * np.pi * n / 16 + phase) + third * np.sin(2 * np.pi * 3 * n / 16)
    held[0] = 0.4  # warm-up window, never used
    return held


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_droop_of_known_tones(tmp_path):
    held = tones(0.1, 0.1 * 10 ** (-0.25 / 20))
    assert fa_record.droop(held) == pytest.approx(0.25, abs=1e-9)


def test_droop_catches_a_factor_of_two_and_a_swap():
    assert fa_record.droop(tones(0.1, 0.05)) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert fa_record.droop(tones(0.05, 0.1)) == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_offset_is_taken_out_before_the_record():
    part = fa_record.record(tones(0.1, 0.01, offset=0.5))
    assert abs(part.mean()) < 1e-12


def test_third_harmonic_and_swing():
    hd3, swing = fa_record.third_harmonic(tones(0.3, 0.3 * 10 ** (-60 / 20)))
    assert hd3 == pytest.approx(-60, abs=1e-9)
    assert swing == pytest.approx(0.6, abs=1e-12)


def two_records(low, high, slope=2.0, at_low=-70.0):
    """A weak cubic: HD3 grows by slope dB for each dB of swing."""
    held = np.zeros(35)
    n = np.arange(16)
    for start, amplitude in ((3, low), (19, high)):
        hd3 = at_low + slope * 20 * math.log10(amplitude / low)
        held[start:start + 16] = amplitude * np.cos(2 * np.pi * n / 16) + amplitude * 10 ** (hd3 / 20) * np.cos(6 * np.pi * n / 16)
    return held


def test_hd3_read_between_two_records():
    held = two_records(0.2, 0.4)
    assert fa_record.third_harmonic_at(held) == pytest.approx(-70 + 2 * 20 * math.log10(1.5), abs=1e-9)


def test_hd3_records_in_either_order():
    held = two_records(0.4, 0.2, slope=2.0, at_low=-70.0 + 2 * 20 * math.log10(2))
    assert fa_record.third_harmonic_at(held) == pytest.approx(-70 + 2 * 20 * math.log10(1.5), abs=1e-9)


def test_hd3_refuses_records_that_miss_the_swing():
    with pytest.raises(fa_record.RecordError):
        fa_record.third_harmonic_at(two_records(0.1, 0.25))


def test_command_line_reads_the_log(tmp_path, capsys):
    log = write_log(tmp_path / "run.log", tones(0.1, 0.05))
    assert fa_record.main(["droop", str(log)]) == 0
    assert capsys.readouterr().out.strip() == f"droop_db = {20 * math.log10(2):.4f}"


# ------------------------------------------------------------------------------
# Weight readings
# ------------------------------------------------------------------------------

def test_weight_readings_pair_windows_and_halves(tmp_path):
    held = np.array([0.05, 0.01, 0.02, 0.03])
    extra = ["rp0 = 2e-6", "xp0 = 0.95", "gp0 = 0.85", "rn0 = -4e-6", "xn0 = 0.75", "gn0 = 0.85",
             "rp1 = 1e-6", "xp1 = 0.87", "gp1 = 0.86", "rn1 = -1e-6", "xn1 = 0.85", "gn1 = 0.86"]
    measures = fa_record.read_measures(write_log(tmp_path / "run.log", held, extra))
    lines = fa_record.weight_readings(measures, [1, 2, 255])
    assert lines[0].split() == ["warmup", "5.000000000e-02"]
    assert lines[1].split() == ["1", "1.000000000e-02", "3.000000000e-05"]
    assert lines[2].split() == ["2", "2.000000000e-02", "1.000000000e-04"]
    assert lines[3].split() == ["255", "3.000000000e-02"]


@pytest.mark.parametrize("windows", [3, 5], ids=["one_short", "one_over"])
def test_weight_readings_refuse_a_window_count_that_misses_the_codes(tmp_path, windows):
    measures = fa_record.read_measures(write_log(tmp_path / "run.log", np.zeros(windows)))
    with pytest.raises(fa_record.RecordError, match="windows"):
        fa_record.weight_readings(measures, [0, 254, 255])


def test_weight_readings_refuse_a_negative_conductance(tmp_path):
    extra = ["rp0 = -2e-6", "xp0 = 0.95", "gp0 = 0.85", "rn0 = -2e-6", "xn0 = 0.75", "gn0 = 0.85"]
    measures = fa_record.read_measures(write_log(tmp_path / "run.log", np.zeros(2), extra))
    with pytest.raises(fa_record.RecordError):
        fa_record.weight_readings(measures, [1])


def test_weight_readings_refuse_leg_currents(tmp_path):
    extra = ["ip0 = 2e-6", "xp0 = 0.95", "gp0 = 0.85", "in0 = -2e-6", "xn0 = 0.75", "gn0 = 0.85"]
    log = write_log(tmp_path / "run.log", np.zeros(2), extra)
    assert fa_record.main(["weights", str(log), "--codes", "1"]) == 2


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_missing_window_fails(tmp_path):
    log = write_log(tmp_path / "run.log", tones(0.1, 0.05)[:18])
    assert fa_record.main(["droop", str(log)]) == 2


def test_failed_measure_fails(tmp_path):
    log = write_log(tmp_path / "run.log", tones(0.1, 0.05))
    log.write_text(log.read_text().replace("w07                =  ", "w07 = failed "))
    assert fa_record.main(["droop", str(log)]) == 2


def test_not_a_number_fails(tmp_path):
    held = tones(0.1, 0.05)
    held[9] = np.nan
    assert fa_record.main(["hd3", str(write_log(tmp_path / "run.log", held))]) == 2


def test_missing_log_fails(tmp_path):
    assert fa_record.main(["droop", str(tmp_path / "absent.log")]) == 2


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_settle_time_of_a_known_decay():
    times = 1e-6 + 67.5e-9 + 200e-9 * np.arange(7)
    outputs = np.array([0.3, 0.05, 0.0045, 0.0031, 0.0030, 0.0030, 0.0030])
    references = np.full(7, 0.87)
    assert fa_record.settle_time(times, outputs, references) == pytest.approx(times[3] - 1e-6)


def test_settle_time_waits_for_the_reference_too():
    times = 1e-6 + 67.5e-9 + 200e-9 * np.arange(7)
    outputs = np.full(7, 0.003)
    references = np.array([0.5, 0.8, 0.86, 0.868, 0.8699, 0.87, 0.87])
    assert fa_record.settle_time(times, outputs, references) == pytest.approx(times[4] - 1e-6)


def test_settle_time_refuses_a_drift_at_the_end():
    times = 1e-6 + 200e-9 * np.arange(7)
    outputs = np.array([0.0, 0.0, 0.0, 0.0, 0.002, 0.004, 0.006])
    with pytest.raises(fa_record.RecordError):
        fa_record.settle_time(times, outputs, np.full(7, 0.87))
