# ==============================================================================
# test_fa_model.py   measurement code of the model bench
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fa_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GRID = 312.5e3


# ------------------------------------------------------------------------------
# Sweep reading
# ------------------------------------------------------------------------------

def sweep_text(gains, offset=0.01, amplitude=0.1, phase=0.3):
    """Model sweep output for known gains, each tone at its own phase."""
    lines = [f"amplitude {amplitude:.6e}", f"sample 1 0 zero {offset:.9e}", f"sample 2 0 zero {offset:.9e}"]
    window = 3
    for frequency, gain in gains.items():
        for name, value in (("cos", math.cos(phase)), ("sin", -math.sin(phase))):
            lines.append(f"sample {window} {frequency:.1f} {name} {offset + amplitude * gain * value:.9e}")
            window += 1
    return "\n".join(lines) + "\n"


def grid_gains(stopband=1e-3):
    gains = {100e3: 1.0}
    for k in range(1, 129):
        gains[k * GRID] = 1.0 if k * GRID < 5e6 else stopband
    gains[GRID] = 1.0
    gains[3 * GRID] = 0.9
    return gains


def test_sweep_known_answer():
    gains = grid_gains()
    gains[15e6] = 2e-3
    found, offset = fa_model.read_sweep(sweep_text(gains))
    figures = fa_model.sweep_figures(found)
    assert offset == pytest.approx(0.01)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(1 / 2e-3), abs=1e-6)
    assert figures["worst_mhz"] == pytest.approx(15.0)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["droop_db"] == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-6)
    assert figures["rejection_20625_db"] == pytest.approx(60.0, abs=1e-6)


