"""Slicer model and case derivation tests"""

import copy
import json
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from angus import logicbench
from angus import logic_model
from angus.logic_model import (CLOSED, CaseError, Edges, LogicModel, Score, midpoint_trim, load_case, tie_choices,
                               to_json, validate_case, widen)
from angus.prbs import PERIOD, prbs7

BITS = prbs7(PERIOD).astype(bool)
SYMBOLS = np.where(BITS, 1.0, -1.0)


def plain_case(even=0.010, odd=0.005, noise=0.0, leak=0.0, stage1=0.0, level=0.1, own_even=0.0, own_odd=0.0,
               own_noise=0.0, quiet_noise=0.0, path_lsb=1.25e-3, path_range=0.16, scan_level=0.045, scan_ratio=0.5):
    """Levels of exactly +-level, linear trim tables of 3 mV and 12 mV, and a stand-in path DAC.

    The scan levels are +-scan_level, on purpose not level times scan_ratio.
    """
    levels = [float(value) for value in np.where(BITS, level, -level)]
    scan_levels = [float(value) for value in np.where(BITS, scan_level, -scan_level)]
    return {
        "generator": "tests/test_logic_model.py", "source": "hand-made", "corner": "tt", "temp": 25.0,
        "codes": [{"code": code, "phase_s": 1e-9, "levels_v": list(levels), "scan_levels_v": list(scan_levels)}
                  for code in range(16)],
        "trim_v": {"fine": [3e-3 * code for code in range(-64, 64)],
                   "coarse": [12e-3 * code for code in range(-64, 64)]},
        "noise_v_rms": noise, "slicer_noise_v_rms": own_noise, "offset_v": {"even": even, "odd": odd},
        "slicer_offset_v": {"even": own_even, "odd": own_odd}, "stage1_offset_v": stage1, "mute_leak": leak,
        "quiet_noise_v_rms": quiet_noise, "path_lsb_v": path_lsb, "path_range_v": path_range,
        "scan_gain_ratio": scan_ratio,
    }


def model_of(data, seed=1):
    return LogicModel(validate_case(data), seed)


# voltages and decisions

def test_known_voltage():
    model = model_of(plain_case())
    # bit 0 is a one and goes to the even slicer, bit 7 a zero to the odd slicer
    assert BITS[0] and not BITS[7]
    assert model.volts(0, 1, 3, 5, 0, 0, 0, 0, 0, 0)[0] == pytest.approx(0.1 + 0.010 + 0.015)
    assert model.volts(7, 1, 3, 0, -4, 0, 0, 0, 0, 0)[0] == pytest.approx(-0.1 + 0.005 - 0.012)
    print("bit 0: 125 mV with fine trim +5, bit 7: -107 mV with fine trim -4")


def test_trim_sign_raises_the_input():
    model = model_of(plain_case())
    up = model.volts(0, 2, 0, 7, 7, 0, 0, 0, 0, 0) - model.volts(0, 2, 0, 0, 0, 0, 0, 0, 0, 0)
    down = model.volts(0, 2, 0, -7, -7, 0, 0, 0, 0, 0) - model.volts(0, 2, 0, 0, 0, 0, 0, 0, 0, 0)
    assert up == pytest.approx([0.021, 0.021])
    assert down == pytest.approx([-0.021, -0.021])
    print("a positive trim code raises the input that the slicer sees")


def test_trim_range_selects_the_coarse_table():
    model = model_of(plain_case())
    fine = model.volts(0, 1, 0, 5, 0, 0, 0, 0, 0, 0)[0] - model.volts(0, 1, 0, 0, 0, 0, 0, 0, 0, 0)[0]
    coarse = model.volts(0, 1, 0, 5, 0, 1, 0, 0, 0, 0)[0] - model.volts(0, 1, 0, 0, 0, 1, 0, 0, 0, 0)[0]
    assert fine == pytest.approx(0.015)
    assert coarse == pytest.approx(0.060)
    print("trim_range high selects the 12 mV table, not a doubled or halved step")


def test_path_code_raises_the_input():
    model = model_of(plain_case())
    up = model.volts(0, 2, 0, 0, 0, 0, 8, 0, 0, 0) - model.volts(0, 2, 0, 0, 0, 0, 0, 0, 0, 0)
    down = model.volts(0, 2, 0, 0, 0, 0, -8, 0, 0, 0) - model.volts(0, 2, 0, 0, 0, 0, 0, 0, 0, 0)
    assert up == pytest.approx([0.010, 0.010])
    assert down == pytest.approx([-0.010, -0.010])
    assert model.path_v(127) == pytest.approx(0.15875) and model.path_v(-128) == pytest.approx(-0.16)
    short = model_of(plain_case(path_range=0.1))
    assert short.path_v(100) == pytest.approx(0.1) and short.path_v(-100) == pytest.approx(-0.1)
    assert short.path_v(40) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        model.volts(0, 1, 0, 0, 0, 0, 128, 0, 0, 0)
    with pytest.raises(ValueError):
        model.volts(0, 1, 0, 0, 0, 0, -129, 0, 0, 0)
    print("a higher path code raises both slicers by 1.25 mV a code, held at the nearer end of the range")


