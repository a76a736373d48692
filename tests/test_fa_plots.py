# ==============================================================================
# test_fa_plots.py   run folder reading of the plot scripts
# ==============================================================================

import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_plot_offset  # noqa: E402
import fa_plot_weights  # noqa: E402
import fa_runs  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
WEIGHTS = [1.1, 1.9, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0]
OFFSETS = [0.5, -1.0, 1.5, 0.0]


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def write_netlists(run):
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "fa_dac.spice").write_text("")
    (run / "netlists" / "fa_vcm.schematic.spice").write_text("")


def weights_run(run, worst="0.1000"):
    write_netlists(run)
    folder = run / "spec" / "weights" / "tt_sample_1"
    folder.mkdir(parents=True)
    lines = [f"weight_error_lsb = {worst}"] + [f"weight_{bit} = {weight:.4f}" for bit, weight in enumerate(WEIGHTS)]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (run / "spec" / "values.csv").write_text(HEADER + f"bit_weights,tt sample 1,{worst},LSB,schematic\n")
    return run


def offset_run(run):
    write_netlists(run)
    for sample, offset in enumerate(OFFSETS, start=1):
        folder = run / "spec" / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"w01                 =  1.0e-04\noffset_mv           =  {offset:.6e}\n")
    mean, sigma = statistics.fmean(OFFSETS), statistics.stdev(OFFSETS)
    rows = [f"offset,\"tt, 3sigma of {len(OFFSETS)} samples\",{value!r},mV,schematic"
            for value in (mean - 3 * sigma, mean + 3 * sigma)]
    (run / "spec" / "values.csv").write_text(HEADER + "\n".join(rows) + "\n")
    return run


# ------------------------------------------------------------------------------
# Values table
# ------------------------------------------------------------------------------

def test_known_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "bit_weights,tt sample 2,0.25,LSB,schematic\n")
    assert fa_runs.read_values(path) == [
        {"row": "bit_weights", "where": "tt sample 2", "value": 0.25, "unit": "LSB", "netlist": "schematic"}]


def test_missing_file_fails(tmp_path):
    with pytest.raises(fa_runs.RunError):
        fa_runs.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nbit_weights,tt sample 1,0.2\n",
    HEADER + "bit_weights,tt sample 1,abc,LSB,schematic\n",
    HEADER + "bit_weights,tt sample 1\n",
    HEADER + "bit_weights,tt sample 1,nan,LSB,schematic\n",
    "\x00\x01garbled\n\x02",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(fa_runs.RunError):
        fa_runs.read_values(path)


# ------------------------------------------------------------------------------
# Weights run
# ------------------------------------------------------------------------------

def test_known_weight_errors(tmp_path):
    errors = fa_plot_weights.read_errors(weights_run(tmp_path))
    assert list(errors) == ["tt sample 1"]
    assert errors["tt sample 1"] == pytest.approx([0.1, -0.1, 0, 0, 0, 0, 0, 0])


def test_weights_disagreeing_with_table_fail(tmp_path):
    with pytest.raises(fa_runs.RunError):
        fa_plot_weights.read_errors(weights_run(tmp_path, worst="0.3000"))


def test_missing_weight_fails(tmp_path):
    run = weights_run(tmp_path)
    log = run / "spec" / "weights" / "tt_sample_1" / "post.log"
    log.write_text(log.read_text().replace("weight_7 =", "weight7 ="))
    assert fa_plot_weights.main([str(run), str(tmp_path / "weights.png")]) == 2
    assert not (tmp_path / "weights.png").exists()


def test_weights_plot_is_written(tmp_path):
    run = weights_run(tmp_path / "run")
    assert fa_plot_weights.main([str(run), str(tmp_path / "weights.png")]) == 0
    assert (tmp_path / "weights.png").stat().st_size > 0


# ------------------------------------------------------------------------------
# Offset run
# ------------------------------------------------------------------------------

def test_known_offsets(tmp_path):
    found = fa_plot_offset.read_offsets(offset_run(tmp_path))
    offsets, (low, high) = found["tt"]
    assert offsets == OFFSETS
    sigma = statistics.stdev(OFFSETS)
    assert low == pytest.approx(0.25 - 3 * sigma)
    assert high == pytest.approx(0.25 + 3 * sigma)


def test_missing_sample_fails(tmp_path):
    run = offset_run(tmp_path)
    (run / "spec" / "offset" / "tt_sample_4" / "run.log").unlink()
    with pytest.raises(fa_runs.RunError):
        fa_plot_offset.read_offsets(run)


def test_offset_row_missing_fails(tmp_path):
    run = weights_run(tmp_path / "run")
    assert fa_plot_offset.main([str(run), str(tmp_path / "offset.png")]) == 2
    assert not (tmp_path / "offset.png").exists()
