# ==============================================================================
# test_fa_noise.py   sampled input noise from held-state spectra
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_noise  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.0
C_F = 20e-12
FREQUENCY = np.logspace(4, math.log10(3e10), 65)
PROJECT_TABLE = [4, 18, 46, 92, 153, 215, 255, 255, 215, 153, 92, 46, 18, 4]
INVERTER = "onoise.m.xintp.xmn.msky130_fd_pr__nfet_01v8_lvt"
SWITCH = "onoise.m.xshp.xn.msky130_fd_pr__nfet_01v8_lvt"


def write_table(path, codes):
    listed = ", ".join(f"8'd{code}" for code in reversed(codes))
    path.write_text("package fa_table_pkg;\n"
                    f"  localparam int TAPS = {len(codes)};\n"
                    f"  localparam logic [8*TAPS-1:0] COEFFICIENTS = {{{listed}}};\n"
                    "endpackage\n")
    return path


def write_state(path, parts, gain, flicker=None):
    """A wrdata file with device totals given as powers (V^2/Hz), and the 1/f
    part of the inverter, which its total already holds."""
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum"]
    total = sum(parts.values())
    columns = [FREQUENCY, FREQUENCY, np.sqrt(total) / gain, np.sqrt(total)]
    for name, power in parts.items():
        names.append(name)
        columns.append(np.sqrt(power))
    if flicker is not None:
        names.append(INVERTER + ".1overf")
        columns.append(np.sqrt(flicker))
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return path


def integration_files(folder, rates, floors, flicker=None):
    """Held states whose charge rate density is flat, floors[code] V^2/s,
    with signal rate rates[code] 1/s, and quiet track and reset states."""
    omega2 = (2 * math.pi * FREQUENCY) ** 2
    for code, rate in rates.items():
        parts = {"onoise_rsp": floors[code] / omega2}
        excess = None
        if flicker is not None:
            excess = flicker(code) / omega2
            parts[INVERTER] = 1e-40 + excess
        write_state(folder / f"noise_code{code}.txt", parts, rate / (2 * math.pi * FREQUENCY), excess)
    quiet = {SWITCH: 1e-40 / (1 + (FREQUENCY / 1e8) ** 2)}
    write_state(folder / "noise_track.txt", quiet, 1e-3)
    write_state(folder / "noise_reset.txt", quiet, 1e-3)


def window_gain(rates, table):
    return abs(fa_noise.fir_response(np.array([rates[code] for code in table]), fa_noise.SIGNAL)[0])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_one_held_state_is_plain_integration(tmp_path):
    table = [100] * 14
    level = 3e-3
    integration_files(tmp_path, {100: 5e6}, {100: level})
    result = fa_noise.run(tmp_path, write_table(tmp_path / "table.sv", table))
    share = 2.4 / 2.5
    expected = math.sqrt(level * 14 * fa_noise.T_SLOT / 2 * share) / window_gain({100: 5e6}, table)
    assert result["resistor"] == pytest.approx(expected, rel=1e-6)
    assert result["input"] == pytest.approx(expected, rel=1e-3)


def test_resistor_noise_is_four_kt_over_c(tmp_path):
    """Eq. A.7 without noise cancelling: each half gives 2kT/C_f times the
    window gain, so the differential output carries 4kT/C_f for unity gain."""
    conductance = {code: code / 255 / 3800 for code in set(PROJECT_TABLE)}
    rates = {code: g / C_F for code, g in conductance.items()}
    floors = {code: 2 * 4 * BOLTZMANN * KELVIN * g / C_F ** 2 for code, g in conductance.items()}
    integration_files(tmp_path, rates, floors)
    result = fa_noise.run(tmp_path, write_table(tmp_path / "table.sv", PROJECT_TABLE))
    dc_gain = fa_noise.T_SLOT * sum(rates[code] for code in PROJECT_TABLE)
    expected = math.sqrt(4 * BOLTZMANN * KELVIN / C_F * dc_gain * 2.4 / 2.5) / window_gain(rates, PROJECT_TABLE)
    assert result["resistor"] == pytest.approx(expected, rel=1e-6)
    assert result["resistor"] ** 2 != pytest.approx(2 * expected ** 2, rel=0.1)
    assert result["resistor"] ** 2 != pytest.approx(expected ** 2 / 2, rel=0.1)


def test_switch_spectrum_samples_kt_over_c():
    """A 300 ohm switch into 1 pF, one half: its spectrum integrates to kT/C."""
    resistance, capacitance = 300.0, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * KELVIN * resistance / (1 + (FREQUENCY / corner) ** 2)
    columns = {"onoise_spectrum": np.sqrt(power), "inoise_spectrum": np.sqrt(power), SWITCH: np.sqrt(power)}
    sampled = fa_noise.sampled_state(FREQUENCY, columns)
    assert sampled["ktc"] == pytest.approx(BOLTZMANN * KELVIN / capacitance, rel=0.01)
    assert sampled["inverter"] == 0


