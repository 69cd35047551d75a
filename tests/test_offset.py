"""Offset bench procedures and figures"""

import math

import numpy as np
import pytest

from angus import characterise, offset

FINE_LSB = 3e-3
COARSE_LSB = 12e-3
CODES = np.arange(-64, 64)


def dac_table(lsb, bow=0.0):
    """Trim volts by code, rising, with an optional bow so that steps are unequal."""
    return lsb * CODES + bow * lsb * (CODES / 64.0) ** 2


class FakeSlicers:
    """Two slicers that decide sign(level + offset + trim), counting every call."""

    def __init__(self, offsets, table):
        self.offsets = offsets
        self.table = table
        self.calls = []

    def volts(self, slicer, trim, level=0.0):
        return level + self.offsets[slicer] + self.table[trim + 64]

    def decide(self, trims):
        self.calls.append(dict(trims))
        return {name: self.volts(name, trims[name]) > 0 for name in offset.SLICERS}


def expected_code(slicers, name):
    """Highest code that still decides low, or the bottom code when none does."""
    low = [code for code in CODES if slicers.volts(name, int(code)) <= 0]
    return int(max(low)) if low else -64


# Majority

def test_majority_needs_more_than_half():
    print("two of three high is high, one of two is a tie and reads low, none is an error")
    assert offset.majority([True, True, False])
    assert not offset.majority([True, False])
    assert offset.majority([True, True])
    assert not offset.majority([False, False, True])
    with pytest.raises(offset.OffsetError):
        offset.majority([])


# SAR

@pytest.mark.parametrize("offsets", [{"even": 40e-3, "odd": -25e-3}, {"even": -25e-3, "odd": 40e-3},
                                     {"even": 1.4e-3, "odd": -1.6e-3}])
def test_sar_cancels_known_offsets_of_either_sign(offsets):
    print(f"offsets {offsets}: each slicer ends on the highest code that still decides low")
    slicers = FakeSlicers(offsets, dac_table(FINE_LSB, bow=0.3))
    result = offset.calibrate(slicers.decide)
    for name in offset.SLICERS:
        assert result.code[name] == expected_code(slicers, name)
        assert not result.fail[name]
    assert len(slicers.calls) == 7
    assert slicers.calls[0] == {"even": 0, "odd": 0}


def test_sar_probes_bits_from_the_top():
    print("an offset of -40 mV: codes 0, 32, 16, 8, 12, 14, 13 in that order")
    slicers = FakeSlicers({"even": -40e-3, "odd": -40e-3}, dac_table(FINE_LSB))
    offset.calibrate(slicers.decide)
    assert [call["even"] for call in slicers.calls] == [0, 32, 16, 8, 12, 14, 13]


def test_sar_top_rail_fails():
    print("an offset beyond the top of the range ends on code 63 and fails that slicer only")
    slicers = FakeSlicers({"even": -250e-3, "odd": 10e-3}, dac_table(FINE_LSB))
    result = offset.calibrate(slicers.decide)
    assert result.code == {"even": 63, "odd": expected_code(slicers, "odd")}
    assert result.fail == {"even": True, "odd": False}
    assert len(slicers.calls) == 7


def test_sar_bottom_rail_is_verified():
    print("at the bottom code the SAR decides once more: high there fails, low there passes")
    slicers = FakeSlicers({"even": 200e-3, "odd": 190.5e-3}, dac_table(FINE_LSB))
    assert slicers.volts("odd", -64) < 0 < slicers.volts("odd", -63)
    result = offset.calibrate(slicers.decide)
    assert result.code == {"even": -64, "odd": -64}
    assert result.fail == {"even": True, "odd": False}
    assert len(slicers.calls) == 8
    assert slicers.calls[-1] == {"even": -64, "odd": -64}

    # the same with the slicers swapped
    slicers = FakeSlicers({"even": 190.5e-3, "odd": 200e-3}, dac_table(FINE_LSB))
    result = offset.calibrate(slicers.decide)
    assert result.fail == {"even": False, "odd": True}


# Check at +-k codes

def test_check_distance_saturates_at_the_rails():
    print("the check codes move by k and stop at -64 and +63")
    assert offset.shifted(10, 8, True) == 18 and offset.shifted(10, 8, False) == 2
    assert offset.shifted(60, 8, True) == 63 and offset.shifted(-60, 8, False) == -64
    assert offset.shifted(-3, 8, True) == 5 and offset.shifted(3, 8, False) == -5
    assert offset.shifted(120, 10, True, offset.PATH_MIN, offset.PATH_MAX) == 127
    assert offset.shifted(-125, 10, False, offset.PATH_MIN, offset.PATH_MAX) == -128
    assert offset.CHECK_DISTANCE == 8


@pytest.mark.parametrize("offsets", [{"even": 40e-3, "odd": -25e-3}, {"even": -25e-3, "odd": 40e-3}])
def test_first_step_checks_both_sides_after_the_sar(offsets):
    print(f"offsets {offsets}: the SAR, then result + 8 on both slicers and result - 8, both passing")
    slicers = FakeSlicers(offsets, dac_table(FINE_LSB, bow=0.3))
    step = offset.first_step(slicers.decide)
    codes = {name: expected_code(slicers, name) for name in offset.SLICERS}
    assert step.code == codes
    assert len(slicers.calls) == 9
    assert slicers.calls[7] == {name: codes[name] + 8 for name in offset.SLICERS}
    assert slicers.calls[8] == {name: codes[name] - 8 for name in offset.SLICERS}
    assert step.check == {"even": True, "odd": True}
    assert not step.failed()


class Contrary(FakeSlicers):
    """Slicers whose named one decides the wrong way at the codes given."""

    def __init__(self, offsets, table, wrong, codes):
        super().__init__(offsets, table)
        self.wrong = wrong
        self.codes = codes

    def decide(self, trims):
        decisions = super().decide(trims)
        if trims[self.wrong] in self.codes:
            decisions[self.wrong] = not decisions[self.wrong]
        return decisions


@pytest.mark.parametrize("wrong", ["even", "odd"])
@pytest.mark.parametrize("side", [8, -8])
def test_a_wrong_check_decision_fails_that_slicer(wrong, side):
    print(f"the {wrong} slicer decides the wrong way at result {side:+d}: its first step fails, "
          "the other's does not, and both check steps still run")
    offsets = {"even": 12e-3, "odd": -20e-3}
    table = dac_table(FINE_LSB)
    code = expected_code(FakeSlicers(offsets, table), wrong)
    slicers = Contrary(offsets, table, wrong, {code + side})
    step = offset.first_step(slicers.decide)
    other = "odd" if wrong == "even" else "even"
    assert step.check == {wrong: False, other: True}
    assert step.fail(wrong) and not step.fail(other) and step.failed()
    assert not any(step.rail.values())
    assert len(slicers.calls) == 9


class Glancing(FakeSlicers):
    """Slicers whose single decisions differ from the counted ones at the given (slicer, code) pairs,
    and do not resolve at others, counting single and counted runs apart."""

    def __init__(self, offsets, table, flipped=(), unresolved=()):
        super().__init__(offsets, table)
        self.flipped = set(flipped)
        self.unresolved = set(unresolved)
        self.singles = []

    def single(self, trims):
        self.singles.append(dict(trims))
        decisions = {name: self.volts(name, trims[name]) > 0 for name in offset.SLICERS}
        for name in offset.SLICERS:
            if (name, trims[name]) in self.flipped:
                decisions[name] = not decisions[name]
            if (name, trims[name]) in self.unresolved:
                decisions[name] = None
        return decisions


def next_to(slicers, name):
    """The result of a slicer and the code above it."""
    code = expected_code(slicers, name)
    return code, code + 1


@pytest.mark.parametrize("offsets", [{"even": 40e-3, "odd": -25e-3}, {"even": -25e-3, "odd": 40e-3},
                                     {"even": 1.4e-3, "odd": -1.6e-3}, {"even": -0.2e-3, "odd": 0.1e-3}])
@pytest.mark.parametrize("wrong", ["none", "result", "above", "both"])
def test_single_decisions_that_differ_next_to_the_result_leave_the_counted_sar(offsets, wrong):
    print(f"offsets {offsets}, single decisions wrong at {wrong}: the same codes and checks as the SAR "
          "on counted decisions, with fewer counted runs")
    table = dac_table(FINE_LSB, bow=0.3)
    plain = FakeSlicers(offsets, table)
    reference = offset.first_step(plain.decide)
    edges = {name: next_to(plain, name) for name in offset.SLICERS}
    flipped = {(name, code) for name in offset.SLICERS for index, code in enumerate(edges[name])
               if wrong == "both" or (wrong, index) in (("result", 0), ("above", 1))}
    slicers = Glancing(offsets, table, flipped)
    step = offset.confirmed_first_step(slicers.single, slicers.decide)
    assert step.code == reference.code and step.check == reference.check and step.rail == reference.rail
    assert step.code == {name: expected_code(plain, name) for name in offset.SLICERS}
    assert len(slicers.calls) < len(plain.calls)
    for name in offset.SLICERS:
        counted = {call[name] for call in slicers.calls}
        assert set(edges[name]) <= counted


