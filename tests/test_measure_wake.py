import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import table, wake  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from test_measure_startup import VCM, enters, record  # noqa: E402

RELEASE = 10.25e-6


def powered_down(data, release=RELEASE, pd_falls=1, phases_in_power_down=False):
    """The start-up record, with pd high until the release and the phases held low before it."""
    time = data["time"]
    high = 3.3
    pd = np.where(time < release, high, 0.0)
    if pd_falls == 2:
        pd = np.where((time > release + 5e-6) & (time < release + 6e-6), high, pd)
    data = dict(data)
    data["pd"] = pd
    if not phases_in_power_down:
        data["p1e"] = np.where(time < release, 0.0, data["p1e"])
    return data


def test_wake_time_counts_from_the_release():
    data = powered_down(record(enters(30e-6), enters(22e-6), stop=80e-6))
    result = wake.measure(data)
    assert result["t_release_us"] == pytest.approx(RELEASE * 1e6, abs=0.05)  # a 50 ns grid
    assert abs(result["t_wake_us"] - (30 - RELEASE * 1e6)) < 1
    assert abs(result["t_wake_out_us"] - (22 - RELEASE * 1e6)) < 1


@pytest.mark.parametrize("first, second", [(30e-6, 40e-6), (40e-6, 30e-6)])
def test_slower_common_mode_is_the_figure(first, second):
    result = wake.measure(powered_down(record(enters(first), enters(second), stop=80e-6)))
    assert abs(result["t_wake_us"] - (40 - RELEASE * 1e6)) < 1


def test_samples_in_power_down_do_not_count():
    # With the phases running in power-down and the common modes out of band there, a sample before
    # the release could only lengthen the figure, never shorten it; the release is the origin.
    data = powered_down(record(enters(30e-6), enters(22e-6), stop=80e-6), phases_in_power_down=True)
    assert abs(wake.measure(data)["t_wake_us"] - (30 - RELEASE * 1e6)) < 1


def test_second_power_down_fails():
    with pytest.raises(MeasureError, match="pd"):
        wake.measure(powered_down(record(enters(30e-6), enters(22e-6), stop=80e-6), pd_falls=2))


def test_no_release_fails():
    data = powered_down(record(enters(30e-6), enters(22e-6), stop=80e-6), release=90e-6)
    with pytest.raises(MeasureError):
        wake.measure(data)


def test_still_out_of_band_at_the_end_fails():
    data = powered_down(record(enters(30e-6), enters(79.9e-6), stop=80e-6))
    with pytest.raises(MeasureError):
        wake.measure(data)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text(" time pd p1e v1p v1n outp outn vcm\n 0 3.3 0 1.6 1.6 1.6 x 1.65\n")
    with pytest.raises((MeasureError, table.TableError)):
        wake.measure(table.read(str(path), wake.COLUMNS))
