# ==============================================================================
# test_fa_table.py   tests of the coefficient-table script
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import fa_table  # noqa: E402

HALF_CODES = [5, 18, 46, 93, 154, 216, 255]
CODES = HALF_CODES + HALF_CODES[::-1]
UNIT_GATE = 1250.0             # ohm, gate of one 50 kOhm unit at 2.5%


@pytest.fixture(scope="module")
def taps():
    return fa_table.design()


# ------------------------------------------------------------------------------
# Filter model
# ------------------------------------------------------------------------------

def test_unit_conductance():
    assert fa_table.unit_conductance() == pytest.approx(1 / 820e3)
    assert fa_table.dac_resistance(255) == pytest.approx(820e3 / 255)


def test_conductances_hold_series_term_and_code_zero():
    values = fa_table.conductances([0, 1, 255], series=750.0, source=0.0)
    assert values[0] == 0.0
    assert values[1] == pytest.approx(1 / (750.0 + 820e3))
    assert values[2] == pytest.approx(1 / (750.0 + 820e3 / 255))


def test_clear_strings_load_the_source():
    # code 1 leaves 14 LSB of strings clear, code 255 none, code 16 all 15
    assert list(fa_table.clear_conductance([1, 255, 16, 240])) == pytest.approx(
        [14 / 820e3, 0.0, 15 / 820e3, 15 / 820e3])
    values = fa_table.conductances([1, 255], series=750.0)
    assert values[0] == pytest.approx(1 / (500.0 + (1 + 500.0 * 14 / 820e3) * (250.0 + 820e3)))
    assert values[1] == pytest.approx(1 / (750.0 + 820e3 / 255))


def test_response_of_one_tap():
    # A lone tap in slot 1 is a 12.5 ns boxcar centred 18.75 ns into the window.
    taps = np.zeros(14)
    taps[0] = 2e-4
    frequency = 20e6
    value = fa_table.response(taps, frequency)[0]
    assert abs(value) == pytest.approx(2e-4 * 12.5e-9 * np.sinc(0.25))
    assert np.angle(value) == pytest.approx(np.angle(np.exp(-2j * np.pi * frequency * 18.75e-9)))
    assert fa_table.response(taps, 0.0)[0] == pytest.approx(2e-4 * 12.5e-9)


def test_response_at_slot_rate_is_zero():
    assert abs(fa_table.response(np.ones(14), 80e6)[0]) < 1e-12 * 14 * 12.5e-9


def test_alias_bins():
    cases = {0.3125e6: 1, 15.0e6: 0, 15.3125e6: 1, 17.5e6: 8, 17.8125e6: 7,
             18.4375e6: 5, 20.625e6: 2, 24.6875e6: 1, 40.0e6: 0}
    for frequency, number in cases.items():
        assert fa_table.alias_bin(frequency) == number


def test_tone_grid():
    grid = fa_table.tone_grid()
    assert len(grid) == 81
    assert grid[0] == 15e6 and grid[-1] == 40e6
    assert np.allclose(np.diff(grid), 312.5e3)


# ------------------------------------------------------------------------------
# Design and mapping
# ------------------------------------------------------------------------------

def test_design_is_symmetric_and_non_negative(taps):
    assert len(taps) == 14
    assert np.allclose(taps, taps[::-1])
    assert np.all(taps >= 0)
    assert taps.max() == 1.0


def test_design_rejection_and_droop(taps):
    least = fa_table.rejection(taps, fa_table.stopband_grid()).min()
    assert 65.0 < least < 67.0
    assert 0.10 < fa_table.droop(taps) < 0.16
    assert fa_table.droop(taps) <= 0.3


def test_codes_at_750_ohm(taps):
    assert list(fa_table.map_codes(taps, 750.0)) == CODES


def test_quantised_table_rejection(taps):
    codes = fa_table.map_codes(taps, 750.0)
    quantised = fa_table.conductances(codes, 750.0)
    assert fa_table.rejection(quantised, fa_table.stopband_grid()).min() >= 57.0
    assert fa_table.droop(quantised) < 0.3


def test_mapping_through_a_constant_divider_loses_rejection(taps, monkeypatch):
    # Every code carries its own clear-string load. A mapping through the
    # mean load, 7.5 LSB, misses the taps of the codes far from it.
    own = fa_table.map_codes(taps)
    assert list(own[:7]) == [4, 18, 46, 92, 153, 215, 255]
    assert fa_table.rejection(fa_table.conductances(own), fa_table.stopband_grid()).min() > 54.4

    mean = 7.5 * fa_table.unit_conductance()
    with monkeypatch.context() as patch:
        patch.setattr(fa_table, "clear_conductance", lambda codes, *rest: np.full(np.shape(codes), mean))
        constant = fa_table.map_codes(taps)
    least = fa_table.rejection(fa_table.conductances(constant), fa_table.stopband_grid()).min()
    assert least < 52.5