@pytest.mark.parametrize("offsets", [{"even": 0.5, "odd": -0.5}, {"even": -0.5, "odd": 0.5},
                                     {"even": 0.5, "odd": 1.4e-3}])
def test_single_decisions_keep_the_rail_failures(offsets):
    print(f"offsets {offsets} beyond the range: the same rails and no check, as on counted decisions")
    table = dac_table(FINE_LSB)
    reference = offset.first_step(FakeSlicers(offsets, table).decide)
    slicers = Glancing(offsets, table, {("even", -64), ("odd", 63)})
    step = offset.confirmed_first_step(slicers.single, slicers.decide)
    assert step.code == reference.code and step.rail == reference.rail and step.check == reference.check
    assert any(step.rail.values()) and step.check == {"even": None, "odd": None}


def test_an_unresolved_single_decision_is_counted_instead():
    print("a StrongARM that has not resolved at the single read is decided by a two-period run")
    offsets = {"even": 17e-3, "odd": -9e-3}
    table = dac_table(FINE_LSB)
    reference = offset.first_step(FakeSlicers(offsets, table).decide)
    slicers = Glancing(offsets, table, unresolved={("even", 0), ("odd", -8)})
    step = offset.confirmed_first_step(slicers.single, slicers.decide)
    assert step.code == reference.code and step.check == reference.check
    assert {"even": 0, "odd": 0} in slicers.calls


def test_a_single_decision_wrong_far_from_the_result_is_found_by_the_counted_edges():
    print("a single decision wrong at the first trial moves the SAR, and the counted edges bring it back")
    offsets = {"even": 30e-3, "odd": -30e-3}
    table = dac_table(FINE_LSB)
    reference = offset.first_step(FakeSlicers(offsets, table).decide)
    slicers = Glancing(offsets, table, {("even", 0), ("odd", 0)})
    step = offset.confirmed_first_step(slicers.single, slicers.decide)
    assert step.code == reference.code and step.check == reference.check


@pytest.mark.parametrize("rounds", [1, offset.CONFIRM_ROUNDS])
def test_decisions_that_fall_with_the_code_keep_the_counted_sar_and_its_check(rounds):
    print(f"a trim that falls over nine codes, {rounds} rounds: the codes and the failed check of the counted SAR")
    offsets = {"even": 17e-3, "odd": -9e-3}
    table = dac_table(FINE_LSB)

    class Falling(Glancing):
        def single(self, trims):
            decisions = super().single(trims)
            if trims["even"] in range(-12, -3):
                decisions["even"] = not decisions["even"]
            return decisions

        def decide(self, trims):
            decisions = super().decide(trims)
            if trims["even"] in range(-12, -3):
                decisions["even"] = not decisions["even"]
            return decisions

    reference = offset.first_step(Falling(offsets, table).decide)
    slicers = Falling(offsets, table)
    step = offset.confirmed_first_step(slicers.single, slicers.decide, rounds=rounds)
    assert step.code == reference.code and step.check == reference.check
    assert step.check == {"even": False, "odd": True}


def test_counted_decisions_that_never_settle_fall_back_to_the_counted_sar():
    print("counted decisions that disagree with every single one near the result: one round, then the SAR "
          "on counted decisions alone")
    offsets = {"even": 17e-3, "odd": -9e-3}
    table = dac_table(FINE_LSB)

    class Jumpy(Glancing):
        def decide(self, trims):
            decisions = super().decide(trims)
            if trims["even"] in range(-12, -3):
                decisions["even"] = not decisions["even"]
            return decisions

    reference = offset.first_step(Jumpy(offsets, table).decide)
    slicers = Jumpy(offsets, table)
    step = offset.confirmed_first_step(slicers.single, slicers.decide, rounds=1)
    assert step.code == reference.code == {"even": -13, "odd": expected_code(FakeSlicers(offsets, table), "odd")}
    assert len(slicers.calls) == 2 + 7
    assert slicers.calls[2:] == reference_calls(Jumpy(offsets, table))


def reference_calls(slicers):
    """The trims of the SAR's seven trials on counted decisions."""
    offset.calibrate(slicers.decide)
    return slicers.calls


def test_a_rail_result_skips_the_check():
    print("a slicer at a rail fails, and the logic stops before the check")
    slicers = FakeSlicers({"even": -250e-3, "odd": 10e-3}, dac_table(FINE_LSB))
    step = offset.first_step(slicers.decide)
    assert step.rail == {"even": True, "odd": False}
    assert step.check == {"even": None, "odd": None}
    assert step.fail("even") and not step.fail("odd")
    assert len(slicers.calls) == 7


def test_check_near_a_rail_uses_the_rail():
    print("a result 3 codes from the top is checked at +63 and result - 8")
    slicers = FakeSlicers({"even": -181.5e-3, "odd": 0.5e-3}, dac_table(FINE_LSB))
    step = offset.first_step(slicers.decide)
    assert step.code["even"] == 60
    assert slicers.calls[-2]["even"] == 63 and slicers.calls[-1]["even"] == 52
    assert step.check == {"even": True, "odd": True}


# Edge search and APPLY

def test_bisection_finds_a_known_flip():
    print("a flip at +3.3 mV is found within a quarter of a millivolt, a flip at -7.1 mV too")
    for flip in (3.3e-3, -7.1e-3):
        level, inside = offset.bisect(lambda value: value > flip, -16e-3, 16e-3, 6)
        assert inside
        assert abs(level - flip) <= 0.25e-3 + 1e-12


def test_bisection_reports_a_flip_beyond_the_bracket():
    print("a flip beyond the bracket is reported as outside, at the near end")
    level, inside = offset.bisect(lambda value: value > 30e-3, -16e-3, 16e-3, 6)
    assert not inside and level > 15e-3
    level, inside = offset.bisect(lambda value: value > -30e-3, -16e-3, 16e-3, 6)
    assert not inside and level < -15e-3
    with pytest.raises(offset.OffsetError):
        offset.bisect(lambda value: True, 1.0, 1.0, 6)


def rows_of(own, fails=(), flips=None, memory=None, leak=None, gaps=None, checks=None, path=None,
            residuals=None, path_fails=()):
    rows = []
    count = len(own)
    residuals = [1.0e-3] * count if residuals is None else residuals
    flips = [0.5e-3] * count if flips is None else flips
    memory = [0.1e-3] * count if memory is None else memory
    leak = [0.0] * count if leak is None else leak
    gaps = [0.0] * count if gaps is None else gaps
    checks = ["pass"] * count if checks is None else checks
    path = [0.0] * count if path is None else path
    for index in range(count):
        seed = index // 2 + 1
        rows.append({"seed": seed, "slicer": offset.SLICERS[index % 2], "own_offset_v": own[index],
                     "cal_fail": seed in fails, "check": checks[index], "own_flip_v": flips[index],
                     "memory_v": memory[index], "zero_level_v": leak[index], "cm_gap_v": gaps[index],
                     "path_offset_v": path[index], "residual_v": residuals[index],
                     "path_fail": seed in path_fails})
    return rows


OWN = [0.01, -0.01, 0.02, -0.02]
PATH_ENDS = (-0.160, 0.150)


def test_figures_of_known_rows():
    print("own sigma, the fine range from the nearer end, its ratio and the failed seeds")
    figures = offset.summarise(rows_of(OWN, fails={2}, checks=["pass", "pass", "fail", "pass"]), (-0.09, 0.080), PATH_ENDS)
    assert figures["own_sigma_mv"] == pytest.approx(np.std(np.array(OWN) * 1e3, ddof=1))
    assert figures["own_sigma_mv"] == pytest.approx(18.257, abs=1e-3)
    assert figures["fine_range_mv"] == pytest.approx(80.0)
    assert figures["fine_range_sigmas"] == pytest.approx(80.0 / 18.257, abs=1e-3)
    assert figures["cal_failures"] == 1
    assert figures["check_failures"] == 1
    assert figures["seeds"] == 2
    figures = offset.summarise(rows_of(OWN), (-0.070, 0.080), PATH_ENDS)
    assert figures["fine_range_mv"] == pytest.approx(70.0)
    assert figures["cal_failures"] == 0


@pytest.mark.parametrize("name, key", [("own_residual_mv", "flips"), ("memory_mv", "memory"),
                                       ("zero_leak_mv", "leak"), ("trim_cm_gap_mv", "gaps")])
