import os

import numpy as np

from . import common, sampling, startup, table
from .common import MeasureError

COLUMNS = ("time", "pd", "p1e", "v1p", "v1n", "outp", "outn", "vcm")


def release(time, pd):
    """The one fall of pd, in s."""
    high = sampling.high_level(pd)
    falls = sampling.crossings(time, pd, high / 2, "falling")
    if falls.size != 1:
        raise MeasureError(f"pd falls {falls.size} times, not once")
    if np.any(pd[time > falls[0]] > high / 2):
        raise MeasureError("pd rises again after its release")
    return float(falls[0])


def measure(data):
    # The common modes are judged from the release on, as the start-up bench judges them from the
    # supply ramp, so a phase that runs in power-down can't count as a sample.
    released = release(data["time"], data["pd"])
    after = data["time"] >= released
    if np.count_nonzero(after) < 2:
        raise MeasureError("the record ends at the release")
    figures = startup.measure({name: np.asarray(data[name])[after] for name in COLUMNS})
    wake = {f"t_wake_{key[len('t_cm_'):]}": value - released * 1e6 for key, value in figures.items()}
    wake["t_release_us"] = released * 1e6
    return wake


def run(argv):
    if argv:
        raise MeasureError(f"unexpected arguments {' '.join(argv)}")
    path = os.path.join(common.run_dir(), "wake.dat")
    return measure(table.read(path, COLUMNS))


if __name__ == "__main__":
    raise SystemExit(common.main("measure.wake", run))
