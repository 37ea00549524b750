import os

import numpy as np

from . import common, sampling, table
from .common import MeasureError

BAND = 50e-3  # V, around the vcm sample
HOLD = 10e-6  # s, in band after the last exit
OTAS = (("v1", "v1p", "v1n"), ("out", "outp", "outn"))
COLUMNS = ("time", "p1e", "v1p", "v1n", "outp", "outn", "vcm")


def last_exit(instants, common_mode, reference, band=BAND):
    outside = np.flatnonzero(np.abs(common_mode - reference) > band)
    if outside.size and outside[-1] == instants.size - 1:
        raise MeasureError(f"outside the band at the last sample {instants[-1]:.4g} s")
    # In band from the first sample on, we can claim no earlier time than that sample.
    return instants[outside[-1]] if outside.size else instants[0]


def measure(data, guard=1e-9):
    # Each common mode is read as the early phase p1e falls, where the bottom plates open and the next
    # stage's sample is frozen. Between that edge and the fall of p1 the opening switches kick the
    # common mode by up to 30 mV, which no later stage sees.
    time = data["time"]
    high = sampling.high_level(data["p1e"])
    instants = sampling.falling_edges(time, data["p1e"], high / 2)
    instants = instants[instants - guard >= time[0]]
    reference = sampling.before(time, data["vcm"], instants, guard)

    # A dead bias would leave vcm and both outputs at 0 V, in band, so vcm must sit near mid-supply.
    if not 0.25 * high < reference[-1] < 0.75 * high:
        raise MeasureError(f"vcm ends at {reference[-1]:.3g} V, far from half the {high:.3g} V clock level")

    exits = {}
    for name, positive, negative in OTAS:
        common_mode = sampling.before(time, (data[positive] + data[negative]) / 2, instants, guard)
        try:
            exits[name] = last_exit(instants, common_mode, reference)
        except MeasureError as error:
            raise MeasureError(f"{name} common mode: {error}") from None

    worst = max(exits.values())
    if instants[-1] - worst < HOLD:
        raise MeasureError(f"only {(instants[-1] - worst) * 1e6:.3g} us of samples after the last exit at {worst * 1e6:.4g} us")
    figures = {f"t_cm_{name}_us": value * 1e6 for name, value in exits.items()}
    figures["t_cm_us"] = worst * 1e6
    return figures


def run(argv):
    if argv:
        raise MeasureError(f"unexpected arguments {' '.join(argv)}")
    path = os.path.join(common.run_dir(), "startup.dat")
    return measure(table.read(path, COLUMNS))


if __name__ == "__main__":
    raise SystemExit(common.main("measure.startup", run))