def test_first_step_figures_take_the_worst_in_both_orders(name, key):
    print(f"{name}: the largest magnitude of the slicers' values, whichever its sign and place")
    for values in ([0.4e-3, -2.5e-3, 1.0e-3, 0.2e-3], [0.2e-3, 1.0e-3, -2.5e-3, 0.4e-3],
                   [2.5e-3, 0.2e-3, -1.0e-3, 0.4e-3]):
        figures = offset.summarise(rows_of(OWN, **{key: values}), (-0.09, 0.088), PATH_ENDS)
        assert figures[name] == pytest.approx(2.5)


def test_path_offset_is_taken_once_a_seed():
    print("the path offset is one value a seed, so its sigma and worst count each seed once")
    for path in ([0.030, 0.030, -0.010, -0.010], [-0.010, -0.010, 0.030, 0.030]):
        figures = offset.summarise(rows_of(OWN, path=path), (-0.09, 0.088), PATH_ENDS)
        assert figures["path_offset_mv"] == pytest.approx(30.0)
        assert figures["path_sigma_mv"] == pytest.approx(np.std([30.0, -10.0], ddof=1))


def test_a_failed_slicer_without_a_flip_is_left_out():
    print("a slicer whose first step failed may have no own flip; one that passed may not")
    flips = [0.4e-3, math.nan, 1.0e-3, 0.2e-3]
    memory = [0.1e-3, math.nan, 0.3e-3, -0.2e-3]
    figures = offset.summarise(rows_of(OWN, fails={1}, flips=flips, memory=memory), (-0.09, 0.088), PATH_ENDS)
    assert figures["own_residual_mv"] == pytest.approx(1.0)
    assert figures["memory_mv"] == pytest.approx(0.3)
    assert figures["own_flips_measured"] == 3
    assert figures["cal_failures"] == 1
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows_of(OWN, flips=flips, memory=memory), (-0.09, 0.088), PATH_ENDS)
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows_of(OWN, fails={1, 2}, flips=[math.nan] * 4, memory=[math.nan] * 4), (-0.09, 0.088), PATH_ENDS)


def test_garbled_or_missing_rows_fail():
    print("no rows, a NaN value or a range that does not straddle zero is an error")
    with pytest.raises(offset.OffsetError):
        offset.summarise([], (-0.09, 0.09), PATH_ENDS)
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows_of([0.01, math.nan, 0.02, -0.02]), (-0.09, 0.09), PATH_ENDS)
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows_of(OWN), (0.01, 0.09), PATH_ENDS)
    with pytest.raises(offset.OffsetError):
        offset.summarise([{"seed": 1, "slicer": "even"}, {"seed": 1, "slicer": "odd"}], (-0.09, 0.09), PATH_ENDS)
    for key in ("leak", "gaps", "path"):
        with pytest.raises(offset.OffsetError):
            offset.summarise(rows_of(OWN, **{key: [math.nan, 0.001, 0.001, 0.001]}), (-0.09, 0.09), PATH_ENDS)
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows_of([0.01, -0.01]), (-0.09, 0.09), PATH_ENDS)
    rows = rows_of(OWN)
    rows[1]["check"] = None
    del rows[1]["memory_v"]
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows, (-0.09, 0.09), PATH_ENDS)


