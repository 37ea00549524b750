import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "measure"


def test_transient_file_reads_with_normalised_names():
    data = table.read(CASES / "tran_good.dat", ("time", "p1", "outp", "v(outn)", "inp", "inn"))
    assert set(data) == {"time", "p1", "outp", "outn", "inp", "inn"}
    assert data["time"][1] == pytest.approx(1e-10)
    assert data["outp"][3] == pytest.approx(0.925004398)
    assert data["outn"][0] == pytest.approx(0.825)
    assert not np.iscomplexobj(data["outp"])


def test_ac_file_gives_complex_columns():
    data = table.read(CASES / "ac_complex.dat", ("frequency", "loop", "fold"))
    assert not np.iscomplexobj(data["frequency"])
    assert data["loop"][0] == pytest.approx(999.99999 - 0.100199999j)
    assert data["fold"][3] == pytest.approx(999.99998 - 0.141253752j)


def test_write_then_read_round_trip(tmp_path):
    path = tmp_path / "round.dat"
    frequency = np.array([1.0, 10.0, 100.0])
    loop = np.array([3 - 4j, -1 + 2j, 0.5j])
    table.write(path, {"frequency": frequency, "loop": loop, "v(x)": [1.0, 2.0, 3.0]})
    data = table.read(path, ("frequency", "loop", "x"))
    assert np.allclose(data["loop"], loop)
    assert np.allclose(data["x"], [1, 2, 3])


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_field.dat", "not a number"),
        ("truncated_row.dat", "fields"),
        ("nan_value.dat", "non-finite"),
        ("header_only.dat", "at least 2"),
        ("no_single_scale.dat", "appears twice"),
        ("absent.dat", "no such file"),
    ],
)
def test_bad_files_raise(name, message):
    with pytest.raises(table.TableError, match=message):
        table.read(CASES / name, ("time",))


def test_missing_column_raises():
    with pytest.raises(table.TableError, match="missing column p2"):
        table.read(CASES / "tran_good.dat", ("time", "p1", "p2"))


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(table.TableError, match="empty"):
        table.read(path)


def test_extra_field_raises(tmp_path):
    path = tmp_path / "extra.dat"
    path.write_text(" time v(a)\n 0 1\n 1 2 3\n 2 3\n")
    with pytest.raises(table.TableError, match=":3: 3 fields"):
        table.read(path, ("time", "a"))


def test_infinity_raises(tmp_path):
    path = tmp_path / "inf.dat"
    path.write_text(" time v(a)\n 0 1\n 1 inf\n")
    with pytest.raises(table.TableError, match="non-finite"):
        table.read(path, ("time", "a"))