def test_quiet_input_keeps_offsets_and_drops_data():
    model = model_of(plain_case(leak=0.1, stage1=0.04, own_even=0.007))
    quiet = model.volts(0, 1, 0, 0, 0, 0, -4, 0, 0, 1)[0]
    assert quiet == pytest.approx(0.010 + 0.007 + 0.04 - 0.005)
    muted = model.volts(0, 1, 0, 0, 0, 0, -4, 1, 0, 1)[0]
    assert muted == pytest.approx(0.010 + 0.007 - 0.005)
    assert model.volts(0, 1, 0, 0, 0, 0, -4, 1, 1, 1)[0] == pytest.approx(0.007)
    print("quiet input: path, own and stage-1 offsets with the path code, no data; zero still shorts the path")


def test_quiet_noise_is_its_own():
    # 5 mV from the trip point: a one 84 % of the time with 5 mV of quiet-input noise, 98 % with 2.5 mV
    model = model_of(plain_case(noise=0.0005, quiet_noise=0.005, even=0.005, odd=0.005, level=0.0), seed=7)
    ones = np.concatenate([model.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 1) for k in range(2000)]).mean()
    assert 0.82 < ones < 0.86
    data = np.concatenate([model.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 0) for k in range(2000)]).mean()
    assert data == 1.0
    print(f"quiet input: {ones:.3f} ones at one sigma of its own noise; with data the path's noise")


def test_path_calibration_and_reach():
    model = model_of(plain_case(even=0.010, odd=-0.004, stage1=0.040, own_even=0.030, own_odd=-0.006))
    # trims -10 and 2 leave 0 mV each, so the mean left is (0.010 - 0.004) / 2 + 0.040 = 43 mV
    assert model.calibration_path_code() == -34
    assert model.quiet_v("even", -10, -34) == pytest.approx(0.050 - 0.0425)
    assert model.within_path_range()
    beyond = model_of(plain_case(even=0.170, odd=0.170))
    assert not beyond.within_path_range() and beyond.calibration_path_code() == -128
    below = model_of(plain_case(even=-0.170, odd=-0.170))
    assert not below.within_path_range() and below.calibration_path_code() == 127
    print("path code -34 for 43 mV left on the quiet input; 170 mV of either sign lies beyond the range")


def test_even_bits_to_even_slicer():
    # offsets far beyond the data: the even slicer always says one, the odd one always zero
    model = model_of(plain_case(even=0.5, odd=-0.5))
    decisions = model.decide(10, 8, 0, 0, 0, 0, 0, 0, 0, 0)
    assert decisions.tolist() == [True, False] * 4
    print("bits 0, 2, 4 ... go to the even slicer")


def test_noiseless_decisions_follow_the_pattern():
    model = model_of(plain_case())
    for first in (0, 120, 1000):
        assert np.array_equal(model.decide(first, 64, 0, 0, 0, 0, 0, 0, 0, 0), model.sent(first, 64))
    print("an open eye without noise returns the transmitted periodic PRBS7")


def test_mute_removes_data_and_stage1():
    model = model_of(plain_case(leak=0.1, stage1=0.04))
    live = model.volts(0, 1, 0, 0, 0, 0, 0, 0, 0, 0)[0]
    muted = model.volts(0, 1, 0, 0, 0, 0, 0, 1, 0, 0)[0]
    assert live == pytest.approx(0.1 + 0.010 + 0.04)
    assert muted == pytest.approx(0.1 * 0.1 + 0.010)
    print("mute scales the data by the leak and hides the stage-1 offset")


def test_noise_is_seeded_and_sized():
    data = plain_case(noise=0.005, even=0.0, odd=0.0, level=0.0)
    first = model_of(data, seed=3)
    again = model_of(data, seed=3)
    other = model_of(data, seed=4)
    a = np.concatenate([first.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 0) for k in range(2000)])
    b = np.concatenate([again.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 0) for k in range(2000)])
    c = np.concatenate([other.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 0) for k in range(2000)])
    assert np.array_equal(a, b) and not np.array_equal(a, c)
    assert 0.47 < a.mean() < 0.53

    # a 5 mV input against 5 mV rms noise is a one 84 % of the time, not 98 % (10 mV) or 69 % (2.5 mV)
    shifted = model_of(plain_case(noise=0.005, even=0.005, odd=0.005, level=0.0), seed=5)
    ones = np.concatenate([shifted.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 0) for k in range(2000)]).mean()
    assert 0.82 < ones < 0.86
    print(f"same seed repeats, noise rms checked: {ones:.3f} ones at one sigma")


