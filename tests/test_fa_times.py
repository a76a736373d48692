# ==============================================================================
# test_fa_times.py   run time of each bench in a sign-off run
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_times  # noqa: E402


def write_run(folder, parts, seconds, name="run.log"):
    path = folder.joinpath(*parts, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    command = path.with_name(name + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    path.write_text("Circuit: channel\n")
    if seconds is None:
        command.unlink()
    else:
        os.utime(command, (1000.0, 1000.0))
        os.utime(path, (1000.0 + seconds, 1000.0 + seconds))


def test_known_times(tmp_path):
    write_run(tmp_path, ("spec", "tones", "tt"), 50.0)
    write_run(tmp_path, ("spec", "tones", "ss_cold"), 70.0)
    write_run(tmp_path, ("spec", "offset", "tt"), 5.0)
    write_run(tmp_path, ("faults", "slip", "run", "spec", "bias", "tt"), 3.0)
    write_run(tmp_path, ("spec", "sequencer", "tt"), 2.0, name="command.log")
    times = fa_times.bench_times(tmp_path)
    assert times["spec tones"] == (2, pytest.approx(120.0), 70.0)
    assert times["spec offset"] == (1, pytest.approx(5.0), 5.0)
    assert times["fault slip"] == (1, pytest.approx(3.0), 3.0)
    assert times["spec sequencer"] == (1, pytest.approx(2.0), 2.0)


def test_longest_in_both_orders(tmp_path):
    write_run(tmp_path / "a", ("spec", "tones", "tt"), 70.0)
    write_run(tmp_path / "a", ("spec", "tones", "tt_sample_1"), 20.0)
    write_run(tmp_path / "b", ("spec", "tones", "tt"), 20.0)
    write_run(tmp_path / "b", ("spec", "tones", "tt_sample_1"), 70.0)
    assert fa_times.bench_times(tmp_path / "a")["spec tones"][2] == 70.0
    assert fa_times.bench_times(tmp_path / "b")["spec tones"][2] == 70.0


def test_run_without_command_file_fails(tmp_path):
    write_run(tmp_path, ("spec", "tones", "tt"), None)
    with pytest.raises(fa_times.TimesError):
        fa_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(fa_times.TimesError):
        fa_times.bench_times(tmp_path / "none")
    assert fa_times.main([str(tmp_path)]) == 2


def test_decks_inside_a_command_run_are_its_own(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    (run / "dac").mkdir(parents=True)
    for name in ("command.log.cmd", "command.log"):
        (run / name).write_text("")
    (run / "dac" / "run.log").write_text("")
    times = fa_times.bench_times(tmp_path)
    assert list(times) == ["spec model"]
    assert times["spec model"][0] == 1