def test_worst_keeps_the_sign():
    print("the worst of a list is the largest magnitude with its sign, in either order")
    assert offset.worst([0.5, -2.0, 1.0]) == -2.0
    assert offset.worst([-2.0, 1.0, 0.5]) == -2.0
    assert offset.worst([1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(offset.OffsetError):
        offset.worst([])


# Ramps

class Remembering:
    """A slicer whose threshold moves by +memory after a high decision and by -memory after a low one."""

    def __init__(self, threshold, memory, first=False):
        self.threshold = threshold
        self.memory = memory
        self.last = first

    def decide(self, level):
        shift = self.memory if self.last else -self.memory
        self.last = level > self.threshold + shift
        return self.last


def ramp_run(slicer, levels, rising):
    """Decisions of a ramp with one uncounted decision a step ahead of the levels, and the flip found."""
    step = levels[1] - levels[0]
    before = slicer.decide(levels[0] - step)
    highs = [slicer.decide(level) for level in levels]
    return offset.ramp_flip(levels, highs, rising, before)


@pytest.mark.parametrize("threshold, memory", [(0.73e-3, 0.25e-3), (-0.41e-3, -0.3e-3), (1.9e-3, 0.0)])
def test_ramps_give_a_known_flip_and_memory(threshold, memory):
    print(f"a threshold of {threshold * 1e3:+.2f} mV with a memory of {memory * 1e3:+.2f} mV: "
          "up and down ramps in 0.2 mV steps find both within half a step")
    step = 0.2e-3
    rising = np.arange(-2.3e-3, 3.1e-3, step)
    up, where_up = ramp_run(Remembering(threshold, memory), rising, True)
    down, where_down = ramp_run(Remembering(threshold, memory, True), rising[::-1], False)
    assert where_up == where_down == "inside"
    assert abs(up - (threshold - memory)) <= step / 2 + 1e-12
    assert abs(down - (threshold + memory)) <= step / 2 + 1e-12
    assert (up + down) / 2 == pytest.approx(threshold, abs=step / 2)
    assert (down - up) / 2 == pytest.approx(memory, abs=step / 2)


def test_a_ramp_past_the_flip_toggles_without_moving_it():
    print("after the first change, decisions that follow the other way do not move the flip")
    levels = np.arange(0.0, 2.0e-3, 0.2e-3)
    highs = [False, False, False, True, False, True, False, True, True, True]
    flip, where = offset.ramp_flip(levels, highs, True, False)
    assert where == "inside" and flip == pytest.approx(0.5e-3)
    flip, where = offset.ramp_flip(levels[::-1], [not value for value in highs], False, True)
    assert where == "inside" and flip == pytest.approx(1.3e-3)


def test_a_change_after_the_other_decision_bounds_nothing():
    print("a high start leaves a low that follows a high: the flip after a low lies below the ramp")
    levels = np.arange(-0.3e-3, 1.7e-3, 0.2e-3)
    highs = [False] + [True] * 9
    assert offset.ramp_flip(levels, highs, True, True) == (None, "below")
    assert offset.ramp_flip(levels, highs, True, False) == pytest.approx((-0.2e-3, "inside"))
    assert offset.ramp_flip(levels[::-1], [not value for value in highs], False, False) == (None, "above")
    assert offset.ramp_flip(levels[::-1], [not value for value in highs], False, True) == \
        pytest.approx((1.4e-3, "inside"))

    # two lows after the first counted high stand, whatever the first decision did
    highs = [True, False, False, True, True, True, True, True, True, True]
    assert offset.ramp_flip(levels, highs, True, True) == pytest.approx((0.2e-3, "inside"))


def test_a_flip_beyond_the_ramp_has_no_value():
    print("a ramp that starts past the flip, or never reaches it, says on which side it lies")
    levels = np.arange(0.0, 2.0e-3, 0.2e-3)
    assert offset.ramp_flip(levels, [True] * 10, True, False) == (None, "below")
    assert offset.ramp_flip(levels, [False] * 10, True, False) == (None, "above")
    assert offset.ramp_flip(levels[::-1], [False] * 10, False, True) == (None, "above")
    assert offset.ramp_flip(levels[::-1], [True] * 10, False, True) == (None, "below")


def test_a_swapped_or_garbled_ramp_fails():
    print("levels against the ramp's direction, a NaN or unequal lengths are errors")
    levels = np.arange(0.0, 2.0e-3, 0.2e-3)
    highs = [False] * 5 + [True] * 5
    with pytest.raises(offset.OffsetError):
        offset.ramp_flip(levels[::-1], highs, True, False)
    with pytest.raises(offset.OffsetError):
        offset.ramp_flip(levels, highs, False, False)
    with pytest.raises(offset.OffsetError):
        offset.ramp_flip(np.where(levels > 1e-3, math.nan, levels), highs, True, False)
    with pytest.raises(offset.OffsetError):
        offset.ramp_flip(levels[:-1], highs, True, False)
    with pytest.raises(offset.OffsetError):
        offset.ramp_flip(levels[:1], highs[:1], True, False)


def test_transimpedance_of_two_points():
    print("225 ohm from two operating points in either order of entry; no slope is an error")
    assert offset.transimpedance((0.0, -0.0407), (10e-6, -0.03845)) == pytest.approx(225.0)
    assert offset.transimpedance((-5e-6, 0.001), (5e-6, 0.00325)) == pytest.approx(225.0)
    with pytest.raises(offset.OffsetError):
        offset.transimpedance((10e-6, -0.03845), (0.0, -0.0407))
    with pytest.raises(offset.OffsetError):
        offset.transimpedance((0.0, 0.001), (0.0, 0.002))
    with pytest.raises(offset.OffsetError):
        offset.transimpedance((0.0, 0.002), (10e-6, 0.001))
    with pytest.raises(offset.OffsetError):
        offset.transimpedance((0.0, math.nan), (10e-6, 0.001))


@pytest.mark.parametrize("rising", [True, False])
def test_a_planned_ramp_spans_its_window_in_steps(rising):
    print(f"a {'rising' if rising else 'falling'} ramp over -0.3..+1.74 mV at 225 ohm: the even slicer's "
          "counted decisions run from end to end, the odd slicer's half a step later")
    ohms = 225.0
    ramp = offset.plan_ramp(-0.3e-3, 1.74e-3, rising, ohms)
    step = (1.74e-3 + 0.3e-3) / (ramp.counted - 1)
    assert step <= offset.RAMP_RESOLUTION
    assert (1.74e-3 + 0.3e-3) / (ramp.counted - 2) > offset.RAMP_RESOLUTION * offset.RAMP_SPARE
    assert ramp.periods == ramp.counted + offset.SKIPPED
    times = offset.edge_times(ramp.periods)
    even = [ohms * ramp.current(time) for time in times["even"][offset.SKIPPED:]]
    odd = [ohms * ramp.current(time) for time in times["odd"][offset.SKIPPED:]]
    ends = (-0.3e-3, 1.74e-3) if rising else (1.74e-3, -0.3e-3)
    assert (even[0], even[-1]) == pytest.approx(ends, abs=1e-9)
    assert np.diff(even) == pytest.approx([step if rising else -step] * (len(even) - 1))
    assert np.array(odd) - np.array(even) == pytest.approx([(step if rising else -step) / 2] * len(even))
    assert ohms * abs(ramp.slope()) * offset.CLOCK_PERIOD == pytest.approx(step)

    # the source's corners carry the same straight line
    (start, first), (stop, last) = ramp.corners(1e-9)
    assert start == 0.0 and stop == 1e-9
    assert first == pytest.approx(ramp.current(0.0)) and last == pytest.approx(ramp.current(1e-9))
    with pytest.raises(offset.OffsetError):
        offset.plan_ramp(1e-3, 1e-3, rising, ohms)
    with pytest.raises(offset.OffsetError):
        offset.plan_ramp(0.0, 1e-3, rising, -ohms)


def test_the_window_beyond_a_ramp():
    print("a flip below a ramp is sought from its top down to -4.5 mV, one above it from its bottom up to +4.5 mV")
    ramp = offset.plan_ramp(-1.2e-3, 1.74e-3, True, 225.0)
    assert offset.beyond(ramp, "below") == pytest.approx((-4.5e-3, 1.74e-3))
    assert offset.beyond(ramp, "above") == pytest.approx((-1.2e-3, 4.5e-3))
    assert offset.RAMP_REACH > 4e-3
    with pytest.raises(offset.OffsetError):
        offset.beyond(ramp, "inside")
    with pytest.raises(offset.OffsetError):
        offset.beyond(ramp, "above", 1.5e-3)


def decision_log(values, vdd=0.7, slicer_in=0.012, slicer_cm=0.4698, trim_cm=(0.4702, 0.4579)):
    lines = [f"vdd = {vdd}", f"slicer_in = {slicer_in}", f"slicer_cm = {slicer_cm}",
             f"trim_cm_even = {trim_cm[0]}", f"trim_cm_odd = {trim_cm[1]}"]
    for slicer in offset.SLICERS:
        for period in range(len(values[slicer])):
            lines.append(f"q_{slicer}_{period} = {values[slicer][period]}")
    return "\n".join(lines) + "\n"


def test_decisions_read_from_a_log():
    print("q above half the supply is one; the first decision is not counted")
    log = decision_log({"even": [0.7, 0.0], "odd": [0.0, 0.69]})
    decision = offset.read_decision(log)
    assert decision.highs == {"even": [True, False], "odd": [False, True]}
    assert not decision.high("even") and decision.high("odd")
    assert decision.all_right("even", False) and decision.all_right("odd", True)
    assert not decision.all_right("odd", False)
    assert decision.slicer_in == pytest.approx(0.012)


def test_common_mode_gaps_read_from_a_log():
    print("each slicer's trim common mode less the slicer input's, with its sign, from the run's start")
    decision = offset.read_decision(decision_log({"even": [0.7, 0.0], "odd": [0.0, 0.7]}))
    assert decision.slicer_cm == pytest.approx(0.4698)
    assert decision.cm_gap("even") == pytest.approx(0.4e-3)
    assert decision.cm_gap("odd") == pytest.approx(-11.9e-3)
    swapped = offset.read_decision(decision_log({"even": [0.7, 0.0], "odd": [0.0, 0.7]}, trim_cm=(0.4579, 0.4702)))
    assert swapped.cm_gap("even") == pytest.approx(-11.9e-3)
    assert swapped.cm_gap("odd") == pytest.approx(0.4e-3)
    good = decision_log({"even": [0.7, 0.0], "odd": [0.0, 0.7]})
    for broken in (good.replace("slicer_cm = 0.4698\n", ""), good.replace("trim_cm_odd = 0.4579", "trim_cm_odd = x"),
                   good.replace("trim_cm_even = 0.4702", "trim_cm_even = 0.9"),
                   good.replace("slicer_cm = 0.4698", "slicer_cm = nan")):
        with pytest.raises(offset.OffsetError):
            offset.read_decision(broken)


def test_a_ramp_log_reads_every_period():
    print("a ramp of 12 periods gives 12 decisions of each slicer, 11 counted; a short log fails")
    values = {"even": [0.0] * 6 + [0.7] * 6, "odd": [0.7] + [0.0] * 7 + [0.7] * 4}
    log = decision_log(values)
    decision = offset.read_decision(log, offset.SLICERS, 12)
    assert decision.counted("even") == [False] * 5 + [True] * 6
    assert decision.counted("odd") == [False] * 7 + [True] * 4
    with pytest.raises(offset.OffsetError):
        offset.read_decision(log.replace("q_odd_11 = 0.7\n", ""), offset.SLICERS, 12)


def test_a_run_for_the_even_slicer_reads_it_alone():
    print("a log of the even slicer alone gives its decision, and asking it for the odd one fails")
    log = "\n".join(line for line in decision_log({"even": [0.0, 0.7], "odd": [0.7, 0.0]}).splitlines()
                     if not line.startswith("q_odd"))
    decision = offset.read_decision(log, ("even",))
    assert decision.highs == {"even": [False, True]}
    assert decision.high("even")
    with pytest.raises(offset.OffsetError):
        decision.high("odd")
    with pytest.raises(offset.OffsetError):
        offset.read_decision(log)
    with pytest.raises(offset.OffsetError):
        offset.read_decision(log.replace("q_even_1 = 0.7", ""), ("even",))


def test_runs_read_every_slicer_up_to_the_last_needed():
    print("the odd slicer decides last, so a run for it reads both; one for the even slicer stops early")
    assert offset.read_slicers(("even",)) == ("even",)
    assert offset.read_slicers(("odd",)) == ("even", "odd")
    assert offset.read_slicers(("odd", "even")) == ("even", "odd")
    for broken in ((), ("nokit",)):
        with pytest.raises(offset.OffsetError):
            offset.read_slicers(broken)
    times = offset.read_times()
    assert offset.stop_time(("odd",)) == pytest.approx(times["odd"][-1] + 1e-12)
    assert offset.stop_time(offset.SLICERS) == offset.stop_time(("odd",))
    assert offset.stop_time(("even",)) == pytest.approx(times["even"][-1] + 4 * offset.MAX_STEP)
    assert offset.stop_time(("even",)) < offset.stop_time(("odd",)) - 40e-12


def test_clock_corners_draw_the_pulse():
    print("corners: low until the delay, 15 ps edges, 47.5 ps high, a 125 ps period, past the last read")
    corners = offset.clock_corners(10e-12, 0.7)
    times = np.array([time for time, _ in corners])
    volts = np.array([value for _, value in corners])
    assert corners[:6] == [(0.0, 0.0), (10e-12, 0.0), (pytest.approx(25e-12), 0.7), (pytest.approx(72.5e-12), 0.7),
                           (pytest.approx(87.5e-12), 0.0), (pytest.approx(135e-12), 0.0)]
    assert np.all(np.diff(times) > 0)
    assert times[-1] > max(max(values) for values in offset.read_times().values())

    # half the supply at the middle of every rising edge, one period apart
    rising = [time for time, value in corners if value == 0.7][::2]
    assert np.diff(rising) == pytest.approx([offset.CLOCK_PERIOD] * (len(rising) - 1))
    assert np.interp(17.5e-12, times, volts) == pytest.approx(0.35)
    assert np.interp(135e-12 + 7.5e-12, times, volts) == pytest.approx(0.35)


def test_garbled_decision_logs_fail():
    print("a missing, unreadable, infinite or out-of-range q is an error")
    good = decision_log({"even": [0.7, 0.0], "odd": [0.0, 0.7]})
    for broken in (good.replace("q_odd_1 = 0.7\n", ""), good.replace("q_even_1 = 0.0", "q_even_1 = oops"),
                   good.replace("q_even_1 = 0.0", "q_even_1 = nan"), good.replace("q_even_1 = 0.0", "q_even_1 = 3.0"),
                   good.replace("vdd = 0.7", "vdd = 0")):
        with pytest.raises(offset.OffsetError):
            offset.read_decision(broken)


def test_sweep_table_is_checked(tmp_path):
    print("the transfer table needs three columns, a rising level and no NaN")
    path = tmp_path / "sweep.txt"
    level = np.linspace(-0.1, 0.1, 21)
    rows = "\n".join(f"{value / 100} {value} {2 * value}" for value in level)
    path.write_text("i-sweep level slicer_in\n" + rows + "\n")
    read_level, read_slicer = offset.read_sweep(path)
    assert read_slicer == pytest.approx(2 * read_level)
    path.write_text("i-sweep level slicer_in\n" + rows.replace(f"{2 * level[5]}", "nan") + "\n")
    with pytest.raises(offset.OffsetError):
        offset.read_sweep(path)
    path.write_text("level slicer_in\n" + "\n".join(f"{value} {value}" for value in level) + "\n")
    with pytest.raises(offset.OffsetError):
        offset.read_sweep(path)
    with pytest.raises(offset.OffsetError):
        offset.read_sweep(tmp_path / "missing.txt")


def test_gain_and_eye_levels_of_a_known_transfer():
    print("a tanh transfer of small-signal gain 1.6: its slope at zero and the level of a target")
    level = np.linspace(-0.3, 0.3, 601)
    slicer_in = 0.35 * np.tanh(1.6 * level / 0.35)
    assert offset.small_signal_gain(level, slicer_in) == pytest.approx(1.6, rel=1e-3)
    target = 0.2294
    expected = 0.35 / 1.6 * math.atanh(target / 0.35)
    assert offset.level_for(target, level, slicer_in) == pytest.approx(expected, rel=1e-3)
    assert offset.level_for(-target, level, slicer_in) == pytest.approx(-expected, rel=1e-3)
    with pytest.raises(offset.OffsetError):
        offset.level_for(0.4, level, slicer_in)
    with pytest.raises(offset.OffsetError):
        offset.small_signal_gain(level, -slicer_in)


# Mismatch

LIBRARY_TEXT = """
.subckt pair a b vdd vss
Nleft a a vss vss nmos_slvt l=20n nfin=4 asej=1 adej=1 psej=1 pdej=1 $ comment
Nright b a vss vss nmos_slvt l=20n
+ nfin=8 nf=2 asej=1 adej=1 psej=1 pdej=1
.ends pair
.subckt outer x y vdd vss
Xinner x y vdd vss pair
Ntop x y vdd vdd pmos_lvt l=20n nfin=1 asej=1 adej=1 psej=1 pdej=1
.ends outer
"""


def test_device_names_follow_the_hierarchy():
    print("hierarchical names as ngspice writes them, with nfin times nf")
    library = offset.subcircuits([LIBRARY_TEXT])
    found = offset.devices(["Xone p q vdd 0 outer", "Xtwo p q vdd 0 pair"], library)
    assert found == {"n.xone.xinner.nleft": 4, "n.xone.xinner.nright": 16, "n.xone.ntop": 1,
                     "n.xtwo.nleft": 4, "n.xtwo.nright": 16}
    with pytest.raises(offset.OffsetError):
        offset.devices(["Xthree p q vdd 0 nokit_cell"], library)
    with pytest.raises(offset.OffsetError):
        offset.devices(["Nbare a b c d nmos_lvt l=20n"], library)


def test_the_bench_path_has_every_cell():
    print("the bench's own instances expand over the project's cells and parents")
    texts = [path.read_text() for path in sorted((offset.ROOT / "cells").glob("*.sp"))]
    texts += [(offset.ROOT / "blocks" / f"{name}.sp").read_text() for name in offset.PARENTS]
    found = offset.devices(offset.top_instances(), offset.subcircuits(texts))
    assert "n.xeven.xsample.nin_p" in found and "n.xodd.xsample.nin_n" in found
    assert any(name.startswith("n.xctle.xstage1.") for name in found)
    assert any(name.startswith("n.xdemux_odd.") for name in found)
    assert len(found) > 200


def test_draw_is_reproducible_and_ordered_by_name():
    print("a seed gives the same draw whatever the order of the names, another seed another draw")
    names = {f"n.x{index}.nin": 4 for index in range(50)}
    reverse = dict(reversed(list(names.items())))
    assert offset.draw(names, 7) == offset.draw(reverse, 7)
    assert offset.draw(names, 7) != offset.draw(names, 8)
    with pytest.raises(offset.OffsetError):
        offset.draw({}, 1)


@pytest.mark.parametrize("nfin", [1, 4, 12])
def test_draw_has_the_stated_sigma(nfin):
    print(f"nfin {nfin}: 4000 draws have a sigma of 30 mV / sqrt(nfin) within 5 %")
    names = {f"n.x{index:04d}.nin": nfin for index in range(4000)}
    values = np.array(list(offset.draw(names, 3).values()))
    expected = 30e-3 / math.sqrt(nfin)
    assert np.std(values) == pytest.approx(expected, rel=0.05)
    assert abs(np.mean(values)) < 4 * expected / math.sqrt(4000)


# Decks

def test_decision_deck_alters_every_device_and_ends_with_its_marker(tmp_path):
    print("the deck sets delvtrand on each drawn device and reads q after both clocks")
    corner = characterise.named_corner("tt")
    mismatch = {"n.xeven.xsample.nin_p": 0.012, "n.xodd.xsample.nin_n": -0.004}
    setting = offset.Setting(True, False, (-64, 63), 0.0, True)
    text = offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting, mismatch,
                                {"sl_p": 0.47}, "cal_1")
    assert "alter @n.xeven.xsample.nin_p[delvtrand]=1.200000e-02" in text
    assert "alter @n.xodd.xsample.nin_n[delvtrand]=-4.000000e-03" in text
    assert text.rstrip().endswith("echo cal_1_complete\n.endc\n.end")
    assert ".nodeset v(sl_p)=0.47" in text
    assert "Vmute mute 0 0.7" in text and "Vrange trim_range 0 0" in text
    assert "Vte6 te6 0 0.7" in text and "Vte5 te5 0 0\n" in text and "Vte0 te0 0 0\n" in text
    assert "Vto6 to6 0 0\n" in text and "Vto5 to5 0 0.7" in text and "Vto0 to0 0 0.7" in text
    assert "Vzero zero 0 0.7" in text and "Iinject" not in text
    assert "let trim_cm_odd = (v(xodd.trim_p) + v(xodd.trim_n)) / 2" in text
    assert "meas tran slicer_cm_v find slicer_cm at=0" in text
    times = offset.read_times()
    assert times["odd"][0] - times["even"][0] == pytest.approx(offset.UI)
    assert times["even"][1] - times["even"][0] == pytest.approx(offset.CLOCK_PERIOD)

    # clocks without breakpoints, the odd one a UI later, trapezoidal steps of at most 2.5 ps
    assert "Bsrc_ck_i_p src_ck_i_p 0 v = pwl(time, 0.000000e+00, 0, 1.000000e-11, 0, 2.500000e-11, 0.7," in text
    assert "Bsrc_ck_i_n src_ck_i_n 0 v = pwl(time, 0.000000e+00, 0, 7.250000e-11, 0, 8.750000e-11, 0.7," in text
    assert "pulse(" not in text
    assert ".option method=gear" in text
    assert f"tran 1e-12 {times['odd'][-1] + 1e-12:.6e} 0 2.5e-12" in text
    assert text.count("meas tran q_") == 4

    # a run for the even slicer alone stops four steps after its read
    even = offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting, mismatch,
                                {"sl_p": 0.47}, "even_1", ("even",))
    assert f"tran 1e-12 {times['even'][-1] + 10e-12:.6e} 0 2.5e-12" in even

    # operating points keep the pulse source, whose DC value is the same
    point = offset.operating_point_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting,
                                        {"sl_p": 0.47}, "op_cal")
    assert "Vsrc_ck_i_p src_ck_i_p 0 pulse(0 0.7 1.000000e-11 " in point and "Bsrc" not in point
    assert "meas tran q_odd" not in even and even.count("meas tran q_even") == 2