def test_mapping_without_the_clear_load_loses_rejection(taps):
    codes = fa_table.map_codes(taps, source=0.0)
    least = fa_table.rejection(fa_table.conductances(codes), fa_table.stopband_grid()).min()
    assert 48.5 < least < 49.5


def test_search_improves_the_mapped_table(taps):
    mapped = fa_table.map_codes(taps)
    searched = fa_table.search_codes(mapped)
    assert list(searched[:7]) == [4, 17, 44, 90, 152, 215, 255]
    assert np.array_equal(searched, searched[::-1])
    assert np.max(np.abs(searched - mapped)) <= fa_table.SEARCH_SPAN
    grid = fa_table.stopband_grid()
    quantised = fa_table.conductances(searched)
    assert fa_table.rejection(quantised, grid).min() == pytest.approx(59.20, abs=0.01)
    assert fa_table.droop(quantised) < 0.3


def test_search_keeps_the_droop_limit(taps):
    # The best table droops 0.123 dB, so a tighter limit takes another.
    mapped = fa_table.map_codes(taps)
    searched = fa_table.search_codes(mapped, droop_limit=0.122)
    assert list(searched[:7]) == [3, 16, 44, 90, 152, 215, 255]
    assert fa_table.droop(fa_table.conductances(searched)) <= 0.122
    with pytest.raises(ValueError):
        fa_table.search_codes(mapped, droop_limit=0.05)


def test_search_refuses_an_asymmetric_table():
    with pytest.raises(ValueError):
        fa_table.search_codes(np.r_[4, 18, 46, 92, 153, 215, 255, 255, 215, 153, 92, 46, 18, 5])


def test_unit_gate_in_series_term_costs_rejection(taps):
    # The gate of each branch scales with its code, so counting it in the
    # common series term overcorrects the small taps.
    codes = fa_table.map_codes(taps, 750.0 + UNIT_GATE)
    quantised = fa_table.conductances(codes, 750.0)
    least = fa_table.rejection(quantised, fa_table.stopband_grid()).min()
    assert 33.0 < least < 35.0


def test_mapping_without_correction_loses_rejection(taps):
    codes = fa_table.map_codes(taps, 0.0, source=0.0)
    quantised = fa_table.conductances(codes, 750.0)
    assert 39.0 < fa_table.rejection(quantised, fa_table.stopband_grid()).min() < 42.0


def test_codes_stay_in_range():
    codes = fa_table.map_codes(np.r_[1e-6, np.ones(13)], 750.0)
    assert codes[0] == 1 and np.all(codes[1:] == 255)


# ------------------------------------------------------------------------------
# Tone picks
# ------------------------------------------------------------------------------

def measured_grid(low=None):
    """A flat transistor sweep at 55 dB with the given {frequency: rejection} below it."""
    measured = {float(f): 55.0 for f in fa_table.tone_grid()}
    measured.update(low or {})
    return measured


@pytest.mark.parametrize("order", [0, -1])
def test_picks_take_the_measured_worst_both_orders(order):
    grid = [f for f in fa_table.tone_grid() if f not in fa_table.RECORD_B]
    chosen = {}
    for number in fa_table.PICKED_BINS:
        members = sorted(f for f in grid if fa_table.alias_bin(f) == number)
        chosen[number] = float(members[order])
    picks = fa_table.pick_tones(np.array(CODES), measured_grid({f: 50.0 for f in chosen.values()}))
    assert picks == chosen


def test_picks_skip_record_b():
    # the band edge is worst on transistors, but record B holds it already
    low = {float(f): 45.0 for f in fa_table.RECORD_B}
    low[28125000.0] = 50.0
    picks = fa_table.pick_tones(np.array(CODES), measured_grid(low))
    assert picks[6] == 28125000.0
    assert not set(picks.values()) & set(fa_table.RECORD_B)


def test_even_bin_falls_back_to_the_filter_model():
    codes = np.array(CODES)
    members = [f for f in fa_table.tone_grid()
               if fa_table.alias_bin(f) == 3 and f not in fa_table.RECORD_B]
    model = fa_table.corner_rejection(codes, np.array(members))
    picks = fa_table.pick_tones(codes, measured_grid())
    assert picks[3] == members[int(np.argmin(model))]

    pair = sorted(members, key=lambda f: model[members.index(f)])[-2:]
    picks = fa_table.pick_tones(codes, measured_grid({pair[0]: 50.0, pair[1]: 50.02}))
    assert picks[3] == pair[0]