def test_sweep_gain_scales_with_amplitude():
    found, _ = fa_model.read_sweep(sweep_text(grid_gains(), amplitude=0.2))
    assert fa_model.sweep_figures(found)["gain_db"] == pytest.approx(0.0, abs=1e-6)
    doubled = {frequency: 2 * gain for frequency, gain in grid_gains().items()}
    found, _ = fa_model.read_sweep(sweep_text(doubled))
    assert fa_model.sweep_figures(found)["gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_sweep_offset_is_taken_out():
    # a large offset, added and not subtracted, would swamp the stopband
    found, _ = fa_model.read_sweep(sweep_text(grid_gains(), offset=0.05))
    assert fa_model.sweep_figures(found)["rejection_db"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("worst", [15e6, 40e6])
def test_sweep_worst_at_either_end(worst):
    gains = grid_gains()
    gains[worst] = 3e-3
    found, _ = fa_model.read_sweep(sweep_text(gains))
    figures = fa_model.sweep_figures(found)
    assert figures["worst_mhz"] == pytest.approx(worst / 1e6)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(1 / 3e-3), abs=1e-6)


def test_sweep_missing_tone_fails():
    gains = grid_gains()
    del gains[30e6]
    found, _ = fa_model.read_sweep(sweep_text(gains))
    with pytest.raises(fa_model.ModelError, match="stopband tones"):
        fa_model.sweep_figures(found)


@pytest.mark.parametrize("bad", [
    "sample 4 312500.0 cos nan",
    "sample 4 312500.0 cos 0.1 extra",
    "sample 4 312500.0 tan 0.1",
    "sample 4 312500.0 cos 1.0e",
])
def test_sweep_garbled_line_fails(bad):
    text = sweep_text(grid_gains()) + bad + "\n"
    with pytest.raises(fa_model.ModelError):
        fa_model.read_sweep(text)


def test_sweep_without_amplitude_fails():
    text = "\n".join(sweep_text(grid_gains()).splitlines()[1:])
    with pytest.raises(fa_model.ModelError, match="amplitude"):
        fa_model.read_sweep(text)


# ------------------------------------------------------------------------------
# Transistor record
# ------------------------------------------------------------------------------

def record_measures(wanted_gain, stop_gain, offset=0.002):
    aw, astop = 0.03, 0.2
    n = np.arange(16)
    record = (aw * wanted_gain * np.cos(2 * np.pi * n / 16 + 0.4)
              + astop * stop_gain * np.cos(2 * np.pi * 2 * n / 16 - 1.1) + offset)
    held = [offset + 0.01, offset, offset] + list(record)
    measures = {f"w{window:02d}": f"{value:.12e}" for window, value in enumerate(held)}
    measures |= {"aw_v": "0.03", "astop_v": "0.2", "fw_hz": "312500", "fstop_hz": "20625000"}
    return measures


def test_channel_rejection_known_answer():
    rejection, gain = fa_model.channel_rejection(record_measures(0.98, 1.1e-3))
    assert rejection == pytest.approx(20 * math.log10(0.98 / 1.1e-3), abs=1e-6)
    assert gain == pytest.approx(20 * math.log10(0.98), abs=1e-6)


def test_channel_rejection_wrong_tone_fails():
    measures = record_measures(1.0, 1e-3) | {"fstop_hz": "20937500"}
    with pytest.raises(fa_model.ModelError):
        fa_model.channel_rejection(measures)


def test_channel_rejection_missing_window_fails():
    measures = record_measures(1.0, 1e-3)
    del measures["w18"]
    with pytest.raises(Exception):
        fa_model.channel_rejection(measures)


# ------------------------------------------------------------------------------
# Block parameters
# ------------------------------------------------------------------------------

SWITCHES = (12e3, 8e3, 4e3, 2e3, 850, 850, 850, 850)
CHARGES = (9e-15, 12e-15, 8e-15, 7e-15, 7e-15, 11e-15, 16e-15, 34e-15)
CLEAR = (1.2e-6, 2.5e-6, 4.9e-6, 9.6e-6)


def dac_measures(g_unit=2e-5, switches=SWITCHES, charges=CHARGES, through=4e-15, dv=0.1, clear=CLEAR):
    span = 25e-9
    # the kicks do not follow dv, so they must drop out
    measures = {"dv_v": str(dv), "span_s": str(span), "i_unit": str(g_unit * dv),
                "q_flip": str(-2 * dv * through + 1e-15), "q_before": str(1e-15)}
    for run, sign in ((1, 1), (2, -1)):
        measures[f"q_clear_{run}"] = str(sign * sum(clear) * dv * span + 0.3e-15)
        for bit in range(4):
            measures[f"q_l_{bit}_{run}"] = str(sign * (sum(clear) - clear[bit]) * dv * span - 0.2e-15)
    for bit in range(8):
        units = 1 << (bit - 4) if bit >= 4 else 1 << (4 - bit)
        conductance = units / (1 / g_unit + switches[bit]) if bit >= 4 else 1 / (units / g_unit + switches[bit])
        for run, sign in ((1, 1), (2, -1)):
            start_a, t_on = 97e-9, 100.2e-9
            start_c, t_off = 147e-9, 150.3e-9
            current = sign * conductance * dv
            measures |= {
                f"a_{bit}_{run}": str(start_a), f"t_on_{bit}_{run}": str(t_on),
                f"c_{bit}_{run}": str(start_c), f"t_off_{bit}_{run}": str(t_off),
                f"q_a_{bit}_{run}": str(current * (start_a + span - t_on) + sign * charges[bit] * dv + 3e-15),
                f"q_b_{bit}_{run}": str(current * span + 0.5e-15),
                f"q_c_{bit}_{run}": str(current * (t_off - start_c) - 2e-15),
                f"q_d_{bit}_{run}": str(0.2e-15),
            }
    return measures


def test_dac_parameters_known_answer():
    found = fa_model.dac_parameters(dac_measures())
    assert found["g_unit"] == pytest.approx(2e-5)
    assert found["c_through"] == pytest.approx(4e-15, rel=1e-6)
    for bit, (switch, charge) in enumerate(zip(SWITCHES, CHARGES)):
        assert found[f"r_switch_{bit}"] == pytest.approx(switch, rel=1e-6)
        assert found[f"q_on_{bit}"] == pytest.approx(charge, rel=1e-6)
        assert found[f"q_off_{bit}"] == pytest.approx(0.0, abs=1e-20)
    for bit, conductance in enumerate(CLEAR):
        assert found[f"g_clear_{bit}"] == pytest.approx(conductance, rel=1e-6)


def test_dac_parameters_without_steering():
    # floating strings draw no leg current while clear
    found = fa_model.dac_parameters(dac_measures(clear=(0.0, 0.0, 0.0, 0.0)))
    for bit in range(4):
        assert found[f"g_clear_{bit}"] == pytest.approx(0.0, abs=1e-15)


def test_dac_parameters_missing_clear_measure_fails():
    measures = dac_measures()
    del measures["q_l_2_2"]
    with pytest.raises(Exception):
        fa_model.dac_parameters(measures)


def test_dac_parameters_edges_outside_window_fail():
    measures = dac_measures() | {"t_on_3_2": "125e-9"}
    with pytest.raises(fa_model.ModelError, match="bit 3"):
        fa_model.dac_parameters(measures)


def integrator_measures(capacitance=20e-12, gain=60.0, charge=6e-12):
    output = -charge / capacitance / (1 + 1 / gain)
    inverter = -output / gain
    measures = {"trip_p": "-0.001", "trip_n": "0.002", "zvg_ohm": "290", "vcm_v": "0.87"}
    for half, sign in (("p", 1), ("n", -1)):
        for pulse, direction in ((1, 1), (2, -1)):
            step = sign * direction
            measures |= {
                f"q_{half}{pulse}": str(step * charge),
                f"o_{half}{pulse}0": "0.87", f"o_{half}{pulse}1": str(0.87 + step * output),
                f"v_{half}{pulse}0": "0.869", f"v_{half}{pulse}1": str(0.869 + step * inverter),
            }
    return measures


def test_integrator_parameters_known_answer():
    found = fa_model.integrator_parameters(integrator_measures())
    assert found["c_f"] == pytest.approx(20e-12, rel=1e-6)
    assert found["gain"] == pytest.approx(60.0, rel=1e-6)
    assert (found["trip_p"], found["trip_n"]) == (pytest.approx(-0.001), pytest.approx(0.002))


def test_sample_hold_parameters_known_answer():
    measures = {"tracked_1": "123.4e-9", "trk_off1": "124e-9", "held_1": "128.75e-9",
                "tracked_2": "223.4e-9", "trk_off2": "224e-9", "held_2": "228.75e-9",
                "t_p1": "1.2", "t_n1": "0.6", "h_p1": "1.2012", "h_n1": "0.6006",
                "t_p2": "0.6", "t_n2": "1.2", "h_p2": "0.6006", "h_n2": "1.2012"}
    found = fa_model.sample_hold_parameters(measures)
    assert found["hold_error"] == pytest.approx(0.0006 / 0.6, rel=1e-6)
    assert found["hold_pedestal"] == pytest.approx(0.0009, rel=1e-6)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def good_parameters():
    values = {name: 1.0 for name in fa_model.NAMES}
    values |= {"g_unit": 2e-5, "c_f": 20e-12, "gain": 60.0, "z_vg": 290.0, "r_source": 500.0}
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    fa_model.write_parameters(path, good_parameters(), "tt")
    assert fa_model.read_parameters(path) == pytest.approx(good_parameters())


@pytest.mark.parametrize("edit", ["drop", "repeat", "unknown", "garble", "extra"])
def test_parameter_file_garbled_fails(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    fa_model.write_parameters(path, good_parameters(), "tt")
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines.pop(3)
    elif edit == "repeat":
        lines.append(lines[3])
    elif edit == "unknown":
        lines.append("c_g 1.0")
    elif edit == "garble":
        lines[3] = lines[3].split()[0] + " 2.0e-1x"
    else:
        lines[3] += " 5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fa_model.ModelError):
        fa_model.read_parameters(path)


@pytest.mark.parametrize("line", ["", "c_string_3 3.3e-14 F", "c_string_3 thirty"])
def test_parameter_file_bad_string_capacitance_fails(tmp_path, line):
    path = tmp_path / "parameters.txt"
    fa_model.write_parameters(path, good_parameters(), "tt")
    lines = [text for text in path.read_text().splitlines() if not text.startswith("c_string_3 ")]
    path.write_text("\n".join(lines + [line]) + "\n")
    with pytest.raises(fa_model.ModelError, match="c_string_3|expected|number"):
        fa_model.read_parameters(path)


def test_parameter_file_missing_fails(tmp_path):
    with pytest.raises(fa_model.ModelError, match="cannot read"):
        fa_model.read_parameters(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# The model itself on a bad parameter file
# ------------------------------------------------------------------------------



@pytest.fixture(scope="module")
def sweep_program(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the model cannot be checked")
    program = tmp_path_factory.mktemp("model") / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program),
                    *(str(ROOT / source) for source in fa_model.MODEL_SOURCES)], check=True)
    return program


@pytest.mark.parametrize("edit", ["absent", "drop", "garble", "unknown", "repeat", "string_charge",
                                  "drop_string", "garble_string", "negative_string", "fifth_string"])
def test_model_stops_on_bad_parameter_file(tmp_path, sweep_program, edit):
    path = tmp_path / "parameters.txt"
    fa_model.write_parameters(path, good_parameters(), "tt")
    lines = path.read_text().splitlines()
    if edit == "absent":
        path.unlink()
    else:
        if edit == "drop":
            lines.pop(5)
        elif edit == "garble":
            lines[5] = lines[5].split()[0] + " one"
        elif edit == "repeat":
            lines.append(lines[5])
        elif edit == "string_charge":
            lines.append("q_on_0 1.0e-15")
        elif edit == "drop_string":
            lines = [line for line in lines if not line.startswith("c_string_2 ")]
        elif edit == "garble_string":
            lines = [line.split()[0] + " 2.2fF" if line.startswith("c_string_1 ") else line for line in lines]
        elif edit == "negative_string":
            lines = [line.split()[0] + " -1.0e-15" if line.startswith("c_string_0 ") else line for line in lines]
        elif edit == "fifth_string":
            lines.append("c_string_4 1.0e-15")
        else:
            lines.append("c_g 1.0")
        path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(sweep_program), f"+params={path}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "fa_channel_model: error" in done.stdout
    assert "sample" not in done.stdout


# ------------------------------------------------------------------------------
# Clear load of the model
# ------------------------------------------------------------------------------

CLEAR_LOAD_TB = """
`timescale 1ns/1ps
module clear_load_tb;
  logic       clk = 1'b0;
  logic [7:0] code;
  logic       reset = 1'b1;
  logic       frame_out;
  real        vin_p = 0.05;
  real        vin_n = -0.05;
  real        outp;
  real        outn;
  real        first;
  logic [7:0] codes [4] = '{8'h10, 8'h1f, 8'h11, 8'h18};

  fa_channel_model #(.STEP_NS(0.25)) channel (
    .clk, .code, .reset, .track(1'b1), .frame(1'b0), .vin_p, .vin_n,
    .outp, .outn, .frame_out
  );

  always #6.25 clk = ~clk;

  initial begin
    foreach (codes[k]) begin
      code  = codes[k];
      reset = 1'b1;
      #50    reset = 1'b0;
      #50.1  first = outp - outn;
      #100   $display("slope %0d %.12e", code, (outp - outn - first) / 100.0e-9);
      #49.9;
    end
    $finish(0);
  end
endmodule
"""

CLEAR_PARAMETERS = {"g_unit": 1e-4, "c_through": 0.0, "c_f": 1e-12, "z_vg": 100.0, "gain": 1e9,
                    "trip_p": 0.0, "trip_n": 0.0, "v_cm": 0.9, "hold_error": 0.0,
                    "hold_pedestal": 0.0, "r_source": 2000.0}
CLEAR_PARAMETERS |= {f"r_switch_{bit}": 0.0 for bit in range(8)}
CLEAR_PARAMETERS |= {f"g_clear_{bit}": value for bit, value in enumerate((1e-4, 2e-4, 4e-4, 8e-4))}
CLEAR_PARAMETERS |= {f"c_string_{bit}": 0.0 for bit in range(4)}
CLEAR_PARAMETERS |= {f"{kind}_{bit}": 0.0 for kind in ("q_on", "q_off") for bit in range(4, 8)}


def expected_slope(code, loaded=True):
    """d(outp - outn)/dt for 0.1 V across the legs, in V/s."""
    p = CLEAR_PARAMETERS
    conductance, clear = 0.0, 0.0
    for bit in range(8):
        units = 1 << (bit - 4) if bit >= 4 else 1 << (4 - bit)
        if code >> bit & 1:
            conductance += units * p["g_unit"] if bit >= 4 else p["g_unit"] / units
        elif bit < 4 and loaded:
            clear += p[f"g_clear_{bit}"]
    resistance = p["r_source"] + (1 + p["r_source"] * clear) * (p["z_vg"] + 1 / conductance)
    return 0.1 / resistance / p["c_f"]


def test_model_clear_load_known_answer(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the model cannot be checked")
    bench = tmp_path / "clear_load_tb.sv"
    bench.write_text(CLEAR_LOAD_TB)
    program = tmp_path / "clear_load.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "fa_channel_model.sv"),
                    str(bench)], check=True)
    parameters = tmp_path / "parameters.txt"
    fa_model.write_parameters(parameters, CLEAR_PARAMETERS, "test")
    done = subprocess.run(["vvp", "-n", str(program), f"+params={parameters}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout
    slopes = {int(fields[1]): float(fields[2]) for fields in
              (line.split() for line in done.stdout.splitlines()) if fields[:1] == ["slope"]}
    assert sorted(slopes) == [0x10, 0x11, 0x18, 0x1F]
    for code, slope in slopes.items():
        assert slope == pytest.approx(expected_slope(code), rel=1e-5), f"code {code:#x}"

    # a divider common to every code keeps the unloaded ratio of two codes
    unloaded = expected_slope(0x10, loaded=False) / expected_slope(0x1F, loaded=False)
    assert slopes[0x10] / slopes[0x1F] < 0.5 * unloaded


# ------------------------------------------------------------------------------
# String ladders
# ------------------------------------------------------------------------------

LADDER_TB = """
`timescale 1ns/1ps
module ladder_tb;
  localparam real PI        = 3.14159265358979323846;
  localparam real STEP      = 0.25;
  localparam real FREQUENCY = 20.625e6;
  localparam int  SETTLE    = 2000;
  localparam int  COUNT     = 6400;            // 33 periods
  logic       clk = 1'b0;
  logic [7:0] code;
  logic       frame_out;
  real        vin_p = 0.0;
  real        vin_n = 0.0;
  real        outp;
  real        outn;
  real        in_phase = 0.0;
  real        quadrature = 0.0;
  real        phase;
  int         value;

  fa_channel_model #(.STEP_NS(STEP)) channel (
    .clk, .code, .reset(1'b1), .track(1'b0), .frame(1'b0), .vin_p, .vin_n,
    .outp, .outn, .frame_out
  );

  always #6.25 clk = ~clk;

  initial begin
    if (!$value$plusargs("code=%d", value)) $fatal(1, "no +code");
    code = value;
    for (int k = 0; k < SETTLE + COUNT; k++) begin
      phase = 2.0 * PI * FREQUENCY * (k * STEP + STEP / 2.0) * 1.0e-9;
      vin_p = 0.05 * $cos(phase);
      vin_n = -vin_p;
      #(STEP * 0.8);
      if (k >= SETTLE) begin
        in_phase   += channel.i_p * $cos(phase);
        quadrature -= channel.i_p * $sin(phase);
      end
      #(STEP * 0.2);
    end
    $display("current %.12e %.12e", 2.0 * in_phase / COUNT, 2.0 * quadrature / COUNT);
    $finish(0);
  end
endmodule
"""

LADDER_PARAMETERS = CLEAR_PARAMETERS | {"g_unit": 2e-5, "z_vg": 0.0, "r_source": 0.0}
LADDER_PARAMETERS |= {f"g_clear_{bit}": 0.0 for bit in range(4)}
LADDER_PARAMETERS |= {"r_switch_0": 200e3, "r_switch_1": 50e3, "c_string_0": 33e-15, "c_string_1": 22e-15}


def nodal_current(bit, capacitance, g_unit, switch, frequency, end="far"):
    """Current out of the far end of the model's ladder, or into its near end,
    for 1 V at the near end with the far end grounded, from the nodal
    equations."""
    nodes = fa_model.LADDER_NODES[bit]
    units = 1 << (4 - bit)
    part = 1 / (units / g_unit / (nodes + 1))
    tail = 1 / (1 / part + switch)
    matrix = np.zeros((nodes, nodes), dtype=complex)
    drive = np.zeros(nodes, dtype=complex)
    for node in range(nodes):
        right = tail if node == nodes - 1 else part
        matrix[node, node] = part + right + 2j * math.pi * frequency * capacitance / nodes
        if node > 0:
            matrix[node, node - 1] = matrix[node - 1, node] = -part
    drive[0] = part
    voltages = np.linalg.solve(matrix, drive)
    return complex(tail * voltages[-1] if end == "far" else part * (1 - voltages[0]))


@pytest.fixture(scope="module")
def ladder_program(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the model cannot be checked")
    folder = tmp_path_factory.mktemp("ladder")
    (folder / "ladder_tb.sv").write_text(LADDER_TB)
    program = folder / "ladder.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "fa_channel_model.sv"),
                    str(folder / "ladder_tb.sv")], check=True)
    return program


def model_current(program, folder, code, parameters):
    path = folder / "parameters.txt"
    fa_model.write_parameters(path, parameters, "test")
    done = subprocess.run(["vvp", "-n", str(program), f"+params={path}", f"+code={code}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout
    fields = [line.split() for line in done.stdout.splitlines() if line.startswith("current")]
    assert len(fields) == 1, done.stdout
    return complex(float(fields[0][1]), float(fields[0][2])) / 0.05


@pytest.mark.parametrize("bit", [0, 1])
def test_model_ladder_known_answer(tmp_path, ladder_program, bit):
    p = LADDER_PARAMETERS
    found = model_current(ladder_program, tmp_path, 1 << bit, p)
    expected = nodal_current(bit, p[f"c_string_{bit}"], p["g_unit"], p[f"r_switch_{bit}"], 20.625e6)
    # backward Euler at 0.25 ns keeps the phase within 0.4 deg and the gain within 1.2 %
    assert abs(found) == pytest.approx(abs(expected), rel=0.02)
    assert np.angle(found / expected, deg=True) == pytest.approx(0.0, abs=1.0)

    # twice the capacitance, or the current taken at the near end, is far off
    doubled = nodal_current(bit, 2 * p[f"c_string_{bit}"], p["g_unit"], p[f"r_switch_{bit}"], 20.625e6)
    assert abs(np.angle(doubled / expected, deg=True)) > 5
    near = nodal_current(bit, p[f"c_string_{bit}"], p["g_unit"], p[f"r_switch_{bit}"], 20.625e6, "near")
    assert abs(np.angle(near / expected, deg=True)) > 5


def test_model_ladder_without_capacitance_is_static(tmp_path, ladder_program):
    p = LADDER_PARAMETERS | {"c_string_0": 0.0}
    found = model_current(ladder_program, tmp_path, 1, p)
    static = 1 / (16 / p["g_unit"] + p["r_switch_0"])
    assert found == pytest.approx(static * (1 + 0j), rel=1e-6)


def strings_measures(capacitances, g_unit=2e-5, switches=(12e3, 8e3, 4e3, 2e3), high=20.625e6):
    """Strings deck measures for ladders of known capacitance, each read at
    its own scale of current."""
    measures = {"f_low_hz": "1000", "f_high_hz": str(high)}
    for bit, capacitance in enumerate(capacitances):
        scale = 0.5 * (bit + 1)
        low = scale * nodal_current(bit, capacitance, g_unit, switches[bit], 1e3)
        response = scale * nodal_current(bit, capacitance, g_unit, switches[bit], 20.625e6)
        measures |= {f"re_low_{bit}": repr(low.real), f"im_low_{bit}": repr(low.imag),
                     f"re_high_{bit}": repr(response.real), f"im_high_{bit}": repr(response.imag)}
    return measures


def test_string_fit_known_answer():
    capacitances = (33e-15, 22e-15, 17e-15, 10e-15)
    found, gains = fa_model.string_parameters(strings_measures(capacitances), 2e-5, (12e3, 8e3, 4e3, 2e3))
    for bit, capacitance in enumerate(capacitances):
        assert found[f"c_string_{bit}"] == pytest.approx(capacitance, rel=1e-4)
        measured, fitted, _ = gains[bit]
        assert fitted == pytest.approx(measured, rel=1e-4)


def test_string_fit_order_of_strings():
    # unequal capacitances in the other order come back in that order
    capacitances = (10e-15, 17e-15, 22e-15, 33e-15)
    found, _ = fa_model.string_parameters(strings_measures(capacitances), 2e-5, (12e3, 8e3, 4e3, 2e3))
    assert [found[f"c_string_{bit}"] for bit in range(4)] == pytest.approx(list(capacitances), rel=1e-4)


@pytest.mark.parametrize("edit", ["drop", "garble", "lead", "frequency", "no_current"])
def test_string_fit_bad_measures_fail(edit):
    measures = strings_measures((33e-15, 22e-15, 17e-15, 10e-15))
    if edit == "drop":
        del measures["im_high_2"]
    elif edit == "garble":
        measures["re_high_1"] = "1.2e-7x"
    elif edit == "lead":
        measures["im_high_3"] = str(abs(float(measures["im_high_3"])))
    elif edit == "frequency":
        measures["f_high_hz"] = "20937500"
    else:
        measures["re_low_0"] = "0"
    with pytest.raises(Exception):
        fa_model.string_parameters(measures, 2e-5, (12e3, 8e3, 4e3, 2e3))


def test_unit_line_through_an_include(tmp_path):
    (tmp_path / "dac.spice").write_text(".subckt fa_dac a b\n"
                                       "X2 n1 a vss sky130_fd_pr__res_high_po_0p35 l=49\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{tmp_path / "dac.spice"}"\n')
    assert fa_model.unit_line(cells) == "xunit unit_a unit_b 0 sky130_fd_pr__res_high_po_0p35 l=49"


def test_unit_line_missing_include_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text('* cells\n.include "absent.spice"\n')
    with pytest.raises(fa_model.ModelError, match="cannot read"):
        fa_model.unit_line(cells)


def test_source_resistance_of_the_record():
    assert fa_model.source_resistance(ROOT / "benches" / "model" / "channel.sp") == 500.0


def test_source_resistance_missing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a b 500\n.end\n")
    with pytest.raises(fa_model.ModelError, match="0 source resistors"):
        fa_model.source_resistance(deck)