def test_control_range_checked():
    model = model_of(plain_case())
    with pytest.raises(ValueError):
        model.volts(0, 1, 16, 0, 0, 0, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        model.volts(0, 1, 0, 64, 0, 0, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        model.volts(0, 1, 0, 0, -65, 0, 0, 0, 0, 0)
    assert model.volts(0, 1, 0, 63, -64, 0, 0, 0, 0, 0)[0] == pytest.approx(0.1 + 0.010 + 0.189)
    print("codes outside -64..63 are refused, the rails are taken")


# scan mode

def test_scan_mode_levels_and_what_scales():
    model = model_of(plain_case(even=0.010, odd=-0.020, stage1=0.040, own_even=0.007, own_odd=-0.004))
    # bit 0, a one, to the even slicer: scan level, half the path and stage-1 offsets and path DAC,
    # the whole own offset and trim
    scan = model.volts(0, 1, 3, 5, 0, 0, 8, 0, 0, 0, scan=True)[0]
    assert scan == pytest.approx(0.045 + 0.5 * (0.010 + 0.040 + 0.010) + 0.007 + 0.015)
    full = model.volts(0, 1, 3, 5, 0, 0, 8, 0, 0, 0)[0]
    assert full == pytest.approx(0.1 + 0.010 + 0.040 + 0.010 + 0.007 + 0.015)
    # bit 7, a zero, to the odd slicer, in the coarse range
    assert model.volts(7, 1, 3, 0, -4, 1, 0, 0, 0, 0, scan=True)[0] == pytest.approx(
        -0.045 + 0.5 * (-0.020 + 0.040) - 0.004 - 0.048)
    # quiet, muted and zero inputs in scan mode
    assert model.volts(0, 1, 0, 0, 0, 0, 0, 0, 0, 1, scan=True)[0] == pytest.approx(0.5 * 0.050 + 0.007)
    assert model.volts(0, 1, 0, 0, 0, 0, 0, 1, 0, 1, scan=True)[0] == pytest.approx(0.5 * 0.010 + 0.007)
    assert model.volts(0, 1, 0, 2, 0, 0, 8, 0, 1, 0, scan=True)[0] == pytest.approx(0.007 + 0.006)
    print(f"scan mode: {scan * 1e3:.1f} mV against {full * 1e3:.1f} mV at full gain; trims and own offset unscaled")


def test_scan_mode_scales_the_path_noise_only():
    # 2.5 mV from the trip point: a one 84 % of the time with 5 mV of path noise halved, 69 % if it were not
    data = plain_case(noise=0.005, quiet_noise=0.005, own_noise=0.005, even=0.0, odd=0.0, own_even=0.0025,
                      own_odd=0.0025, level=0.0, scan_level=0.0)
    model = model_of(data, seed=8)
    scanned = np.concatenate([model.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 0, scan=True) for k in range(2000)])
    assert 0.82 < scanned.mean() < 0.86
    quiet = np.concatenate([model.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 1, scan=True) for k in range(2000)])
    assert 0.82 < quiet.mean() < 0.86
    zeroed = np.concatenate([model.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 1, 0, scan=True) for k in range(2000)])
    assert 0.66 < zeroed.mean() < 0.72
    full = np.concatenate([model.decide(k * 8, 8, 0, 0, 0, 0, 0, 0, 0, 0) for k in range(2000)])
    assert 0.66 < full.mean() < 0.72
    print(f"ones at 2.5 mV: {scanned.mean():.3f} with data and {quiet.mean():.3f} quiet in scan mode, "
          f"{zeroed.mean():.3f} with zero high, {full.mean():.3f} at full gain")


# ratings

def isi_case(even=0.010, odd=0.005):
    """Scan levels of 60 mV with a 20 mV post-cursor: ones at 40 and 80 mV, zeros at -40 and -80 mV."""
    data = plain_case(even=even, odd=odd)
    for entry in data["codes"]:
        entry["scan_levels_v"] = list(0.06 * SYMBOLS + 0.02 * np.roll(SYMBOLS, 1))
    return data


