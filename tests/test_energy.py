"""Energy per bit tests"""

import numpy as np
import pytest

from angus.energy import EnergyError, energy_per_bit_pj

UI = 62.5e-12
VDD = 0.7


def test_constant_current_both_conventions():
    time = np.linspace(0, 200 * UI, 1001)
    drawn = np.full_like(time, 1e-3)
    expected = VDD * 1e-3 * UI * 1e12
    assert energy_per_bit_pj(time, -drawn, VDD, 10 * UI, 100, convention="source") == pytest.approx(expected)
    assert energy_per_bit_pj(time, drawn, VDD, 10 * UI, 100, convention="load") == pytest.approx(expected)
    print(f"1 mA at 0.7 V: {expected:.5f} pJ/bit in both conventions")


def test_wrong_sign_raises():
    time = np.linspace(0, 200 * UI, 1001)
    drawn = np.full_like(time, 1e-3)
    with pytest.raises(EnergyError, match="convention"):
        energy_per_bit_pj(time, drawn, VDD, 10 * UI, 100, convention="source")
    with pytest.raises(EnergyError, match="convention"):
        energy_per_bit_pj(time, -drawn, VDD, 10 * UI, 100, convention="load")
    with pytest.raises(EnergyError):
        energy_per_bit_pj(time, -drawn, VDD, 10 * UI, 100, convention="sink")
    print("a current of the wrong sign for its convention raises")


@pytest.mark.parametrize("start", [0.0, 17.3e-12, 5 * UI + 40e-12])
def test_pulse_train(start):
    # 1 mA plus a 10 mA triangle 10 ps wide once per UI: 62.5 fC + 50 fC per bit
    edges = np.arange(0, 120) * UI
    time = np.sort(np.concatenate([edges, edges + 20e-12, edges + 25e-12, edges + 30e-12]))
    current = np.full_like(time, 1e-3)
    current[np.isclose(np.mod(time, UI), 25e-12, rtol=0, atol=1e-16)] += 10e-3
    supply = np.full_like(time, VDD)
    result = energy_per_bit_pj(time, -current, supply, start, 100)
    assert result == pytest.approx(VDD * 112.5e-15 * 1e12, rel=1e-9)
    print(f"pulse train from {start * 1e12:.1f} ps: {result:.5f} pJ/bit")


def single_pulses(start, peaks):
    """1 mA, plus one 10 ps triangle in each UI from start whose peak is given, so no two UIs draw alike."""
    corners = [0.0]
    for index, peak in enumerate(peaks):
        middle = start + (index + 0.5) * UI
        corners += [middle - 5e-12, middle, middle + 5e-12]
    time = np.array(corners + [200 * UI])
    current = np.full(time.shape, 1e-3)
    current[2:-1:3] += peaks
    return time, current


@pytest.mark.parametrize("offset_ui", [-1, 0, 1])
def test_window_of_a_current_that_does_not_repeat(offset_ui):
    # 1 mA, plus 20 mA triangles in the UI before the window and 10 mA in its first UI, each 10 ps
    # wide: over 100 bits that is 62.5 fC per bit plus 50 fC once, so 0.04410 pJ per bit
    start = 40 * UI
    time, current = single_pulses(start - UI, [20e-3, 10e-3])
    expected = {-1: VDD * (62.5e-15 + 1.5e-15), 0: VDD * (62.5e-15 + 0.5e-15), 1: VDD * 62.5e-15}
    result = energy_per_bit_pj(time, -current, VDD, start + offset_ui * UI, 100)
    assert result == pytest.approx(expected[offset_ui] * 1e12, rel=1e-9)
    print(f"window from {40 + offset_ui} UI: {result:.5f} pJ/bit (expect {expected[offset_ui] * 1e12:.5f})")


def test_rising_current():
    # 1 mA rising by 1 mA per 100 UI from time zero, over 100 bits from 10 UI: 1.6 mA on average
    time = np.linspace(0, 200 * UI, 401)
    current = 1e-3 * (1 + time / (100 * UI))
    result = energy_per_bit_pj(time, current, VDD, 10 * UI, 100, convention="load")
    assert result == pytest.approx(VDD * 1.6e-3 * UI * 1e12, rel=1e-9)
    print(f"rising current: {result:.5f} pJ/bit (expect {VDD * 1.6e-3 * UI * 1e12:.5f})")


def test_bad_window_raises():
    time = np.linspace(0, 100 * UI, 101)
    current = np.full_like(time, -1e-3)
    with pytest.raises(EnergyError, match="whole UI"):
        energy_per_bit_pj(time, current, VDD, 0.0, 0)
    with pytest.raises(EnergyError, match="whole UI"):
        energy_per_bit_pj(time, current, VDD, 0.0, 10.5)
    with pytest.raises(EnergyError, match="outside"):
        energy_per_bit_pj(time, current, VDD, 50 * UI, 60)
    with pytest.raises(EnergyError):
        energy_per_bit_pj([], [], VDD, 0.0, 1)
    with pytest.raises(EnergyError, match="NaN"):
        energy_per_bit_pj(time, np.where(time > 10 * UI, np.nan, current), VDD, 0.0, 50)
    print("empty, fractional, out-of-range and NaN windows raise")
