"""Slicer offset bench"""

import argparse
import csv
import math
import os
import re
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from angus import characterise, ngspice
from angus.lanesim import bits_of

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("ctle", "slicer")
SLICERS = ("even", "odd")

# Mismatch, a delvtrand of 30 mV over the root of the fin count on every transistor. A
# positive delvtrand raises an NMOS current in this build of the kit's BSIM-CMG.
SEEDS = 32
SIGMA_ONE_FIN = 30e-3

# logic constants of lane_pkg, offset_cal and ctle_search
TRIM_WIDTH = 7
SIGN = 1 << (TRIM_WIDTH - 1)
TOP = (1 << TRIM_WIDTH) - 1
TRIM_MIN = -SIGN
TRIM_MAX = SIGN - 1

# logic constants of the path step: an 8-bit SAR on the shared path code from the ones of
# both slicers, 8 cycles of wait and 8 words of 8 decisions a slicer at each trial
PATH_WIDTH = 8
PATH_SIGN = 1 << (PATH_WIDTH - 1)
PATH_TOP = (1 << PATH_WIDTH) - 1
PATH_MIN = -PATH_SIGN
PATH_MAX = PATH_SIGN - 1
WAIT_DECISIONS = 64
COUNTED_DECISIONS = 64
QUIET_ONES = 56

# Lane eye height at the slicer input, from the lane bench (schematic) in the CI run of
# commit 7047f2c, 2026-12-19. Its levels bound the search for the fine range's ends.
EYE_HEIGHT = {"tt": 458.9e-3, "ss_hot": 327.7e-3, "ss_cold": 448.9e-3, "ff_cold": 491.8e-3}

# Calibration temperature whose trims and path code each slow corner also holds: the other end
# of 0 to 100 C at the corner's process, supply and passives. The lane calibrates once after
# reset and keeps its codes while the die warms or cools.
HELD_CAL_TEMP = {"ss_hot": 0.0, "ss_cold": 100.0}

# decision runs
# Each slicer decides twice and the first decision is dropped, so the counted one follows
# a decision of its own as in the lane. q is read where the lane's first demux rank samples
# it, 1.5 UI after the slicer's clock edge.
UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 15e-12
CLOCK_DELAY = 10e-12
DECISIONS = 2
SKIPPED = 1
READ_AFTER = 1.5 * UI
PRINT_STEP = 1e-12

# single-decision runs
# The SAR's trials take one decision from the operating point, read between the StrongARM's
# outputs before its clock falls, 62.5 ps plus the clock buffer's delay after the source
# edge. At tt the outputs part by half the supply 20 to 24 ps after the clock arrives.
SINGLE_READ = 55e-12
RESOLVED = 0.5
CONFIRM_ROUNDS = 4

# Integrate with Gear's method and a 2.5 ps step limit, with clocks that set no breakpoints.
# The trapezoidal rule erred as little against 0.5 ps runs, but on the 7-bit cells one ramp
# at ss_cold ran for over 18 CPU minutes under it and finished in 74 s under Gear, which
# costs about 7 % more on the other runs.
METHOD = "gear"
OTHER_METHOD = "trap"
MAX_STEP = 2.5e-12

# Ramps and triangles take a 1 ps step limit. Under 2.5 ps, seed 9's even slicer at ff_cold
# flipped up to 2.6 mV away from where 0.25, 0.5 and 1 ps runs put it, and those three
# agreed within 0.15 mV. A ramp costs about twice as much CPU time under 1 ps.
RAMP_MAX_STEP = 1e-12
CTLE_CODE = 0
PAD_OHMS = 100

# DC transfer and bisections
# Levels are differential volts at the pads.
SWEEP_SPAN = 0.3
SWEEP_STEP = 1e-3
RANGE_STEPS = 10
MISMATCH_STEPS = 4

# Ramps of the live path's input
# A current across sl_p and sl_n moves the slicer input around the level that the quiet path
# holds. A triangle takes a window from RAMP_BELOW under the zero-mode level to RAMP_ABOVE over
# it plus one fine LSB, in steps of at most RAMP_RESOLUTION at the seed's own transimpedance.
# The first step's two-decision runs leave each flip between the zero-mode level and one LSB
# over it, and on the live path a flip after many decisions lay up to 0.6 mV under and 1.0 mV
# over that band at tt. A flip outside is ramped once more from the window's other end to
# RAMP_REACH on its side, because the first decisions of a ramp lay up to about 1 mV off those
# that follow many others. A flip beyond that too is entered at RAMP_REACH, which lies beyond
# the own-residual row, so that row fails rather than pass on a guess.
RAMP_RESOLUTION = 0.6e-3
RAMP_BELOW = 0.8e-3
RAMP_ABOVE = 1.0e-3
RAMP_REACH = 4.5e-3
RAMP_SPARE = 0.98
PROBE_CURRENT = 20e-6
WIRE = "{0.15f*wire_scale}"
NODE_VALUE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$", re.MULTILINE)


class OffsetError(RuntimeError):
    """A run of the offset bench that failed or gave no usable figure."""


def package_default(name, path=ROOT / "rtl" / "lane_pkg.sv"):
    """A register default that the logic's package gives as a sized decimal literal."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OffsetError(f"{path}: {error}") from None
    match = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
    if not match:
        raise OffsetError(f"{path} gives no decimal default for {name}")
    return int(match.group(1))


# check distances of both calibration steps, the registers' reset values
CHECK_DISTANCE = package_default("CHECK_DISTANCE_DEFAULT")
PATH_CHECK_DISTANCE = package_default("PATH_CHECK_DISTANCE_DEFAULT")


# Logic procedures, mirrored from offset_cal, ctle_search and sequencer

def majority(decisions):
    """High when more than half of the decisions are one, so a tie reads low, as in offset_cal."""
    decisions = list(decisions)
    if not decisions:
        raise OffsetError("a majority of no decisions")
    return sum(bool(value) for value in decisions) * 2 > len(decisions)


@dataclass
class Calibration:
    code: dict
    fail: dict
    steps: list = field(default_factory=list)


def calibrate(decide):
    """offset_cal's 7-step SAR on both slicers at once.

    decide(trims) takes {slicer: signed fine code} and returns {slicer: high}.
    The SAR runs on code + 64 and clears a bit that decides high. A result at
    offset-binary 0 is decided once more, because the SAR never tried that
    code, and fails if it still decides high. A result at the top code fails.
    """
    trial = {name: SIGN for name in SLICERS}
    probe_bit = SIGN
    steps = []
    while True:
        codes = {name: trial[name] - SIGN for name in SLICERS}
        high = decide(codes)
        steps.append((codes, dict(high)))
        kept = {name: trial[name] & ~probe_bit if high[name] else trial[name] for name in SLICERS}
        probe_bit >>= 1
        if not probe_bit:
            break
        trial = {name: kept[name] | probe_bit for name in SLICERS}

    result = {name: kept[name] - SIGN for name in SLICERS}
    if any(kept[name] == 0 for name in SLICERS):
        high = decide(result)
        steps.append((dict(result), dict(high)))
        fail = {name: kept[name] == TOP or (kept[name] == 0 and high[name]) for name in SLICERS}
    else:
        fail = {name: kept[name] == TOP for name in SLICERS}
    return Calibration(result, fail, steps)


def shifted(code, distance, up, low=TRIM_MIN, high=TRIM_MAX):
    """A code moved by the check distance, saturated at the rails."""
    moved = code + distance if up else code - distance
    return min(high, max(low, moved))


@dataclass
class FirstStep:
    code: dict
    rail: dict
    check: dict

    def fail(self, slicer):
        return self.rail[slicer] or self.check[slicer] is False

    def failed(self):
        return any(self.fail(slicer) for slicer in SLICERS)


def first_step(decide, distance=CHECK_DISTANCE):
    """The SAR, then the check at result + distance and result - distance on both slicers.

    Both check steps run, as in offset_cal, unless a slicer already ended at a
    rail, where the logic stops before the check. A slicer passes the check
    when it decides high above its result and low below it. check holds
    True, False, or None where the check did not run.
    """
    calibration = calibrate(decide)
    if any(calibration.fail.values()):
        return FirstStep(calibration.code, dict(calibration.fail), {name: None for name in SLICERS})
    above = decide({name: shifted(calibration.code[name], distance, True) for name in SLICERS})
    below = decide({name: shifted(calibration.code[name], distance, False) for name in SLICERS})
    check = {name: bool(above[name]) and not below[name] for name in SLICERS}
    return FirstStep(calibration.code, dict(calibration.fail), check)


def result_edges(calibration, slicer):
    """Codes whose counted decisions settle a SAR result: the result and the code above it.

    At the top rail only the result itself, and at the bottom rail with a
    high repeat only that repeat.
    """
    code = calibration.code[slicer]
    if calibration.fail[slicer]:
        return [code]
    return [code] if code == TRIM_MAX else [code, code + 1]


def settled(calibration, slicer, exact):
    """Whether counted decisions agree with a SAR result at the codes that settle it."""
    code = calibration.code[slicer]
    known = [exact.get((slicer, edge)) for edge in result_edges(calibration, slicer)]
    if calibration.fail[slicer] and code == TRIM_MIN:
        return known == [True]
    return known[0] is False and all(value is True for value in known[1:])


def confirmed_first_step(single, counted, distance=CHECK_DISTANCE, rounds=CONFIRM_ROUNDS):
    """The first step with its SAR on single decisions, settled at each result by counted ones.

    single(trims) and counted(trims) take {slicer: signed fine code} and
    return {slicer: high}, single with None for a slicer that did not
    resolve. A single decision can differ from the counted one only where
    the code lies next to the result, so the result and the code above it
    are decided again by counted decisions. When one of them differs, the
    SAR runs again with every counted decision known. With counted
    decisions that rise with the code, this gives the SAR of counted
    decisions, its result and its rail failures. When the rounds do not
    settle, the SAR runs on counted decisions alone. The check at
    result +- distance takes single decisions, with counted ones for a
    slicer that did not resolve.
    """
    exact = {}

    def settle(codes):
        high = counted(codes)
        for name in SLICERS:
            exact[(name, codes[name])] = bool(high[name])
        return {name: bool(high[name]) for name in SLICERS}

    def decide(codes):
        unknown = [name for name in SLICERS if (name, codes[name]) not in exact]
        seen = single(codes) if unknown else {}
        if any(seen.get(name) is None for name in unknown):
            return settle(codes)
        return {name: exact[(name, codes[name])] if (name, codes[name]) in exact else bool(seen[name])
                for name in SLICERS}

    for _ in range(rounds):
        calibration = calibrate(decide)
        needed = {name: [edge for edge in result_edges(calibration, name) if (name, edge) not in exact]
                  for name in SLICERS}
        while any(needed.values()):
            settle({name: needed[name].pop(0) if needed[name] else calibration.code[name] for name in SLICERS})
        if all(settled(calibration, name, exact) for name in SLICERS):
            break
    else:
        calibration = calibrate(lambda codes: {name: exact[(name, codes[name])] for name in SLICERS}
                                if all((name, codes[name]) in exact for name in SLICERS) else settle(codes))

    if any(calibration.fail.values()):
        return FirstStep(calibration.code, dict(calibration.fail), {name: None for name in SLICERS})

    def check(up):
        codes = {name: shifted(calibration.code[name], distance, up) for name in SLICERS}
        seen = single(codes)
        if any(seen[name] is None for name in SLICERS):
            return counted(codes)
        return seen

    above, below = check(True), check(False)
    return FirstStep(calibration.code, dict(calibration.fail),
                     {name: bool(above[name]) and not below[name] for name in SLICERS})


class QuietSlicer:
    """A noiseless slicer at a fixed input: each decision compares the input with the threshold
    that follows its last decision.

    after_low and after_high are the thresholds after a low and after a high
    decision. An input exactly at a threshold decides low.
    """

    def __init__(self, after_low, after_high, last=False):
        if not (math.isfinite(after_low) and math.isfinite(after_high)):
            raise OffsetError(f"a slicer threshold is not finite ({after_low:g}, {after_high:g})")
        self.after_low = after_low
        self.after_high = after_high
        self.last = bool(last)

    def ones(self, level, count):
        """Ones among count decisions at the level, carrying the last decision on."""
        total = 0
        for _ in range(count):
            self.last = level > (self.after_high if self.last else self.after_low)
            total += self.last
        return total

    def trial(self, level):
        """Ones among the counted decisions of one trial, after the logic's wait."""
        self.ones(level, WAIT_DECISIONS)
        return self.ones(level, COUNTED_DECISIONS)