def test_edges_and_score_known():
    model = model_of(plain_case(even=0.010, odd=0.005))
    # full gain, even: 0.11 + 12m t > 0 and -0.09 + 12m t < 0, so t from -9 to 7
    assert model.edges(0, "even", path_code=0, scan=False) == Edges(-9, 7, False, False)
    # odd: 0.105 + 12m t > 0 and -0.095 + 12m t < 0, so t from -8 to 7
    assert model.edges(0, "odd", path_code=0, scan=False) == Edges(-8, 7, False, False)

    # scan mode with ISI. Even sees ones at 45 and 85 mV and zeros at -35 and -75 mV: inner
    # -3..2, outer -7..6. Odd, 2.5 mV up: inner -3..3, outer -6..6.
    model = model_of(isi_case())
    assert model.edges(0, "even", path_code=0) == Edges(-3, 2, False, False)
    assert model.outer_edges(0, "even", path_code=0) == Edges(-7, 6, False, False)
    assert model.edges(0, "odd", path_code=0) == Edges(-3, 3, False, False)
    assert model.outer_edges(0, "odd", path_code=0) == Edges(-6, 6, False, False)
    score = model.score(0, path_code=0)
    assert score == Score((5, 6), (13, 12), False) and score.key == (2, Fraction(11, 25))
    swapped = model_of(isi_case(even=0.005, odd=0.010)).score(0, path_code=0)
    assert swapped == Score((6, 5), (12, 13), False) and swapped.key == score.key
    print("inner -3..2 and -3..3, outer -7..6 and -6..6: a score of 11/25 in both orders")


def test_margin_moves_the_score_and_start_gates():
    model = model_of(isi_case())
    exact = model.score(0, path_code=0)
    worst = model.score(0, margin_v=0.010, path_code=0)
    best = model.score(0, margin_v=-0.010, path_code=0)
    assert all(low < middle < high for low, middle, high in zip(worst.openings, exact.openings, best.openings))
    assert all(low < middle < high for low, middle, high in zip(best.spans, exact.spans, worst.spans))
    assert worst.key < exact.key < best.key
    assert model.score(0, start={"even": [0], "odd": [0]}, path_code=0) == exact
    assert model.score(0, start={"even": [4], "odd": [0]}, path_code=0) is CLOSED
    print("a noise margin narrows the openings and widens the spans, and a start outside the eye scores as closed")


def test_score_keys_rank_and_tie():
    open_low = Score((10, 10), (40, 40), False)
    open_high = Score((12, 12), (40, 40), False)
    clipped_high = Score((30, 30), (40, 40), True)
    same_ratio = Score((5, 5), (20, 20), False)
    assert CLOSED.key < clipped_high.key < open_low.key < open_high.key
    assert same_ratio.key == open_low.key and Score((0, 0), (3, 3), False).key == CLOSED.key
    keys = [CLOSED.key, open_low.key, same_ratio.key, open_low.key, clipped_high.key]
    assert tie_choices(keys) == {2}
    assert tie_choices([clipped_high.key, open_low.key]) == {1}
    assert tie_choices([open_low.key, clipped_high.key]) == {0}
    assert tie_choices([CLOSED.key] * 3) == set()
    print("closed < clipped < unclipped, then by ratio; equal ratios tie whatever their sums")


def test_clipped_and_closed():
    wide = model_of(plain_case(scan_level=1.0))
    assert wide.edges(0, "even", path_code=0) == Edges(-64, 63, True, True)
    assert wide.score(0, path_code=0).clipped
    # only the outer edges reach the rails: the score is clipped though the inner eye is not
    tall = plain_case()
    for entry in tall["codes"]:
        entry["scan_levels_v"] = list(0.45 * SYMBOLS + 0.35 * np.roll(SYMBOLS, 1))
    model = model_of(tall)
    assert model.edges(0, "even", path_code=0) == Edges(-8, 7, False, False)
    assert model.outer_edges(0, "even", path_code=0) == Edges(-64, 63, True, True)
    assert model.score(0, path_code=0).clipped
    closed = validate_case(plain_case())
    closed["scan_levels"][0] = logicbench.closed_levels(closed["scan_levels"][0])
    assert LogicModel(closed, 1).edges(0, "even", path_code=0) is None
    assert LogicModel(closed, 1).score(0, path_code=0) is CLOSED
    print("an eye over both rails clips both edges, outer edges alone clip a code, a closed code has no score")


def test_centre_and_calibration():
    model = model_of(plain_case(even=0.010, odd=-0.020, stage1=0.004, own_even=0.030, own_odd=-0.006))
    assert model.eye_centre_trim_v(0, "even", path_code=0) == pytest.approx(-0.044)
    assert model.eye_centre_trim_v(0, "odd", path_code=0) == pytest.approx(0.022)
    assert model.calibration_trim("even") == -10
    assert model.calibration_trim("odd") == 2
    assert model.own_residual_v("even", -9) == pytest.approx(0.003)
    print("eye centre from the path and own offsets, calibration from the own offset alone")


def test_fine_range_reach():
    inside = model_of(plain_case(own_even=0.150, own_odd=-0.150))
    assert inside.within_fine_range("even") and inside.within_fine_range("odd")
    outside = model_of(plain_case(own_even=0.195, own_odd=-0.190))
    assert not outside.within_fine_range("even") and not outside.within_fine_range("odd")
    print("own offsets of +-150 mV lie inside +-189 mV of fine range, 190 and 195 mV outside")


# zero-input mode

