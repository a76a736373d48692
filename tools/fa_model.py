#!/usr/bin/env python3
# ==============================================================================
# fa_model.py   model bench of the FA channel
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fa_record  # noqa: E402
import fa_tones   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = 8
STRINGS = 4                    # bits 0 to 3 are series strings, steered into vd while clear
LADDER_NODES = (3, 1, 1, 1)    # nodes of each string's ladder in the model
CELLS = ("fa_dac", "fa_integrator", "fa_sample_hold", "fa_vcm", "fa_drivers")
BLOCK_DECKS = ("dac", "strings", "integrator", "sample_hold")
MODEL_SOURCES = ("rtl/fa_table_pkg.sv", "rtl/fa_sequencer.sv",
                 "model/fa_channel_model.sv", "tb/fa_model_sweep_tb.sv")

WANTED_HZ = 312.5e3
DROOP_HZ = 937.5e3
STOPBAND_HZ = (15e6, 40e6)
STOPBAND_TONES = 81
AGREEMENT_HZ = 20.625e6
FREQUENCY_TOLERANCE = 1.0      # Hz

SCALARS = ("g_unit", "c_through", "c_f", "z_vg", "gain", "trip_p", "trip_n", "v_cm",
           "hold_error", "hold_pedestal", "r_source")
NAMES = (SCALARS + tuple(f"r_switch_{bit}" for bit in range(BITS))
         + tuple(f"g_clear_{bit}" for bit in range(STRINGS))
         + tuple(f"c_string_{bit}" for bit in range(STRINGS))
         + tuple(f"{kind}_{bit}" for kind in ("q_on", "q_off") for bit in range(STRINGS, BITS)))

NGSPICE_ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
    r"unable to open input file|^too (few|many) parameters for subcircuit|\bfailed!?\s*$",
    re.IGNORECASE | re.MULTILINE)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _inline(path, cells, seen):
    """The deck's lines with its includes read in, less the listed cells' own files."""
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match[1]).resolve()
        if target.parent.name == "cir" and target.stem in cells:
            continue
        lines += _inline(target, cells, seen)
    return lines


def _without_defaults(line, given):
    """A .param line less the names that the corner's header sets."""
    if not re.match(r"\s*\.param\b", line, re.IGNORECASE):
        return line
    kept = [part for part in re.findall(r"(\w+\s*=\s*(?:\{[^}]*\}|'[^']*'|\S+))", line)
            if part.split("=")[0].strip().lower() not in given]
    return ".param " + " ".join(kept) if kept else ""