@dataclass
class PathStep:
    code: int
    rail: bool
    check: dict
    steps: list = field(default_factory=list)

    def fail(self, slicer):
        return self.rail or self.check[slicer] is False

    def failed(self):
        return any(self.fail(slicer) for slicer in SLICERS)


def path_step(ones, distance=PATH_CHECK_DISTANCE):
    """offset_cal's path step: the 8-bit SAR on the shared path code, then the check at +-distance.

    ones(code) returns {slicer: ones among its counted decisions}. A trial is
    high when the ones of both slicers together exceed COUNTED_DECISIONS (a
    tie is low), and a high clears the trial bit. A result at offset-binary 0
    is tried once more, because the SAR never tried that code, and fails if it
    is still high. A result at the top code fails. The check needs at least
    QUIET_ONES ones on each slicer above the result and at most
    COUNTED_DECISIONS - QUIET_ONES below it. check holds True, False, or None
    where the logic stopped at a rail.
    """
    def high_of(counts):
        if set(counts) != set(SLICERS) or any(not 0 <= counts[name] <= COUNTED_DECISIONS for name in SLICERS):
            raise OffsetError(f"ones {counts!r} are not counts of {COUNTED_DECISIONS} decisions of each slicer")
        return sum(counts.values()) > COUNTED_DECISIONS

    trial = probe = PATH_SIGN
    steps = []
    while True:
        counts = ones(trial - PATH_SIGN)
        high = high_of(counts)
        steps.append((trial - PATH_SIGN, dict(counts), high))
        kept = trial & ~probe if high else trial
        probe >>= 1
        if not probe:
            break
        trial = kept | probe

    result = kept - PATH_SIGN
    rail = kept == PATH_TOP
    if kept == 0:
        counts = ones(result)
        rail = high_of(counts)
        steps.append((result, dict(counts), rail))
    if rail:
        return PathStep(result, True, {name: None for name in SLICERS}, steps)
    above = ones(shifted(result, distance, True, PATH_MIN, PATH_MAX))
    below = ones(shifted(result, distance, False, PATH_MIN, PATH_MAX))
    high_of(above), high_of(below)
    check = {name: above[name] >= QUIET_ONES and below[name] <= COUNTED_DECISIONS - QUIET_ONES for name in SLICERS}
    return PathStep(result, False, check, steps)


def emulated_ones(levels, thresholds, last=None):
    """ones(code) for path_step from the slicer input at each code and each slicer's two thresholds.

    levels(code) gives the slicer input, thresholds holds {slicer: (after
    low, after high)}. Each slicer carries its last decision from trial to
    trial, starting low.
    """
    slicers = {name: QuietSlicer(*thresholds[name], (last or {}).get(name, False)) for name in SLICERS}

    def ones(code):
        level = levels(code)
        return {name: slicers[name].trial(level) for name in SLICERS}

    return ones


def eye_centre(upper, lower):
    """Centre of the eye at the slicer input, from the slicer input at the eye's upper and lower pad levels."""
    if not upper > lower:
        raise OffsetError(f"the slicer input at the eye's upper level ({upper * 1e3:.2f} mV) does not lie above "
                          f"the one at its lower level ({lower * 1e3:.2f} mV)")
    return (upper + lower) / 2


def bisect(decide, low, high, steps):
    """Flip point of a decision that turns high as the level rises, after a fixed count of halvings.

    Returns the middle of the last bracket and whether the flip lies inside
    the first one. When either end never moved, the flip lies at or beyond it.
    """
    if not low < high:
        raise OffsetError(f"an empty bracket from {low:g} to {high:g}")
    moved_low = moved_high = False
    for _ in range(steps):
        level = (low + high) / 2
        if decide(level):
            high, moved_high = level, True
        else:
            low, moved_low = level, True
    return (low + high) / 2, moved_low and moved_high


def ramp_flip(levels, highs, rising, before):
    """Flip of one slicer on a ramp, and where it lies: 'inside', 'below' or 'above' the levels.

    levels are the slicer-input levels of the counted decisions in time
    order, highs the decisions, and before the uncounted decision ahead of
    them. On a rising ramp the flip is the middle of the last low and the
    first high, so it is the threshold after a low decision. That low must
    itself follow a low, because a low that follows a high only bounds the
    threshold after a high. On a falling ramp the roles of high and low swap.
    Later decisions, which follow the other way, do not move the flip. A
    flip that no such pair brackets lies 'below' or 'above' and has no value.
    """
    levels = np.asarray(levels, dtype=float)
    highs = [bool(value) for value in highs]
    if levels.ndim != 1 or levels.size < 2 or levels.size != len(highs):
        raise OffsetError(f"a ramp of {levels.size} levels and {len(highs)} decisions")
    steps = np.diff(levels)
    if not np.all(np.isfinite(levels)) or not (np.all(steps > 0) if rising else np.all(steps < 0)):
        raise OffsetError(f"the levels of a {'rising' if rising else 'falling'} ramp do not "
                          f"{'rise' if rising else 'fall'}")
    start = not rising
    history = [bool(before), *highs]
    for index in range(1, len(highs)):
        if highs[index] != start:
            if history[index] == start and history[index - 1] == start:
                return float(levels[index - 1] + levels[index]) / 2, "inside"
            break
    else:
        if highs[0] == start:
            return None, "above" if rising else "below"
    return None, "below" if rising else "above"


def held_flip(flip, bound, trim, held_trim, lsb):
    """A slicer's flip at a held trim, from its flip measured at its own trim at the same temperature.

    A trim one code higher makes the slicer decide high one fine LSB lower,
    so the flip moves down by an LSB for each code that held_trim lies above
    trim. A flip that was not measured, or was entered at a bound, gives none.
    """
    if not lsb > 0:
        raise OffsetError(f"a fine LSB of {lsb:g} V moves no flip")
    if bound:
        raise OffsetError("a flip entered at a bound cannot be moved to another trim")
    return flip - (held_trim - trim) * lsb


def transimpedance(low, high):
    """Volts at the slicer input per ampere across it, from two (current, slicer input) points."""
    (current_low, volts_low), (current_high, volts_high) = low, high
    if not current_high > current_low:
        raise OffsetError(f"two operating points at {current_low:g} and {current_high:g} A give no slope")
    ohms = (volts_high - volts_low) / (current_high - current_low)
    if not math.isfinite(ohms) or not ohms > 0:
        raise OffsetError(f"the slicer input does not rise with the current across it ({ohms:g} ohm)")
    return ohms


@dataclass(frozen=True)
class Ramp:
    """A straight current ramp across the slicer input, sampled once a period by each slicer.

    Decision 0 of each slicer lies one step before the window and is not
    counted. The even slicer's counted decisions span the window, and the
    odd slicer's lie half a step later.
    """

    low: float
    high: float
    counted: int
    rising: bool
    ohms: float

    @property
    def periods(self):
        return self.counted + SKIPPED

    def slope(self):
        """Amperes a second."""
        step = (self.high - self.low) / (self.counted - 1) / self.ohms
        return (step if self.rising else -step) / CLOCK_PERIOD

    def current(self, time):
        first = edge_times(self.periods)["even"][SKIPPED]
        start = (self.low if self.rising else self.high) / self.ohms
        return start + self.slope() * (time - first)

    def corners(self, stop):
        return [(0.0, self.current(0.0)), (stop, self.current(stop))]


def plan_ramp(low, high, rising, ohms):
    """A ramp from low to high volts, or back, in steps of at most RAMP_SPARE x RAMP_RESOLUTION."""
    if not high > low or not ohms > 0:
        raise OffsetError(f"no ramp from {low:g} to {high:g} V at {ohms:g} ohm")
    counted = math.ceil((high - low) / (RAMP_RESOLUTION * RAMP_SPARE)) + 1
    return Ramp(low, high, counted, rising, ohms)


def beyond(ramp, where, reach=RAMP_REACH, centre=0.0):
    """The window from a ramp's far end to centre +-reach on the side of its flip."""
    if where == "below" and centre - reach < ramp.low:
        return centre - reach, ramp.high
    if where == "above" and centre + reach > ramp.high:
        return ramp.low, centre + reach
    raise OffsetError(f"a flip {where} a ramp from {ramp.low:g} to {ramp.high:g} V has no window up to {reach:g} V "
                      f"from {centre:g} V")


