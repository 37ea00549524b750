import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import ac, clocked, table
from measure.common import MeasureError
from trim import dcbench

ROOT = Path(__file__).resolve().parent.parent
NGSPICE_MINUTES = 10
PARAMETERS = Path("model_parameters.txt")

# OTA CONFIGURATIONS OF THE AC BENCH
# Each OTA settles in its own active phase: OTA1 in p1 and OTA2 in p2 with the 2 pF port load.
ACTIVE = {1: "ota1_p1", 2: "ota2_p2_2p"}

# SWING CURVE FIT
LINEAR_SPAN = 0.1  # V of differential output about zero, for the small-signal gain
FIT_FLOOR = 0.1  # share of the small-signal gain where the fitted range ends
MAX_GAIN_ERROR = 0.1  # share of the small-signal gain
SHAPES = np.linspace(1.2, 10.0, 177)
LIMIT_SPAN = (1.0005, 1.6)  # the limit's search range, over the largest fitted output
SLEW_LEVELS = (0.25, 0.65)  # shares of the final output the slew is timed between

# TRIM DAC
TRIM_CODES = (-16, 0, 16)

# CAPACITORS
# (file, subcircuit or None for top-level lines, one node pair a side)
CAPACITORS = {
    "c1": ("netlists/integ1.sp", "integ1_network", (("a1p", "b1p"), ("a1n", "b1n"))),
    "c2": ("netlists/integ1.sp", "integ1_network", (("a2p", "b2p"), ("a2n", "b2n"))),
    "ca": ("netlists/integ1.sp", "integ1_network", (("vgp", "v1n"), ("vgn", "v1p"))),
    "cwire_vg1": ("netlists/integ1.sp", "integ1_network", (("vgp", "vss"), ("vgn", "vss"))),
    "cwire_v1": ("netlists/integ1.sp", "integ1_network", (("v1p", "vss"), ("v1n", "vss"))),
    "c3": ("netlists/integ2.sp", "integ2_network", (("a3p", "b3p"), ("a3n", "b3n"))),
    "c4": ("netlists/integ2.sp", "integ2_network", (("a4p", "b4p"), ("a4n", "b4n"))),
    "cb": ("netlists/integ2.sp", "integ2_network", (("vgp", "outn"), ("vgn", "outp"))),
    "cwire_vg2": ("netlists/integ2.sp", "integ2_network", (("vgp", "vss"), ("vgn", "vss"))),
    "cwire_out": ("netlists/integ2.sp", "integ2_network", (("outp", "vss"), ("outn", "vss"))),
    "csense": (None, "cmfb", (("outp", "cmc"), ("outn", "cmc"))),
    "crefresh": (None, "cmfb", (("rtp", "rbp"), ("rtn", "rbn"))),
    "cport": ("benches/step.sp", None, (("outp", "0"), ("outn", "0"))),
}
CAPACITOR_MODELS = ("cap_cmim", "cparasitic")
MAX_SIDE_MISMATCH = 1e-3  # between the two sides of one capacitor


# NGSPICE

def run_deck(folder, name, text):
    """Runs one deck in the run folder and returns its log. Any error line or exit code fails."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name} ran over {NGSPICE_MINUTES} minutes") from None
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    found = clocked.ERRORS.search(log) or clocked.STALL.search(log)
    if found or done.returncode != 0:
        line = log[log.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip() if found else ""
        raise MeasureError(f"ngspice on {deck.name} (exit {done.returncode}){': ' + line if line else ''}")
    return log


# OTA LOOP GAIN

def loop_figures(folder):
    """Loop gain, unity-gain frequency and phase margin of each OTA in its active phase."""
    found = ac.configurations(folder, "ota_ac")
    figures = {}
    for index, name in ACTIVE.items():
        if name not in found:
            raise MeasureError(f"ota_ac wrote no {name} configuration")
        try:
            result = ac.ota_figures(table.read(found[name], ("frequency", "loop")))
        except MeasureError as error:
            raise MeasureError(f"{found[name]}: {error}") from None
        figures[f"loop_gain{index}_db"] = result["gain_db"]
        figures[f"loop_fu{index}_hz"] = result["fu_hz"]
        figures[f"loop_pm{index}_deg"] = result["pm_deg"]
    return figures


# SWING CURVE

def swing_output(x, gain, limit, shape):
    """Differential output at input x (offset included) of the model's swing curve."""
    x = np.asarray(x, dtype=float)
    return gain * x / (1 + np.abs(gain * x / limit) ** shape) ** (1 / shape)