def test_flicker_adds_coherently_with_its_direct_path(tmp_path):
    """A 1/f source at the inverter input reaches the sample through the
    window and directly, so at low frequency it gains (1 + g) against g."""
    rates = {code: code / 255 * 1.25e7 for code in set(PROJECT_TABLE)}
    floors = {code: 1e-12 for code in rates}
    level = 1e-10  # V^2, input-referred 1/f density times f
    integration_files(tmp_path, rates, floors, flicker=lambda code: rates[code] ** 2 * level / FREQUENCY)
    result = fa_noise.run(tmp_path, write_table(tmp_path / "table.sv", PROJECT_TABLE))

    slot = 12.5e-9
    taps = np.array([rates[code] for code in PROJECT_TABLE]) * slot
    centres = (np.arange(1, 15) + 0.5) * slot

    def gain(frequency, direct):
        return abs(np.sum(taps * np.exp(-2j * math.pi * frequency * centres)) + direct * np.exp(-2j * math.pi * frequency * 16 * slot))

    band = np.linspace(0.1e6, 2.5e6, 4001)
    through = np.array([gain(f, 1) ** 2 for f in band]) * level / band
    expected = np.sum(0.5 * (through[1:] + through[:-1]) * np.diff(band)) / gain(312.5e3, 0) ** 2
    assert result["flicker"] ** 2 == pytest.approx(expected, rel=0.01)

    g = taps.sum()
    coherent = level * math.log(25) * ((1 + g) / g) ** 2
    assert result["flicker"] ** 2 == pytest.approx(coherent, rel=0.15)
    assert result["flicker"] ** 2 > 1.5 * level * math.log(25) * (1 + 1 / g ** 2)


def test_table_reads_the_project_package():
    codes = fa_noise.read_table(Path(__file__).resolve().parent.parent / "rtl" / "fa_table_pkg.sv")
    assert codes == PROJECT_TABLE


def test_device_names():
    assert fa_noise.device_of(INVERTER + ".1overf") == ("xintp.xmn", "1overf")
    assert fa_noise.device_of("onoise_r.xdac.xhalfn.xr1.rbody") == ("xdac.xhalfn.xr1", "")
    assert fa_noise.device_of("onoise_r.xintp.xrs.rsky130_fd_pr__res_generic_po_thermal") is None
    assert fa_noise.device_of("onoise_rsn") == ("rsn", "")
    assert fa_noise.category_of("xintn.xmp") == "inverter"
    assert fa_noise.category_of("xintn.xrp") == "ktc"
    assert fa_noise.category_of("xdac.xhalfp.xg3.xn") == "resistor"
    assert fa_noise.category_of("xvcm.xmn") == "other"


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_held_state_fails(tmp_path, capsys):
    rates = {code: 1e6 for code in set(PROJECT_TABLE) - {92}}
    integration_files(tmp_path, rates, {code: 1e-3 for code in rates})
    table = write_table(tmp_path / "table.sv", PROJECT_TABLE)
    assert fa_noise.main([str(tmp_path), "--table", str(table)]) != 0
    captured = capsys.readouterr()
    assert "noise_code92" in captured.err
    assert "input_noise_uvrms" not in captured.out


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fa_noise.main([]) != 0
    assert "input_noise_uvrms" not in capsys.readouterr().out


def test_garbled_spectrum_fails(tmp_path):
    integration_files(tmp_path, {100: 5e6}, {100: 3e-3})
    path = tmp_path / "noise_track.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fa_noise.NoiseError, match="not finite"):
        fa_noise.run(tmp_path, write_table(tmp_path / "table.sv", [100] * 14))


def test_devices_that_do_not_add_up_fail(tmp_path):
    path = write_state(tmp_path / "noise_code100.txt", {"onoise_rsp": np.full_like(FREQUENCY, 1e-20)}, 1.0)
    text = path.read_text().replace("onoise_rsp", "onoise_r.xdac.xhalfp.xr1.rbody")
    lines = text.splitlines()
    lines[0] += " onoise_rsn"
    lines[1:] = [line + " 1e-10" for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fa_noise.NoiseError, match="do not add up"):
        fa_noise.grouped(fa_noise.read_spectra(path)[1])


def test_integrator_that_does_not_integrate_fails(tmp_path):
    flat_gain = np.full_like(FREQUENCY, 0.5)
    write_state(tmp_path / "noise_code100.txt", {"onoise_rsp": np.full_like(FREQUENCY, 1e-20)}, flat_gain)
    frequency, columns = fa_noise.read_spectra(tmp_path / "noise_code100.txt")
    with pytest.raises(fa_noise.NoiseError, match="not ideal"):
        fa_noise.integration_state(frequency, columns, np.linspace(0.1e6, 2.5e6, 10))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.sv"
    path.write_text("localparam int TAPS = 14;\nlocalparam logic [111:0] COEFFICIENTS = {8'd5, 8'd18};\n")
    with pytest.raises(fa_noise.NoiseError, match="gives 2 codes"):
        fa_noise.read_table(path)