@dataclass(frozen=True)
class Triangle:
    """A current ramp across the slicer input that rises from low to high and falls back.

    The even slicer's counted decisions lie at low, low + step and so on up
    to high and back down to low, and the odd slicer's half a step later.
    Decision 0 of each slicer lies one step before the window and is not
    counted.
    """

    low: float
    high: float
    steps: int
    ohms: float

    @property
    def periods(self):
        return 2 * self.steps + 1 + SKIPPED

    def step(self):
        return (self.high - self.low) / self.steps

    def level(self, time):
        first = edge_times(self.periods)["even"][SKIPPED]
        apex = first + self.steps * CLOCK_PERIOD
        if time <= apex:
            return self.low + self.step() * (time - first) / CLOCK_PERIOD
        return self.high - self.step() * (time - apex) / CLOCK_PERIOD

    def current(self, time):
        return self.level(time) / self.ohms

    def corners(self, stop):
        apex = edge_times(self.periods)["even"][SKIPPED] + self.steps * CLOCK_PERIOD
        if not 0 < apex < stop:
            raise OffsetError(f"a triangle turns at {apex:g} s, outside its run of {stop:g} s")
        return [(0.0, self.current(0.0)), (apex, self.current(apex)), (stop, self.current(stop))]

    def levels(self, slicer):
        """The level of each counted decision of a slicer."""
        return [self.level(time) for time in edge_times(self.periods)[slicer][SKIPPED:]]


def plan_triangle(low, high, ohms):
    """A triangle from low to high volts and back, in steps of at most RAMP_SPARE x RAMP_RESOLUTION."""
    if not high > low or not ohms > 0:
        raise OffsetError(f"no triangle from {low:g} to {high:g} V at {ohms:g} ohm")
    return Triangle(low, high, math.ceil((high - low) / (RAMP_RESOLUTION * RAMP_SPARE)), ohms)


def triangle_flips(levels, highs, before):
    """The rising and the falling flip of one slicer on a triangle, each as ramp_flip gives it.

    The rising part runs up to the first decision at the highest level, and
    the falling part takes the rest, after that decision.
    """
    levels = np.asarray(levels, dtype=float)
    highs = [bool(value) for value in highs]
    if levels.ndim != 1 or levels.size != len(highs):
        raise OffsetError(f"a triangle of {levels.size} levels and {len(highs)} decisions")
    apex = int(np.argmax(levels))
    if apex < 1 or apex > levels.size - 3:
        raise OffsetError("a triangle's highest level leaves too few decisions on a side")
    rising = ramp_flip(levels[:apex + 1], highs[:apex + 1], True, before)
    falling = ramp_flip(levels[apex + 1:], highs[apex + 1:], False, highs[apex])
    return rising, falling


# Mismatch

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise OffsetError("a netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(texts):
    """{name: body lines} of every .subckt in the texts."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise OffsetError(f"subcircuit {current} has no .ends")
                current = words[1].lower()
                found[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None:
                found[current].append(line)
    if current is not None:
        raise OffsetError(f"subcircuit {current} has no .ends")
    return found


def fins(line):
    """nfin times nf of a device line."""
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
    if "nfin" not in params:
        raise OffsetError(f"a device line gives no nfin: {line}")
    try:
        count = float(params["nfin"]) * float(params.get("nf", 1))
    except ValueError:
        raise OffsetError(f"a device line has an unreadable nfin or nf: {line}") from None
    if not count > 0:
        raise OffsetError(f"a device line has no fins: {line}")
    return count


def devices(top_lines, library, path=()):
    """{hierarchical ngspice name: nfin * nf} of every transistor under the given lines."""
    found = {}
    for line in top_lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("n"):
            found[".".join(["n", *path, name])] = fins(line)
        elif name.startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            if cell not in library:
                raise OffsetError(f"instance {'.'.join([*path, name])} calls {cell}, which no netlist defines")
            found.update(devices(library[cell], library, (*path, name)))
    return found


def draw(names_fins, seed):
    """delvtrand of every device, drawn from one generator in the order of the sorted names."""
    if not names_fins:
        raise OffsetError("no transistor to draw a threshold for")
    names = sorted(names_fins)
    sigmas = np.array([SIGMA_ONE_FIN / math.sqrt(names_fins[name]) for name in names])
    values = np.random.default_rng(seed).normal(0.0, 1.0, len(names)) * sigmas
    return dict(zip(names, values))


# Decks

@dataclass(frozen=True)
class Setting:
    """Controls of one run: stage 1 muted, coarse range, each slicer's trim, the pad level, zero and the path code."""

    mute: bool
    coarse: bool
    trims: tuple
    level: float
    zero: bool = False
    path: int = 0


ZERO_KEY = (True, False, True, 0.0)
EVEN_DAC = re.compile(r"xeven\.(xtrim\..*|trim_[pn])")
FINE_KEY = (False, False, False, 0.0)

WIRED = ("pad_p", "pad_n", "eq_p", "eq_n", "sl_p", "sl_n", "ck_i_p", "ck_i_n", "ck_even", "ck_odd",
         "d_even", "db_even", "d_odd", "db_odd", "dq_even", "dq_odd")

# Blocks ahead of the limiting amplifier, which a decision run holds at eq_p and eq_n
AHEAD = ("xterm", "xctle", "xpath")
HELD = ("eq_p", "eq_n")


def top_instances(held=False):
    """The lane's slicer path, with one demux latch on each q, or the part behind eq_p and eq_n when held.

    Both latches hold, because their clocks do not run: a held latch loads q
    with the same two gates as a clocked one, and a clock would only add
    time steps.
    """
    lines = [
        "Xterm pad_p pad_n vdd 0 termination",
        "Xctle pad_p pad_n eq_p eq_n code0 code1 code2 code3 mute vdd 0 ctle",
        "Xpath path0 path1 path2 path3 path4 path5 path6 path7 eq_p eq_n vdd 0 path_dac",
        "Xla eq_p eq_n zero 0 sl_p sl_n vdd 0 limiting_amp",
        "Xbuf_i_p ck_i_p ck_even vdd 0 clock_buffer",
        "Xbuf_i_n ck_i_n ck_odd vdd 0 clock_buffer",
        "Xeven sl_p sl_n ck_even te0 te1 te2 te3 te4 te5 te6 trim_range d_even db_even vdd 0 slicer",
        "Xodd sl_p sl_n ck_odd to0 to1 to2 to3 to4 to5 to6 trim_range d_odd db_odd vdd 0 slicer",
        "Xdemux_even d_even 0 vdd dq_even vdd 0 latch",
        "Xdemux_odd d_odd 0 vdd dq_odd vdd 0 latch",
    ]
    if held:
        return [line for line in lines if line.split()[0].lower() not in AHEAD]
    return lines


def ahead(name):
    """Whether a node or a device's hierarchical name lies in a block ahead of the limiting amplifier."""
    parts = name.lower().split(".")
    if parts[0] == "n" and len(parts) > 1:
        parts = parts[1:]
    return parts[0] in AHEAD or (len(parts) == 1 and parts[0] in ("pad_p", "pad_n", *HELD))


def held_levels(volts, vdd):
    """eq_p and eq_n of an operating point, at which a decision run holds them."""
    try:
        levels = {net: float(volts[net]) for net in HELD}
    except (KeyError, TypeError, ValueError) as error:
        raise OffsetError(f"an operating point gives no level for {error} to hold") from None
    for net, value in levels.items():
        if not 0 < value < vdd:
            raise OffsetError(f"{net} reads {value:g} V on a {vdd:g} V supply, which no run can hold")
    return levels


def clock_corners(delay, vdd, periods=DECISIONS):
    """Corners of a clock that is low until delay, as (time, volts), over every decision of a run."""
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    corners = [(0.0, 0.0)]
    for period in range(periods + 1):
        start = delay + period * CLOCK_PERIOD
        corners += [(start, 0.0), (start + CLOCK_EDGE, vdd), (start + CLOCK_EDGE + high, vdd),
                    (start + 2 * CLOCK_EDGE + high, 0.0)]
    return corners


def circuit_lines(corner, setting, transient=False, injection=None, periods=DECISIONS, held=None):
    """Controls, clocks, the input and the path.

    A balanced current source across the pads sets the level. It carries no
    common-mode current, so the pads sit at the common mode that the
    termination sets, as they do in the lane behind the DC blocks. injection,
    a current in amperes or a list of (time, amperes) corners, drives a
    second balanced source across the slicer input. held, a dict of eq_p
    and eq_n volts, replaces the blocks ahead of the limiting amplifier by
    two sources at those levels.
    """
    vdd = corner.vdd
    current = setting.level / (PAD_OHMS * corner.res_scale)
    if held is not None:
        held = held_levels(held, vdd)
    lines = [
        "* supply and controls",
        "Vdd vdd 0 {vdd}",
    ]
    if held is None:
        lines += [*[f"Vcode{bit} code{bit} 0 {vdd if value else 0}" for bit, value in enumerate(bits_of(CTLE_CODE, 4))],
                  f"Vmute mute 0 {vdd if setting.mute else 0}"]
    lines += [
        f"Vrange trim_range 0 {vdd if setting.coarse else 0}",
        f"Vzero zero 0 {vdd if setting.zero else 0}",
    ]
    for prefix, trim in zip(("te", "to"), setting.trims):
        lines += [f"V{prefix}{bit} {prefix}{bit} 0 {vdd if value else 0}"
                  for bit, value in enumerate(bits_of(trim, TRIM_WIDTH))]
    if not PATH_MIN <= setting.path <= PATH_MAX:
        raise OffsetError(f"path code {setting.path} lies outside {PATH_MIN} to {PATH_MAX}")
    if held is None:
        lines += [f"Vpath{bit} path{bit} 0 {vdd if value else 0}"
                  for bit, value in enumerate(bits_of(setting.path, PATH_WIDTH))]

    # in-phase clocks behind 50 ohm, low until the first edge
    # A transient draws them with a behavioural source, because a pulse source's corners are
    # breakpoints and ngspice restarts each at first order with a tenth of a step. The DC
    # sweep did not converge with that source, so DC runs keep the pulse source.
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines += ["", "* clocks"]
    for net, delay in (("ck_i_p", CLOCK_DELAY), ("ck_i_n", CLOCK_DELAY + UI)):
        if transient:
            corners = ", ".join(f"{time:.6e}, {volts:g}" for time, volts in clock_corners(delay, vdd, periods))
            lines.append(f"Bsrc_{net} src_{net} 0 v = pwl(time, {corners})")
        else:
            lines.append(f"Vsrc_{net} src_{net} 0 pulse(0 {vdd} {delay:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                         f"{high:.6e} {CLOCK_PERIOD:.6e})")
        lines.append(f"Rsrc_{net} src_{net} {net} 50")

    if held is None:
        source = ["* input level", f"Iin pad_n pad_p dc {current:.9e}"]
    else:
        source = ["* limiting amplifier input, held at its operating point",
                  *[f"V{net} {net} 0 {held[net]:.9g}" for net in HELD]]
    lines += [
        "",
        *source,
        *injection_lines(injection),
        "",
        "* path",
        *top_instances(held is not None),
        "",
        "* wire loads",
        *[f"Cw_{net} {net} 0 {WIRE}" for net in WIRED if held is None or not ahead(net)],
    ]
    return lines


def injection_lines(injection):
    """The bench-only current source across the slicer input, if any."""
    if injection is None:
        return []
    if isinstance(injection, (int, float)):
        return [f"Iinject sl_n sl_p dc {injection:.9e}"]
    corners = " ".join(f"{time:.6e} {amperes:.9e}" for time, amperes in injection)
    return [f"Iinject sl_n sl_p pwl({corners})"]


def includes(header, netlist):
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            *[f".include {ROOT / 'blocks' / name}.sp" for name in PARENTS]]


