# ==============================================================================
# test_fa_tones.py   tests of the tones bench analysis
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import fa_table  # noqa: E402
import fa_tones  # noqa: E402
from fa_tones import AnalysisError, Tone  # noqa: E402

WINDOW = 200e-9
MHZ = 1e6
FEEDBACK = 21e-12


# ------------------------------------------------------------------------------
# Stimulus and synthetic samples
# ------------------------------------------------------------------------------

def bench_tones(picks=(15.625, 15.9375, 16.25, 16.5625, 16.875, 17.1875)):
    tones = [Tone("B", (15.0 + 0.3125 * n) * MHZ, 0.1, "cos") for n in range(9)]
    tones.append(Tone("C", 0.3125 * MHZ, 0.03, "cos"))
    tones += [Tone("C", frequency * MHZ, 0.1, "cos") for frequency in picks]
    tones += [Tone("C", 15.0 * MHZ, 0.1, "sin"), Tone("C", 17.5 * MHZ, 0.1, "sin")]
    return tones


def model_samples(tones, transfer, offset=0.004, reference_time=37e-9):
    # A window integrates from its own start, so the output of a tone is the
    # complex transfer times the input phasor at the window start.
    samples = np.full(fa_tones.WINDOWS, offset)
    samples[0] = 0.35
    for tone in tones:
        start = fa_tones.RECORD_START[tone.record]
        windows = np.arange(start, start + fa_tones.RECORD)
        phase = 0.0 if tone.phase == "cos" else -np.pi / 2
        phasor = np.exp(1j * (2 * np.pi * tone.frequency * (windows * WINDOW - reference_time)
                              + phase))
        samples[windows] += tone.amplitude * np.real(transfer(tone.frequency) * phasor)
    return samples


def fa_transfer(codes, series):
    taps = fa_table.conductances(codes, series)
    return lambda frequency: np.conj(fa_table.response(taps, frequency)[0]) / FEEDBACK


def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def tone_lines(tones):
    return [f"{tone.record} {tone.frequency:.1f} {tone.amplitude:g} {tone.phase}" for tone in tones]


# ------------------------------------------------------------------------------
# FA model with known gains
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("series", [500.0, 750.0, 1500.0])
def test_model_rejections_recovered(series):
    codes = fa_table.map_codes(fa_table.design())
    taps = fa_table.conductances(codes, series)
    tones = bench_tones()
    result = fa_tones.analyse(model_samples(tones, fa_transfer(codes, series)), tones)

    assert len(result.stopband) == 15
    for gain in result.stopband:
        expected = fa_table.rejection(taps, gain.frequency)[0]
        assert gain.rejection_db == pytest.approx(expected, abs=0.1)
    edge = [tone.frequency for tone in tones[:9]]
    expected = fa_table.rejection(taps, edge)
    assert result.rejection_db == pytest.approx(expected.min(), abs=0.1)
    assert result.worst_mhz * MHZ == pytest.approx(edge[int(np.argmin(expected))])
    assert result.gain_db == pytest.approx(
        20 * np.log10(abs(fa_table.response(taps, 312.5e3)[0]) / FEEDBACK), abs=0.01)
    assert result.offset_mv == pytest.approx(4.0)


def test_model_picked_tones_off_the_band_edge():
    codes = fa_table.map_codes(fa_table.design())
    taps = fa_table.conductances(codes, 750.0)
    picks = (20.625, 19.0625, 21.25, 21.5625, 21.875, 22.1875)
    tones = bench_tones(picks)
    result = fa_tones.analyse(model_samples(tones, fa_transfer(codes, 750.0)), tones)

    for gain in result.stopband:
        assert gain.rejection_db == pytest.approx(fa_table.rejection(taps, gain.frequency)[0],
                                                  abs=0.1)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

WANTED_GAIN_DB = -1.0
OFFSET = 0.005


def known_samples(rejections_b, rejections_c, edge_rejection=(50.0, 55.0)):
    # Every tone's output is placed by hand in its bin with an odd phase. The
    # 15 MHz tone splits 0.6 and 0.8 between its phases and the 17.5 MHz tone
    # -0.8 and 0.6, so only the combined magnitude gives the stated rejection.
    n = np.arange(16)
    wanted_gain = 10 ** (WANTED_GAIN_DB / 20)
    record_b = np.zeros(16)
    record_c = 0.03 * wanted_gain * np.cos(2 * np.pi * n / 16 + 0.7)

    for number, value in enumerate(rejections_b, start=1):
        amplitude = 0.1 * wanted_gain * 10 ** (-value / 20)
        record_b += amplitude * np.cos(2 * np.pi * number * n / 16 - 0.3 * number)
    for number, value in enumerate(rejections_c, start=2):
        amplitude = 0.1 * wanted_gain * 10 ** (-value / 20)
        record_c += amplitude * np.cos(-2 * np.pi * number * n / 16 + 1.1)

    low, high = (0.1 * wanted_gain * 10 ** (-value / 20) for value in edge_rejection)
    alternating = (-1.0) ** n
    record_b += 0.6 * low - 0.8 * high * alternating
    record_c += 0.8 * low + 0.6 * high * alternating

    samples = np.full(35, OFFSET)
    samples[0] = -0.2
    samples[3:19] += record_b
    samples[19:35] += record_c
    return samples


