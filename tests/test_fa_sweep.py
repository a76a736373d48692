# ==============================================================================
# test_fa_sweep.py   tests of the model and transistor sweep tables
# ==============================================================================

import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import fa_sweep  # noqa: E402
from fa_tones import Result, ToneGain  # noqa: E402

MHZ = 1e6


def result(rejections, gain_db=0.0):
    stopband = [ToneGain(frequency, 0, "B", 1.0, rejection) for frequency, rejection in rejections.items()]
    worst = min(stopband, key=lambda tone: tone.rejection_db)
    return Result(worst.rejection_db, gain_db, worst.frequency / MHZ, 0.0, None, stopband)


def flat(value=60.0):
    return {int(round(f)): value for f in fa_sweep.GRID}


# ------------------------------------------------------------------------------
# Merging runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_merge_keeps_the_worse_repeat_in_either_order(order):
    first, second = {28125000: 52.0}, {28125000: 49.5}
    runs = [result(first, -0.1), result(second, 0.1)][::order]
    merged, gain, spread = fa_sweep.merge(runs)
    assert merged[28125000] == 49.5
    assert spread == pytest.approx(2.5)
    assert gain == pytest.approx(0.0)


def test_merge_needs_a_run():
    with pytest.raises(fa_sweep.SweepError):
        fa_sweep.merge([])


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [25000000, 29687500])
def test_band_least_at_either_end_of_a_band(frequency):
    rejections = flat()
    rejections[frequency] = 45.0
    least = fa_sweep.band_least(rejections)
    assert least[2] == (45.0, frequency)
    assert [value for value, _ in least[:2] + least[3:]] == [60.0] * 4


def test_band_edges_belong_to_the_upper_band_and_40_mhz_to_the_top():
    rejections = flat()
    rejections[20000000] = 44.0
    rejections[40000000] = 43.0
    least = fa_sweep.band_least(rejections)
    assert least[0][0] == 60.0
    assert least[1] == (44.0, 20000000)
    assert least[4] == (43.0, 40000000)


def test_band_without_a_tone_fails():
    rejections = {f: r for f, r in flat().items() if not 30e6 <= f < 35e6}
    with pytest.raises(fa_sweep.SweepError):
        fa_sweep.band_least(rejections)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_missing_transistor_run_fails(tmp_path):
    with pytest.raises(fa_sweep.SweepError):
        fa_sweep.read_transistors(tmp_path, "tt")


def test_garbled_model_sweep_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "sweep.csv").write_text("frequency_hz,gain\n312500.0,abc\n")
    with pytest.raises(fa_sweep.SweepError):
        fa_sweep.read_model(tmp_path, "tt")
    (folder / "sweep.csv").write_text("frequency,gain\n312500.0,1.0\n")
    with pytest.raises(fa_sweep.SweepError):
        fa_sweep.read_model(tmp_path, "tt")


def test_picks_file_lists_every_grid_tone():
    runs = {corner: {"transistors": flat(50.0 + index)} for index, corner in enumerate(fa_sweep.CORNERS)}
    text = fa_sweep.render_picks(runs, "a test")
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert len(rows) == 81
    assert rows[0] == ["15000000", "50.00", "51.00", "52.00"]