def test_zero_mode_sees_only_the_own_offset():
    model = model_of(plain_case(even=0.010, odd=-0.020, stage1=0.04, leak=0.1, own_even=0.007, own_odd=-0.004))
    for mute in (0, 1):
        for code in (0, 9):
            zeroed = model.volts(0, 4, code, 2, -3, 0, 0, mute, 1, 0)
            assert zeroed == pytest.approx([0.007 + 0.006, -0.004 - 0.009] * 2)
    coarse = model.volts(0, 2, 0, 2, -3, 1, 0, 1, 1, 0)
    assert coarse == pytest.approx([0.007 + 0.024, -0.004 - 0.036])

    # zero low brings the data, the path offset and the stage-1 offset back
    live = model.volts(0, 1, 0, 0, 0, 0, 0, 0, 0, 0)[0]
    assert live == pytest.approx(0.1 + 0.010 + 0.007 + 0.04)
    assert model.volts(0, 1, 0, 0, 0, 0, 0, 0, 0, 0)[0] == live
    print("zero high: own offset and trim only, whatever the code and mute; zero low: the path is back")


def test_zero_mode_noise_is_the_slicers_own():
    # 5 mV from the trip point: a one 84 % of the time with 5 mV of own noise, never with 0.5 mV
    loud = model_of(plain_case(noise=0.0005, own_noise=0.005, even=0.0, odd=0.0, own_even=0.005, own_odd=0.005,
                               level=0.0), seed=6)
    ones = np.concatenate([loud.decide(k * 8, 8, 0, 0, 0, 0, 0, 1, 1, 0) for k in range(2000)]).mean()
    assert 0.82 < ones < 0.86
    quiet = model_of(plain_case(noise=0.005, own_noise=0.0005, even=0.0, odd=0.0, own_even=0.005, own_odd=0.005,
                                level=0.0), seed=6)
    ones_quiet = np.concatenate([quiet.decide(k * 8, 8, 0, 0, 0, 0, 0, 1, 1, 0) for k in range(2000)]).mean()
    assert ones_quiet == 1.0
    live = np.concatenate([quiet.decide(k * 8, 8, 0, 0, 0, 0, 0, 1, 0, 0) for k in range(2000)]).mean()
    assert 0.82 < live < 0.86
    print(f"own noise in zero mode ({ones:.3f} ones at one sigma), the path's noise with zero low")


def test_midpoint_trim():
    assert midpoint_trim(Edges(-9, 7, False, False)) == -2
    assert midpoint_trim(Edges(-64, 63, True, True)) == -1
    assert midpoint_trim(Edges(20, 31, False, True)) == 51
    assert midpoint_trim(Edges(10, 5, False, False)) == 15
    assert midpoint_trim(Edges(-31, -20, False, False)) == -51
    assert midpoint_trim(Edges(40, 50, False, False)) == 63
    assert midpoint_trim(Edges(-40, -50, False, False)) == -64
    print("APPLY takes 2 * (upper + lower), saturated")


@pytest.mark.parametrize("keys, expected", [
    ([0, 5, 5, 5, 3], {2}),
    ([3, 5, 5, 5, 3, 5], {2}),
    ([5, 3, 5, 5, 5], {3}),
    ([1, 2, 2, 2, 2, 1], {2, 3}),
    ([4, 0, 4], {0, 2}),
    ([0, 0, 0], set()),
])
def test_tie_choices(keys, expected):
    assert tie_choices(keys) == expected
    print(f"{keys} -> {sorted(expected)}")


# case files

def write(tmp_path, data, text=None):
    path = tmp_path / "case.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_round_trip(tmp_path):
    data = plain_case(noise=0.002, leak=0.01, stage1=0.003, own_even=0.02, own_odd=-0.01, own_noise=0.001)
    case = load_case(write(tmp_path, data))
    again = load_case(write(tmp_path, to_json(case)))
    assert np.array_equal(case["levels"], again["levels"])
    assert again["noise"] == 0.002 and again["leak"] == 0.01 and again["stage1"] == 0.003
    assert again["slicer_noise"] == 0.001 and again["slicer_offsets"] == {"even": 0.02, "odd": -0.01}
    assert again["offsets"] == {"even": 0.010, "odd": 0.005}
    assert (again["quiet_noise"], again["path_lsb"], again["path_range"]) == (0.0, 1.25e-3, 0.16)
    assert np.array_equal(case["scan_levels"], again["scan_levels"]) and again["scan_ratio"] == 0.5
    assert again["scan_levels"][3][0] == pytest.approx(0.045)
    print("a checked case writes back unchanged")


