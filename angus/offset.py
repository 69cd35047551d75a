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
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from angus import characterise, ngspice
from angus.lanesim import bits_of
from angus.logic_model import TRIM_MAX, TRIM_MIN, Edges, apply_trim

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("ctle", "slicer")
SLICERS = ("even", "odd")

# Mismatch, a delvtrand of 30 mV over the root of the fin count on every transistor. A
# positive delvtrand raises an NMOS current in this build of the kit's BSIM-CMG.
SEEDS = 32
SIGMA_ONE_FIN = 30e-3

# logic constants of lane_pkg and offset_cal
TRIM_WIDTH = 6
SIGN = 1 << (TRIM_WIDTH - 1)
TOP = (1 << TRIM_WIDTH) - 1
PROBES = 6
ABOVE_RAIL = TRIM_MAX + 1
BELOW_RAIL = TRIM_MIN - 1

# Lane eye height at the slicer input, from the lane bench (schematic) in the CI run of
# commit 7047f2c, 2026-12-19.
EYE_HEIGHT = {"tt": 458.9e-3, "ss_hot": 327.7e-3, "ss_cold": 448.9e-3, "ff_cold": 491.8e-3}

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

# Integrate with the trapezoidal rule and a 2.5 ps step limit, with clocks that set no
# breakpoints. Against 0.5 ps runs this erred less than Gear at 2 ps with pulse clocks did,
# in 28 % fewer iterations.
METHOD = "trap"
MAX_STEP = 2.5e-12
CTLE_CODE = 0
PAD_OHMS = 100

# DC transfer and bisections
# Levels are differential volts at the pads, and the residual span is at the slicer input.
SWEEP_SPAN = 0.3
SWEEP_STEP = 1e-3
RANGE_STEPS = 10
RESIDUAL_SPAN = 64e-3
RESIDUAL_STEPS = 8
MISMATCH_STEPS = 4
WIRE = "{0.15f*wire_scale}"
NODE_VALUE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$", re.MULTILINE)


class OffsetError(RuntimeError):
    """A run of the offset bench that failed or gave no usable figure."""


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
    """offset_cal's 6-step SAR on both slicers at once.

    decide(trims) takes {slicer: signed fine code} and returns {slicer: high}.
    The SAR runs on code + 32 and clears a bit that decides high. A result at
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


def to_coarse(fine):
    """A fine calibration code in coarse codes, rounding half up."""
    return (fine + 2) >> 2


def middle(good, bad):
    """The middle of a bracket, or its good end once the bracket is closed."""
    if abs(bad - good) <= 1:
        return good
    return (good + bad) >> 1


def search_edges(centres, probe):
    """ctle_search's bisection of each slicer's error-free coarse trims at one CTLE code.

    Both brackets start with their good end at the centre, which is never
    tested, and their failing end just beyond the rail. Six probes move up,
    then six move down. probe(trims, going_down, needed) takes {slicer:
    coarse code} and returns {slicer: open} for the slicers in needed.

    The logic probes a closed bracket at its good end, and neither answer
    moves that end, so only the slicers with an open bracket are needed and
    a probe with none is not made.
    """
    good_up, good_down = dict(centres), dict(centres)
    bad_up = {name: ABOVE_RAIL for name in SLICERS}
    bad_down = {name: BELOW_RAIL for name in SLICERS}
    for index in range(2 * PROBES):
        going_down = index >= PROBES
        good, bad = (good_down, bad_down) if going_down else (good_up, bad_up)
        trims = {name: middle(good[name], bad[name]) for name in SLICERS}
        needed = tuple(name for name in SLICERS if trims[name] != good[name])
        if not needed:
            continue
        opened = probe(trims, going_down, needed)
        for name in needed:
            if opened[name]:
                good[name] = trims[name]
            else:
                bad[name] = trims[name]
    return {name: Edges(good_down[name], good_up[name], good_down[name] == TRIM_MIN, good_up[name] == TRIM_MAX)
            for name in SLICERS}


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
    """Controls of one run: stage 1 muted, coarse range, each slicer's trim, and the pad level."""

    mute: bool
    coarse: bool
    trims: tuple
    level: float


