# ==============================================================================
# test_fa_crossing.py   merged crossing run against the own benches
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_crossing  # noqa: E402

OWN = {
    "startup":     {"settle_ns": 261.4},
    "bias":        {"ratio": 6.72358},
    "sample_hold": {"error_pct": 0.115869},
    "offset":      {"offset_mv": -0.0265327},
    "drivers":     {"track_to_reset_ps": 1147.45, "reset_to_bit_ps": 5808.94, "bit_skew_ps": 8.34764,
                    "code_hold_ps": 194.399},
}
MERGED = {"settle_ns": 261.4, "ratio": 6.72436, "error_pct": 0.114760, "offset_mv": -0.0181933,
          "track_to_reset_ps": 1147.30, "reset_to_bit_ps": 5808.94, "bit_skew_ps": 8.34790,
          "code_hold_ps": 194.399}


def write_run(folder, bench, crossing, figures, seconds):
    run = folder / bench / crossing
    run.mkdir(parents=True, exist_ok=True)
    post = {name: number for name, number in figures.items() if name == "settle_ns"}
    lines = ["Circuit: channel", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:20s}=  {number:.6e}" for name, number in figures.items() if name not in post]
    (run / "run.log").write_text("\n".join(lines) + "\n")
    if post:
        (run / "post.log").write_text("".join(f"{name} = {number}\n" for name, number in post.items()))
    command = run / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000.0, 1000.0))
    os.utime(run / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    return run


def write_check(folder, merged=MERGED, crossing="ss_cold_fast_passives"):
    for bench, figures in OWN.items():
        write_run(folder, bench, crossing, figures, 30.0)
    write_run(folder, "crossing", crossing, merged, 120.0)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_runs_are_within(tmp_path, capsys):
    write_check(tmp_path)
    rows = fa_crossing.compare(tmp_path, "ss_cold_fast_passives")
    assert [row[0] for row in rows] == [name for name, *_ in fa_crossing.FIGURES]
    assert all(row[5] for row in rows)
    offset = rows[[row[0] for row in rows].index("offset_mv")]
    assert offset[3] == pytest.approx(-0.0181933 + 0.0265327)
    assert fa_crossing.wall_times(tmp_path, "ss_cold_fast_passives") == (pytest.approx(120.0), pytest.approx(150.0))
    assert fa_crossing.main([str(tmp_path)]) == 0
    assert "merged 120.0 s, own benches 150.0 s" in capsys.readouterr().out


def test_figure_outside_its_bound_fails(tmp_path, capsys):
    write_check(tmp_path, dict(MERGED, offset_mv=0.6))
    assert fa_crossing.main([str(tmp_path)]) == 1
    assert "OUTSIDE" in capsys.readouterr().out


def test_relative_bound_of_the_ratio(tmp_path):
    write_check(tmp_path, dict(MERGED, ratio=6.72358 * 1.002))
    rows = {row[0]: row for row in fa_crossing.compare(tmp_path, "ss_cold_fast_passives")}
    assert rows["ratio"][4] == pytest.approx(6.72358 * 1e-3)
    assert not rows["ratio"][5]


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_own_run_fails(tmp_path):
    write_check(tmp_path)
    (tmp_path / "bias" / "ss_cold_fast_passives" / "run.log").unlink()
    with pytest.raises(fa_crossing.CrossingError):
        fa_crossing.compare(tmp_path, "ss_cold_fast_passives")
    assert fa_crossing.main([str(tmp_path)]) == 2


def test_missing_settle_figure_fails(tmp_path):
    write_check(tmp_path)
    (tmp_path / "crossing" / "ss_cold_fast_passives" / "post.log").unlink()
    assert fa_crossing.main([str(tmp_path)]) == 2


def test_garbled_figure_fails(tmp_path):
    write_check(tmp_path)
    log = tmp_path / "drivers" / "ss_cold_fast_passives" / "run.log"
    log.write_text(log.read_text().replace("1.147450e+03", "failed"))
    assert fa_crossing.main([str(tmp_path)]) == 2


def test_not_a_number_fails(tmp_path):
    write_check(tmp_path, dict(MERGED, error_pct=float("nan")))
    assert fa_crossing.main([str(tmp_path)]) == 2


def test_folder_without_merged_runs_fails(tmp_path):
    assert fa_crossing.main([str(tmp_path)]) == 2