def test_ramp_deck_drives_the_slicer_input(tmp_path):
    print("a ramp deck runs every period of the ramp with a straight current across sl_p and sl_n")
    corner = characterise.named_corner("tt")
    setting = offset.Setting(True, False, (5, -7), 0.0, True)
    ramp = offset.plan_ramp(-0.3e-3, 1.74e-3, True, 225.0)
    text = offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting, {},
                                {"sl_p": 0.47}, "ramp_up", offset.SLICERS, ramp)
    stop = offset.stop_time(offset.SLICERS, ramp.periods)
    assert f"tran 1e-12 {stop:.6e} 0 1e-12\n" in text
    assert text.count("meas tran q_even_") == ramp.periods and text.count("meas tran q_odd_") == ramp.periods
    assert f"Iinject sl_n sl_p pwl(0.000000e+00 {ramp.current(0.0):.9e} {stop:.6e} {ramp.current(stop):.9e})" in text
    assert ramp.current(0.0) < -0.3e-3 / 225.0 < ramp.current(stop)
    assert "Vzero zero 0 0.7" in text and "Vmute mute 0 0.7" in text
    assert "Vrange trim_range 0 0\n" in text

    # an operating point with a fixed current, and the zero mode off
    point = offset.operating_point_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp",
                                        offset.Setting(False, False, (0, 0), 0.0), {"sl_p": 0.47}, "op", None, 1e-5)
    assert "Iinject sl_n sl_p dc 1.000000000e-05" in point and "Vzero zero 0 0\n" in point