def test_known_answer_worst_first():
    rejections_b = [61.0, 62.0, 63.0, 64.0, 65.0, 66.0, 67.0]
    rejections_c = [70.0, 71.0, 72.0, 73.0, 74.0, 75.0]
    result = fa_tones.analyse(known_samples(rejections_b, rejections_c), bench_tones())

    assert result.gain_db == pytest.approx(WANTED_GAIN_DB, abs=0.01)
    assert result.offset_mv == pytest.approx(5.0, abs=1e-9)
    assert result.rejection_db == pytest.approx(50.0, abs=0.01)
    assert result.worst_mhz == pytest.approx(15.0)

    found = {(gain.records, round(gain.frequency / 1e3, 4)): gain.rejection_db
             for gain in result.stopband}
    assert found[("BC", 15000.0)] == pytest.approx(50.0, abs=0.01)
    assert found[("BC", 17500.0)] == pytest.approx(55.0, abs=0.01)
    for number, value in enumerate(rejections_b, start=1):
        assert found[("B", 15000.0 + 312.5 * number)] == pytest.approx(value, abs=0.01)
    picks = (15625.0, 15937.5, 16250.0, 16562.5, 16875.0, 17187.5)
    for frequency, value in zip(picks, rejections_c):
        assert found[("C", frequency)] == pytest.approx(value, abs=0.01)


def test_known_answer_worst_last():
    rejections_b = [61.0, 62.0, 63.0, 64.0, 65.0, 66.0, 67.0]
    rejections_c = [70.0, 71.0, 72.0, 73.0, 74.0, 45.5]
    result = fa_tones.analyse(known_samples(rejections_b, rejections_c), bench_tones())

    assert result.rejection_db == pytest.approx(45.5, abs=0.01)
    assert result.worst_mhz == pytest.approx(17.1875)


def test_known_answer_worst_in_record_b_middle():
    rejections_b = [61.0, 62.0, 63.0, 47.25, 65.0, 66.0, 67.0]
    rejections_c = [70.0, 71.0, 72.0, 73.0, 74.0, 75.0]
    result = fa_tones.analyse(known_samples(rejections_b, rejections_c, (58.0, 57.0)),
                              bench_tones())

    assert result.rejection_db == pytest.approx(47.25, abs=0.01)
    assert result.worst_mhz == pytest.approx(16.25)


def test_edge_tone_worst_at_band_edge_bin_8():
    rejections = [61.0] * 7, [70.0] * 6
    result = fa_tones.analyse(known_samples(*rejections, (58.0, 44.0)), bench_tones())

    assert result.rejection_db == pytest.approx(44.0, abs=0.01)
    assert result.worst_mhz == pytest.approx(17.5)


def test_gain_follows_input_amplitude():
    tones = bench_tones()
    tones[9] = Tone("C", 0.3125 * MHZ, 0.06, "cos")
    samples = known_samples([61.0] * 7, [70.0] * 6)
    result = fa_tones.analyse(samples, tones)

    assert result.gain_db == pytest.approx(WANTED_GAIN_DB - 20 * math.log10(2), abs=0.01)


def test_offset_sign():
    samples = -known_samples([61.0] * 7, [70.0] * 6)
    result = fa_tones.analyse(samples, bench_tones())

    assert result.offset_mv == pytest.approx(-5.0, abs=1e-9)
    assert result.rejection_db == pytest.approx(50.0, abs=0.01)


# ------------------------------------------------------------------------------
# Tone list errors
# ------------------------------------------------------------------------------

def test_edge_tones_both_in_cosine_phase_refused():
    tones = bench_tones()
    tones[-2] = Tone("C", 15.0 * MHZ, 0.1, "cos")
    with pytest.raises(AnalysisError, match="sin-phase"):
        fa_tones.analyse(known_samples([61.0] * 7, [70.0] * 6), tones)


def test_missing_tone_refused():
    tones = bench_tones()
    del tones[12]
    with pytest.raises(AnalysisError, match="record C"):
        fa_tones.analyse(known_samples([61.0] * 7, [70.0] * 6), tones)


def test_off_grid_tone_refused():
    tones = bench_tones()
    tones[3] = Tone("B", 15.94e6, 0.1, "cos")
    with pytest.raises(AnalysisError, match="grid"):
        fa_tones.analyse(known_samples([61.0] * 7, [70.0] * 6), tones)


