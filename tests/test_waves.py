"""wrdata reader tests"""

from pathlib import Path

import numpy as np
import pytest

from angus.waves import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases" / "waves"


def test_reads_columns_by_name():
    waves = read_wrdata(CASES / "good.txt", ["v(a)", "v(b)", "vdd#branch"])
    assert waves["time"][-1] == pytest.approx(11e-12)
    assert waves["v(a)"][4] == pytest.approx(0.2)
    assert waves["v(b)"][4] == pytest.approx(-0.2)
    assert waves["vdd#branch"][0] == pytest.approx(-7e-4)
    assert len(waves["time"]) == 12
    print("time, v(a), b as v(b) and i(vdd) as vdd#branch read back")


def test_reads_every_column():
    waves = read_wrdata(CASES / "good.txt")
    assert list(waves) == ["time", "v(a)", "b", "i(vdd)"]
    assert np.allclose(waves["v(a)"], -waves["b"])
    print("all four columns read")


@pytest.mark.parametrize("case, names, message", [
    ("missing.txt", None, "does not exist"),
    ("good.txt", ["v(c)"], "no column"),
    ("garbled.txt", None, "non-numeric"),
    ("ragged.txt", None, "fields"),
    ("short.txt", None, "fewer than"),
    ("no_time.txt", None, "time column"),
    ("backwards.txt", None, "backwards"),
])
def test_bad_input_raises(case, names, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / case, names)
    print(f"{case} with {names} raises: {message}")
