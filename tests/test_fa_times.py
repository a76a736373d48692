# ==============================================================================
# test_fa_times.py   ngspice time of each bench in a sign-off run
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_times  # noqa: E402


def write_run(folder, parts, seconds):
    path = folder.joinpath(*parts, "run.log")
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "Circuit: channel\n"
    if seconds is not None:
        text += f"Total analysis time (seconds) = {seconds / 2}\nTotal elapsed time (seconds) = {seconds} \n"
    path.write_text(text)


def test_known_times(tmp_path):
    write_run(tmp_path, ("spec", "tones", "tt"), 50.0)
    write_run(tmp_path, ("spec", "tones", "ss_cold"), 70.0)
    write_run(tmp_path, ("spec", "offset", "tt"), 5.0)
    write_run(tmp_path, ("faults", "slip", "run", "spec", "bias", "tt"), 3.0)
    times = fa_times.bench_times(tmp_path)
    assert times["spec tones"] == (2, pytest.approx(120.0), 70.0)
    assert times["spec offset"] == (1, pytest.approx(5.0), 5.0)
    assert times["fault slip"] == (1, pytest.approx(3.0), 3.0)


def test_longest_in_both_orders(tmp_path):
    write_run(tmp_path / "a", ("spec", "tones", "tt"), 70.0)
    write_run(tmp_path / "a", ("spec", "tones", "tt_sample_1"), 20.0)
    write_run(tmp_path / "b", ("spec", "tones", "tt"), 20.0)
    write_run(tmp_path / "b", ("spec", "tones", "tt_sample_1"), 70.0)
    assert fa_times.bench_times(tmp_path / "a")["spec tones"][2] == 70.0
    assert fa_times.bench_times(tmp_path / "b")["spec tones"][2] == 70.0


def test_unfinished_run_fails(tmp_path):
    write_run(tmp_path, ("spec", "tones", "tt"), None)
    with pytest.raises(fa_times.TimesError):
        fa_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(fa_times.TimesError):
        fa_times.bench_times(tmp_path / "none")
    assert fa_times.main([str(tmp_path)]) == 2