def hold_input(v, gain, offset, limit, shape):
    """Input that holds output v: the inverse of the swing curve, less the offset."""
    v = np.asarray(v, dtype=float)
    return v / gain / (1 - np.abs(v / limit) ** shape) ** (1 / shape) - offset


def fit_swing(inputs, outputs):
    """Small-signal gain, offset, limit and shape of the swing curve from a DC sweep of the
    differential input. The fit spans the outputs where the incremental gain is at least FIT_FLOOR of
    the small-signal gain, and fails if its incremental gain strays by more than MAX_GAIN_ERROR."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 20:
        raise MeasureError("the sweep needs 20 or more points of input and output")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the sweep's input is not rising")
    if not np.all(np.diff(outputs) > 0):
        raise MeasureError("the output does not rise with the input over the sweep")

    # Small-signal gain and offset
    linear = np.abs(outputs) <= LINEAR_SPAN
    if np.count_nonzero(linear) < 3:
        raise MeasureError(f"fewer than 3 points within {LINEAR_SPAN} V of zero output: the sweep is too coarse")
    gain = np.polyfit(inputs[linear], outputs[linear], 1)[0]
    if outputs[0] > 0 or outputs[-1] < 0:
        raise MeasureError("the output does not cross zero within the sweep")
    offset = -float(np.interp(0.0, outputs, inputs))

    # Range of the fit
    slope = np.gradient(outputs, inputs)
    inside = slope >= FIT_FLOOR * gain
    if inside[0] or inside[-1]:
        raise MeasureError("the gain has not fallen to the fit floor at an end of the sweep: widen the sweep")
    x, v, slope = inputs[inside] + offset, outputs[inside], slope[inside]
    largest = float(np.max(np.abs(v)))

    # Limit and shape by least squares on the input, over a grid and then a finer one about the best
    def error(limit, shape):
        return float(np.sqrt(np.mean((hold_input(v, gain, 0.0, limit, shape) - x) ** 2)))

    limits = largest * np.linspace(*LIMIT_SPAN, 120)
    best = min((error(limit, shape), limit, shape) for limit in limits for shape in SHAPES)
    step_limit, step_shape = limits[1] - limits[0], SHAPES[1] - SHAPES[0]
    for _ in range(3):
        limits = np.linspace(max(best[1] - step_limit, largest * LIMIT_SPAN[0]), best[1] + step_limit, 21)
        shapes = np.linspace(max(best[2] - step_shape, SHAPES[0]), best[2] + step_shape, 21)
        best = min((error(limit, shape), limit, shape) for limit in limits for shape in shapes)
        step_limit, step_shape = limits[1] - limits[0], shapes[1] - shapes[0]
    rms, limit, shape = best

    # Check
    fitted = gain * (1 - np.abs(v / limit) ** shape) ** (1 + 1 / shape)
    worst = float(np.max(np.abs(fitted - slope)) / gain)
    if worst > MAX_GAIN_ERROR:
        raise MeasureError(f"the swing fit's gain strays by {100 * worst:.3g}% of the small-signal gain, "
                           f"above {100 * MAX_GAIN_ERROR:g}%")
    return {"gain": float(gain), "offset": offset, "limit": float(limit), "shape": float(shape),
            "fit_rms_uv": 1e6 * rms, "fit_gain_error_pct": 100 * worst, "fit_span_v": largest}


def slew_current(time, output, load):
    """Largest output current of each side, from the differential ramp into the load on each side."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    final = float(np.max(output))
    if final <= 0:
        raise MeasureError("the slew output never rises")
    low, high = (level * final for level in SLEW_LEVELS)
    rising = np.flatnonzero((output[:-1] < low) & (output[1:] >= low))
    if rising.size == 0:
        raise MeasureError(f"the slew output never rises through {low:.3g} V")
    start = rising[0]
    after = np.flatnonzero(output[start:] >= high)
    if after.size == 0:
        raise MeasureError(f"the slew output never reaches {high:.3g} V")
    end = start + after[0]
    crossing = [np.interp(level, output[index - 1:index + 1], time[index - 1:index + 1])
                for level, index in ((low, start + 1), (high, end))]
    if crossing[1] <= crossing[0]:
        raise MeasureError("the slew ramp has no duration")
    return load * (high - low) / (crossing[1] - crossing[0]) / 2


