# ==============================================================================
# test_fa_spread.py   worst, mean and spread of sampled rows
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_spread  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_known_spread(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "rejection,ss_cold,52.0,dB,extracted",
        "rejection,ss_cold sample 1,50.0,dB,extracted",
        "rejection,ss_cold sample 2,54.0,dB,extracted",
        "rejection,ss_cold sample 3,46.0,dB,extracted",
    ])
    found = fa_spread.read_values(path)
    assert found == {"rejection": {"ss_cold": [50.0, 54.0, 46.0]}}
    worst, mean, sigma = fa_spread.spread(found["rejection"]["ss_cold"], "min")
    assert worst == 46.0
    assert mean == pytest.approx(50.0)
    assert sigma == pytest.approx(4.0)


def test_worst_side_in_both_orders():
    assert fa_spread.spread([0.2, 0.6], "max")[0] == 0.6
    assert fa_spread.spread([0.6, 0.2], "max")[0] == 0.6
    assert fa_spread.spread([0.2, 0.6], "min")[0] == 0.2
    assert fa_spread.spread([0.6, 0.2], "min")[0] == 0.2


def test_missing_file_fails(tmp_path):
    with pytest.raises(fa_spread.SpreadError):
        fa_spread.read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["bit_weights,tt sample 1,abc,LSB,extracted"])
    with pytest.raises(fa_spread.SpreadError):
        fa_spread.read_values(path)


def test_row_without_samples_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["power,tt,2.4,mW,schematic"])
    assert fa_spread.main([str(path), "power=max"]) == 2


def test_one_sample_gives_no_spread():
    with pytest.raises(fa_spread.SpreadError):
        fa_spread.spread([0.3], "max")