@pytest.mark.parametrize("damage", [
    "no_noise", "no_trim", "no_offset_odd", "no_levels", "short_levels", "fifteen_codes", "short_fine",
    "nan_level", "nan_noise", "falling_coarse", "flat_fine", "code_order", "negative_noise", "leak_over_one",
    "text_level", "bool_code", "no_own_offset", "no_own_noise", "negative_own_noise", "text_own_offset",
    "six_bit_trims", "no_path_lsb", "no_path_range", "no_quiet_noise", "zero_path_lsb", "negative_path_range",
    "negative_quiet_noise", "text_path_lsb", "no_scan_levels", "short_scan_levels", "nan_scan_level",
    "no_scan_ratio", "zero_scan_ratio", "scan_ratio_over_one", "text_scan_ratio",
])
def test_damaged_case_refused(tmp_path, damage):
    data = plain_case()
    if damage == "no_noise":
        del data["noise_v_rms"]
    elif damage == "no_trim":
        del data["trim_v"]
    elif damage == "no_offset_odd":
        del data["offset_v"]["odd"]
    elif damage == "no_levels":
        del data["codes"][4]["levels_v"]
    elif damage == "short_levels":
        data["codes"][4]["levels_v"] = data["codes"][4]["levels_v"][:126]
    elif damage == "fifteen_codes":
        data["codes"] = data["codes"][:15]
    elif damage == "short_fine":
        data["trim_v"]["fine"] = data["trim_v"]["fine"][:127]
    elif damage == "nan_level":
        data["codes"][9]["levels_v"][17] = float("nan")
    elif damage == "nan_noise":
        data["noise_v_rms"] = float("nan")
    elif damage == "falling_coarse":
        data["trim_v"]["coarse"][100], data["trim_v"]["coarse"][101] = \
            data["trim_v"]["coarse"][101], data["trim_v"]["coarse"][100]
    elif damage == "flat_fine":
        data["trim_v"]["fine"][10] = data["trim_v"]["fine"][11]
    elif damage == "code_order":
        data["codes"][2]["code"] = 3
    elif damage == "negative_noise":
        data["noise_v_rms"] = -0.001
    elif damage == "leak_over_one":
        data["mute_leak"] = 1.5
    elif damage == "text_level":
        data["codes"][0]["levels_v"][0] = "0.1"
    elif damage == "bool_code":
        data["codes"][0]["code"] = False
    elif damage == "no_own_offset":
        del data["slicer_offset_v"]["even"]
    elif damage == "no_own_noise":
        del data["slicer_noise_v_rms"]
    elif damage == "negative_own_noise":
        data["slicer_noise_v_rms"] = -1e-3
    elif damage == "text_own_offset":
        data["slicer_offset_v"]["odd"] = "5 mV"
    elif damage == "six_bit_trims":
        data["trim_v"] = {name: table[32:96] for name, table in data["trim_v"].items()}
    elif damage == "no_scan_levels":
        del data["codes"][11]["scan_levels_v"]
    elif damage == "short_scan_levels":
        data["codes"][0]["scan_levels_v"] = data["codes"][0]["scan_levels_v"][1:]
    elif damage == "nan_scan_level":
        data["codes"][15]["scan_levels_v"][126] = float("nan")
    elif damage == "zero_scan_ratio":
        data["scan_gain_ratio"] = 0.0
    elif damage == "scan_ratio_over_one":
        data["scan_gain_ratio"] = 1.2
    elif damage == "text_scan_ratio":
        data["scan_gain_ratio"] = "0.5"
    elif damage.startswith("no_"):
        del data[{"no_path_lsb": "path_lsb_v", "no_path_range": "path_range_v",
                  "no_quiet_noise": "quiet_noise_v_rms", "no_scan_ratio": "scan_gain_ratio"}[damage]]
    elif damage == "zero_path_lsb":
        data["path_lsb_v"] = 0.0
    elif damage == "negative_path_range":
        data["path_range_v"] = -0.16
    elif damage == "negative_quiet_noise":
        data["quiet_noise_v_rms"] = -1e-3
    elif damage == "text_path_lsb":
        data["path_lsb_v"] = "1.25 mV"
    with pytest.raises(CaseError):
        load_case(write(tmp_path, data))
    print(f"{damage}: refused")


def test_garbled_and_missing_file(tmp_path):
    with pytest.raises(CaseError):
        load_case(write(tmp_path, None, text='{"codes": [1, 2,'))
    with pytest.raises(CaseError):
        load_case(tmp_path / "absent.json")
    with pytest.raises(CaseError):
        load_case(write(tmp_path, None, text="[]"))
    print("truncated JSON, a missing file and a list are refused")


# cases that the bench derives

def typical():
    """An open, unequal case: levels with one cursor of ISI, so that codes differ, and half as much in scan mode."""
    data = plain_case(even=0.011, odd=-0.017, noise=0.005)
    for code in range(16):
        isi = min(0.9, 0.08 * abs(code - 11))
        levels = 0.2 * SYMBOLS - 0.2 * isi * np.roll(SYMBOLS, 1)
        data["codes"][code]["levels_v"] = list(levels)
        data["codes"][code]["scan_levels_v"] = list(0.5 * levels)
    return validate_case(data)