WIRED = ("pad_p", "pad_n", "eq_p", "eq_n", "sl_p", "sl_n", "ck_i_p", "ck_i_n", "ck_even", "ck_odd",
         "d_even", "db_even", "d_odd", "db_odd", "dq_even", "dq_odd")


def top_instances():
    """The lane's slicer path, with one demux latch on each q.

    Both latches hold, because their clocks do not run: a held latch loads q
    with the same two gates as a clocked one, and a clock would only add
    time steps.
    """
    return [
        "Xterm pad_p pad_n vdd 0 termination",
        "Xctle pad_p pad_n eq_p eq_n code0 code1 code2 code3 mute vdd 0 ctle",
        "Xla eq_p eq_n zero sl_p sl_n vdd 0 limiting_amp",
        "Xbuf_i_p ck_i_p ck_even vdd 0 clock_buffer",
        "Xbuf_i_n ck_i_n ck_odd vdd 0 clock_buffer",
        "Xeven sl_p sl_n ck_even te0 te1 te2 te3 te4 te5 te6 trim_range d_even db_even vdd 0 slicer",
        "Xodd sl_p sl_n ck_odd to0 to1 to2 to3 to4 to5 to6 trim_range d_odd db_odd vdd 0 slicer",
        "Xdemux_even d_even 0 vdd dq_even vdd 0 latch",
        "Xdemux_odd d_odd 0 vdd dq_odd vdd 0 latch",
    ]


def clock_corners(delay, vdd):
    """Corners of a clock that is low until delay, as (time, volts), over every decision of a run."""
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    corners = [(0.0, 0.0)]
    for period in range(DECISIONS + 1):
        start = delay + period * CLOCK_PERIOD
        corners += [(start, 0.0), (start + CLOCK_EDGE, vdd), (start + CLOCK_EDGE + high, vdd),
                    (start + 2 * CLOCK_EDGE + high, 0.0)]
    return corners


def circuit_lines(corner, setting, transient=False):
    """Controls, clocks, the input and the path.

    A balanced current source across the pads sets the level. It carries no
    common-mode current, so the pads sit at the common mode that the
    termination sets, as they do in the lane behind the DC blocks.
    """
    vdd = corner.vdd
    current = setting.level / (PAD_OHMS * corner.res_scale)
    lines = [
        "* supply and controls",
        "Vdd vdd 0 {vdd}",
        *[f"Vcode{bit} code{bit} 0 {vdd if value else 0}" for bit, value in enumerate(bits_of(CTLE_CODE, 4))],
        f"Vmute mute 0 {vdd if setting.mute else 0}",
        f"Vrange trim_range 0 {vdd if setting.coarse else 0}",
    ]
    for prefix, trim in zip(("te", "to"), setting.trims):
        lines += [f"V{prefix}{bit} {prefix}{bit} 0 {vdd if value else 0}"
                  for bit, value in enumerate(bits_of(trim, TRIM_WIDTH))]

    # in-phase clocks behind 50 ohm, low until the first edge
    # A transient draws them with a behavioural source, because a pulse source's corners are
    # breakpoints and ngspice restarts each at first order with a tenth of a step. The DC
    # sweep did not converge with that source, so DC runs keep the pulse source.
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines += ["", "* clocks"]
    for net, delay in (("ck_i_p", CLOCK_DELAY), ("ck_i_n", CLOCK_DELAY + UI)):
        if transient:
            corners = ", ".join(f"{time:.6e}, {volts:g}" for time, volts in clock_corners(delay, vdd))
            lines.append(f"Bsrc_{net} src_{net} 0 v = pwl(time, {corners})")
        else:
            lines.append(f"Vsrc_{net} src_{net} 0 pulse(0 {vdd} {delay:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                         f"{high:.6e} {CLOCK_PERIOD:.6e})")
        lines.append(f"Rsrc_{net} src_{net} {net} 50")

    lines += [
        "",
        "* input level",
        f"Iin pad_n pad_p dc {current:.9e}",
        "",
        "* path",
        *top_instances(),
        "",
        "* wire loads",
        *[f"Cw_{net} {net} 0 {WIRE}" for net in WIRED],
    ]
    return lines