def alter_lines(mismatch):
    return [f"alter @{name}[delvtrand]={value:.6e}" for name, value in sorted(mismatch.items())]


# Nets that the bench's sources drive. A nodeset there fights the source, and from a
# reference at other codes it stopped the direct Newton start (then gmin stepping met a
# singular matrix at ss corners), so they get none.
DRIVEN = re.compile(r"(t[eo]\d|code\d|path\d|mute|zero|trim_range|vdd|src_.*)")


def nodeset_lines(volts):
    return [f".nodeset v({node})={value:.6g}" for node, value in sorted(volts.items())
            if not DRIVEN.fullmatch(node)]


def latched_low(vdd):
    """Both SR latches low, so that no operating point sits at their metastable point."""
    return {"d_even": 0.0, "db_even": vdd, "d_odd": 0.0, "db_odd": vdd}


def edge_times(periods=DECISIONS):
    """Middle of each slicer's clock edges at the clock source, one for each decision."""
    times = {}
    for index, name in enumerate(SLICERS):
        edge = CLOCK_DELAY + index * UI + CLOCK_EDGE / 2
        times[name] = [edge + period * CLOCK_PERIOD for period in range(periods)]
    return times


def read_times(periods=DECISIONS):
    """Instants at which each slicer's q holds each of its decisions."""
    return {name: [time + READ_AFTER for time in times] for name, times in edge_times(periods).items()}


def read_slicers(needed):
    """The slicers that a run for the needed ones reads: all those that decide up to the last needed."""
    if not needed or any(name not in SLICERS for name in needed):
        raise OffsetError(f"no run reads the slicers {needed!r}")
    return SLICERS[:max(SLICERS.index(name) for name in needed) + 1]


def stop_time(slicers, periods=DECISIONS):
    """End of a run that reads the given slicers.

    A run that ends within a step or two of a read takes other steps before
    it, so a run that stops before the last slicer's read runs four steps
    past its own, and its decisions match those of a whole run.
    """
    times = read_times(periods)
    last = max(times[name][-1] for name in read_slicers(slicers))
    if last == times[SLICERS[-1]][-1]:
        return last + 1e-12
    return last + 4 * MAX_STEP