def test_a_held_deck_leaves_out_the_blocks_ahead_of_the_amplifier(tmp_path):
    print("a held deck drives eq_p and eq_n from sources and drops the blocks, mismatch and nodesets ahead")
    corner = characterise.named_corner("tt")
    setting = offset.Setting(True, False, (3, -5), 0.0, True, path=17)
    mismatch = {"n.xctle.xstage2.nin_p": 0.01, "n.xpath.nbias": -0.02, "n.xeven.xsample.nin_p": 0.012}
    nodesets = {"xctle.xstage2.tail": 0.2, "xpath.bias": 0.3, "eq_p": 0.45, "pad_p": 0.47, "sl_p": 0.48}
    text = offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting, mismatch, nodesets,
                                "cal_1", held={"eq_p": 0.4575, "eq_n": 0.4687})
    assert "Veq_p eq_p 0 0.4575\n" in text and "Veq_n eq_n 0 0.4687\n" in text
    for absent in ("Xterm", "Xctle", "Xpath", "Iin ", "Vmute", "Vpath0", "Vcode0", "Cw_pad_p", "Cw_eq_n",
                   "@n.xctle", "@n.xpath", "v(xctle.", "v(xpath.", "v(eq_p)", "v(pad_p)"):
        assert absent not in text, absent
    assert "Xla eq_p eq_n zero 0 sl_p sl_n vdd 0 limiting_amp" in text
    assert "alter @n.xeven.xsample.nin_p[delvtrand]=1.200000e-02" in text
    assert ".nodeset v(sl_p)=0.48" in text and "Vzero zero 0 0.7" in text and "Cw_sl_p" in text

    # the whole deck keeps every block, and a held deck differs only ahead of the amplifier
    whole = offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting, mismatch, nodesets,
                                 "cal_1")
    assert "Xctle pad_p" in whole and "@n.xpath.nbias" in whole and "Veq_p" not in whole
    assert set(text.splitlines()) - set(whole.splitlines()) == {
        "* limiting amplifier input, held at its operating point", "Veq_p eq_p 0 0.4575", "Veq_n eq_n 0 0.4687"}


@pytest.mark.parametrize("held", [{"eq_p": 0.46}, {"eq_p": 0.46, "eq_n": 0.9}, {"eq_p": math.nan, "eq_n": 0.46},
                                  {"eq_p": "garbled", "eq_n": 0.46}, {}])
def test_a_held_level_that_is_missing_or_off_the_supply_fails(tmp_path, held):
    print(f"held levels {held} are refused")
    corner = characterise.named_corner("tt")
    with pytest.raises(offset.OffsetError):
        offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp",
                             offset.Setting(True, False, (0, 0), 0.0, True), {}, {}, "cal_1", held=held)


def test_the_blocks_ahead_of_the_amplifier_are_named_by_their_instances():
    print("devices and nodes of the termination, CTLE and path DAC, and the pads and eq nets, lie ahead")
    for name in ("n.xctle.xstage1.nin_p", "n.xpath.nbias", "xctle.xstage2.tail", "xterm.mid", "eq_p", "eq_n",
                 "pad_n"):
        assert offset.ahead(name), name
    for name in ("n.xeven.xsample.nin_p", "n.xla.n1p", "xla.x_p", "sl_p", "d_odd", "xodd.xtrim.lift"):
        assert not offset.ahead(name), name
    texts = [path.read_text() for path in sorted((offset.ROOT / "cells").glob("*.sp"))]
    texts += [(offset.ROOT / "blocks" / f"{name}.sp").read_text() for name in offset.PARENTS]
    library = offset.subcircuits(texts)
    whole = offset.devices(offset.top_instances(), library)
    behind = offset.devices(offset.top_instances(held=True), library)
    assert set(behind) == {name for name in whole if not offset.ahead(name)}
    assert 0 < len(behind) < len(whole) and not any(name.startswith("n.xctle.") for name in behind)


def test_a_decision_deck_can_take_the_other_integration_method(tmp_path):
    print("the fallback deck differs only in its integration method")
    corner = characterise.named_corner("tt")
    setting = offset.Setting(False, False, (-2, 63), 0.02)
    gear = offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting, {}, {}, "even_2")
    trap = offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting, {}, {}, "even_2",
                                method=offset.OTHER_METHOD)
    assert ".option method=gear" in gear and ".option method=trap" in trap
    assert trap.replace("method=trap", "method=gear") == gear
    assert "rshunt" not in gear and ".option noinit" in gear


# Path step

PATH_LSB = 1.25e-3


def path_levels(offset_volts, lsb=PATH_LSB):
    """Slicer input by path code: the path offset plus the code's step."""
    return lambda code: offset_volts + code * lsb


def test_quiet_slicer_counts_a_level_against_its_thresholds():
    print("above both thresholds all ones, below none, between them a toggle, and a tie is low")
    assert offset.QuietSlicer(1e-3, 1e-3).trial(1.1e-3) == 64
    assert offset.QuietSlicer(1e-3, 1e-3).trial(0.9e-3) == 0
    assert offset.QuietSlicer(1e-3, 1e-3).trial(1e-3) == 0
    assert offset.QuietSlicer(0.8e-3, 1.2e-3).trial(1e-3) == 32
    sticky = offset.QuietSlicer(1.2e-3, 0.8e-3, last=True)
    assert sticky.trial(1e-3) == 64
    assert offset.QuietSlicer(1.2e-3, 0.8e-3, last=False).trial(1e-3) == 0
    with pytest.raises(offset.OffsetError):
        offset.QuietSlicer(math.nan, 1e-3)


@pytest.mark.parametrize("path_offset", [47e-3, -83e-3, 0.3e-3])
def test_path_sar_lands_on_the_last_code_below_the_higher_threshold(path_offset):
    print(f"path offset {path_offset * 1e3:+.1f} mV: both slicers must decide high for a high, so the SAR ends "
          "on the highest code whose input lies at or below the higher threshold")
    thresholds = {"even": (1.0e-3, 1.0e-3), "odd": (2.0e-3, 2.0e-3)}
    levels = path_levels(path_offset)
    step = offset.path_step(offset.emulated_ones(levels, thresholds))
    codes = [code for code in range(-128, 128) if levels(code) <= 2.0e-3]
    assert step.code == max(codes)
    assert not step.rail and step.check == {"even": True, "odd": True}
    assert [trial[0] for trial in step.steps[:2]] == [0, -64 if path_offset > 2e-3 else 64]


def test_path_sar_against_a_swapped_or_doubled_step():
    print("a DAC of the wrong sign runs to a rail and fails, one of twice the step lands on half the code")
    thresholds = {"even": (0.0, 0.0), "odd": (0.0, 0.0)}
    step = offset.path_step(offset.emulated_ones(path_levels(-50e-3, -PATH_LSB), thresholds))
    assert step.rail and step.code == 127
    single = offset.path_step(offset.emulated_ones(path_levels(-50e-3), thresholds)).code
    double = offset.path_step(offset.emulated_ones(path_levels(-50e-3, 2 * PATH_LSB), thresholds)).code
    assert single == 40 and double == 20


def test_a_tie_of_both_slicers_reads_low():
    print("one slicer all ones and the other none is 64 of 128, a tie, so the bit is kept")
    calls = []

    def ones(code):
        calls.append(code)
        return {"even": 64, "odd": 0} if code >= 0 else {"even": 64, "odd": 1}

    step = offset.path_step(ones)
    assert step.code == 127 and step.rail
    assert calls == [0, 64, 96, 112, 120, 124, 126, 127]


def test_path_rails_fail_and_the_bottom_is_tried_again():
    print("all lows end at +127 and fail, all highs end at -128, tried once more, and fail if still high")
    all_low = offset.path_step(lambda code: {"even": 0, "odd": 0})
    assert all_low.code == 127 and all_low.rail and all_low.failed()
    assert all_low.check == {"even": None, "odd": None}
    all_high = offset.path_step(lambda code: {"even": 64, "odd": 64})
    assert all_high.code == -128 and all_high.rail and all_high.steps[-1][0] == -128
    edge = offset.path_step(lambda code: {"even": 64, "odd": 64} if code > -128 else {"even": 0, "odd": 0})
    assert edge.code == -128 and not edge.rail


