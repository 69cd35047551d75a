"""Slicer model and case derivation tests"""

import copy
import json

import numpy as np
import pytest

from angus import logicbench
from angus.logic_model import (CaseError, Edges, LogicModel, apply_trim, load_case, tie_choices, to_json,
                               validate_case)
from angus.prbs import PERIOD, prbs7

BITS = prbs7(PERIOD).astype(bool)


def plain_case(even=0.010, odd=0.005, noise=0.0, leak=0.0, stage1=0.0, level=0.1):
    """Levels of exactly +-level, linear trim tables of 3 mV and 12 mV."""
    levels = [float(value) for value in np.where(BITS, level, -level)]
    return {
        "generator": "tests/test_logic_model.py", "source": "hand-made", "corner": "tt", "temp": 25.0,
        "codes": [{"code": code, "phase_s": 1e-9, "levels_v": list(levels)} for code in range(16)],
        "trim_v": {"fine": [3e-3 * code for code in range(-32, 32)],
                   "coarse": [12e-3 * code for code in range(-32, 32)]},
        "noise_v_rms": noise, "offset_v": {"even": even, "odd": odd},
        "stage1_offset_v": stage1, "mute_leak": leak,
    }


def model_of(data, seed=1):
    return LogicModel(validate_case(data), seed)


# voltages and decisions

def test_known_voltage():
    model = model_of(plain_case())
    # bit 0 is a one and goes to the even slicer, bit 7 a zero to the odd slicer
    assert BITS[0] and not BITS[7]
    assert model.volts(0, 1, 3, 5, 0, 0, 0)[0] == pytest.approx(0.1 + 0.010 + 0.015)
    assert model.volts(7, 1, 3, 0, -4, 0, 0)[0] == pytest.approx(-0.1 + 0.005 - 0.012)
    print("bit 0: 125 mV with fine trim +5, bit 7: -107 mV with fine trim -4")


def test_trim_sign_raises_the_input():
    model = model_of(plain_case())
    up = model.volts(0, 2, 0, 7, 7, 0, 0) - model.volts(0, 2, 0, 0, 0, 0, 0)
    down = model.volts(0, 2, 0, -7, -7, 0, 0) - model.volts(0, 2, 0, 0, 0, 0, 0)
    assert up == pytest.approx([0.021, 0.021])
    assert down == pytest.approx([-0.021, -0.021])
    print("a positive trim code raises the input that the slicer sees")


def test_coarse_range_is_four_fine_steps():
    model = model_of(plain_case())
    fine = model.volts(0, 1, 0, 5, 0, 0, 0)[0] - model.volts(0, 1, 0, 0, 0, 0, 0)[0]
    coarse = model.volts(0, 1, 0, 5, 0, 1, 0)[0] - model.volts(0, 1, 0, 0, 0, 1, 0)[0]
    assert fine == pytest.approx(0.015)
    assert coarse == pytest.approx(0.060)
    print("trim_range high selects the 12 mV table, not a doubled or halved step")


def test_even_bits_to_even_slicer():
    # offsets far beyond the data: the even slicer always says one, the odd one always zero
    model = model_of(plain_case(even=0.5, odd=-0.5))
    decisions = model.decide(10, 8, 0, 0, 0, 0, 0)
    assert decisions.tolist() == [True, False] * 4
    print("bits 0, 2, 4 ... go to the even slicer")


def test_noiseless_decisions_follow_the_pattern():
    model = model_of(plain_case())
    for first in (0, 120, 1000):
        assert np.array_equal(model.decide(first, 64, 0, 0, 0, 0, 0), model.sent(first, 64))
    print("an open eye without noise returns the transmitted periodic PRBS7")


def test_mute_removes_data_and_stage1():
    model = model_of(plain_case(leak=0.1, stage1=0.04))
    live = model.volts(0, 1, 0, 0, 0, 0, 0)[0]
    muted = model.volts(0, 1, 0, 0, 0, 0, 1)[0]
    assert live == pytest.approx(0.1 + 0.010 + 0.04)
    assert muted == pytest.approx(0.1 * 0.1 + 0.010)
    print("mute scales the data by the leak and hides the stage-1 offset")