def decision_deck(corner, header, netlist, setting, mismatch, nodesets, name, slicers=SLICERS, ramp=None,
                  method=METHOD, held=None, single=False):
    """An operating point at the setting, then clock periods of the slicers up to the last one read.

    A run takes DECISIONS periods, or those of a ramp across the slicer
    input under the ramps' finer step limit. The operating point at its start gives the slicer input's
    differential and common mode and each trim pair's common mode. With
    held, the run leaves out the blocks ahead of the limiting amplifier,
    with their mismatch and nodesets, and holds eq_p and eq_n there. A
    single run takes one decision and reads it between the StrongARM's
    outputs, SINGLE_READ after the clock edge.
    """
    if single and ramp is not None:
        raise OffsetError("a single-decision run takes no ramp")
    periods = 1 if single else DECISIONS if ramp is None else ramp.periods
    times = read_times(periods)
    slicers = read_slicers(slicers)
    stop = stop_time(slicers, periods)
    if single:
        times = {slicer: [edge + SINGLE_READ for edge in edges] for slicer, edges in edge_times(1).items()}
        stop = max(times[slicer][0] for slicer in slicers) + 1e-12
    injection = None if ramp is None else ramp.corners(stop)
    if held is not None:
        mismatch = {device: value for device, value in mismatch.items() if not ahead(device)}
        nodesets = {node: value for node, value in nodesets.items() if not ahead(node)}
    lines = [
        "* Angus offset bench, decision run",
        *includes(header, netlist),
        "",
        *circuit_lines(corner, setting, transient=True, injection=injection, periods=periods, held=held),
        "",
        "* start from the reference operating point",
        *nodeset_lines(nodesets),
        ".option noinit",
        f".option method={method}",
        ".control",
        *alter_lines(mismatch),
        f"tran {PRINT_STEP:g} {stop:.6e} 0 {MAX_STEP if ramp is None else RAMP_MAX_STEP:g}",
        "let slicer_in = v(sl_p) - v(sl_n)",
        "meas tran slicer_in_v find slicer_in at=0",
        'echo "slicer_in = $&slicer_in_v"',
        "meas tran vdd_v find v(vdd) at=0",
        'echo "vdd = $&vdd_v"',
        "let slicer_cm = (v(sl_p) + v(sl_n)) / 2",
        "meas tran slicer_cm_v find slicer_cm at=0",
        'echo "slicer_cm = $&slicer_cm_v"',
    ]
    for slicer in SLICERS:
        lines += [f"let trim_cm_{slicer} = (v(x{slicer}.trim_p) + v(x{slicer}.trim_n)) / 2",
                  f"meas tran trim_cm_{slicer}_v find trim_cm_{slicer} at=0",
                  f'echo "trim_cm_{slicer} = $&trim_cm_{slicer}_v"']
    for slicer in slicers:
        if single:
            lines += [f"let outputs_{slicer} = v(x{slicer}.decide_p) - v(x{slicer}.decide_n)",
                      f"meas tran outputs_{slicer}_v find outputs_{slicer} at={times[slicer][0]:.6e}",
                      f'echo "outputs_{slicer} = $&outputs_{slicer}_v"']
            continue
        for period, at in enumerate(times[slicer]):
            lines += [f"meas tran q_{slicer}_{period}_v find v(d_{slicer}) at={at:.6e}",
                      f'echo "q_{slicer}_{period} = $&q_{slicer}_{period}_v"']
    lines += [f"echo {name}_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point_deck(corner, header, netlist, setting, nodesets, name, mismatch=None, injection=None):
    """The operating point at a setting, every node printed."""
    if nodesets:
        start = [*nodeset_lines(nodesets), ".option rshunt=1e12"]
    else:
        start = [*nodeset_lines(latched_low(corner.vdd)), *characterise.OPERATING_POINT]
    return point_deck("reference operating point", header, netlist,
                      [*circuit_lines(corner, setting, injection=injection), ""], start, name, mismatch)


def point_deck(title, header, netlist, circuit, start, name, mismatch=None):
    """An operating point of the circuit lines from the start lines, every node printed."""
    lines = [
        f"* Angus offset bench, {title}",
        *includes(header, netlist),
        "",
        *circuit,
        *start,
        ".control",
        *alter_lines(mismatch or {}),
        "op",
        "print all",
        f"echo {name}_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dac_deck(corner, header, netlist, coarse, code, sense, name):
    """One trim DAC alone at a code, its sense inputs held at the given slicer-input volts."""
    vdd = corner.vdd
    circuit = [
        "Vdd vdd 0 {vdd}",
        f"Vrange trim_range 0 {vdd if coarse else 0}",
        *[f"Vt{bit} t{bit} 0 {vdd if value else 0}" for bit, value in enumerate(bits_of(code, TRIM_WIDTH))],
        f"Vsense_p sense_p 0 {sense[0]:.9g}",
        f"Vsense_n sense_n 0 {sense[1]:.9g}",
        "Xtrim t0 t1 t2 t3 t4 t5 t6 trim_range sense_p sense_n trim_p trim_n vdd 0 trim_dac",
    ]
    return point_deck("trim DAC operating point", header, netlist, circuit, characterise.OPERATING_POINT, name)


def path_dac_deck(corner, header, netlist, code, outputs, name):
    """The path DAC alone at a code, its outputs held at the given volts."""
    vdd = corner.vdd
    circuit = [
        "Vdd vdd 0 {vdd}",
        *[f"Vpath{bit} path{bit} 0 {vdd if value else 0}" for bit, value in enumerate(bits_of(code, PATH_WIDTH))],
        f"Vout_p eq_p 0 {outputs[0]:.9g}",
        f"Vout_n eq_n 0 {outputs[1]:.9g}",
        next(line for line in top_instances() if line.startswith("Xpath ")),
    ]
    return point_deck("path DAC operating point", header, netlist, circuit, characterise.OPERATING_POINT, name)


def path_dac_volts(log):
    """The path DAC's inner nodes of an operating-point log, named as in the path."""
    values = {node.lower(): float(volts) for node, volts in NODE_VALUE.findall(log)}
    inner = {node: volts for node, volts in values.items() if node.startswith("xpath.")}
    if len(inner) < 4:
        raise OffsetError("the path DAC's operating point lists too few nodes")
    return inner


def dac_volts(log):
    """The trim DAC's nodes of an operating-point log, named as in the even slicer of the path."""
    values = {node.lower(): float(volts) for node, volts in NODE_VALUE.findall(log)}
    named = {f"xeven.{node}": volts for node, volts in values.items() if node.startswith("xtrim.")}
    for port in ("trim_p", "trim_n"):
        if port not in values:
            raise OffsetError(f"the trim DAC's operating point lacks {port}")
        named[f"xeven.{port}"] = values[port]
    if len(named) < 4:
        raise OffsetError("the trim DAC's operating point lists too few nodes")
    return named


def sweep_deck(corner, header, netlist, nodesets, name):
    """DC transfer from the pad level to the slicer input, stage 1 on, fine code 0."""
    scale = 1 / (PAD_OHMS * corner.res_scale)
    points = int(round(SWEEP_SPAN / SWEEP_STEP))
    lines = [
        "* Angus offset bench, DC transfer",
        *includes(header, netlist),
        "",
        *circuit_lines(corner, Setting(False, False, (0, 0), 0.0)),
        "",
        *nodeset_lines(nodesets),
        ".option rshunt=1e12",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Iin {-points * SWEEP_STEP * scale:.9e} {points * SWEEP_STEP * scale:.9e} {SWEEP_STEP * scale:.9e}",
        "let level = v(pad_p) - v(pad_n)",
        "let slicer_in = v(sl_p) - v(sl_n)",
        f"wrdata {name}.txt level slicer_in",
        f"echo {name}_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Reading runs

def echoed(log, name):
    """A finite value that a deck echoed as 'name = value'."""
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise OffsetError(f"the log holds no value for {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise OffsetError(f"{name} = {match.group(1)} is not a number") from None
    if not math.isfinite(value):
        raise OffsetError(f"{name} = {match.group(1)} is not finite")
    return value


@dataclass
class Decision:
    highs: dict
    slicer_in: float
    slicer_cm: float = math.nan
    trim_cm: dict = field(default_factory=dict)

    def counted(self, slicer):
        if slicer not in self.highs:
            raise OffsetError(f"the run did not read the {slicer} slicer")
        return self.highs[slicer][SKIPPED:]

    def high(self, slicer):
        """Majority of the counted decisions."""
        return majority(self.counted(slicer))

    def all_right(self, slicer, one):
        """Every counted decision equal to the expected bit."""
        return all(value == one for value in self.counted(slicer))

    def cm_gap(self, slicer):
        """The trim pair's common mode less the slicer input's, at the run's operating point."""
        if slicer not in self.trim_cm:
            raise OffsetError(f"the run gave no trim common mode of the {slicer} slicer")
        return self.trim_cm[slicer] - self.slicer_cm


def read_decision(log, slicers=SLICERS, periods=DECISIONS):
    vdd = echoed(log, "vdd")
    if not vdd > 0:
        raise OffsetError(f"the supply reads {vdd:g} V")
    highs = {}
    for slicer in read_slicers(slicers):
        values = [echoed(log, f"q_{slicer}_{period}") for period in range(periods)]
        for value in values:
            if not -0.25 * vdd < value < 1.25 * vdd:
                raise OffsetError(f"q of the {slicer} slicer reads {value:g} V on a {vdd:g} V supply")
        highs[slicer] = [value > vdd / 2 for value in values]
    levels = {name: echoed(log, name) for name in ("slicer_cm", *[f"trim_cm_{slicer}" for slicer in SLICERS])}
    for name, value in levels.items():
        if not 0 < value < vdd:
            raise OffsetError(f"{name} reads {value:g} V on a {vdd:g} V supply")
    return Decision(highs, echoed(log, "slicer_in"), levels["slicer_cm"],
                    {slicer: levels[f"trim_cm_{slicer}"] for slicer in SLICERS})


def read_single(log, slicers=SLICERS):
    """Each slicer's single decision: True, False, or None while its StrongARM's outputs lie within
    RESOLVED x vdd of each other.

    decide_n falls when in_p wins, which sets q, so a high decision leaves
    decide_p above decide_n.
    """
    vdd = echoed(log, "vdd")
    if not vdd > 0:
        raise OffsetError(f"the supply reads {vdd:g} V")
    highs = {}
    for slicer in read_slicers(slicers):
        value = echoed(log, f"outputs_{slicer}")
        if not abs(value) < 1.25 * vdd:
            raise OffsetError(f"the {slicer} StrongARM's outputs differ by {value:g} V on a {vdd:g} V supply")
        highs[slicer] = None if abs(value) < RESOLVED * vdd else value > 0
    return highs


def node_volts(log):
    """Node voltages that an operating-point run printed, device-internal nodes left out."""
    values = {node.lower(): float(volts) for node, volts in NODE_VALUE.findall(log)}
    if len(values) < 50:
        raise OffsetError("the operating-point log lists too few nodes")
    return values


def read_sweep(path):
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise OffsetError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 11:
        raise OffsetError(f"{path} is not a table of sweep, level and slicer input with at least 11 rows")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 1]) <= 0):
        raise OffsetError(f"{path} holds a NaN or a level that does not rise")
    return table[:, 1], table[:, 2]


# Path figures

def small_signal_gain(levels, slicer_in):
    """Slope of the slicer input against the pad level at zero, from the two nearest points."""
    levels = np.asarray(levels, dtype=float)
    slicer_in = np.asarray(slicer_in, dtype=float)
    centre = int(np.argmin(np.abs(levels)))
    if centre == 0 or centre == levels.size - 1:
        raise OffsetError("the DC transfer does not straddle zero")
    gain = (slicer_in[centre + 1] - slicer_in[centre - 1]) / (levels[centre + 1] - levels[centre - 1])
    if not gain > 0:
        raise OffsetError(f"the path inverts or has no gain ({gain:g})")
    return float(gain)


def level_for(target, levels, slicer_in):
    """Pad level at which the slicer input reaches target, on the rising part of the transfer."""
    levels = np.asarray(levels, dtype=float)
    slicer_in = np.asarray(slicer_in, dtype=float)
    if np.any(np.diff(slicer_in) <= 0):
        raise OffsetError("the DC transfer is not monotonic")
    if not slicer_in[0] < target < slicer_in[-1]:
        raise OffsetError(f"the path cannot reach {target * 1e3:.1f} mV at the slicer input "
                          f"({slicer_in[0] * 1e3:.1f} to {slicer_in[-1] * 1e3:.1f} mV)")
    return float(np.interp(target, slicer_in, levels))


def slicer_volts(volts):
    """Slicer-input differential of an operating point."""
    try:
        return volts["sl_p"] - volts["sl_n"]
    except KeyError as error:
        raise OffsetError(f"an operating point lacks {error}") from None


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [value for value in values]
    if not values:
        raise OffsetError("a worst of no values")
    return max(values, key=abs)


def summarise(rows, fine_ends, path_ends):
    """The bench's figures from the per-slicer rows and the fine and path range ends, in volts.

    A slicer whose first step failed may have no flip (NaN). The other flips,
    residuals, memories, leaks, path offsets and gaps must all be finite.
    """
    if not rows:
        raise OffsetError("no seed was measured")
    try:
        own = np.array([row["own_offset_v"] for row in rows], dtype=float)
        flips = np.array([row["own_flip_v"] for row in rows], dtype=float)
        residuals = np.array([row["residual_v"] for row in rows], dtype=float)
        memory = np.array([row["memory_v"] for row in rows], dtype=float)
        leak = np.array([row["zero_level_v"] for row in rows], dtype=float)
        path = np.array([row["path_offset_v"] for row in rows if row["slicer"] == SLICERS[0]], dtype=float)
        gaps = np.array([row["cm_gap_v"] for row in rows], dtype=float)
        failed = np.array([bool(row["cal_fail"]) for row in rows])
        failures = {row["seed"] for row in rows if row["cal_fail"] or row["path_fail"]}
        check_failures = {row["seed"] for row in rows if row["check"] == "fail"}
        path_failures = {row["seed"] for row in rows if row["path_fail"]}
        seeds = {row["seed"] for row in rows}
    except (KeyError, TypeError, ValueError) as error:
        raise OffsetError(f"a per-seed row is incomplete or garbled ({error!r})") from None
    if own.size < 2 or path.size < 2:
        raise OffsetError("fewer than two slicers or seeds were measured")
    for name, values in (("own offsets", own), ("zero-mode levels", leak), ("path offsets", path),
                         ("common-mode gaps", gaps)):
        if not np.all(np.isfinite(values)):
            raise OffsetError(f"the {name} are missing or not finite")
    for name, values in (("flips", flips), ("residuals", residuals), ("memories", memory)):
        if not np.all(np.isfinite(values[~failed])):
            raise OffsetError(f"the {name} of slicers that passed the first step are missing or not finite")
    measured = np.isfinite(flips) & np.isfinite(memory) & np.isfinite(residuals)
    if not measured.any():
        raise OffsetError("no slicer's flip was measured")
    low, high = fine_ends
    if not low < 0 < high:
        raise OffsetError(f"the fine range does not straddle zero ({low * 1e3:.1f} to {high * 1e3:.1f} mV)")
    path_low, path_high = path_ends
    if not path_low < 0 < path_high:
        raise OffsetError(f"the path range does not straddle zero ({path_low * 1e3:.1f} to {path_high * 1e3:.1f} mV)")
    figures = {}
    held = [row for row in rows if "residual_held_v" in row]
    if held:
        if len(held) != len(rows):
            raise OffsetError(f"{len(held)} of {len(rows)} per-seed rows carry a residual with held codes")
        try:
            residual_held = np.array([row["residual_held_v"] for row in rows], dtype=float)
            held_failed = np.array([bool(row["held_cal_fail"]) for row in rows])
            held_failures = {row["seed"] for row in rows if row["held_cal_fail"]}
        except (KeyError, TypeError, ValueError) as error:
            raise OffsetError(f"a per-seed row's held codes are incomplete or garbled ({error!r})") from None
        if not np.all(np.isfinite(residual_held[~held_failed])):
            raise OffsetError("the residuals with held codes of slicers whose calibration passed are missing or "
                              "not finite")
        if not np.isfinite(residual_held).any():
            raise OffsetError("no residual with held codes was measured")
        figures = {"residual_held_mv": float(np.max(np.abs(residual_held[np.isfinite(residual_held)]))) * 1e3,
                   "held_cal_failures": len(held_failures)}
    own_sigma = float(np.std(own, ddof=1))
    path_sigma = float(np.std(path, ddof=1))
    fine_range = min(-low, high)
    path_range = min(-path_low, path_high)
    return {
        "residual_mv": float(np.max(np.abs(residuals[measured]))) * 1e3,
        "path_sigma_mv": path_sigma * 1e3,
        "path_range_mv": path_range * 1e3,
        "path_range_sigmas": path_range / path_sigma if path_sigma > 0 else math.inf,
        "path_offset_mv": float(np.max(np.abs(path))) * 1e3,
        "cal_failures": len(failures),
        "check_failures": len(check_failures),
        "path_failures": len(path_failures),
        "own_sigma_mv": own_sigma * 1e3,
        "fine_range_mv": fine_range * 1e3,
        "fine_range_sigmas": fine_range / own_sigma if own_sigma > 0 else math.inf,
        "trim_cm_gap_mv": float(np.max(np.abs(gaps))) * 1e3,
        "own_residual_mv": float(np.max(np.abs(flips[measured]))) * 1e3,
        "own_flips_measured": int(np.count_nonzero(measured)),
        "own_flip_bounds": sum(bool(row.get("flip_bound", False)) for row in rows),
        "zero_leak_mv": float(np.max(np.abs(leak))) * 1e3,
        "memory_mv": float(np.max(np.abs(memory[measured]))) * 1e3,
        "seeds": len(seeds),
        **figures,
    }


# Bench

@dataclass
class Calibrated:
    """What CAL leaves under one mismatch draw, with the quiet path's operating points that it solved."""

    step: FirstStep
    trims: tuple
    zero_level: float
    trial: PathStep
    path: PathStep
    flips: dict
    guess: dict
    points: dict
    bases: dict
    level: object


class Bench:
    """Decision runs of one corner, with their reference operating points and CPU count."""

    def __init__(self, corner, header, netlist, folder, jobs=1):
        if corner.name not in EYE_HEIGHT:
            raise OffsetError(f"no lane eye height is known for corner {corner.name}")
        self.corner = corner
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.jobs = jobs
        texts = [self.netlist.read_text(), *[(ROOT / "blocks" / f"{name}.sp").read_text() for name in PARENTS]]
        library = subcircuits(texts)
        if "path_dac" not in library:
            raise OffsetError(f"the netlist {self.netlist} defines no path_dac, which the bench places on eq_p and eq_n")
        self.devices = devices(top_instances(), library)
        self.cpu = 0.0
        self.spent = []
        self.lock = threading.Lock()
        self.bases = {}
        self.moves = {}
        self.code_volts = {}
        self.path_volts = {}
        self.dac_lock = threading.Lock()
        self.other = None
        self.root = self.folder

    def run(self, text, place, name, tally=None):
        result = ngspice.run_text(text, place, name)
        with self.lock:
            self.cpu += result.cpu_s
            self.spent.append((relative(place, self.root), name, result.cpu_s))
        if tally is not None:
            tally.append(result.cpu_s)
        return result.log

    def nodesets(self, setting, bases=None):
        """The nearest reference operating point, with each trim DAC moved to its code.

        Each DAC's nodes move by what they moved in the mismatch-free path
        between code 0 and the run's code. The StrongARM's floating tail
        follows the higher of its gates, so it keeps the reference's level.
        Sums of single-bit moves put the coarse range's code logic at twice
        the supply or below ground, from which every coarse run fell back to
        gmin stepping, so the moves are taken at each code and each DAC node
        is held within the rails.
        """
        bases = self.bases if bases is None else bases
        keys = [key for key in bases if key[:3] == (setting.mute, setting.coarse, setting.zero)]
        if not keys:
            raise OffsetError(f"no reference operating point for mute {setting.mute}, coarse {setting.coarse}, "
                              f"zero {setting.zero}")
        volts = dict(bases[min(keys, key=lambda key: abs(key[3] - setting.level))])
        for slicer, trim in zip(SLICERS, setting.trims):
            for node, delta in self.dac_moves(setting.coarse, trim).items():
                target = f"x{slicer}." + node.split(".", 1)[1]
                if target in volts:
                    volts[target] = min(self.corner.vdd, max(0.0, volts[target] + delta))
        return volts

    def dac_moves(self, coarse, code):
        """Moves of the even DAC's nodes from code 0 to a code, mismatch-free.

        A deck with the DAC alone, its sense inputs held where the path holds
        them, solves each code once. The DAC draws no DC current from the
        path, so its nodes take the same values as in the whole path, at
        about a tenth of the CPU time of an operating point of the path.
        """
        if code == 0:
            return {}
        with self.dac_lock:
            key = (coarse, code)
            if key not in self.moves:
                base = self.bases[(False, coarse, False, 0.0)]
                sense = (base["sl_p"], base["sl_n"])
                place = self.folder / "reference"
                points = []
                for value in (0, code):
                    name = f"dac_{'coarse' if coarse else 'fine'}_code{value:+d}"
                    if (coarse, value) not in self.code_volts:
                        text = dac_deck(self.corner, self.header, self.netlist, coarse, value, sense, name)
                        self.code_volts[(coarse, value)] = dac_volts(self.run(text, place, name))
                    points.append(self.code_volts[(coarse, value)])
                self.moves[key] = {node: points[1][node] - points[0][node] for node in points[1]
                                   if node in points[0] and EVEN_DAC.fullmatch(node)}
            return self.moves[key]

    def path_moved(self, volts, code_from, code_to):
        """An operating point's volts with the path DAC's inner nodes moved from one code to another.

        Each code is solved once, mismatch-free, on a deck of the DAC alone with
        its outputs held where the reference path holds them. From the nodes of
        another code, the DAC's start-up and bias nodes stopped the direct
        solution of the path, which then fell back to gmin stepping.
        """
        points = []
        with self.dac_lock:
            base = self.bases[FINE_KEY]
            for code in (code_from, code_to):
                if code not in self.path_volts:
                    name = f"path_dac_code{code:+d}"
                    text = path_dac_deck(self.corner, self.header, self.netlist, code, (base["eq_p"], base["eq_n"]),
                                         name)
                    self.path_volts[code] = path_dac_volts(self.run(text, self.folder / "reference", name))
                points.append(self.path_volts[code])
        moved = dict(volts)
        for node, value in points[1].items():
            if node in moved and node in points[0]:
                moved[node] = min(self.corner.vdd, max(0.0, moved[node] + value - points[0][node]))
        return moved

    def operating_point(self, setting, name, start=None, mismatch=None, place=None, tally=None, injection=None):
        """An operating point with both SR latches low.

        Gmin stepping leaves the latches at their metastable point whatever
        the nodesets, so such a point is solved again from itself with the
        latches set low.
        """
        place = place or self.folder / "reference"
        volts = self.solve(setting, name, start, mismatch, place, tally, injection)
        if not self.latched(volts):
            volts = self.solve(setting, f"{name}_latched", {**volts, **latched_low(self.corner.vdd)}, mismatch,
                               place, tally, injection)
            if not self.latched(volts):
                raise OffsetError(f"the operating point {name} leaves an SR latch undecided")
        return volts

    def solve(self, setting, name, start, mismatch, place, tally, injection=None):
        """One operating point from the given start.

        From some starts the direct solution met a singular matrix before gmin
        stepping began, which the runner counts as a failure, so such a point
        is solved once more by gmin stepping from the latches alone.
        """
        text = operating_point_deck(self.corner, self.header, self.netlist, setting, start, name, mismatch, injection)
        try:
            return node_volts(self.run(text, place, name, tally))
        except ngspice.NgspiceError as error:
            if not start:
                raise
            print(f"{name}: {error}; solved again by gmin stepping", flush=True)
        text = operating_point_deck(self.corner, self.header, self.netlist, setting, None, f"{name}_stepped",
                                    mismatch, injection)
        return node_volts(self.run(text, place, f"{name}_stepped", tally))

    def latched(self, volts):
        low = all(volts.get(net, math.inf) < 0.1 * self.corner.vdd for net in ("d_even", "d_odd"))
        return low and all(volts.get(net, -math.inf) > 0.9 * self.corner.vdd for net in ("db_even", "db_odd"))

    def decide(self, setting, mismatch, place, name, tally=None, bases=None, slicers=SLICERS, ramp=None,
               start=None, held=None):
        """A decision run from the nodesets of the setting, or from a solved start.

        No run carries shunt resistors, because with them transients of the
        7-bit DAC stopped on a time step too small at a code source at ff_cold
        under every integration method. A start that meets a singular matrix
        before gmin stepping fails in the runner, so the run is made once more
        from the operating point that the operating-point decks solve at the
        setting. A transient from there that still stops is run with the
        trapezoidal rule.
        """
        nodesets = self.nodesets(setting, bases) if start is None else start
        periods = DECISIONS if ramp is None else ramp.periods
        text = decision_deck(self.corner, self.header, self.netlist, setting, mismatch, nodesets, name, slicers, ramp,
                             held=held)
        try:
            return read_decision(self.run(text, place, name, tally), slicers, periods)
        except ngspice.NgspiceError as error:
            print(f"{name}: {error}; run again from its operating point", flush=True)
        injection = None if ramp is None else ramp.current(0.0)
        start = self.operating_point(setting, f"{name}_start", nodesets, mismatch, place, tally, injection)
        text = decision_deck(self.corner, self.header, self.netlist, setting, mismatch, start, f"{name}_again",
                             slicers, ramp, held=held)
        try:
            return read_decision(self.run(text, place, f"{name}_again", tally), slicers, periods)
        except ngspice.NgspiceError as error:
            print(f"{name}_again: {error}; run again with the trapezoidal rule", flush=True)
        text = decision_deck(self.corner, self.header, self.netlist, setting, mismatch, start, f"{name}_{OTHER_METHOD}",
                             slicers, ramp, OTHER_METHOD, held)
        return read_decision(self.run(text, place, f"{name}_{OTHER_METHOD}", tally), slicers, periods)

    def single(self, setting, mismatch, place, name, tally, bases, held):
        """Each slicer's single decision from the nodesets of the setting, None where it did not resolve.

        A run that stops is left to a two-period run, so its error is not
        repeated here.
        """
        text = decision_deck(self.corner, self.header, self.netlist, setting, mismatch, self.nodesets(setting, bases),
                             name, held=held, single=True)
        try:
            return read_single(self.run(text, place, name, tally))
        except ngspice.NgspiceError:
            print(f"{name}: the single-decision run did not finish, so two-period runs decide", flush=True)
            return {slicer: None for slicer in SLICERS}

    def seed_bases(self, mismatch, place, tally):
        """The reference points of the decision settings under a seed's mismatch.

        A seed can move the trim DACs' servos far from their mismatch-free
        state, and a decision run started from that state fell back to gmin
        stepping. Each point is solved with the whole mismatch from the
        mismatch-free one, and in steps of a quarter of the mismatch when that
        fails.
        """
        bases = {}
        for key, name in self.decision_keys():
            setting = Setting(key[0], key[1], (0, 0), key[3], key[2])
            try:
                bases[key] = self.operating_point(setting, name, self.bases[key], mismatch, place, tally)
                continue
            except (OffsetError, ngspice.NgspiceError) as error:
                print(f"{place.name} {name}: {error}; solved again in quarters of the mismatch", flush=True)
            volts = self.bases[key]
            for step in range(1, MISMATCH_STEPS + 1):
                share = {device: value * step / MISMATCH_STEPS for device, value in mismatch.items()}
                volts = self.operating_point(setting, f"{name}_{step}", volts, share, place, tally)
            bases[key] = volts
        return bases

    def decision_keys(self):
        return ((ZERO_KEY, "op_zero"), (FINE_KEY, "op_fine"))

    def reference(self):
        """Mismatch-free transfer, eye levels, reference operating points and the fine range ends."""
        print("reference: operating point, stage 1 on, fine range", flush=True)
        plain = Setting(False, False, (0, 0), 0.0)
        self.bases[FINE_KEY] = self.operating_point(plain, "op_fine")

        # DC transfer, gain and eye levels
        print("reference: DC transfer from the pads to the slicer input", flush=True)
        text = sweep_deck(self.corner, self.header, self.netlist, self.bases[FINE_KEY], "sweep")
        self.run(text, self.folder / "reference", "sweep")
        levels, slicer_in = read_sweep(self.folder / "reference" / "sweep.txt")
        self.levels, self.slicer_in = levels, slicer_in
        self.gain = small_signal_gain(levels, slicer_in)
        height = EYE_HEIGHT[self.corner.name]
        self.top = level_for(height / 2, levels, slicer_in)
        self.bottom = level_for(-height / 2, levels, slicer_in)
        print(f"reference: gain {self.gain:.3f} from pads to slicer, eye levels {self.bottom * 1e3:.2f} and "
              f"{self.top * 1e3:.2f} mV at the pads for +-{height / 2 * 1e3:.2f} mV", flush=True)

        # operating points of the other settings
        start = self.bases[FINE_KEY]
        print("reference: operating point op_zero", flush=True)
        self.bases[ZERO_KEY] = self.operating_point(Setting(True, False, (0, 0), 0.0, True), "op_zero", start)

        print(f"reference: zero mode holds {slicer_volts(self.bases[ZERO_KEY]) * 1e3:.3f} mV at the slicer input",
              flush=True)

        # fine range ends
        print(f"reference: fine range ends, {RANGE_STEPS} halvings each", flush=True)
        place = self.folder / "reference"

        def end(slicer, code, low, high):
            trims = (code, 0) if slicer == "even" else (0, code)
            names = iter(range(1, RANGE_STEPS + 1))

            # solve each level first, for the levels at which the run holds eq_p and eq_n
            def decide(level):
                name = f"range_{slicer}_{next(names)}"
                setting = Setting(False, False, trims, level)
                start = self.operating_point(setting, f"op_{name}", self.nodesets(setting), place=place)
                return self.decide(setting, {}, place, name, slicers=(slicer,), start=start,
                                   held=held_levels(start, self.corner.vdd)).high(slicer)

            flip, inside = bisect(decide, low, high, RANGE_STEPS)
            if not inside:
                raise OffsetError(f"the fine range end at code {code} lies beyond the eye levels")
            return -float(np.interp(flip, levels, slicer_in))

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            low = pool.submit(end, "even", TRIM_MIN, 0.0, self.top)
            high = pool.submit(end, "odd", TRIM_MAX, self.bottom, 0.0)
            ends = (low.result(), high.result())
        self.fine_ends = ends
        self.fine_lsb = (ends[1] - ends[0]) / (TRIM_MAX - TRIM_MIN)
        print(f"reference: fine range {ends[0] * 1e3:.2f} to {ends[1] * 1e3:.2f} mV at the slicer input, "
              f"LSB {self.fine_lsb * 1e3:.3f} mV", flush=True)

        # measure the path DAC's range
        print("reference: path DAC at its rails, stage 1 on", flush=True)
        start = self.bases[FINE_KEY]
        rails = [self.operating_point(Setting(False, False, (0, 0), 0.0, path=code), f"op_path{code:+d}",
                                      self.path_moved(start, 0, code)) for code in (PATH_MIN, PATH_MAX)]
        self.path_ends = tuple(slicer_volts(volts) - slicer_volts(start) for volts in rails)
        self.path_lsb = (self.path_ends[1] - self.path_ends[0]) / (PATH_MAX - PATH_MIN)
        if not self.path_ends[0] < 0 < self.path_ends[1]:
            raise OffsetError(f"the path DAC moves the slicer input by {self.path_ends[0] * 1e3:.2f} and "
                              f"{self.path_ends[1] * 1e3:.2f} mV at its rails, which do not straddle code 0")
        print(f"reference: path range {self.path_ends[0] * 1e3:.2f} to {self.path_ends[1] * 1e3:.2f} mV at the "
              f"slicer input, LSB {self.path_lsb * 1e3:.3f} mV", flush=True)
        return ends

    def live_flips(self, trims, code, quiet, zero_level, step, mismatch, place, tally, runs):
        """Each slicer's thresholds after a low and after a high decision, with stage 1 on and the input quiet.

        One triangle of current across the slicer input rises through the
        window that the first step leaves around the zero-mode level and falls
        back, and both slicers decide on it. Two operating points, with no
        current and with PROBE_CURRENT, give the transimpedance under the
        seed's mismatch. The thresholds are slicer-input volts.
        """
        setting = Setting(False, False, trims, 0.0, path=code)
        pushed = self.operating_point(setting, "op_quiet_pushed", quiet, mismatch, place, tally, PROBE_CURRENT)
        start = slicer_volts(quiet)
        ohms = transimpedance((0.0, start), (PROBE_CURRENT, slicer_volts(pushed)))
        centre = zero_level - start
        triangle = plan_triangle(centre - RAMP_BELOW, centre + self.fine_lsb + RAMP_ABOVE, ohms)
        runs.append("triangle")
        held = held_levels(quiet, self.corner.vdd)
        decision = self.decide(setting, mismatch, place, "triangle", tally, slicers=SLICERS, ramp=triangle,
                               start=quiet, held=held)
        steps = [triangle.step()]
        result = {slicer: {"gaps": [decision.cm_gap(slicer)]} for slicer in SLICERS}
        found = {slicer: dict(zip(("up", "down"), triangle_flips(triangle.levels(slicer), decision.counted(slicer),
                                                                 decision.highs[slicer][SKIPPED - 1])))
                 for slicer in SLICERS}

        for direction, rising in (("up", True), ("down", False)):
            # one more ramp beyond the side of a flip that lies outside, for the slicers that passed
            first = {slicer: found[slicer][direction][1] for slicer in SLICERS}
            outside = {first[slicer] for slicer in SLICERS if first[slicer] != "inside" and not step.fail(slicer)}
            for where in sorted(outside):
                ramp = plan_ramp(*beyond(triangle, where, RAMP_REACH, centre), rising, ohms)
                stem = f"ramp_{direction}_{where}"
                runs.append(stem)
                again = self.decide(setting, mismatch, place, stem, tally, slicers=SLICERS, ramp=ramp, start=quiet,
                                    held=held)
                steps.append(ohms * abs(ramp.slope()) * CLOCK_PERIOD)
                for slicer in SLICERS:
                    if first[slicer] == where:
                        levels = [ohms * ramp.current(time) for time in edge_times(ramp.periods)[slicer][SKIPPED:]]
                        found[slicer][direction] = ramp_flip(levels, again.counted(slicer), rising,
                                                             again.highs[slicer][SKIPPED - 1])
                        result[slicer]["gaps"].append(again.cm_gap(slicer))
            for slicer in SLICERS:
                flip, where = found[slicer][direction]
                if where == "inside":
                    result[slicer][direction] = start + flip
                elif step.fail(slicer):
                    result[slicer][direction] = math.nan
                else:
                    side = first[slicer] if first[slicer] != "inside" else where
                    print(f"{place.name}: the {slicer} slicer's flip {direction} lies {side} the ramps and is "
                          f"entered at {RAMP_REACH * 1e3:.1f} mV on that side", flush=True)
                    result[slicer][direction] = zero_level + (RAMP_REACH if side == "above" else -RAMP_REACH)
                    result[slicer]["bound"] = True
        if max(steps) > RAMP_RESOLUTION:
            raise OffsetError(f"{place.name}: a ramp moved {max(steps) * 1e3:.3f} mV a decision at {ohms:.1f} ohm")
        for slicer in SLICERS:
            up_flip, down_flip = result[slicer]["up"], result[slicer]["down"]
            bound = result[slicer].get("bound", False)
            if bound:
                flip = zero_level + worst([up_flip - zero_level, down_flip - zero_level])
            else:
                flip = (up_flip + down_flip) / 2
            result[slicer].update(flip=flip, memory=(down_flip - up_flip) / 2, bound=bound,
                                  gap=worst(result[slicer]["gaps"]), step=max(steps), ohms=ohms)
        return result

    def quiet_point(self, points, trims, code, bases, mismatch, place, tally):
        """The quiet path at the trims and path code, from the nearest code solved at the same trims."""
        key = (tuple(trims), code)
        if key not in points:
            setting = Setting(False, False, tuple(trims), 0.0, path=code)
            solved = [known for known in points if known[0] == key[0]]
            if solved:
                nearest = min(solved, key=lambda known: (abs(known[1] - code), known[1]))
                start = self.path_moved(points[nearest], nearest[1], code)
            else:
                start = self.path_moved(self.nodesets(setting, bases), 0, code)
            points[key] = self.operating_point(setting, f"op_path{code:+d}", start, mismatch, place, tally)
        return points[key]

    def calibrate(self, mismatch, place, tally, runs):
        """Both steps of CAL under one mismatch draw, as the logic runs them at this bench's temperature."""
        bases = self.seed_bases(mismatch, place, tally)
        held = held_levels(bases[ZERO_KEY], self.corner.vdd)
        known = {}

        # Reuse the decisions of a setting that already ran, if the run read the slicers needed.
        def decide(setting, stem, needed=SLICERS):
            if setting not in known or not set(needed) <= set(known[setting].highs):
                runs.append(stem)
                name = f"{stem}_{sum(run == stem for run in runs)}"
                known[setting] = self.decide(setting, mismatch, place, name, tally, bases, needed, held=held)
            return known[setting]

        # first step, zero input, stage 1 muted, fine range, path code 0
        def cal_decide(trims):
            decision = decide(Setting(True, False, (trims["even"], trims["odd"]), 0.0, True), "cal")
            return {slicer: decision.high(slicer) for slicer in SLICERS}

        glances = {}

        def cal_single(trims):
            setting = Setting(True, False, (trims["even"], trims["odd"]), 0.0, True)
            if setting not in glances:
                runs.append("sar")
                name = f"sar_{sum(run == 'sar' for run in runs)}"
                glances[setting] = self.single(setting, mismatch, place, name, tally, bases, held)
            return glances[setting]

        step = confirmed_first_step(cal_single, cal_decide)
        zero_level = slicer_volts(bases[ZERO_KEY])
        trims = (step.code["even"], step.code["odd"])
        points = {}

        def level(code):
            return slicer_volts(self.quiet_point(points, trims, code, bases, mismatch, place, tally))

        # run the path step from thresholds in the middle of the first step's window, then from measured ones
        middle = zero_level + (self.fine_lsb + RAMP_ABOVE - RAMP_BELOW) / 2
        guess = {slicer: (middle, middle) for slicer in SLICERS}
        trial = path_step(emulated_ones(level, guess))
        quiet = self.quiet_point(points, trims, trial.code, bases, mismatch, place, tally)
        flips = self.live_flips(trims, trial.code, quiet, zero_level, step, mismatch, place, tally, runs)
        thresholds = {slicer: (flips[slicer]["up"], flips[slicer]["down"])
                      if math.isfinite(flips[slicer]["flip"]) else guess[slicer] for slicer in SLICERS}
        path = path_step(emulated_ones(level, thresholds))
        return Calibrated(step, trims, zero_level, trial, path, flips, guess, points, bases, level)

    def centre(self, trims, code, start, mismatch, place, tally):
        """The eye's centre at the slicer input at the trims and path code, under the seed's mismatch."""
        eye = [self.operating_point(Setting(False, False, trims, pads, path=code), f"op_eye_{name}", start,
                                    mismatch, place, tally) for name, pads in (("upper", self.top), ("lower", self.bottom))]
        return eye_centre(*[slicer_volts(volts) for volts in eye])

    def holding(self, temp):
        """A bench at another temperature of the same corner, for the calibration whose codes this one holds."""
        folder = self.folder / f"cal_{temp:g}C"
        folder.mkdir(parents=True, exist_ok=True)
        header = ngspice.retemper(self.header, folder, temp)
        other = Bench(dataclasses.replace(self.corner, temp=temp), header, self.netlist, folder, self.jobs)
        other.root, other.lock, other.spent = self.root, self.lock, self.spent
        other.cal_reference(self.fine_lsb)
        self.other = other
        return other

    def cal_reference(self, fine_lsb):
        """The mismatch-free operating points that calibration starts from.

        The fine LSB is taken from the corner's own reference. It only places
        the triangle's window and the path step's first thresholds, and the
        flips themselves are measured.
        """
        print(f"reference at {self.corner.temp:g} C: operating points op_fine and op_zero", flush=True)
        self.fine_lsb = fine_lsb
        self.bases[FINE_KEY] = self.operating_point(Setting(False, False, (0, 0), 0.0), "op_fine")
        self.bases[ZERO_KEY] = self.operating_point(Setting(True, False, (0, 0), 0.0, True), "op_zero",
                                                    self.bases[FINE_KEY])

    def seed(self, seed):
        """Both calibration steps, then each slicer's flip against the eye's centre, under one mismatch draw.

        With a bench at another temperature (holding), CAL also runs there, and
        each slicer's flip at the codes it found is measured at this bench's
        temperature against the eye's centre at those codes.
        """
        mismatch = draw(self.devices, seed)
        place = self.folder / f"seed_{seed:02d}"
        runs, tally = [], []
        own = self.calibrate(mismatch, place, tally, runs)
        step, path, flips, zero_level = own.step, own.path, own.flips, own.zero_level

        # find the eye's centre at the kept codes
        kept = self.quiet_point(own.points, own.trims, path.code, own.bases, mismatch, place, tally)
        centre = self.centre(own.trims, path.code, kept, mismatch, place, tally)
        measured = [flips[slicer]["flip"] for slicer in SLICERS if math.isfinite(flips[slicer]["flip"])]
        aim = float(np.mean(measured)) if measured else own.guess[SLICERS[0]][0]

        rows = []
        for slicer in SLICERS:
            flip = flips[slicer]["flip"]
            rows.append({
                "seed": seed,
                "slicer": slicer,
                "cal_code": step.code[slicer],
                "rail_fail": bool(step.rail[slicer]),
                "check": {None: "not run", True: "pass", False: "fail"}[step.check[slicer]],
                "cal_fail": step.fail(slicer),
                "path_trial_code": own.trial.code,
                "path_code": path.code,
                "path_rail": path.rail,
                "path_check": {None: "not run", True: "pass", False: "fail"}[path.check[slicer]],
                "path_fail": path.fail(slicer),
                "own_offset_v": -(step.code[slicer] + 0.5) * self.fine_lsb,
                "zero_level_v": zero_level,
                "path_offset_v": own.level(0) - aim,
                "kept_level_v": own.level(path.code),
                "centre_v": centre,
                "flip_v": flip,
                "residual_v": flip - centre,
                "own_flip_v": flip - zero_level,
                "flip_bound": flips[slicer]["bound"],
                "flip_up_v": flips[slicer]["up"] - zero_level,
                "flip_down_v": flips[slicer]["down"] - zero_level,
                "memory_v": flips[slicer]["memory"],
                "ramp_step_v": flips[slicer]["step"],
                "ohms": flips[slicer]["ohms"],
                "cm_gap_v": flips[slicer]["gap"],
            })
        if self.other is not None:
            self.held_rows(rows, own, mismatch, place, tally, runs)
        for row in rows:
            row["runs"] = len(runs)
            row["cpu_s"] = sum(tally)
        held = "" if self.other is None else (
            f"; CAL at {self.other.corner.temp:g} C: path code {rows[0]['held_path_code']:+d}, residual " +
            ", ".join(f"{row['slicer']} {row['residual_held_v'] * 1e3:+.2f} mV" for row in rows))
        print(f"seed {seed:2d}: " + "; ".join(
            f"{row['slicer']} cal {row['cal_code']:+d}{' FAIL' if row['cal_fail'] else ''}, "
            f"flip {row['own_flip_v'] * 1e3:+.2f} mV, residual {row['residual_v'] * 1e3:+.2f} mV, "
            f"memory {row['memory_v'] * 1e3:+.2f}, gap {row['cm_gap_v'] * 1e3:+.2f} mV"
            for row in rows) + f"; path code {own.trial.code:+d} then {path.code:+d}"
            f"{' FAIL' if path.failed() else ''}, offset {rows[0]['path_offset_v'] * 1e3:+.2f} mV; "
            f"zero level {zero_level * 1e3:+.2f} mV{held}; {len(runs)} runs, {sum(tally):.1f} CPU s", flush=True)
        return rows

    def held_rows(self, rows, own, mismatch, place, tally, runs):
        """CAL at the other bench's temperature, then each slicer's residual here at the codes that it found.

        Each held flip is the slicer's own flip at this temperature, moved by
        one fine LSB for each code that the held trim lies away from its own
        trim. The eye's centre is solved at the held trims and path code.
        """
        other = self.other
        calibrated = other.calibrate(mismatch, place / f"cal_{other.corner.temp:g}C", tally, runs)
        trims, code = calibrated.trims, calibrated.path.code
        here = place / "held"
        quiet = self.quiet_point(own.points, trims, code, own.bases, mismatch, here, tally)
        centre = self.centre(trims, code, quiet, mismatch, here, tally)
        for index, (row, slicer) in enumerate(zip(rows, SLICERS)):
            flips = own.flips[slicer]
            flip = (held_flip(flips["flip"], flips["bound"], own.trims[index], trims[index], self.fine_lsb)
                    if math.isfinite(flips["flip"]) else math.nan)
            row.update({
                "held_cal_code": calibrated.step.code[slicer],
                "held_path_code": code,
                "held_cal_fail": (calibrated.step.fail(slicer) or calibrated.path.fail(slicer)
                                  or own.step.fail(slicer)),
                "held_centre_v": centre,
                "held_flip_v": flip,
                "residual_held_v": flip - centre,
            })


COLUMNS = ("seed", "slicer", "cal_code", "rail_fail", "check", "cal_fail", "path_trial_code", "path_code",
           "path_rail", "path_check", "path_fail", "own_offset_mv", "zero_level_mv", "path_offset_mv",
           "kept_level_mv", "centre_mv", "flip_mv", "residual_mv", "own_flip_mv", "flip_bound", "flip_up_mv",
           "flip_down_mv", "memory_mv", "ramp_step_mv", "ohms", "cm_gap_mv", "runs", "cpu_s")


HELD_COLUMNS = ("held_cal_code", "held_path_code", "held_cal_fail", "held_centre_mv", "held_flip_mv",
                "residual_held_mv")


def write_table(path, rows):
    columns = COLUMNS + (HELD_COLUMNS if rows and "residual_held_v" in rows[0] else ())
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            values = dict(row)
            for column in columns:
                if column.endswith("_mv"):
                    values[column] = f"{row[column[:-3] + '_v'] * 1e3:.3f}"
            values["ohms"] = f"{row['ohms']:.2f}"
            values["cpu_s"] = f"{row['cpu_s']:.2f}"
            writer.writerow([values[column] for column in columns])


def relative(place, root):
    """A run folder named from the bench's own folder, or by its last part when it lies elsewhere."""
    try:
        return Path(place).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return Path(place).name


def write_runs(path, spent):
    """Every ngspice run of the bench with its CPU seconds."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("folder", "run", "cpu_s"))
        for folder, name, cpu in spent:
            writer.writerow((folder, name, f"{cpu:.3f}"))


# Command

def setting(options):
    """Corner, run folder, header and cells, from signoff or by hand."""
    if "SIGNOFF_NETLIST" in os.environ and options.corner is None and (options.seeds != SEEDS or options.jobs != 1
                                                                       or options.cal_temp is not None):
        raise SystemExit("offset: under signoff the bench runs all 32 seeds one after another, holding the codes "
                         "of CAL at the other end of 0 to 100 C at the slow corners")
    return characterise.bench_setting("offset", options.corner, options.folder)


def report(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Angus slicer offset bench")
    parser.add_argument("--corner", help="corner of the limits file, for a run by hand")
    parser.add_argument("--folder", help="run folder for a run by hand")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to N, for a run by hand (32)")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="seeds run side by side, by hand")
    parser.add_argument("--cal-temp", type=float, help="also run CAL at this temperature and hold its codes, by hand")
    options = parser.parse_args(argv)
    if not 2 <= options.seeds <= SEEDS:
        parser.error(f"--seeds must lie between 2 and {SEEDS}")
    return options


def run_seeds(bench, seeds, jobs):
    """Rows of seeds 1 to seeds in order, the seeds not yet begun cancelled when one fails."""
    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = [pool.submit(bench.seed, seed) for seed in range(1, seeds + 1)]
    try:
        return [row for future in futures for row in future.result()]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def main(argv=None):
    options = arguments(argv)
    begun = clock.time()
    corner, folder, header, netlist = setting(options)
    print(f"offset bench: corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, {options.seeds} seeds, "
          f"run folder {folder}", flush=True)
    bench = None
    try:
        bench = Bench(corner, header, netlist, folder, options.jobs)
        print(f"{len(bench.devices)} transistors draw a threshold offset", flush=True)
        ends = bench.reference()
        cal_temp = HELD_CAL_TEMP.get(corner.name) if options.cal_temp is None else options.cal_temp
        if cal_temp is not None:
            print(f"CAL also runs at {cal_temp:g} C, and its codes are held at {corner.temp:g} C", flush=True)
            bench.holding(cal_temp)
        rows = run_seeds(bench, options.seeds, options.jobs)
        write_table(folder / "offset_seeds.csv", rows)
        figures = summarise(rows, ends, bench.path_ends)
    except (OffsetError, ngspice.NgspiceError) as error:
        print(f"offset bench failed: {error}", flush=True)
        return 1
    finally:
        if bench is not None:
            write_runs(folder / "offset_runs.csv", bench.spent)
    print(f"per-seed table: {folder / 'offset_seeds.csv'}", flush=True)
    for name, value in figures.items():
        report(name, value, 3)
    report("fine_lsb_mv", bench.fine_lsb * 1e3, 3)
    report("path_lsb_mv", bench.path_lsb * 1e3, 3)
    report("ramp_step_mv", max(row["ramp_step_v"] for row in rows) * 1e3, 3)
    report("cpu_s", bench.cpu + (bench.other.cpu if bench.other is not None else 0.0), 1)
    print(f"offset bench: done in {clock.time() - begun:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