def test_path_check_needs_56_above_and_at_most_8_below():
    print("the check at +-k: 56 ones above and 8 below pass, 55 above or 9 below fail, on each slicer")
    for above, below, result in ((56, 8, True), (55, 8, False), (56, 9, False), (64, 0, True)):
        def ones(code, above=above, below=below):
            if code == 5 + offset.PATH_CHECK_DISTANCE:
                return {"even": above, "odd": 64}
            if code == 5 - offset.PATH_CHECK_DISTANCE:
                return {"even": below, "odd": 0}
            return {"even": 64, "odd": 64} if code > 5 else {"even": 0, "odd": 0}

        step = offset.path_step(ones)
        assert step.code == 5
        assert step.check == {"even": result, "odd": True}
        assert step.fail("even") is not result and not step.fail("odd")


def test_path_check_fails_when_the_slicers_lie_apart():
    print("thresholds k + 2 codes apart: the lower slicer decides high at result - k codes, so the check fails")
    lower = 2e-3 - (offset.PATH_CHECK_DISTANCE + 2) * PATH_LSB
    thresholds = {"even": (lower, lower), "odd": (2e-3, 2e-3)}
    step = offset.path_step(offset.emulated_ones(path_levels(0.0), thresholds))
    assert step.code == 1
    assert step.check == {"even": False, "odd": True}
    assert step.failed()


def test_garbled_counts_fail():
    print("counts beyond 64 or for a missing slicer are errors")
    with pytest.raises(offset.OffsetError):
        offset.path_step(lambda code: {"even": 65, "odd": 0})
    with pytest.raises(offset.OffsetError):
        offset.path_step(lambda code: {"even": 10})


# Residual

def test_eye_centre_of_known_levels():
    print("the centre is the mean of the slicer input at the eye's two levels; the order is checked")
    assert offset.eye_centre(0.2345, -0.2205) == pytest.approx(0.007)
    assert offset.eye_centre(0.2345, -0.2205) != pytest.approx(0.014)
    with pytest.raises(offset.OffsetError):
        offset.eye_centre(-0.2205, 0.2345)


def test_residual_takes_the_worst_in_both_orders():
    print("residual_mv: the largest magnitude of flip less centre over every slicer, either sign and place")
    for residuals in ([0.4e-3, -9.5e-3, 1.0e-3, 0.2e-3], [0.2e-3, 1.0e-3, -9.5e-3, 0.4e-3],
                      [9.5e-3, 0.2e-3, -1.0e-3, 0.4e-3]):
        figures = offset.summarise(rows_of(OWN, residuals=residuals), (-0.09, 0.088), PATH_ENDS)
        assert figures["residual_mv"] == pytest.approx(9.5)
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows_of(OWN, residuals=[math.nan, 0.0, 0.0, 0.0]), (-0.09, 0.088), PATH_ENDS)


def test_path_range_over_sigma_and_path_failures():
    print("the path range's nearer end over the path sigma, and a failed path step counts as a calibration failure")
    path = [0.030, 0.030, -0.010, -0.010]
    figures = offset.summarise(rows_of(OWN, path=path, path_fails={2}), (-0.09, 0.088), (-0.120, 0.150))
    sigma = np.std([30.0, -10.0], ddof=1)
    assert figures["path_range_mv"] == pytest.approx(120.0)
    assert figures["path_range_sigmas"] == pytest.approx(120.0 / sigma)
    assert figures["path_failures"] == 1 and figures["cal_failures"] == 1
    figures = offset.summarise(rows_of(OWN, path=path, fails={1}, path_fails={1}), (-0.09, 0.088), (-0.2, 0.1))
    assert figures["path_range_mv"] == pytest.approx(100.0)
    assert figures["cal_failures"] == 1
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows_of(OWN), (-0.09, 0.088), (0.01, 0.1))


def test_triangle_levels_rise_and_fall_for_both_slicers():
    print("the even slicer's decisions lie at low .. high .. low, the odd slicer's half a step later")
    triangle = offset.plan_triangle(-0.6e-3, 2.1e-3, 50.0)
    assert triangle.steps == math.ceil(2.7e-3 / (offset.RAMP_RESOLUTION * offset.RAMP_SPARE))
    assert triangle.step() <= offset.RAMP_RESOLUTION
    assert triangle.periods == 2 * triangle.steps + 1 + offset.SKIPPED
    even = triangle.levels("even")
    odd = triangle.levels("odd")
    assert even[0] == pytest.approx(-0.6e-3) and even[triangle.steps] == pytest.approx(2.1e-3)
    assert even[-1] == pytest.approx(-0.6e-3)
    assert odd[0] == pytest.approx(-0.6e-3 + triangle.step() / 2)
    assert odd[triangle.steps] == pytest.approx(2.1e-3 - triangle.step() / 2)
    stop = offset.stop_time(offset.SLICERS, triangle.periods)
    corners = triangle.corners(stop)
    assert corners[1][1] == pytest.approx(2.1e-3 / 50.0)


@pytest.mark.parametrize("after_low, after_high", [(0.95e-3, 1.35e-3), (1.35e-3, 0.95e-3)])
def test_triangle_finds_both_thresholds_of_a_known_slicer(after_low, after_high):
    print(f"a slicer with thresholds {after_low * 1e3:.2f} after a low and {after_high * 1e3:.2f} after a high")
    triangle = offset.plan_triangle(-0.6e-3, 2.1e-3, 50.0)
    for slicer in offset.SLICERS:
        levels = [triangle.level(time) for time in offset.edge_times(triangle.periods)[slicer]]
        model = offset.QuietSlicer(after_low, after_high)
        highs = [model.ones(level, 1) == 1 for level in levels]
        (up, up_where), (down, down_where) = offset.triangle_flips(levels[offset.SKIPPED:],
                                                                   highs[offset.SKIPPED:], highs[0])
        assert up_where == "inside" and down_where == "inside"
        assert abs(up - after_low) <= triangle.step() / 2 + 1e-12
        assert abs(down - after_high) <= triangle.step() / 2 + 1e-12
    with pytest.raises(offset.OffsetError):
        offset.triangle_flips([0.0, 1.0, 2.0], [False, True, True], False)


def test_a_netlist_without_the_path_dac_fails(tmp_path):
    print("the bench stops with a clear error when the cells hold no path_dac")
    cells = "\n".join(path.read_text() for path in sorted((offset.ROOT / "cells").glob("*.sp"))
                      if path.stem != "path_dac")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    with pytest.raises(offset.OffsetError, match="path_dac"):
        offset.Bench(characterise.named_corner("tt"), tmp_path / "header.spice", netlist, tmp_path)


def test_a_triangle_log_with_a_missing_decision_fails():
    print("a triangle's log must hold every period of both slicers")
    triangle = offset.plan_triangle(0.0, 1.2e-3, 50.0)
    lines = ["vdd = 0.7", "slicer_in = 0.001", "slicer_cm = 0.48", "trim_cm_even = 0.47", "trim_cm_odd = 0.47"]
    for slicer in offset.SLICERS:
        lines += [f"q_{slicer}_{period} = 0.7" for period in range(triangle.periods)]
    log = "\n".join(lines) + "\n"
    decision = offset.read_decision(log, offset.SLICERS, triangle.periods)
    assert len(decision.counted("odd")) == triangle.periods - offset.SKIPPED
    with pytest.raises(offset.OffsetError):
        offset.read_decision(log.replace(f"q_odd_{triangle.periods - 1} = 0.7\n", ""), offset.SLICERS,
                             triangle.periods)
    with pytest.raises(offset.OffsetError):
        offset.read_decision(log.replace("q_even_3 = 0.7", "q_even_3 = nan"), offset.SLICERS, triangle.periods)


def test_dac_deck_and_its_nodes_named_as_in_the_even_slicer():
    print("the trim DAC alone at a code, its nodes renamed under xeven; a log without its outputs fails")
    corner = characterise.named_corner("tt")
    deck = offset.dac_deck(corner, "header.spice", "cells.spice", False, -5, (0.48, 0.47), "dac_fine_code-5")
    assert "Xtrim t0 t1 t2 t3 t4 t5 t6 trim_range sense_p sense_n trim_p trim_n vdd 0 trim_dac" in deck
    assert "Vt0 t0 0 0.7" in deck and "Vt1 t1 0 0" in deck and "Vt6 t6 0 0.7" in deck
    assert "Vsense_p sense_p 0 0.48" in deck and deck.rstrip().endswith(".end")
    log = "trim_p = 4.7e-01\ntrim_n = 4.6e-01\nxtrim.tap1 = 3.0e-01\nxtrim.tap2 = 2.0e-01\nvdd = 7.0e-01\n"
    volts = offset.dac_volts(log)
    assert volts == {"xeven.trim_p": 0.47, "xeven.trim_n": 0.46, "xeven.xtrim.tap1": 0.3, "xeven.xtrim.tap2": 0.2}
    with pytest.raises(offset.OffsetError):
        offset.dac_volts(log.replace("trim_n = 4.6e-01\n", ""))