def test_derived_cases_have_their_property():
    base = typical()
    best, found = logicbench.best_code(base)
    assert best == 11 and found[11].key > found[10].key and found[11].key > found[12].key

    closed = logicbench.derive_closed_low(copy.deepcopy(base))
    model = LogicModel(closed, 1)
    assert all(model.score(code, -0.04) is CLOSED for code in range(6))
    assert all(model.edges(code, slicer, -0.04, scan=False) is None for code in range(6) for slicer in ("even", "odd"))
    assert model.score(11) == found[11]

    clipped = logicbench.derive_clipped(copy.deepcopy(base))
    assert clipped["clipped_codes"] == list(range(11, 16))
    worst = logicbench.scores(clipped, 0.0225 * 0.5)
    bests = logicbench.scores(clipped, -0.0225 * 0.5)
    assert all(worst[code].clipped and bests[code].clipped for code in range(11, 16))
    assert not any(worst[code].clipped for code in range(11))
    assert np.array_equal(clipped["levels"], base["levels"])

    ties = logicbench.derive_ties(copy.deepcopy(base))
    keys = [score.key for score in logicbench.scores(ties)]
    assert ties["noise"] == 0 and tie_choices(keys) == {8}
    assert len({keys[code] for code in range(6, 11)}) == 1

    peak = logicbench.derive_ratio_peak(copy.deepcopy(base))
    found = logicbench.scores(peak)
    openings = [score.opening for score in found]
    assert all(later > earlier for earlier, later in zip(openings, openings[1:]))
    assert tie_choices([score.key for score in found]) == {7}
    assert peak["noise"] == pytest.approx(2e-3)
    assert np.allclose(peak["levels"], peak["scan_levels"] / 0.5)

    failing = logicbench.derive_odd_beyond(copy.deepcopy(base))
    assert failing["slicer_offsets"]["odd"] >= 0.150 and failing["slicer_offsets"]["even"] == 0.0
    assert failing["offsets"] == base["offsets"]
    model = LogicModel(failing, 1)
    assert not model.within_fine_range("odd") and model.within_fine_range("even")
    below = LogicModel(logicbench.derive_even_beyond(copy.deepcopy(base)), 1)
    assert below.own_offsets[0] <= -0.150 and not below.within_fine_range("even")
    assert below.within_fine_range("odd")

    inside = LogicModel(logicbench.derive_own_inside(copy.deepcopy(base)), 1)
    assert inside.own_offsets == pytest.approx([0.4 * 0.189, -0.6 * 0.189])
    assert inside.path_offsets == pytest.approx([-0.012, 0.009])
    assert inside.within_fine_range("even") and inside.within_fine_range("odd")
    loud = logicbench.derive_loud(copy.deepcopy(base))
    assert loud["slicer_noise"] == pytest.approx(5 * 8 * 3e-3) and loud["noise"] == base["noise"]

    assert logicbench.derive_stage1(copy.deepcopy(base))["stage1"] == pytest.approx(0.040)
    assert logicbench.stage1_codes(base) == 30
    beyond = LogicModel(logicbench.derive_path_beyond(copy.deepcopy(base)), 1)
    assert beyond.path_offsets == pytest.approx([0.208, 0.208]) and not beyond.within_path_range()
    assert beyond.within_fine_range("even") and beyond.within_fine_range("odd")
    shut = LogicModel(logicbench.derive_all_closed(copy.deepcopy(base)), 1)
    assert all(shut.score(code) is CLOSED for code in range(16))
    print("closed, clipped, tied, ratio-peak, failing, stage-1 and all-closed cases derived from one typical case")


def test_clipped_case_needs_an_unclipped_code():
    base = typical()
    for entry in range(16):
        base["scan_levels"][entry] = base["scan_levels"][11]
    with pytest.raises(CaseError, match="no code below 0"):
        logicbench.derive_clipped(base)
    print("a case whose best code is code 0 cannot leave a code below it unclipped, and is refused")


def test_case_list():
    letters = [case.letter for case in logicbench.CASES]
    assert letters == list("abcdefghijklmnop")
    assert len({case.seed for case in logicbench.CASES}) == len(letters)
    causes = {case.letter: case.expect.get("cause") for case in logicbench.CASES}
    assert (causes["b"], causes["j"], causes["l"], causes["m"], causes["n"], causes["o"]) == (2, 1, 8, 8, 10, 9)
    print("sixteen cases, each with its own seed")


# widening a case file of 6-bit trims

