import re
import subprocess
from pathlib import Path

from measure import clocked, common, table
from measure.common import MeasureError
from . import analysis, blocks

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "vasbq.sv", ROOT / "model" / "vasbq_tb.sv")
STEP_DECK = ROOT / "benches" / "step.sp"
SAMPLES = 150  # clocks compared after the step
BEFORE = 5  # clocks read before the step, whose inputs must still be zero
ICARUS_MINUTES = 10
UNITS = {"gbw": ("mhz", 1e-6), "islew": ("ua", 1e6), "offset": ("mv", 1e3), "trim_step": ("mv", 1e3),
         "limit": ("v", 1.0), "dead_time": ("ns", 1.0)}


def model_parameter_names():
    """The plusargs that the model reads, in its own order."""
    names = re.findall(r'plusarg\("(\w+)"\)', SOURCES[0].read_text())
    if not names:
        raise MeasureError(f"{SOURCES[0]} reads no plusarg")
    return names


def printed(parameters):
    """Parameters as figures, named with their units."""
    figures = {}
    for name, value in parameters.items():
        if name in blocks.CAPACITORS:
            unit, scale = "pf", 1e12
        else:
            unit, scale = next((found for prefix, found in UNITS.items() if name.startswith(prefix)), ("", 1.0))
        figures[f"{name}_{unit}" if unit else name] = value * scale
    return figures


def parameters_at_corner(folder):
    """Block runs at the corner, written to the parameter file and read back from it."""
    parameters, figures = blocks.extract(folder)
    path = folder / blocks.PARAMETERS
    blocks.write_parameters(path, parameters)
    return blocks.read_parameters(path, model_parameter_names()), figures


def run_model(folder, parameters, record, settings):
    """Compiles the model and its testbench in Icarus and runs them. settings are the testbench's
    plusargs (times in ns)."""
    binary = folder / "vasbq_model.vvp"
    compile_log = folder / "iverilog.log"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], capture_output=True, text=True,
                          timeout=ICARUS_MINUTES * 60)
    compile_log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise MeasureError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[:400]}")

    arguments = [f"+vasbq_{name}={value:.12g}" for name, value in parameters.items()]
    arguments += [f"+{name}={value:.12g}" for name, value in settings.items()]
    arguments.append(f"+record={record}")
    (folder / record).unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True,
                          timeout=ICARUS_MINUTES * 60)
    log = done.stdout + done.stderr
    (folder / "vvp.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|\bfatal\b", log):
        raise MeasureError(f"the model run failed (exit {done.returncode}): {log.strip()[-400:]}")
    return table.read(folder / record, ("time", "outp", "outn", "inp", "inn"))


def step_settings():
    """Start (s) and differential size (V) of the step in the transistor deck."""
    text = STEP_DECK.read_text()
    found = {}
    for name, unit in (("step_start", "u"), ("step_size", "")):
        values = re.findall(rf"(?im)\b{name}\s*=\s*({clocked.NUMBER}){unit}(?=\s|$)", text)
        if len(values) != 1:
            raise MeasureError(f"{STEP_DECK.name} gives {name} {len(values)} times, in {unit or 'V'}")
        found[name] = float(values[0]) * (1e-6 if unit else 1.0)
    return found["step_start"], found["step_size"]


def run(argv):
    if argv:
        raise MeasureError(f"unexpected arguments {' '.join(argv)}")
    folder = Path(common.run_dir())
    parameters, figures = parameters_at_corner(folder)
    figures.update(printed(parameters))
    start, size = step_settings()
    stop = clocked.stop_time("step")
    period = clocked.PERIOD

    # Model
    vdd = common.env_float("SIGNOFF_VDD", None)
    if vdd is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    model = run_model(folder, parameters, "model_step.dat",
                      {"vdd": vdd, "stop": stop * 1e9, "period": period * 1e9, "step_start": start * 1e9,
                       "step_size": size})

    # Transistors
    solver, _ = clocked.simulate("step", folder)
    transistor = table.read(folder / "step.dat", ("time", "p1", "outp", "outn", "inp", "inn"))

    # Comparison at the end of each p1
    instants, transistor_out, transistor_in = analysis.transistor_samples(transistor, start - BEFORE * period,
                                                                          BEFORE + SAMPLES)
    model_out, model_in = analysis.model_samples(model, instants, period)
    analysis.check_step(transistor_in, instants, start, size, "transistor")
    analysis.check_step(model_in, instants, start, size, "model")
    if sum(instants < start) != BEFORE:
        raise MeasureError(f"{sum(instants < start)} samples before the step, not {BEFORE}")
    error, worst = analysis.step_error(transistor_out[BEFORE:], model_out[BEFORE:])

    figures.update(solver)
    figures["full_scale_v"] = analysis.FULL_SCALE
    figures["step_v"] = size
    figures["transistor_final_v"] = float(transistor_out[-1])
    figures["model_final_v"] = float(model_out[-1])
    figures["transistor_peak_v"] = float(max(transistor_out))
    figures["model_peak_v"] = float(max(model_out))
    figures["step_err_at_clock"] = worst
    figures["step_err_pct"] = error
    return figures


if __name__ == "__main__":
    raise SystemExit(common.main("model.bench", run))