def test_zero_output_refused():
    samples = known_samples([61.0] * 7, [70.0] * 6)
    samples[19:35] = OFFSET
    with pytest.raises(AnalysisError, match="no output"):
        fa_tones.analyse(samples, bench_tones())


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(samples_path, tones_path):
    return subprocess.run([sys.executable, str(TOOLS / "fa_tones.py"),
                           str(samples_path), str(tones_path)],
                          capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_command_line_figures(tmp_path):
    samples = known_samples([61.0] * 7, [70.0, 71.0, 72.0, 73.0, 74.0, 48.0])
    samples_path = write(tmp_path / "samples.txt", [f"{value:.12e}" for value in samples])
    tones_path = write(tmp_path / "tones.txt", ["# record hz volts phase"]
                       + tone_lines(bench_tones()))
    completed = run(samples_path, tones_path)

    assert completed.returncode == 0, completed.stderr
    found = figures(completed.stdout)
    assert found["rejection_db"] == pytest.approx(48.0, abs=0.01)
    assert found["gain_db"] == pytest.approx(WANTED_GAIN_DB, abs=0.01)
    assert found["worst_mhz"] == pytest.approx(17.1875)
    assert found["offset_mv"] == pytest.approx(5.0, abs=1e-3)


@pytest.fixture
def good_files(tmp_path):
    samples = known_samples([61.0] * 7, [70.0] * 6)
    lines = [f"{value:.12e}" for value in samples]
    tones_path = write(tmp_path / "tones.txt", tone_lines(bench_tones()))
    return tmp_path, lines, tones_path


def assert_refused(completed, message):
    assert completed.returncode != 0
    assert "rejection_db" not in completed.stdout
    assert message in completed.stderr


def test_missing_samples_file_fails(good_files):
    folder, _, tones_path = good_files
    assert_refused(run(folder / "absent.txt", tones_path), "cannot read")


def test_missing_tones_file_fails(good_files):
    folder, lines, _ = good_files
    samples_path = write(folder / "samples.txt", lines)
    assert_refused(run(samples_path, folder / "absent.txt"), "cannot read")


def test_34_samples_fail(good_files):
    folder, lines, tones_path = good_files
    samples_path = write(folder / "samples.txt", lines[:34])
    assert_refused(run(samples_path, tones_path), "34 samples")


def test_nan_sample_fails(good_files):
    folder, lines, tones_path = good_files
    lines[20] = "nan"
    samples_path = write(folder / "samples.txt", lines)
    assert_refused(run(samples_path, tones_path), "not finite")


def test_text_sample_fails(good_files):
    folder, lines, tones_path = good_files
    lines[7] = "v(outp)-v(outn)"
    samples_path = write(folder / "samples.txt", lines)
    assert_refused(run(samples_path, tones_path), "not a number")


def test_garbled_tone_line_fails(good_files):
    folder, lines, tones_path = good_files
    samples_path = write(folder / "samples.txt", lines)
    tones_path.write_text(tones_path.read_text().replace("B 15000000.0 0.1 cos",
                                                         "B 15000000.0 0.1"))
    assert_refused(run(samples_path, tones_path), "expected 'record")


# ------------------------------------------------------------------------------
# Sweep lists
# ------------------------------------------------------------------------------

def sweep_list(path, sets):
    # each set holds the tones bench's own tones
    lines = ["# set record hz volts phase"]
    for number in range(sets):
        lines += [f"{number} {line}" for line in tone_lines(bench_tones())]
    return write(path, lines)


def run_set(samples_path, tones_path, number):
    return subprocess.run([sys.executable, str(TOOLS / "fa_tones.py"),
                           str(samples_path), str(tones_path), "--set", number],
                          capture_output=True, text=True)


def test_sweep_set_is_read(tmp_path):
    samples = known_samples([61.0] * 7, [70.0, 71.0, 72.0, 73.0, 74.0, 48.0])
    samples_path = write(tmp_path / "samples.txt", [f"{value:.12e}" for value in samples])
    tones_path = sweep_list(tmp_path / "sweep.txt", 2)
    for number in ("1", "1.0"):
        completed = run_set(samples_path, tones_path, number)
        assert completed.returncode == 0, completed.stderr
        assert figures(completed.stdout)["rejection_db"] == pytest.approx(48.0, abs=0.01)


def test_sweep_set_only_takes_its_own_tones(tmp_path):
    path = write(tmp_path / "sweep.txt", ["0 " + line for line in tone_lines(bench_tones())]
                 + ["1 B 15000000.0 0.1 cos"])
    assert len(fa_tones.read_tones(path, 0)) == 18
    assert len(fa_tones.read_tones(path, 1)) == 1


def test_missing_sweep_set_fails(good_files):
    folder, lines, _ = good_files
    samples_path = write(folder / "samples.txt", lines)
    tones_path = sweep_list(folder / "sweep.txt", 2)
    assert_refused(run_set(samples_path, tones_path, "2"), "no tones in set 2")


def test_sweep_set_that_is_no_whole_number_fails(good_files):
    folder, lines, _ = good_files
    samples_path = write(folder / "samples.txt", lines)
    tones_path = sweep_list(folder / "sweep.txt", 2)
    for number in ("1.5", "one", "-1", "nan"):
        assert_refused(run_set(samples_path, tones_path, number), "whole number")


def test_sweep_line_without_set_fails(good_files):
    folder, lines, tones_path = good_files
    samples_path = write(folder / "samples.txt", lines)
    assert_refused(run_set(samples_path, tones_path, "0"), "expected 'set record")