def test_widen_extends_by_the_lsb():
    data = plain_case()
    data["trim_v"] = {"fine": [3e-3 * code + (0.5e-3 if code > 0 else 0.0) for code in range(-32, 32)],
                      "coarse": [12e-3 * code for code in range(-32, 32)]}
    del data["slicer_offset_v"], data["slicer_noise_v_rms"]
    wide = widen(data)
    fine = np.array(wide["trim_v"]["fine"])
    lsb = (fine[95] - fine[32]) / 63
    assert fine.size == 128 and lsb == pytest.approx((31 * 3e-3 + 0.5e-3 + 32 * 3e-3) / 63)
    assert fine[32:96] == pytest.approx(data["trim_v"]["fine"])
    assert fine[0] == pytest.approx(-0.096 - 32 * lsb) and fine[127] == pytest.approx(0.0935 + 32 * lsb)
    assert wide["trim_v"]["coarse"][0] == pytest.approx(-0.768)
    assert wide["slicer_offset_v"] == {"even": 0.0, "odd": 0.0}
    assert wide["slicer_noise_v_rms"] == 1e-3
    assert wide["generator"].endswith(logic_model.WIDEN_NOTE)
    validate_case(wide)
    print(f"64 codes widened to 128 by a {lsb * 1e3:.3f} mV LSB, the measured codes kept")


def test_widen_refuses_a_wrong_file(tmp_path):
    data = plain_case()
    with pytest.raises(CaseError):
        widen(data)
    data["trim_v"] = {"fine": [3e-3 * code for code in range(-32, 32)], "coarse": [0.0] * 64}
    with pytest.raises(CaseError):
        widen(data)
    path = write(tmp_path, None, text='{"trim_v": ')
    assert logic_model.main(["widen", str(path)]) == 1
    assert path.read_text() == '{"trim_v": '
    print("a 7-bit file, a flat table and broken JSON are refused and left as they were")


def test_committed_case_file_has_seven_bit_trims():
    case = validate_case(json.loads(logicbench.DEFAULT_CASE.read_text()))
    assert 0 < case["scan_ratio"] < 1
    assert case["trims"]["fine"].size == 128 and case["trims"]["fine"][64] == pytest.approx(0.0, abs=1e-4)
    lsb = (case["trims"]["fine"][-1] - case["trims"]["fine"][0]) / 127
    assert 3 * case["slicer_noise"] + lsb <= 8 * lsb
    assert 3 * case["quiet_noise"] + case["path_lsb"] <= 10 * case["path_lsb"]
    print(f"committed case file: 128 codes, fine LSB {lsb * 1e3:.2f} mV, own noise {case['slicer_noise'] * 1e3} mV, "
          f"path LSB {case['path_lsb'] * 1e3:.2f} mV, quiet noise {case['quiet_noise'] * 1e3:.2f} mV")


# the logic bench's zero-input rule

def zero_trace(fall_ns=400, search_ns=410, zero_mute=1, zero_code=0):
    """Controls of a bring-up: CAL with zero high from 270 ns, zero falling, then SEARCH."""
    def entry(time_ns, code, trim, trim_range, mute, zero):
        return {"time_s": time_ns * 1e-9, "state": None, "ctle_code": code, "trim_even": trim, "trim_odd": trim,
                "trim_range": trim_range, "mute": mute, "zero": zero}
    return [entry(0, 0, 0, 0, 1, 0), entry(270, zero_code, 0, 0, zero_mute, 1),
            entry(290, zero_code, -32, 0, zero_mute, 1), entry(fall_ns, 0, -1, 0, 1, 0),
            entry(search_ns, 0, 0, 1, 0, 0)]


def lane_cases():
    sys.path.insert(0, str(Path(logicbench.TESTS)))
    import lane_cases as module
    return module


def test_zero_rule_on_known_traces():
    findings = lane_cases().zero_findings
    assert findings(zero_trace()) == []
    assert findings(zero_trace(fall_ns=400, search_ns=405)) == ["zero fell 5 cycles before SEARCH"]
    assert len(findings(zero_trace(zero_mute=0))) == 2
    assert len(findings(zero_trace(zero_code=3))) == 2
    never = [entry for entry in zero_trace() if entry["zero"] == 0]
    assert findings(never) == ["SEARCH began without zero high in CAL"]
    stuck = zero_trace()[:3]
    assert findings(stuck) == ["zero still high at the end"]
    print("zero rule: a clean trace passes; a late fall, zero with mute low or a code, no zero and a stuck zero fail")


def test_coarse_table_held_at_its_ends_is_refused(tmp_path):
    data = plain_case()
    case = load_case(write(tmp_path, data))
    assert case is not None
    print("a coarse table that rises at every code is read")
    for table in ([12e-3 * min(max(code, -32), 32) for code in range(-64, 64)], [0.0] * 128):
        data["trim_v"]["coarse"] = table
        with pytest.raises(CaseError, match="not monotonic"):
            load_case(write(tmp_path, data))
    print("a coarse table held flat past codes -32 and 32, or one that never rises, is refused")