def write_measured(path, rows):
    path.write_text("# frequency_hz  tt_db  ss_cold_db  ff_hot_db\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_read_measured_takes_the_least_corner(tmp_path):
    rows = [f"{int(f)}  55.0  52.5  56.0" for f in fa_table.tone_grid()]
    rows[3] = f"{int(fa_table.tone_grid()[3])}  49.0  52.5  48.5"
    measured = fa_table.read_measured(write_measured(tmp_path / "sweep.txt", rows))
    assert measured[fa_table.tone_grid()[0]] == 52.5
    assert measured[fa_table.tone_grid()[3]] == 48.5


def test_read_measured_refuses_bad_files(tmp_path):
    rows = [f"{int(f)}  55.0  52.5  56.0" for f in fa_table.tone_grid()]
    with pytest.raises(ValueError):
        fa_table.read_measured(write_measured(tmp_path / "short.txt", rows[:-1]))
    with pytest.raises(ValueError):
        fa_table.read_measured(write_measured(tmp_path / "twice.txt", rows + rows[:1]))
    with pytest.raises(ValueError):
        fa_table.read_measured(write_measured(tmp_path / "text.txt", rows[:5] + ["15000000 abc"] + rows[6:]))
    with pytest.raises(ValueError):
        fa_table.read_measured(write_measured(tmp_path / "lonely.txt", rows[:5] + ["15000000"] + rows[6:]))
    with pytest.raises(ValueError):
        fa_table.read_measured(tmp_path / "missing.txt")


def test_sweep_sets_cover_the_grid():
    sets = fa_table.sweep_sets()
    held = set()
    for record_b, picks in sets:
        assert [fa_table.alias_bin(f) for f in record_b] == list(range(9))
        assert sorted(fa_table.alias_bin(f) for f in picks.values()) == list(fa_table.PICKED_BINS)
        assert not set(picks.values()) & set(record_b)
        held |= set(record_b) | set(picks.values())
    assert held == set(float(f) for f in fa_table.tone_grid())


# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

def test_package_places_tap_k_at_slice_k():
    codes = list(range(11, 25))
    text = fa_table.render_package(codes)
    entries = re.search(r"COEFFICIENTS = \{(.*)\};", text).group(1).split(",")
    value = 0
    for entry in entries:
        value = (value << 8) | int(entry.strip().removeprefix("8'd"))
    for k, code in enumerate(codes):
        assert (value >> (8 * k)) & 0xFF == code


def test_package_form():
    lines = fa_table.render_package(CODES).splitlines()
    assert lines[1] == "// fa_table_pkg.sv   coefficient table of the FA window"
    assert lines[3] == "// Generated by tools/fa_table.py; do not edit."
    assert lines[4] == "package fa_table_pkg;"
    assert lines[5] == "  localparam int TAPS = 14;"
    assert lines[-1] == "endpackage"


def test_stimulus_parameters():
    text = fa_table.render_stimulus({2: 15.625e6, 7: 17.1875e6})
    assert "* Generated by tools/fa_table.py; do not edit." in text.splitlines()[:5]
    assert ".param fc2 = 15625000" in text
    assert ".param fc7 = 17187500" in text
    assert ".param fb0 = 15000000" in text
    assert ".param fb8 = 17500000" in text


def test_tone_list_has_both_phases_of_the_edge_bins():
    text = fa_table.render_tones({number: 20e6 + number * 312.5e3 for number in range(2, 8)})
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert ["B", "15000000", "0.1", "cos"] in rows
    assert ["C", "15000000", "0.1", "sin"] in rows
    assert ["B", "17500000", "0.1", "cos"] in rows
    assert ["C", "17500000", "0.1", "sin"] in rows
    assert ["C", "312500", "0.03", "cos"] in rows
    assert len(rows) == 18


def test_committed_files_are_the_scripts():
    completed = subprocess.run([sys.executable, str(TOOLS / "fa_table.py"), "--check"],
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr


def test_check_sees_a_changed_table(tmp_path, monkeypatch):
    package = tmp_path / "fa_table_pkg.sv"
    stimulus = tmp_path / "tones_stimulus.inc"
    monkeypatch.setattr(fa_table, "PACKAGE_PATH", package)
    monkeypatch.setattr(fa_table, "STIMULUS_PATH", stimulus)
    monkeypatch.setattr(fa_table, "TONES_PATH", tmp_path / "tones_list.txt")
    monkeypatch.setattr(fa_table, "SWEEP_STIMULUS_PATH", tmp_path / "sweep_stimulus.inc")
    monkeypatch.setattr(fa_table, "SWEEP_TONES_PATH", tmp_path / "sweep_list.txt")
    monkeypatch.setattr(fa_table, "ROOT", tmp_path)

    assert fa_table.main([]) == 0
    assert fa_table.main(["--check"]) == 0
    package.write_text(package.read_text().replace("8'd46,", "8'd47,", 1))
    assert fa_table.main(["--check"]) == 1
    stimulus.unlink()
    assert fa_table.main(["--check"]) == 1