# CAPACITORS

def subcircuit_lines(text, name):
    """Lines of one subcircuit, or of the top level for name None."""
    lines, inside = [], None
    for line in text.split("\n"):
        opening = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if opening:
            inside = opening[1].lower()
            continue
        if re.match(r"(?i)^\s*\.ends\b", line):
            inside = None
            continue
        if inside == (name.lower() if name else None):
            lines.append(line)
    return lines


def capacitor_elements(lines, first, second):
    """Capacitors (kit capacitors or C elements) between two nodes, in either order, as
    (name, parameters) pairs."""
    elements = []
    pair = {first.lower(), second.lower()}
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() not in "xc" or {fields[1].lower(), fields[2].lower()} != pair:
            continue
        if fields[0][0].lower() == "x" and fields[3].lower() not in CAPACITOR_MODELS:
            continue
        elements.append((fields[0], " ".join(fields[3:])))
    return elements


def capacitor_deck(header, netlist):
    """A deck that drives each side of every capacitor of CAPACITORS with 1 V AC and prints its
    capacitance, from the same netlists and sizes as the filter."""
    cells = Path(netlist).read_text()
    lines = ['* vasbq capacitors of the filter at the corner', f'.include "{header}"',
             f'.include "{ROOT / "netlists" / "capsizes.inc"}"', ""]
    names = []
    for role, (source, subcircuit, sides) in CAPACITORS.items():
        text = (ROOT / source).read_text() if source else cells
        if not source and not clocked.defines(text, subcircuit):
            text = (ROOT / "cells" / f"{subcircuit}.sp").read_text()
        body = subcircuit_lines(text, subcircuit)
        for side, (first, second) in zip("pn", sides):
            elements = capacitor_elements(body, first, second)
            if not elements:
                raise MeasureError(f"no capacitor between {first} and {second} in {subcircuit or source}")
            node = f"top_{role}_{side}"
            lines.append(f"v_{role}_{side} {node} 0 dc 0 ac 1")
            for index, (element, parameters) in enumerate(elements):
                lines.append(f"{element[0]}_{role}_{side}_{index} {node} 0 {parameters}")
            names.append(f"{role}_{side}")
    lines += ["", ".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for name in names:
        lines += [f"let cap_{name} = -imag(i(v_{name})) / (2 * pi * 1e6)", f"print cap_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def capacitors(folder, header, netlist):
    text, names = capacitor_deck(header, netlist)
    log = run_deck(folder, "capacitors", text)
    values = {name: clocked.printed(log, f"cap_{name}") for name in names}
    result = {}
    for role in CAPACITORS:
        positive, negative = values[f"{role}_p"], values[f"{role}_n"]
        if positive <= 0 or negative <= 0:
            raise MeasureError(f"{role} reads {positive:.4g} and {negative:.4g} F, not positive")
        if abs(positive - negative) > MAX_SIDE_MISMATCH * (positive + negative) / 2:
            raise MeasureError(f"{role} differs between its sides: {positive:.6g} and {negative:.6g} F")
        result[role] = (positive + negative) / 2
    return result


# ALL BLOCK RUNS

def bandwidths(parameters, loops):
    """Each OTA's unity-gain bandwidth, from its loop's crossing over the feedback factor of the
    capacitors in its active phase."""
    total1 = parameters["ca"] + parameters["c1"] + parameters["c2"] + parameters["cwire_vg1"]
    total2 = parameters["cb"] + parameters["c4"] + parameters["c3"] + parameters["cwire_vg2"]
    return {"gbw1": loops["loop_fu1_hz"] * total1 / parameters["ca"],
            "gbw2": loops["loop_fu2_hz"] * total2 / (parameters["cb"] + parameters["c4"])}


def trim_parameters(reads):
    """OTA1's offset at code 0 and the DAC's step (V), from offsets in mV read at TRIM_CODES."""
    missing = [code for code in TRIM_CODES if code not in reads]
    if missing:
        raise MeasureError(f"no offset read at code {missing[0]:+d}")
    step = 1e-3 * (reads[TRIM_CODES[-1]] - reads[TRIM_CODES[0]]) / (TRIM_CODES[-1] - TRIM_CODES[0])
    if step <= 0:
        raise MeasureError(f"the trim step reads {step * 1e3:.4g} mV, not positive")
    return {"offset1": 1e-3 * reads[0], "trim_step": step}


def extract(folder):
    """Every model parameter from block runs at the corner that signoff sets, as a dict, with the
    figures behind them."""
    folder = Path(folder)
    try:
        _, header, netlist, vdd, seed = dcbench.signoff_environment()
    except dcbench.SimulationError as error:
        raise MeasureError(str(error)) from None
    if seed:
        raise MeasureError(f"the model takes the nominal circuit, and seed {seed} is set")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a number") from None
    parameters, figures = {}, {}

    # Capacitors
    parameters.update(capacitors(folder, header, netlist))

    # Loop gain in each active phase
    run_deck(folder, "ota_ac", clocked.deck_text("ota_ac", header, netlist))
    loops = loop_figures(folder)
    figures.update(loops)

    # DC sweep and slew
    log = run_deck(folder, "ota_sweep", clocked.deck_text("ota_sweep", header, netlist))
    sweep = table.read(folder / "ota_sweep.dat", ("v-sweep", "vout1", "vout2"))
    slew = table.read(folder / "ota_slew.dat", ("time", "slew1", "slew2"))
    load = clocked.printed(log, "slew_load")
    figures["sweep_cm_err_mv"] = clocked.printed(log, "sweep_cm_err_mv")
    parameters["vcm_fraction"] = clocked.printed(log, "sweep_vcm") / clocked.printed(log, "sweep_vdd")
    for index in (1, 2):
        try:
            curve = fit_swing(sweep["v-sweep"], sweep[f"vout{index}"])
        except MeasureError as error:
            raise MeasureError(f"OTA{index}: {error}") from None
        for name in ("gain", "offset", "limit", "shape"):
            parameters[f"{name}{index}"] = curve[name]
        figures[f"gain{index}_db"] = 20 * math.log10(curve["gain"])
        for name in ("fit_rms_uv", "fit_gain_error_pct", "fit_span_v"):
            figures[f"{name}{index}"] = curve[name]
        parameters[f"islew{index}"] = slew_current(slew["time"], slew[f"slew{index}"], load)

    # Unity-gain bandwidth under the load
    parameters.update(bandwidths(parameters, loops))

    # Trim DAC step and OTA1's offset at code 0, from the trim bench's DC reader
    reader = dcbench.Reader(folder, header, netlist, vdd, root=ROOT)
    try:
        reads = {code: reader.read(code, temp, name=f"trim_code{code:+d}") for code in TRIM_CODES}
    except dcbench.SimulationError as error:
        raise MeasureError(str(error)) from None
    figures["sweep_offset1_mv"] = 1e3 * parameters["offset1"]
    parameters.update(trim_parameters(reads))

    # Charge transfer time of each phase, from the clock generator under its switch loads
    log = run_deck(folder, "clkgen_check", clocked.deck_text("clkgen_check", header, netlist, "method=gear"))
    for name in ("nonoverlap_ns", "lead_ns"):
        figures[f"clock_{name}"] = clocked.printed(log, name)
    parameters["dead_time"] = figures["clock_nonoverlap_ns"] + figures["clock_lead_ns"]
    return parameters, figures


# PARAMETER FILE

def write_parameters(path, parameters):
    with open(path, "w", encoding="ascii") as stream:
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise MeasureError(f"parameter {name} is not finite")
            stream.write(f"{name} = {value:.12g}\n")


def read_parameters(path, required):
    """Parameters as written by write_parameters. A missing, repeated, unknown or garbled line fails."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({clocked.NUMBER})\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line!r}")
        name, value = match[1], float(match[2])
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        if name not in required:
            raise MeasureError(f"{path}:{number}: unknown parameter {name}")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values