def includes(header, netlist):
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            *[f".include {ROOT / 'blocks' / name}.sp" for name in PARENTS]]


def alter_lines(mismatch):
    return [f"alter @{name}[delvtrand]={value:.6e}" for name, value in sorted(mismatch.items())]


# Nets that the bench's sources drive. A nodeset there fights the source, and from a
# reference at other codes it stopped the direct Newton start (then gmin stepping met a
# singular matrix at ss corners), so they get none.
DRIVEN = re.compile(r"(t[eo]\d|code\d|mute|trim_range|vdd|src_.*)")


def nodeset_lines(volts):
    return [f".nodeset v({node})={value:.6g}" for node, value in sorted(volts.items())
            if not DRIVEN.fullmatch(node)]


def latched_low(vdd):
    """Both SR latches low, so that no operating point sits at their metastable point."""
    return {"d_even": 0.0, "db_even": vdd, "d_odd": 0.0, "db_odd": vdd}


def read_times():
    """Instants at which each slicer's q holds each of its decisions."""
    times = {}
    for index, name in enumerate(SLICERS):
        edge = CLOCK_DELAY + index * UI + CLOCK_EDGE / 2
        times[name] = [edge + period * CLOCK_PERIOD + READ_AFTER for period in range(DECISIONS)]
    return times


def read_slicers(needed):
    """The slicers that a run for the needed ones reads: all those that decide up to the last needed."""
    if not needed or any(name not in SLICERS for name in needed):
        raise OffsetError(f"no run reads the slicers {needed!r}")
    return SLICERS[:max(SLICERS.index(name) for name in needed) + 1]


def stop_time(slicers):
    """End of a run that reads the given slicers.

    A run that ends within a step or two of a read takes other steps before
    it, so a run that stops before the last slicer's read runs four steps
    past its own, and its decisions match those of a whole run.
    """
    times = read_times()
    last = max(times[name][-1] for name in read_slicers(slicers))
    if last == times[SLICERS[-1]][-1]:
        return last + 1e-12
    return last + 4 * MAX_STEP


