"""Bench transmitter tests"""

import numpy as np
import pytest

from angus.tx import legs, pwl_inline, write_pwl, write_sources

UI = 62.5e-12
START = 1e-9


def level_at(time, values, t):
    return float(np.interp(t, time, values))


def test_levels_and_polarity():
    time, p, n = legs([1, 0, 1, 1, 0], START)
    middle = START + (np.arange(5) + 0.9) * UI
    assert [round(level_at(time, p, t), 6) for t in middle] == [0.2, -0.2, 0.2, 0.2, -0.2]
    assert np.allclose(n, -p)
    differential = np.interp(middle, time, p) - np.interp(middle, time, n)
    assert np.ptp(differential) == pytest.approx(0.8)
    print("legs swing +/-200 mV, 800 mVppd open-circuit differential, p high for a one")


def test_edge_20_80():
    time, p, _ = legs([0, 1], START)
    fine = np.linspace(START + UI, START + 2 * UI, 100001)
    wave = np.interp(fine, time, p)
    low, high = -0.2 + 0.2 * 0.4, -0.2 + 0.4 * 0.8
    rise = fine[np.argmax(wave >= high)] - fine[np.argmax(wave >= low)]
    assert rise == pytest.approx(20e-12, abs=0.05e-12)
    print(f"20-80 % rise time {rise * 1e12:.2f} ps")


def test_start_delay():
    time, p, n = legs([1, 1, 0], START)
    before = np.linspace(0, START, 50)
    assert np.all(np.interp(before, time, p) == 0)
    assert np.all(np.interp(before, time, n) == 0)
    assert level_at(time, p, START + 1e-12) > 0
    assert time[1] == pytest.approx(START)
    print("zero differential until the start time")


def test_inline_and_file(tmp_path):
    time, p, n = legs([1, 0, 0, 1], START)
    text = pwl_inline(time, p)
    numbers = [float(field) for field in text.replace("PWL(", "").replace(")", "").replace("+", "").split()]
    assert np.allclose(numbers[0::2], time) and np.allclose(numbers[1::2], p)
    path = write_pwl(tmp_path / "tx_p.pwl", time, p)
    assert np.allclose(np.loadtxt(path), np.column_stack([time, p]))
    fragment = write_sources(tmp_path / "tx.sp", [1, 0, 0, 1], START).read_text()
    assert "Vtx_p tx_p 0 PWL(" in fragment and "Vtx_n tx_n 0 PWL(" in fragment
    print("inline PWL, two-column file and source fragment carry the same points")


@pytest.mark.parametrize("bits", [[], [0, 2], [[1, 0]]])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        legs(bits, START)
    print(f"bits {bits!r} refused")
