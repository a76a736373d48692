# ==============================================================================
# test_fa_characteristics.py   worst figures of the datasheet table
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_characteristics  # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_floor(order):
    values = [(47.1, "ss_cold sample 1"), (49.4, "ss_cold sample 2")][::order]
    assert fa_characteristics.worst({"min": 40}, values)[0] == 47.1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_ceiling(order):
    values = [(0.25, "ff_hot sample 5"), (0.12, "ff_hot sample 1")][::order]
    assert fa_characteristics.worst({"max": 0.75}, values)[0] == 0.25


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_a_window(order):
    values = [(-0.15, "tt"), (0.05, "tt")][::order]
    assert fa_characteristics.worst({"min": -0.2, "max": 0.2}, values)[0] == -0.15


def test_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nhd3,tt,-70,dBc,schematic\n")
    values = fa_characteristics.fa_runs.read_values(path)
    rows = fa_characteristics.read_rows("signoff/channel.toml")
    with pytest.raises(fa_characteristics.CharacteristicsError, match="no figure"):
        fa_characteristics.table(values, rows, "a test")


def test_every_row_is_in_the_configuration():
    rows = fa_characteristics.read_rows("signoff/channel.toml")
    assert set(fa_characteristics.SOURCES) <= set(rows)


def test_block_needs_exactly_one_pair_of_markers(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"a\n{fa_characteristics.BEGIN}\nold\n{fa_characteristics.END}\nb\n")
    fa_characteristics.fa_runs.write_block(path, fa_characteristics.BEGIN, fa_characteristics.END, "new")
    assert path.read_text() == f"a\n{fa_characteristics.BEGIN}\nnew\n{fa_characteristics.END}\nb\n"
    path.write_text("no markers\n")
    with pytest.raises(fa_characteristics.fa_runs.RunError):
        fa_characteristics.fa_runs.write_block(path, fa_characteristics.BEGIN, fa_characteristics.END, "new")