def decision_deck(corner, header, netlist, setting, mismatch, nodesets, name, slicers=SLICERS):
    """An operating point at the setting, then DECISIONS clock periods of the slicers up to the last one read."""
    times = read_times()
    slicers = read_slicers(slicers)
    stop = stop_time(slicers)
    lines = [
        "* Angus offset bench, decision run",
        *includes(header, netlist),
        "",
        *circuit_lines(corner, setting, transient=True),
        "",
        "* start from the reference operating point",
        *nodeset_lines(nodesets),
        ".option rshunt=1e12 noinit",
        f".option method={METHOD}",
        ".control",
        *alter_lines(mismatch),
        f"tran {PRINT_STEP:g} {stop:.6e} 0 {MAX_STEP:g}",
        "let slicer_in = v(sl_p) - v(sl_n)",
        "meas tran slicer_in_v find slicer_in at=0",
        'echo "slicer_in = $&slicer_in_v"',
        "meas tran vdd_v find v(vdd) at=0",
        'echo "vdd = $&vdd_v"',
    ]
    for slicer in slicers:
        for period, at in enumerate(times[slicer]):
            lines += [f"meas tran q_{slicer}_{period}_v find v(d_{slicer}) at={at:.6e}",
                      f'echo "q_{slicer}_{period} = $&q_{slicer}_{period}_v"']
    lines += [f"echo {name}_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point_deck(corner, header, netlist, setting, nodesets, name, mismatch=None):
    """The operating point at a setting, every node printed."""
    if nodesets:
        start = [*nodeset_lines(nodesets), ".option rshunt=1e12"]
    else:
        start = [*nodeset_lines(latched_low(corner.vdd)), *characterise.OPERATING_POINT]
    lines = [
        "* Angus offset bench, reference operating point",
        *includes(header, netlist),
        "",
        *circuit_lines(corner, setting),
        "",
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


def read_decision(log, slicers=SLICERS):
    vdd = echoed(log, "vdd")
    if not vdd > 0:
        raise OffsetError(f"the supply reads {vdd:g} V")
    highs = {}
    for slicer in read_slicers(slicers):
        values = [echoed(log, f"q_{slicer}_{period}") for period in range(DECISIONS)]
        for value in values:
            if not -0.25 * vdd < value < 1.25 * vdd:
                raise OffsetError(f"q of the {slicer} slicer reads {value:g} V on a {vdd:g} V supply")
        highs[slicer] = [value > vdd / 2 for value in values]
    return Decision(highs, echoed(log, "slicer_in"))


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


def eye_centre(top, bottom):
    """Middle of the slicer-input levels of the eye's top and bottom, from two operating points."""
    try:
        return ((top["sl_p"] - top["sl_n"]) + (bottom["sl_p"] - bottom["sl_n"])) / 2
    except KeyError as error:
        raise OffsetError(f"an eye level's operating point lacks {error}") from None


def eye_residual(flip, samples, centre):
    """Slicer-input level at the flip point, less the eye's centre.

    samples maps each pad level that the bisection tried to the slicer input
    it gave. The flip lies inside the last bracket, whose two ends are among
    them, so the slicer input there is interpolated on the samples.
    """
    levels = np.array(sorted(samples), dtype=float)
    if levels.size < 2:
        raise OffsetError("a flip point with fewer than two samples")
    values = np.array([samples[level] for level in levels], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise OffsetError("the slicer input does not rise with the pad level over the bisection")
    if not levels[0] <= flip <= levels[-1]:
        raise OffsetError(f"the flip point {flip:g} lies outside the levels tried")
    return float(np.interp(flip, levels, values)) - centre


def summarise(rows, fine_ends):
    """The bench's figures from the per-slicer rows and the fine range ends, in volts."""
    if not rows:
        raise OffsetError("no seed was measured")
    try:
        residual = np.array([row["residual_v"] for row in rows], dtype=float)
        zero = np.array([row["zero_crossing_v"] for row in rows], dtype=float)
        seen = np.array([row["cal_offset_v"] for row in rows], dtype=float)
        failures = {row["seed"] for row in rows if row["cal_fail"]}
        seeds = {row["seed"] for row in rows}
    except (KeyError, TypeError, ValueError) as error:
        raise OffsetError(f"a per-seed row is incomplete or garbled ({error!r})") from None
    if residual.size < 2 or not np.all(np.isfinite(residual)) or not np.all(np.isfinite(seen)) \
            or not np.all(np.isfinite(zero)):
        raise OffsetError("the residuals or calibration offsets are missing or not finite")
    low, high = fine_ends
    if not low < 0 < high:
        raise OffsetError(f"the fine range does not straddle zero ({low * 1e3:.1f} to {high * 1e3:.1f} mV)")
    cal_sigma = float(np.std(seen, ddof=1))
    fine_range = min(-low, high)
    return {
        "residual_mv": float(np.max(np.abs(residual))) * 1e3,
        "residual_mean_mv": float(np.mean(residual)) * 1e3,
        "residual_sigma_mv": float(np.std(residual, ddof=1)) * 1e3,
        "zero_crossing_mv": float(np.max(np.abs(zero))) * 1e3,
        "cal_sigma_mv": cal_sigma * 1e3,
        "fine_range_mv": fine_range * 1e3,
        "fine_range_sigmas": fine_range / cal_sigma if cal_sigma > 0 else math.inf,
        "cal_failures": len(failures),
        "seeds": len(seeds),
    }


# Bench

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
        self.devices = devices(top_instances(), subcircuits(texts))
        self.cpu = 0.0
        self.lock = threading.Lock()
        self.bases = {}
        self.deltas = {}

    def run(self, text, place, name, tally=None):
        result = ngspice.run_text(text, place, name)
        with self.lock:
            self.cpu += result.cpu_s
        if tally is not None:
            tally.append(result.cpu_s)
        return result.log

    def nodesets(self, setting, bases=None):
        """The nearest reference operating point, with each trim DAC moved by its code's bits.

        The DAC is a resistor ladder driven from the rails, so its nodes move
        nearly in proportion to the bits. The StrongARM's floating tail follows
        the higher of its gates and does not, so it keeps the reference's level.
        """
        bases = self.bases if bases is None else bases
        keys = [key for key in bases if key[:2] == (setting.mute, setting.coarse)]
        if not keys:
            raise OffsetError(f"no reference operating point for mute {setting.mute}, coarse {setting.coarse}")
        volts = dict(bases[min(keys, key=lambda key: abs(key[2] - setting.level))])
        for slicer, trim in zip(SLICERS, setting.trims):
            dac = re.compile(rf"x{slicer}\.(xtrim\..*|trim_[pn])")
            for bit, value in enumerate(bits_of(trim, TRIM_WIDTH)):
                if value:
                    for node, delta in self.deltas[(setting.coarse, bit)].items():
                        if dac.fullmatch(node):
                            volts[node] += delta
        return volts

    def operating_point(self, setting, name, start=None, mismatch=None, place=None, tally=None):
        """An operating point with both SR latches low.

        Gmin stepping leaves the latches at their metastable point whatever
        the nodesets, so such a point is solved again from itself with the
        latches set low.
        """
        place = place or self.folder / "reference"
        volts = self.solve(setting, name, start, mismatch, place, tally)
        if not self.latched(volts):
            volts = self.solve(setting, f"{name}_latched", {**volts, **latched_low(self.corner.vdd)}, mismatch,
                               place, tally)
            if not self.latched(volts):
                raise OffsetError(f"the operating point {name} leaves an SR latch undecided")
        return volts

    def solve(self, setting, name, start, mismatch, place, tally):
        text = operating_point_deck(self.corner, self.header, self.netlist, setting, start, name, mismatch)
        return node_volts(self.run(text, place, name, tally))

    def latched(self, volts):
        low = all(volts.get(net, math.inf) < 0.1 * self.corner.vdd for net in ("d_even", "d_odd"))
        return low and all(volts.get(net, -math.inf) > 0.9 * self.corner.vdd for net in ("db_even", "db_odd"))

    def decide(self, setting, mismatch, place, name, tally=None, bases=None, slicers=SLICERS):
        nodesets = self.nodesets(setting, bases)
        text = decision_deck(self.corner, self.header, self.netlist, setting, mismatch, nodesets, name, slicers)
        return read_decision(self.run(text, place, name, tally), slicers)

    def seed_bases(self, mismatch, place, tally):
        """The reference points of the decision settings under a seed's mismatch.

        A seed can move the trim DACs' servos far from their mismatch-free
        state, and a decision run started from that state fell back to gmin
        stepping. Each point is reached in direct steps of a quarter of the
        mismatch.
        """
        bases = {}
        for key, name in self.decision_keys():
            setting = Setting(key[0], key[1], (0, 0), key[2])
            volts = self.bases[key]
            for step in range(1, MISMATCH_STEPS + 1):
                share = {device: value * step / MISMATCH_STEPS for device, value in mismatch.items()}
                volts = self.operating_point(setting, f"{name}_{step}", volts, share, place, tally)
            bases[key] = volts
        return bases

    def decision_keys(self):
        return (((True, False, 0.0), "op_cal"), ((False, True, self.top), "op_top"),
                ((False, True, self.bottom), "op_bottom"), ((False, False, 0.0), "op_fine"))

    def reference(self):
        """Mismatch-free transfer, eye levels, reference operating points and the fine range ends."""
        print("reference: operating point, stage 1 on, fine range", flush=True)
        plain = Setting(False, False, (0, 0), 0.0)
        self.bases[(False, False, 0.0)] = self.operating_point(plain, "op_fine")

        # DC transfer, gain and eye levels
        print("reference: DC transfer from the pads to the slicer input", flush=True)
        text = sweep_deck(self.corner, self.header, self.netlist, self.bases[(False, False, 0.0)], "sweep")
        self.run(text, self.folder / "reference", "sweep")
        levels, slicer_in = read_sweep(self.folder / "reference" / "sweep.txt")
        self.levels, self.slicer_in = levels, slicer_in
        self.gain = small_signal_gain(levels, slicer_in)
        height = EYE_HEIGHT[self.corner.name]
        self.top = level_for(height / 2, levels, slicer_in)
        self.bottom = level_for(-height / 2, levels, slicer_in)
        print(f"reference: gain {self.gain:.3f} from pads to slicer, eye levels {self.bottom * 1e3:.2f} and "
              f"{self.top * 1e3:.2f} mV at the pads for +-{height / 2 * 1e3:.2f} mV", flush=True)

        # operating points of the other settings, and each trim bit's move
        start = self.bases[(False, False, 0.0)]
        for key, name in (((True, False, 0.0), "op_cal"), ((False, True, 0.0), "op_coarse"),
                          ((False, True, self.top), "op_top"), ((False, True, self.bottom), "op_bottom")):
            print(f"reference: operating point {name}", flush=True)
            self.bases[key] = self.operating_point(Setting(key[0], key[1], (0, 0), key[2]), name, start)
        for coarse in (False, True):
            base = self.bases[(False, coarse, 0.0)]
            for bit in range(TRIM_WIDTH):
                code = 1 << bit if bit < TRIM_WIDTH - 1 else -SIGN
                name = f"op_{'coarse' if coarse else 'fine'}_bit{bit}"
                volts = self.operating_point(Setting(False, coarse, (code, code), 0.0), name, base)
                self.deltas[(coarse, bit)] = {node: volts[node] - base[node] for node in volts if node in base}
        print("reference: trim bit operating points done", flush=True)

        # fine range ends
        print(f"reference: fine range ends, {RANGE_STEPS} halvings each", flush=True)
        place = self.folder / "reference"

        def end(slicer, code, low, high):
            trims = (code, 0) if slicer == "even" else (0, code)
            names = iter(range(1, RANGE_STEPS + 1))

            def decide(level):
                name = f"range_{slicer}_{next(names)}"
                return self.decide(Setting(False, False, trims, level), {}, place, name,
                                   slicers=(slicer,)).high(slicer)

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
        return ends

    def seed(self, seed):
        """Calibration, edge search, APPLY and the residual of both slicers under one mismatch draw."""
        mismatch = draw(self.devices, seed)
        place = self.folder / f"seed_{seed:02d}"
        runs, tally, known = [], [], {}
        bases = self.seed_bases(mismatch, place, tally)

        # Reuse the decisions of a setting that already ran, if the run read the slicers needed.
        def decide(setting, stem, needed=SLICERS):
            if setting not in known or not set(needed) <= set(known[setting].highs):
                runs.append(stem)
                name = f"{stem}_{sum(run == stem for run in runs)}"
                known[setting] = self.decide(setting, mismatch, place, name, tally, bases, needed)
            return known[setting]

        # calibration, stage 1 muted, fine range, zero input
        seen = []

        def cal_decide(trims):
            decision = decide(Setting(True, False, (trims["even"], trims["odd"]), 0.0), "cal")
            seen.append(decision.slicer_in)
            return {slicer: decision.high(slicer) for slicer in SLICERS}

        calibration = calibrate(cal_decide)

        # Edge search on the coarse range. A probe above the centre fails first on the bottom
        # level, and one below on the top level, so each probe runs that level only.
        def probe(trims, going_down, needed):
            level = self.top if going_down else self.bottom
            decision = decide(Setting(False, True, (trims["even"], trims["odd"]), level),
                              "down" if going_down else "up", needed)
            return {slicer: decision.all_right(slicer, going_down) for slicer in needed}

        edges = search_edges({slicer: to_coarse(calibration.code[slicer]) for slicer in SLICERS}, probe)
        applied = {slicer: apply_trim(edges[slicer]) for slicer in SLICERS}

        # residual at the applied fine code, against the centre of the eye that APPLY centred on
        trims = (applied["even"], applied["odd"])
        span = RESIDUAL_SPAN / self.gain
        centre = eye_centre(bases[(False, True, self.top)], bases[(False, True, self.bottom)])
        # The odd slicer goes first, so that the even one reuses its runs and stops its own early.
        rows = []
        for slicer in reversed(SLICERS):
            samples = {}

            def flips(level, slicer=slicer, samples=samples):
                decision = decide(Setting(False, False, trims, level), slicer, (slicer,))
                samples[level] = decision.slicer_in
                return decision.high(slicer)

            flip, inside = bisect(flips, -span, span, RESIDUAL_STEPS)
            if not inside:
                raise OffsetError(f"seed {seed}: the {slicer} slicer's flip lies beyond "
                                  f"{RESIDUAL_SPAN * 1e3:g} mV of small-signal input")
            residual = eye_residual(flip, samples, centre)
            rows.insert(0, {
                "seed": seed,
                "slicer": slicer,
                "cal_code": calibration.code[slicer],
                "cal_fail": bool(calibration.fail[slicer]),
                "cal_offset_v": -(calibration.code[slicer] + 0.5) * self.fine_lsb,
                "path_offset_v": seen[0],
                "centre": to_coarse(calibration.code[slicer]),
                "lower": edges[slicer].lower,
                "upper": edges[slicer].upper,
                "lower_clipped": edges[slicer].lower_clipped,
                "upper_clipped": edges[slicer].upper_clipped,
                "apply_code": applied[slicer],
                "residual_v": residual,
                "zero_crossing_v": -self.gain * flip,
                "eye_centre_v": centre,
            })
        for row in rows:
            row["runs"] = len(runs)
            row["cpu_s"] = sum(tally)
        print(f"seed {seed:2d}: " + "; ".join(
            f"{row['slicer']} cal {row['cal_code']:+d}{' FAIL' if row['cal_fail'] else ''}, "
            f"edges {row['lower']:+d}..{row['upper']:+d}, apply {row['apply_code']:+d}, "
            f"residual {row['residual_v'] * 1e3:+.2f} mV (zero crossing {row['zero_crossing_v'] * 1e3:+.2f})"
            for row in rows) + f"; {len(runs)} runs, {sum(tally):.1f} CPU s", flush=True)
        return rows


COLUMNS = ("seed", "slicer", "cal_code", "cal_fail", "cal_offset_mv", "path_offset_mv", "centre", "lower", "upper",
           "lower_clipped", "upper_clipped", "apply_code", "eye_centre_mv", "residual_mv", "zero_crossing_mv", "runs",
           "cpu_s")


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            values = dict(row)
            for name in ("cal_offset", "path_offset", "eye_centre", "residual", "zero_crossing"):
                values[f"{name}_mv"] = f"{row[f'{name}_v'] * 1e3:.3f}"
            values["cpu_s"] = f"{row['cpu_s']:.2f}"
            writer.writerow([values[column] for column in COLUMNS])


# Command

def setting(options):
    """Corner, run folder, header and cells, from signoff or by hand."""
    if "SIGNOFF_NETLIST" in os.environ and options.corner is None and (options.seeds != SEEDS or options.jobs != 1):
        raise SystemExit("offset: under signoff the bench runs all 32 seeds one after another")
    return characterise.bench_setting("offset", options.corner, options.folder)


def report(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Angus slicer offset bench")
    parser.add_argument("--corner", help="corner of the limits file, for a run by hand")
    parser.add_argument("--folder", help="run folder for a run by hand")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to N, for a run by hand (32)")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="seeds run side by side, by hand")
    options = parser.parse_args(argv)
    if not 2 <= options.seeds <= SEEDS:
        parser.error(f"--seeds must lie between 2 and {SEEDS}")
    return options


def main(argv=None):
    options = arguments(argv)
    begun = clock.time()
    corner, folder, header, netlist = setting(options)
    print(f"offset bench: corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, {options.seeds} seeds, "
          f"run folder {folder}", flush=True)
    try:
        bench = Bench(corner, header, netlist, folder, options.jobs)
        print(f"{len(bench.devices)} transistors draw a threshold offset", flush=True)
        ends = bench.reference()
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            rows = [row for rows in pool.map(bench.seed, range(1, options.seeds + 1)) for row in rows]
        write_table(folder / "offset_seeds.csv", rows)
        figures = summarise(rows, ends)
    except (OffsetError, ngspice.NgspiceError) as error:
        print(f"offset bench failed: {error}", flush=True)
        return 1
    print(f"per-seed table: {folder / 'offset_seeds.csv'}", flush=True)
    for name, value in figures.items():
        report(name, value, 3)
    report("cpu_s", bench.cpu, 1)
    print(f"offset bench: done in {clock.time() - begun:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