def test_further_window_is_taken_around_the_zero_mode_level():
    print("a further ramp reaches 4.5 mV from the zero-mode level, which lies off the live path's start")
    triangle = offset.plan_triangle(-2.0e-3, 1.5e-3, 220.0)
    assert offset.beyond(triangle, "above", 4.5e-3, -1.0e-3) == pytest.approx((-2.0e-3, 3.5e-3))
    assert offset.beyond(triangle, "below", 4.5e-3, -1.0e-3) == pytest.approx((-5.5e-3, 1.5e-3))
    with pytest.raises(offset.OffsetError):
        offset.beyond(triangle, "above", 4.5e-3, -3.5e-3)


def test_the_path_code_drives_the_path_dac(tmp_path):
    print("the deck drives path0..path7 in two's complement and places the path DAC on eq_p and eq_n")
    corner = characterise.named_corner("tt")
    setting = offset.Setting(False, False, (0, 0), 0.0, False, path=-3)
    triangle = offset.plan_triangle(-0.8e-3, 2.5e-3, 220.0)
    text = offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp", setting, {},
                                {"sl_p": 0.47, "path0": 0.0}, "triangle", offset.SLICERS, triangle)
    bits = [1, 0, 1, 1, 1, 1, 1, 1]
    for bit, value in enumerate(bits):
        assert f"Vpath{bit} path{bit} 0 {0.7 if value else 0}\n" in text
    assert "Xpath path0 path1 path2 path3 path4 path5 path6 path7 eq_p eq_n vdd 0 path_dac" in text
    assert ".nodeset v(path0)" not in text and ".nodeset v(sl_p)=0.47" in text
    assert "rshunt" not in text
    assert text.count("meas tran q_odd_") == triangle.periods
    assert f"0 {offset.RAMP_MAX_STEP:g}\n" in text and offset.RAMP_MAX_STEP == 1e-12
    with pytest.raises(offset.OffsetError):
        offset.decision_deck(corner, tmp_path / "header.sp", tmp_path / "cells.sp",
                             offset.Setting(False, False, (0, 0), 0.0, False, path=128), {}, {}, "bad")


def test_check_distances_come_from_the_logic_package(tmp_path):
    print("both check distances are the reset values of lane_pkg; a package without one fails")
    package = tmp_path / "lane_pkg.sv"
    package.write_text("  localparam logic [REG_WIDTH-1:0] PATH_CHECK_DISTANCE_DEFAULT = 16'd12;\n")
    assert offset.package_default("PATH_CHECK_DISTANCE_DEFAULT", package) == 12
    with pytest.raises(offset.OffsetError):
        offset.package_default("CHECK_DISTANCE_DEFAULT", package)
    package.write_text("  localparam logic [REG_WIDTH-1:0] PATH_CHECK_DISTANCE_DEFAULT = 16'hc;\n")
    with pytest.raises(offset.OffsetError):
        offset.package_default("PATH_CHECK_DISTANCE_DEFAULT", package)
    with pytest.raises(offset.OffsetError):
        offset.package_default("PATH_CHECK_DISTANCE_DEFAULT", tmp_path / "missing.sv")
    assert offset.CHECK_DISTANCE == offset.package_default("CHECK_DISTANCE_DEFAULT") > 0
    assert offset.PATH_CHECK_DISTANCE == offset.package_default("PATH_CHECK_DISTANCE_DEFAULT") > 0


def held_rows_of(residuals, fails=()):
    rows = rows_of(OWN)
    for row, residual in zip(rows, residuals):
        row.update(residual_held_v=residual, held_cal_fail=row["seed"] in fails)
    return rows


def test_held_residual_takes_the_worst_in_both_orders():
    print("residual_held_mv: the largest magnitude over every slicer with held codes, either sign and place")
    for residuals in ([0.4e-3, -13.5e-3, 1.0e-3, 0.2e-3], [0.2e-3, 1.0e-3, -13.5e-3, 0.4e-3],
                      [13.5e-3, 0.2e-3, -6.0e-3, 0.4e-3]):
        figures = offset.summarise(held_rows_of(residuals), (-0.09, 0.088), PATH_ENDS)
        assert figures["residual_held_mv"] == pytest.approx(13.5)
        assert figures["held_cal_failures"] == 0
    print("a corner whose codes are not held prints no held figure")
    assert "residual_held_mv" not in offset.summarise(rows_of(OWN), (-0.09, 0.088), PATH_ENDS)


def test_held_residual_missing_or_garbled_fails():
    print("rows without held codes among rows with them, or a NaN where the held calibration passed, fail")
    rows = held_rows_of([1e-3, 2e-3, 3e-3, 4e-3])
    del rows[2]["residual_held_v"]
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows, (-0.09, 0.088), PATH_ENDS)
    with pytest.raises(offset.OffsetError):
        offset.summarise(held_rows_of([1e-3, math.nan, 3e-3, 4e-3]), (-0.09, 0.088), PATH_ENDS)
    rows = held_rows_of([1e-3, 2e-3, 3e-3, 4e-3])
    del rows[0]["held_cal_fail"]
    with pytest.raises(offset.OffsetError):
        offset.summarise(rows, (-0.09, 0.088), PATH_ENDS)
    print("a slicer whose held calibration failed may lack a flip, and is counted")
    figures = offset.summarise(held_rows_of([1e-3, math.nan, 3e-3, -4e-3], fails={1}), (-0.09, 0.088), PATH_ENDS)
    assert figures["residual_held_mv"] == pytest.approx(4.0)
    assert figures["held_cal_failures"] == 1
    with pytest.raises(offset.OffsetError):
        offset.summarise(held_rows_of([math.nan] * 4, fails={1, 2}), (-0.09, 0.088), PATH_ENDS)


def test_held_flip_moves_down_with_a_higher_trim():
    print("a flip of 1.0 mV at trim 25, LSB 1.5 mV: at trim 28 it lies 4.5 mV lower, at trim 22 4.5 mV higher")
    assert offset.held_flip(1.0e-3, False, 25, 28, 1.5e-3) == pytest.approx(-3.5e-3)
    assert offset.held_flip(1.0e-3, False, 25, 22, 1.5e-3) == pytest.approx(5.5e-3)
    assert offset.held_flip(1.0e-3, False, 25, 25, 1.5e-3) == pytest.approx(1.0e-3)
    print("a flip entered at a bound or a missing LSB gives no held flip")
    with pytest.raises(offset.OffsetError):
        offset.held_flip(4.5e-3, True, 25, 28, 1.5e-3)
    with pytest.raises(offset.OffsetError):
        offset.held_flip(1.0e-3, False, 0, 1, 0.0)


def test_table_carries_the_held_columns(tmp_path):
    print("the per-seed table adds the held columns only where the codes were held")
    rows = []
    for row in held_rows_of([1e-3, -2e-3, 3e-3, 4e-3]):
        row.update({column: 0 for column in offset.COLUMNS if column not in row and not column.endswith("_mv")})
        row.update({column[:-3] + "_v": 0.0 for column in offset.COLUMNS if column.endswith("_mv")})
        row.update(held_cal_code=3, held_path_code=-7, held_centre_v=0.5e-3, held_flip_v=1.5e-3, ohms=50.0,
                   cpu_s=1.0)
        rows.append(row)
    path = tmp_path / "seeds.csv"
    offset.write_table(path, rows)
    header, first = path.read_text().splitlines()[:2]
    assert header.endswith("held_cal_code,held_path_code,held_cal_fail,held_centre_mv,held_flip_mv,residual_held_mv")
    assert first.endswith("3,-7,False,0.500,1.500,1.000")
    offset.write_table(path, rows_of_full())
    assert "held" not in path.read_text().splitlines()[0]


def rows_of_full():
    rows = []
    for row in rows_of(OWN):
        row.update({column: 0 for column in offset.COLUMNS if column not in row and not column.endswith("_mv")})
        row.update({column[:-3] + "_v": 0.0 for column in offset.COLUMNS
                    if column.endswith("_mv") and column[:-3] + "_v" not in row})
        row.update(ohms=50.0, cpu_s=1.0)
        rows.append(row)
    return rows


def test_runs_are_named_from_the_bench_folder(tmp_path):
    print("a run folder is named relative to the bench's folder, so seeds' calibration folders stay apart")
    assert offset.relative(tmp_path / "seed_03" / "cal_0C", tmp_path) == "seed_03/cal_0C"
    assert offset.relative(tmp_path / "seed_03", tmp_path) == "seed_03"
    assert offset.relative("/elsewhere/seed_04", tmp_path) == "seed_04"