def assemble(body, header, netlist, folder, cells=CELLS):
    """A runnable deck: title, cells, the body with its includes, then the header."""
    header_text = Path(header).read_text()
    given = {name.lower() for name in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=", header_text)}
    lines = _inline(Path(body).resolve(), set(cells), set())
    if not lines or not lines[0].startswith("*"):
        raise ModelError(f"{body}: the first line must be a title")
    title, rest = lines[0], lines[1:]
    rest = [_without_defaults(line, given) for line in rest
            if not re.match(r"\s*(\*|\.end\s*$)", line, re.IGNORECASE)]
    text = "\n".join(rest)

    # ngspice lowers the case of sim_args, so the co-simulated file is linked here
    def link(match):
        place = Path(folder) / "sequencer.vvp"
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(ROOT / match[2])
        return f"{match[1]}./sequencer.vvp"

    text = re.sub(r'(?i)(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)', link, text)
    if "$ROOT" in text:
        raise ModelError(f"{body}: $ROOT left in the deck")
    return "\n".join([title, f'.include "{netlist}"', text, f'.include "{header}"', ".end", ""])


def run_deck(name, body, header, netlist, folder, extra=""):
    """Run one block deck in its own folder and return its measures."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    deck = assemble(body, header, netlist, place)
    if extra:
        deck = deck.replace("\n.end\n", f"\n{extra}\n.end\n")
    (place / "deck.sp").write_text(deck)
    log = place / "run.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problem = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise ModelError(f"ngspice failed on {name}: {reason}; see {log}")
    return fa_record.read_measures(log)


def source_resistance(body):
    """One leg of the source, as the transistor record's harness draws it."""
    lines = _inline(Path(body).resolve(), set(CELLS), set())
    found = [match[1] for match in (re.match(r"(?i)^rsp\s+\S+\s+\S+\s+(\S+)\s*$", line) for line in lines) if match]
    if len(found) != 1:
        raise ModelError(f"{body}: {len(found)} source resistors rsp, one expected")
    return fa_record.value({"r": found[0]}, "r")


def unit_line(netlist):
    """A lone copy of the DAC's unit resistor, as the netlist holds it."""
    text = "\n".join(_inline(Path(netlist).resolve(), set(), set()))
    match = re.search(r"(?im)^x\S*\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_high_po\w*)(.*)$", text)
    if not match:
        raise ModelError(f"{netlist}: no res_high_po unit found")
    return f"xunit unit_a unit_b 0 {match[1]}{match[2]}"


# ------------------------------------------------------------------------------
# Parameters from the block decks
# ------------------------------------------------------------------------------

def _get(measures, name):
    return fa_record.value(measures, name)


def dac_parameters(measures):
    """Unit conductance, feedthrough, each bit's switch resistance and switched
    charge, and each string's conductance into vd while clear.

    In each pass the turn-on charge is what window a holds beyond window b's
    mean current over a's on-time, and the turn-off charge what window c holds
    beyond that current over c's on-time and beyond window d's background. The
    passes have opposite signs of dv, so half their difference is the part
    that follows the signal. A string's clear conductance is the clear load
    with every bit off less the clear load while that string is on.
    """
    dv = _get(measures, "dv_v")
    span = _get(measures, "span_s")
    if dv <= 0 or span <= 0:
        raise ModelError("dv_v and span_s must be positive")
    g_unit = _get(measures, "i_unit") / dv
    if g_unit <= 0:
        raise ModelError(f"unit conductance {g_unit:g} S is not positive")

    # dv flips from +dv to -dv with every bit off
    through = -(_get(measures, "q_flip") - _get(measures, "q_before")) / (2 * dv)
    found = {"g_unit": g_unit, "c_through": through}

    def clear_load(first, second):
        return (_get(measures, first) - _get(measures, second)) / (2 * dv * span)

    every_clear = clear_load("q_clear_1", "q_clear_2")
    for bit in range(STRINGS):
        found[f"g_clear_{bit}"] = every_clear - clear_load(f"q_l_{bit}_1", f"q_l_{bit}_2")

    for bit in range(BITS):
        current, turn_on, turn_off = {}, {}, {}
        for run in (1, 2):
            def get(name):
                return _get(measures, f"{name}_{bit}_{run}")
            t_on, t_off, start_a, start_c = get("t_on"), get("t_off"), get("a"), get("c")
            if not (start_a < t_on < start_a + span and start_c < t_off < start_c + span):
                raise ModelError(f"bit {bit}: edges at {t_on:g} and {t_off:g} s lie outside their windows")
            current[run] = get("q_b") / span
            turn_on[run] = get("q_a") - current[run] * (start_a + span - t_on)
            turn_off[run] = get("q_c") - current[run] * (t_off - start_c) - get("q_d")
        conductance = (current[1] - current[2]) / (2 * dv)
        if conductance <= 0:
            raise ModelError(f"bit {bit} conductance {conductance:g} S is not positive")
        units = 1 << (bit - 4) if bit >= 4 else 1 << (4 - bit)
        if bit >= 4:
            switch = units / conductance - 1 / g_unit
        else:
            switch = 1 / conductance - units / g_unit
        found[f"r_switch_{bit}"] = switch
        found[f"q_on_{bit}"] = (turn_on[1] - turn_on[2]) / (2 * dv)
        found[f"q_off_{bit}"] = (turn_off[1] - turn_off[2]) / (2 * dv)
    return found


def units(bit):
    return 1 << (bit - 4) if bit >= 4 else 1 << (4 - bit)


def ladder_response(bit, capacitance, g_unit, switch, frequency):
    """Far-end current of string bit's ladder over its DC value, near end driven
    and far end held. The ladder is the model's own: equal parts of the string's
    units between its nodes, which share the capacitance, and the gate in the
    far part."""
    nodes = LADDER_NODES[bit]
    part = units(bit) / g_unit / (nodes + 1)
    admittance = 2j * math.pi * frequency * capacitance / nodes
    chain = np.eye(2, dtype=complex)
    for index in range(nodes + 1):
        chain = chain @ np.array([[1, part + (switch if index == nodes else 0)], [0, 1]])
        if index < nodes:
            chain = chain @ np.array([[1, 0], [admittance, 1]])
    return complex((units(bit) / g_unit + switch) / chain[0, 1])


def string_parameters(measures, g_unit, switches):
    """Each string's capacitance, that gives its ladder the phase that the
    strings deck measured at 20.625 MHz, and the measured and fitted gains."""
    low, high = _get(measures, "f_low_hz"), _get(measures, "f_high_hz")
    if abs(high - AGREEMENT_HZ) > FREQUENCY_TOLERANCE or not 0 < low < 1e6:
        raise ModelError(f"the strings deck reads {low:g} and {high:g} Hz")
    found, gains = {}, {}
    for bit in range(STRINGS):
        dc = complex(_get(measures, f"re_low_{bit}"), _get(measures, f"im_low_{bit}"))
        ac = complex(_get(measures, f"re_high_{bit}"), _get(measures, f"im_high_{bit}"))
        if dc.real <= 0:
            raise ModelError(f"string {bit} draws no current at {low:g} Hz")
        measured = ac / dc
        phase = math.atan2(measured.imag, measured.real)
        if not -math.pi / 2 < phase < 0:
            raise ModelError(f"string {bit} phase {math.degrees(phase):.2f} deg is outside what a ladder gives")

        def lag(capacitance):
            response = ladder_response(bit, capacitance, g_unit, switches[bit], high)
            return math.atan2(response.imag, response.real)

        # the ladder's phase falls as its capacitance grows
        lower, upper = 0.0, 1e-15
        while lag(upper) > phase:
            lower, upper = upper, 2 * upper
            if upper > 1e-9:
                raise ModelError(f"string {bit}: no capacitance gives {math.degrees(phase):.2f} deg")
        for _ in range(60):
            middle = (lower + upper) / 2
            lower, upper = (middle, upper) if lag(middle) > phase else (lower, middle)
        capacitance = (lower + upper) / 2
        found[f"c_string_{bit}"] = capacitance
        gains[bit] = (abs(measured), abs(ladder_response(bit, capacitance, g_unit, switches[bit], high)),
                      math.degrees(phase))
    return found, gains


def integrator_parameters(measures):
    found = {}
    capacitances, gains = [], []
    for half in ("p", "n"):
        def step(kind, pulse):
            return _get(measures, f"{kind}_{half}{pulse}1") - _get(measures, f"{kind}_{half}{pulse}0")
        charge = _get(measures, f"q_{half}1") - _get(measures, f"q_{half}2")
        output = step("o", 1) - step("o", 2)
        inverter = step("v", 1) - step("v", 2)
        if inverter == 0 or inverter - output == 0:
            raise ModelError(f"half {half}: no step across C_f")
        capacitances.append(charge / (inverter - output))
        gains.append(-output / inverter)
        found[f"trip_{half}"] = _get(measures, f"trip_{half}")
    if min(capacitances) <= 0 or min(gains) <= 1:
        raise ModelError(f"C_f {capacitances} or gain {gains} out of range")
    found["c_f"] = float(np.mean(capacitances))
    found["gain"] = float(np.mean(gains))
    found["z_vg"] = _get(measures, "zvg_ohm")
    found["v_cm"] = _get(measures, "vcm_v")
    return found


def sample_hold_parameters(measures):
    for pulse in (1, 2):
        tracked, off, held = (_get(measures, f"{name}{pulse}") for name in ("tracked_", "trk_off", "held_"))
        if not tracked < off < held:
            raise ModelError(f"track-off {pulse} at {off:g} s is outside {tracked:g} to {held:g} s")
    v = {name: _get(measures, name) for name in
         ("t_p1", "t_n1", "h_p1", "h_n1", "t_p2", "t_n2", "h_p2", "h_n2")}
    tracked = (v["t_p1"] - v["t_n1"]) - (v["t_p2"] - v["t_n2"])
    held = (v["h_p1"] - v["h_n1"]) - (v["h_p2"] - v["h_n2"])
    if tracked == 0:
        raise ModelError("no tracked swing")
    pedestal = np.mean([v[f"h_{half}{pulse}"] - v[f"t_{half}{pulse}"]
                        for half in ("p", "n") for pulse in (1, 2)])
    return {"hold_error": held / tracked - 1, "hold_pedestal": float(pedestal)}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, parameters, corner):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    lines = [f"# model parameters at {corner}, from the block decks of the model bench"]
    lines += [f"{name:<14} {parameters[name]:.9e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameter file as the model reads it, with the same checks."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value'")
        name, word = fields
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in found:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            found[name] = float(word)
        except ValueError:
            raise ModelError(f"{path}:{number}: '{word}' is not a number") from None
    if missing := [name for name in NAMES if name not in found]:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------

def run_sweep(parameters_path, folder):
    folder = Path(folder)
    program = folder / "sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program),
                               *(str(ROOT / source) for source in MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(program), f"+params={parameters_path}"],
                          capture_output=True, text=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)|error:", done.stdout + done.stderr):
        raise ModelError(f"the model failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def read_sweep(text):
    """Gain magnitude at each frequency from the sweep's cosine and sine windows."""
    amplitude, zeros, phases = None, [], {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "amplitude":
            if len(fields) != 2:
                raise ModelError(f"sweep line {number}: '{line}'")
            amplitude = _finite(fields[1], number)
        elif fields[0] == "sample":
            if len(fields) != 5:
                raise ModelError(f"sweep line {number}: '{line}'")
            frequency, phase, value = _finite(fields[2], number), fields[3], _finite(fields[4], number)
            if phase == "zero":
                zeros.append(value)
            elif phase in ("cos", "sin"):
                if phase in phases.setdefault(frequency, {}):
                    raise ModelError(f"sweep line {number}: {frequency:g} Hz {phase} twice")
                phases[frequency][phase] = value
            else:
                raise ModelError(f"sweep line {number}: phase '{phase}'")
    if amplitude is None or amplitude <= 0:
        raise ModelError("the sweep gives no amplitude")
    if not zeros:
        raise ModelError("the sweep has no zero-input windows")
    offset = float(np.mean(zeros))
    gains = {}
    for frequency, pair in sorted(phases.items()):
        if set(pair) != {"cos", "sin"}:
            raise ModelError(f"{frequency:g} Hz lacks its {'sin' if 'cos' in pair else 'cos'} window")
        gains[frequency] = math.hypot(pair["cos"] - offset, pair["sin"] - offset) / amplitude
    return gains, offset


def _finite(word, number):
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"sweep line {number}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"sweep line {number}: '{word}' is not finite")
    return value


def _at(gains, frequency):
    for known, gain in gains.items():
        if abs(known - frequency) <= FREQUENCY_TOLERANCE:
            return gain
    raise ModelError(f"the sweep has no {frequency:g} Hz")


def sweep_figures(gains):
    wanted = _at(gains, WANTED_HZ)
    if wanted <= 0:
        raise ModelError("no gain at the wanted tone")
    stopband = {frequency: gain for frequency, gain in gains.items()
                if STOPBAND_HZ[0] - FREQUENCY_TOLERANCE <= frequency <= STOPBAND_HZ[1] + FREQUENCY_TOLERANCE}
    if len(stopband) != STOPBAND_TONES:
        raise ModelError(f"{len(stopband)} stopband tones, {STOPBAND_TONES} expected")
    rejection = {frequency: 20 * math.log10(wanted / max(gain, 1e-300))
                 for frequency, gain in stopband.items()}
    worst = min(rejection, key=rejection.get)
    return {
        "rejection_db": rejection[worst],
        "worst_mhz": worst / 1e6,
        "gain_db": 20 * math.log10(wanted),
        "droop_db": 20 * math.log10(wanted / _at(gains, DROOP_HZ)),
        "rejection_20625_db": 20 * math.log10(wanted / max(_at(gains, AGREEMENT_HZ), 1e-300)),
    }


# ------------------------------------------------------------------------------
# Transistor reference
# ------------------------------------------------------------------------------

def channel_rejection(measures):
    """Rejection of the 20.625 MHz tone against the wanted tone, one record."""
    held = fa_record.samples(measures, fa_record.RECORD_START + fa_record.RECORD)
    part = fa_record.record(held)
    wanted_hz, stop_hz = _get(measures, "fw_hz"), _get(measures, "fstop_hz")
    if abs(wanted_hz - WANTED_HZ) > FREQUENCY_TOLERANCE or abs(stop_hz - AGREEMENT_HZ) > FREQUENCY_TOLERANCE:
        raise ModelError(f"the transistor run has tones at {wanted_hz:g} and {stop_hz:g} Hz")
    try:
        wanted_bin, stop_bin = fa_tones.alias_bin(wanted_hz), fa_tones.alias_bin(stop_hz)
    except fa_tones.AnalysisError as error:
        raise ModelError(str(error)) from None
    if wanted_bin == stop_bin or 0 in (wanted_bin, stop_bin) or fa_record.RECORD // 2 in (wanted_bin, stop_bin):
        raise ModelError(f"bins {wanted_bin} and {stop_bin} do not separate the tones")
    wanted = fa_record.amplitude(part, wanted_bin) / _get(measures, "aw_v")
    stop = fa_record.amplitude(part, stop_bin) / _get(measures, "astop_v")
    if wanted <= 0 or stop <= 0:
        raise ModelError("a tone is missing from the transistor record")
    return 20 * math.log10(wanted / stop), 20 * math.log10(wanted)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(args):
    header, netlist, folder = (Path(os.environ[name]) for name in
                               ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    decks = ROOT / "benches" / "model"
    started = time.monotonic()

    parameters = {}
    # The DAC deck's operating point does not converge with KLU, which the
    # configuration sets for the transient benches, and an option after the
    # corner's header is the one that holds, so Sparse is set here.
    dac = run_deck("dac", decks / "dac.sp", header, netlist, folder, unit_line(netlist) + "\n.option sparse")
    parameters |= dac_parameters(dac)
    strings = {name: parameters[name] for name in
               (f"{kind}_{bit}" for kind in ("q_on", "q_off") for bit in range(STRINGS))}
    ladders, string_gains = string_parameters(
        run_deck("strings", decks / "strings.sp", header, netlist, folder), parameters["g_unit"],
        [parameters[f"r_switch_{bit}"] for bit in range(STRINGS)])
    parameters |= ladders
    parameters |= integrator_parameters(run_deck("integrator", decks / "integrator.sp", header, netlist, folder))
    parameters |= sample_hold_parameters(run_deck("sample_hold", decks / "sample_hold.sp", header, netlist, folder))
    parameters["r_source"] = source_resistance(decks / "channel.sp")
    blocks_done = time.monotonic()

    parameters_path = folder / "parameters.txt"
    write_parameters(parameters_path, parameters, corner)
    gains, _ = read_sweep(run_sweep(parameters_path, folder))
    figures = sweep_figures(gains)
    (folder / "sweep.csv").write_text("frequency_hz,gain\n" + "".join(
        f"{frequency:.1f},{gain:.9e}\n" for frequency, gain in gains.items()))
    model_done = time.monotonic()

    transistor_rejection, transistor_gain = channel_rejection(
        run_deck("channel", decks / "channel.sp", header, netlist, folder))
    finished = time.monotonic()

    print(f"rejection_db = {figures['rejection_db']:.3f}")
    print(f"worst_mhz = {figures['worst_mhz']:.4f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"droop_db = {figures['droop_db']:.4f}")
    print(f"rejection_20625_db = {figures['rejection_20625_db']:.3f}")
    print(f"channel_rejection_20625_db = {transistor_rejection:.3f}")
    print(f"channel_gain_db = {transistor_gain:.4f}")
    print(f"rejection_error_db = {abs(figures['rejection_20625_db'] - transistor_rejection):.3f}")
    # the strings' switched charge, measured but left out of the model
    for name, charge in strings.items():
        print(f"string_{name}_ff = {charge * 1e15:.4f}")
    print(f"g_clear_us = {sum(parameters[f'g_clear_{bit}'] for bit in range(STRINGS)) * 1e6:.4f}")
    for bit, (measured, fitted, phase) in string_gains.items():
        print(f"string_{bit}_phase_deg = {phase:.3f}")
        print(f"string_{bit}_gain = {measured:.5f}")
        print(f"string_{bit}_ladder_gain = {fitted:.5f}")
        print(f"c_string_{bit}_ff = {parameters[f'c_string_{bit}'] * 1e15:.4f}")
    print(f"block_seconds = {blocks_done - started:.1f}")
    print(f"model_seconds = {model_done - blocks_done:.1f}")
    print(f"channel_seconds = {finished - model_done:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["bench"])
    args = parser.parse_args()
    try:
        bench(args)
    except (ModelError, fa_record.RecordError, KeyError) as error:
        print(f"fa_model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