def test_noise_is_seeded_and_sized():
    data = plain_case(noise=0.005, even=0.0, odd=0.0, level=0.0)
    first = model_of(data, seed=3)
    again = model_of(data, seed=3)
    other = model_of(data, seed=4)
    a = np.concatenate([first.decide(k * 8, 8, 0, 0, 0, 0, 0) for k in range(2000)])
    b = np.concatenate([again.decide(k * 8, 8, 0, 0, 0, 0, 0) for k in range(2000)])
    c = np.concatenate([other.decide(k * 8, 8, 0, 0, 0, 0, 0) for k in range(2000)])
    assert np.array_equal(a, b) and not np.array_equal(a, c)
    assert 0.47 < a.mean() < 0.53

    # a 5 mV input against 5 mV rms noise is a one 84 % of the time, not 98 % (10 mV) or 69 % (2.5 mV)
    shifted = model_of(plain_case(noise=0.005, even=0.005, odd=0.005, level=0.0), seed=5)
    ones = np.concatenate([shifted.decide(k * 8, 8, 0, 0, 0, 0, 0) for k in range(2000)]).mean()
    assert 0.82 < ones < 0.86
    print(f"same seed repeats, noise rms checked: {ones:.3f} ones at one sigma")


def test_control_range_checked():
    model = model_of(plain_case())
    with pytest.raises(ValueError):
        model.volts(0, 1, 16, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        model.volts(0, 1, 0, 32, 0, 0, 0)
    print("codes outside the registers' range are refused")


# ratings

def test_edges_and_opening_known():
    model = model_of(plain_case(even=0.010, odd=0.005))
    # even: 0.11 + 12m t > 0 and -0.09 + 12m t < 0, so t from -9 to 7
    assert model.edges(0, "even") == Edges(-9, 7, False, False)
    # odd: 0.105 + 12m t > 0 and -0.095 + 12m t < 0, so t from -8 to 7
    assert model.edges(0, "odd") == Edges(-8, 7, False, False)
    assert model.opening(0) == 15
    swapped = model_of(plain_case(even=0.005, odd=0.010))
    assert swapped.opening(0) == 15
    print("edges -9..7 and -8..7, the opening is the smaller in both orders")


def test_margin_narrows_and_start_gates():
    model = model_of(plain_case())
    assert model.opening(0, margin_v=0.020) < model.opening(0) < model.opening(0, margin_v=-0.020)
    assert model.opening(0, start={"even": [0], "odd": [0]}) == 15
    assert model.opening(0, start={"even": [20], "odd": [0]}) == 0
    print("a noise margin narrows the interval, and a start outside it scores zero")


def test_clipped_and_closed():
    wide = model_of(plain_case(level=1.0))
    assert wide.edges(0, "even") == Edges(-32, 31, True, True)
    closed = validate_case(plain_case())
    closed["levels"][0] = logicbench.closed_levels(closed["levels"][0])
    assert LogicModel(closed, 1).edges(0, "even") is None
    assert LogicModel(closed, 1).opening(0) == 0
    print("an eye over both rails clips both edges, a closed code has no error-free trim")


def test_centre_and_calibration():
    model = model_of(plain_case(even=0.010, odd=-0.020, stage1=0.004))
    assert model.eye_centre_trim_v(0, "even") == pytest.approx(-0.014)
    assert model.eye_centre_trim_v(0, "odd") == pytest.approx(0.016)
    assert model.calibration_trim("even") == -3
    assert model.calibration_trim("odd") == 7
    print("eye centre and calibration trims from the offsets")


def test_apply_trim():
    assert apply_trim(Edges(-9, 7, False, False)) == -4
    assert apply_trim(Edges(-32, 31, True, True)) == -2
    assert apply_trim(Edges(20, 31, False, True)) == 31
    assert apply_trim(Edges(-31, -20, False, False)) == -32
    print("APPLY takes 2 * (upper + lower), saturated")


@pytest.mark.parametrize("openings, expected", [
    ([0, 5, 5, 5, 3], {2}),
    ([3, 5, 5, 5, 3, 5], {2}),
    ([5, 3, 5, 5, 5], {3}),
    ([1, 2, 2, 2, 2, 1], {2, 3}),
    ([4, 0, 4], {0, 2}),
    ([0, 0, 0], set()),
])
def test_tie_choices(openings, expected):
    assert tie_choices(openings) == expected
    print(f"{openings} -> {sorted(expected)}")


# case files

def write(tmp_path, data, text=None):
    path = tmp_path / "case.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_round_trip(tmp_path):
    data = plain_case(noise=0.002, leak=0.01, stage1=0.003)
    case = load_case(write(tmp_path, data))
    again = load_case(write(tmp_path, to_json(case)))
    assert np.array_equal(case["levels"], again["levels"])
    assert again["noise"] == 0.002 and again["leak"] == 0.01 and again["stage1"] == 0.003
    print("a checked case writes back unchanged")


@pytest.mark.parametrize("damage", [
    "no_noise", "no_trim", "no_offset_odd", "no_levels", "short_levels", "fifteen_codes", "short_fine",
    "nan_level", "nan_noise", "falling_coarse", "flat_fine", "code_order", "negative_noise", "leak_over_one",
    "text_level", "bool_code",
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
        data["trim_v"]["fine"] = data["trim_v"]["fine"][:63]
    elif damage == "nan_level":
        data["codes"][9]["levels_v"][17] = float("nan")
    elif damage == "nan_noise":
        data["noise_v_rms"] = float("nan")
    elif damage == "falling_coarse":
        data["trim_v"]["coarse"][40], data["trim_v"]["coarse"][41] = \
            data["trim_v"]["coarse"][41], data["trim_v"]["coarse"][40]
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
    """An open, unequal case: levels with one cursor of ISI, so that codes differ."""
    data = plain_case(even=0.011, odd=-0.017, noise=0.005)
    symbols = np.where(BITS, 1.0, -1.0)
    for code in range(16):
        isi = min(0.9, 0.08 * abs(code - 11))
        data["codes"][code]["levels_v"] = list(0.2 * symbols - 0.2 * isi * np.roll(symbols, 1))
    return validate_case(data)


def test_derived_cases_have_their_property():
    base = typical()
    best, openings = logicbench.best_code(base)
    assert best == 11 and openings[11] > openings[10]

    closed = logicbench.derive_closed_low(copy.deepcopy(base))
    model = LogicModel(closed, 1)
    assert all(model.opening(code, -0.04) == 0 for code in range(6)) and model.opening(11) == openings[11]

    clipped = LogicModel(logicbench.derive_clipped(copy.deepcopy(base)), 1)
    assert all(clipped.edges(best, slicer, 0.0225).lower_clipped for slicer in ("even", "odd"))
    assert all(clipped.edges(best, slicer, 0.0225).upper_clipped for slicer in ("even", "odd"))

    ties = logicbench.derive_ties(copy.deepcopy(base))
    model = LogicModel(ties, 1)
    tied = [model.opening(code) for code in range(16)]
    assert ties["noise"] == 0 and tie_choices(tied) == {8}

    failing = logicbench.derive_cal_fail(copy.deepcopy(base))
    assert failing["offsets"]["odd"] >= 0.150 and failing["offsets"]["even"] == base["offsets"]["even"]

    assert logicbench.derive_stage1(copy.deepcopy(base))["stage1"] == pytest.approx(0.040)
    shut = LogicModel(logicbench.derive_all_closed(copy.deepcopy(base)), 1)
    assert all(shut.opening(code) == 0 for code in range(16))
    print("closed, clipped, tied, failing, stage-1 and all-closed cases derived from one typical case")


def test_case_list():
    letters = [case.letter for case in logicbench.CASES]
    assert letters == list("abcdefghi")
    assert len({case.seed for case in logicbench.CASES}) == len(letters)
    print("nine cases, each with its own seed")
