from pathlib import Path

from measure import clocked, common
from measure.common import MeasureError
from . import analysis, bench

AMPLITUDE = 1.0  # Vpp differential
FREQUENCY = 1e3  # Hz
CYCLES = 16  # in the record, so 16000 clocks at 1 MHz
SETTLE = 2e-3  # s before the record, about 90 time constants of the filter's poles
MIN_GAIN = 0.9  # of the fundamental, output over input


def run(argv):
    if argv:
        raise MeasureError(f"unexpected arguments {' '.join(argv)}")
    folder = Path(common.run_dir())
    parameters, figures = bench.parameters_at_corner(folder)
    figures.update(bench.printed(parameters))
    vdd = common.env_float("SIGNOFF_VDD", None)
    if vdd is None:
        raise MeasureError("SIGNOFF_VDD is not set")

    # The record is one row a clock, at the end of p1, from SETTLE on
    period = clocked.PERIOD
    count = round(CYCLES / FREQUENCY / period)
    stop = SETTLE + (count + 1) * period
    model = bench.run_model(folder, parameters, "model_sine.dat",
                            {"vdd": vdd, "stop": stop * 1e9, "period": period * 1e9,
                             "sine_amplitude": AMPLITUDE / 2, "sine_frequency": FREQUENCY})
    inside = model["time"] >= SETTLE
    samples = (model["outp"] - model["outn"])[inside][:count]
    if samples.size != count:
        raise MeasureError(f"the model's record holds {samples.size} rows after {SETTLE * 1e3:g} ms, {count} needed")

    thd, amplitude = analysis.thd_db(samples, CYCLES)
    if amplitude < MIN_GAIN * AMPLITUDE / 2:
        raise MeasureError(f"the fundamental reads {amplitude:.4g} V, below {MIN_GAIN:g} of the {AMPLITUDE / 2:g} V input")
    figures["fundamental_v"] = amplitude
    figures["thd_db"] = thd
    return figures


if __name__ == "__main__":
    raise SystemExit(common.main("model.thd", run))
