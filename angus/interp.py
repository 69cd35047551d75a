"""Phase interpolator bench"""

import argparse
import csv
import os
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from angus import characterise, lanesim, ngspice, sampling, waves

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "phase_interp.sp"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
INSTANCES = ("data", "edge")

# code and phase
CODE_BITS = 7
CODES = 1 << CODE_BITS
PERIOD = 125e-12
STEP = PERIOD / CODES
SPACING = PERIOD / 4
EDGE_CODES = 32

# Reset value of the edge offset register, a signed count of steps added to the edge code.
EDGE_OFFSET = 0

# bench clocks, CMOS square waves behind 50 ohm with 15 ps edges
# ck_0 crosses mid-rail rising at the source 100 ps after the start and every period after.
CLOCK_EDGE = 15e-12
CLOCK_OHMS = 50
CLOCK_DELAYS = {"ck_0": 92.5e-12, "ck_90": 123.75e-12, "ck_180": 92.5e-12, "ck_270": 123.75e-12}
CLOCK_INVERTED = {"ck_0": False, "ck_90": False, "ck_180": True, "ck_270": True}

# code pins, as a flip-flop of the logic would drive them
CODE_OHMS = 1000
CODE_EDGE = 20e-12

# Schedule: code 0 from the start, then one code every three periods.
# Each code is measured over the period that ends when the next code arrives, so every
# crossing used lies two to three periods after its own code step, and always as many periods
# after it. After a step of one code the output phase at ss_hot kept 0.065 ps or less of the
# step at the first edge (185 ps after the step), 0.047 ps at the second and 0.006 ps at the
# third. With a slot of two and a half periods, alternate codes were measured at the first and
# the second edge, which put 0.1 step of alternation into the DNL at ss_hot. The data code runs
# 0 to 127 and then 0 once more, and the repeat checks the lead-in and the settling.
LEAD = 1e-9
SETTLE_PERIODS = 2
SLOT = (SETTLE_PERIODS + 1) * PERIOD
SLOTS = CODES + 1
STOP = LEAD + SLOTS * SLOT

# Trapezoidal integration with a 2 ps step limit. Crossings are interpolated between the
# accepted points. Against Gear's method with a 0.5 ps limit, the phase steps of the first
# sizing at tt moved by 0.02 ps at most, as little as under Gear with 1 ps, for two thirds of
# its CPU time. A 3 ps limit moved them by up to 0.07 ps.
METHOD = "trap"
MAX_STEP = 2e-12
PRINT_STEP = 0.25e-12

# loads, as the lane's slicers and demux present them
# The StrongARMs see equal inputs and the latches low data, so that every load starts from its
# cell's own guesses. With 20 mV across the StrongARM on the high output, or a latch whose
# open clock passed a high input, the operating point needed gmin stepping.
SLICER_INPUT = 0.45
EVALUATING = {"decide_p": 0.473, "decide_n": 0.473, "x_p": 0.05, "x_n": 0.05, "tail": 0.03}
RESET_RELEASE = 0.53e-9
WIRE = "{0.15f*wire_scale}"

OUTPUTS = {name: (f"{name}_p", f"{name}_n") for name in INSTANCES}
SAVES = ["v(vdd_data)", "v(ck_0)", "v(data_p)", "v(data_n)", "v(edge_p)", "v(edge_n)", "i(vdd_data)",
         "i(vdd_edge)"]
WAVES = "phase_interp.txt"
TABLE = "phase_interp_codes.csv"
MARKER = "phase_interp_complete"
PLOT = ROOT / "doc" / "phase_interp.png"

DEVICE = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+([np])mos_\w+", re.IGNORECASE)


class InterpError(RuntimeError):
    """A phase interpolator run that failed or cannot be measured."""


# Codes

def bits(code):
    """Bits c0 to c6 of a code, c0 first."""
    return [(code >> index) & 1 for index in range(CODE_BITS)]


def edge_code(data_code, offset=EDGE_OFFSET):
    """The edge interpolator's code for a data code."""
    return (data_code + EDGE_CODES + offset) % CODES


def data_codes():
    """The data code of every slot."""
    return [slot % CODES for slot in range(SLOTS)]


def slot_start(slot):
    """When a slot's code begins to change; slot 0 holds its code from the start."""
    return LEAD + slot * SLOT


def window(slot):
    """The measured period of a slot."""
    start = slot_start(slot) + SETTLE_PERIODS * PERIOD
    return start, start + PERIOD


def code_source(name, node, codes, vdd):
    """One code bit as a PWL source behind the logic's output resistance, one level per slot."""
    levels = [vdd * value for value in codes]
    time, volts = [0.0], [levels[0]]
    for slot in range(1, len(levels)):
        if levels[slot] != levels[slot - 1]:
            begin = slot_start(slot)
            time += [begin, begin + CODE_EDGE]
            volts += [levels[slot - 1], levels[slot]]
    time.append(STOP)
    volts.append(levels[-1])
    pairs = [f"{t:.6e} {v:.4g}" for t, v in zip(time, volts)]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return [f"V{name} {name}_source 0 pwl(" + "\n+ ".join(rows) + ")",
            f"R{name} {name}_source {node} {CODE_OHMS}"]


# Static levels of the cell's decoder

@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def cell_devices(path=CELL):
    """The transistors of the interpolator cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InterpError(f"interp: {error}") from None
    devices = []
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, drain, gate, source, kind = match.groups()
            devices.append(Device(name, kind.lower(), drain.lower(), gate.lower(), source.lower()))
    if not devices:
        raise InterpError(f"interp: {path} holds no transistor")
    return devices


def logic_levels(code, devices):
    """Levels (0 or 1) of the nets that the cell's static logic drives at a code.

    A switch-level reading: an NMOS conducts when its gate is 1 and a PMOS
    when its gate is 0. A net joined by conducting channels to vdd alone is 1,
    to vss alone is 0. Nets that reach neither rail (the analog nodes) are
    left out, and a net that reaches both raises.
    """
    levels = {"vdd": 1, "vss": 0}
    levels.update({f"c{index}": value for index, value in enumerate(bits(code))})
    while True:
        parent = {}

        def root(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for device in devices:
            gate = levels.get(device.gate)
            if gate is None or gate != (1 if device.kind == "n" else 0):
                continue
            first, second = root(device.drain), root(device.source)
            if first != second:
                parent[first] = second
        groups = {}
        for net in {device.drain for device in devices} | {device.source for device in devices}:
            groups.setdefault(root(net), set()).add(net)
        found = {}
        for nets in groups.values():
            if "vdd" in nets and "vss" in nets:
                raise InterpError(f"interp: code {code} joins vdd to vss through {sorted(nets)[:6]}")
            if "vdd" in nets or "vss" in nets:
                for net in nets:
                    found[net] = 1 if "vdd" in nets else 0
        added = {net: value for net, value in found.items() if levels.get(net) != value}
        if not added:
            return {net: value for net, value in levels.items() if net not in ("vdd", "vss")}
        levels.update(added)


def stack_guesses(levels, devices, ports):
    """Guesses, as shares of vdd, for the nodes inside the logic's stacks that no channel drives.

    Such a node sits between devices that are off, and leakage holds it within
    a few tens of millivolts of the rail that its stack hangs from, so a node
    among NMOS devices alone is guessed at vss and one among PMOS alone at vdd.
    Nodes that touch a device with an undriven gate, or a net outside the logic,
    are the analog ones and are left out.
    """
    neighbours, kinds = {}, {}
    for device in devices:
        for net, other in ((device.drain, device.source), (device.source, device.drain)):
            if net not in levels:
                neighbours.setdefault(net, []).append((other, device.gate in levels))
                kinds.setdefault(net, set()).add(device.kind)
    floating = {net for net, links in neighbours.items() if net not in ports and all(driven for _, driven in links)}
    while True:
        outside = {net for net in floating if any(other not in levels and other not in floating
                                                  for other, _ in neighbours[net])}
        if not outside:
            break
        floating -= outside
    return {net: {frozenset("n"): 0.0, frozenset("p"): 1.0}.get(frozenset(kinds[net]), 0.5) for net in floating}


# levels of the mixing path at the operating point, as shares of vdd
# One unit drops about 9 mV in a load, and a switched amplifier stage leaves 0.31 V on its
# low side. A stage whose input differs by less than 20 mV is guessed balanced.
UNIT_DROP = 0.3 / 32
AMPLIFIER_LOW = 0.31
AMPLIFIER_MIDDLE = 0.2
SWITCHED = 0.02
CLOCKS_AT_START = {"ck_0": False, "ck_90": False, "ck_180": True, "ck_270": True}


def front_guesses(code, vdd, clocks=CLOCKS_AT_START):
    """Volts for the mixing nodes, filters and amplifier of an instance at a code and static clocks."""
    quadrant, weight = divmod(code, 32)
    odd = weight if quadrant in (0, 2) else 32 - weight
    even_clock = "ck_180" if quadrant in (1, 2) else "ck_0"
    odd_clock = "ck_270" if quadrant in (2, 3) else "ck_90"

    # units whose current the gate on the mix_n side takes
    into_n = (32 - odd) * clocks[even_clock] + odd * clocks[odd_clock]
    volts = {"mix_n": vdd - into_n * UNIT_DROP, "mix_p": vdd - (32 - into_n) * UNIT_DROP}
    volts["filter_p"], volts["filter_n"] = volts["mix_p"], volts["mix_n"]

    # each amplifier stage follows the sign of its input
    difference = volts["filter_p"] - volts["filter_n"]
    for stage in ("first", "second", "third"):
        if abs(difference) < SWITCHED:
            high = low = vdd - AMPLIFIER_MIDDLE
        else:
            high, low = vdd, AMPLIFIER_LOW
        volts[f"{stage}_amp_p"], volts[f"{stage}_amp_n"] = (high, low) if difference > 0 else (low, high)
        difference = volts[f"{stage}_amp_p"] - volts[f"{stage}_amp_n"]
    return volts


def decoder_nodesets(instance, code, vdd, devices=None, clocks=CLOCKS_AT_START):
    """Nodeset lines that start an instance at its code with the bench clocks static.

    Every net that the static logic drives starts at its rail, and every node
    inside a stack that no channel drives starts at the rail of its stack.
    Without the stack guesses the operating point met a singular matrix at such
    a node, and with guesses between the rails it needed gmin stepping. The
    mixing nodes, filters and amplifier start where the code and the clock
    levels put them, because the cell's own guesses hold them balanced, and
    from those the operating point needed gmin stepping at tt and ff_cold.
    clocks gives the level (True for high) of each clock pin at the start.
    """
    devices = devices or cell_devices()
    levels = logic_levels(code, devices)
    ports = {"ck_0", "ck_90", "ck_180", "ck_270", "out_p", "out_n", *(f"c{index}" for index in range(CODE_BITS))}
    shares = {net: value for net, value in levels.items() if net not in ports}
    shares.update(stack_guesses(levels | {"vdd": 1, "vss": 0}, devices, ports))
    lines = [f".nodeset v({instance}.{net})={vdd * value:.4g}" for net, value in sorted(shares.items())]
    lines += [f".nodeset v({instance}.{net})={value:.4g}" for net, value in front_guesses(code, vdd, clocks).items()]
    return lines


# Deck

def clock_lines():
    high = PERIOD / 2 - CLOCK_EDGE
    lines = []
    for name, delay in CLOCK_DELAYS.items():
        low, top = ("{vdd}", "0") if CLOCK_INVERTED[name] else ("0", "{vdd}")
        lines += [f"V{name} {name}_source 0 pulse({low} {top} {delay:.4e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                  f"{high:.4e} {PERIOD:.4e})",
                  f"R{name} {name}_source {name} {CLOCK_OHMS}"]
    return lines


def load_lines(name, dividers):
    """What an instance's outputs drive in the lane, with the nets made here.

    Each output clocks a StrongARM and the first-rank flip-flops and retiming
    latches of a demux, and the edge instance also clocks the first divider.
    """
    high, low = OUTPUTS[name]
    lines = [
        f"Xslicer_{name}_even slicer_in slicer_in slicer_in slicer_in {high} {name}_even_decide_p "
        f"{name}_even_decide_n vdd_load 0 strongarm",
        f"Xslicer_{name}_odd slicer_in slicer_in slicer_in slicer_in {low} {name}_odd_decide_p "
        f"{name}_odd_decide_n vdd_load 0 strongarm",
        f"X{name}_even_first_master 0 {high} {low} {name}_even_first_master vdd_load 0 latch",
        f"X{name}_even_first_slave {name}_even_first_master {low} {high} {name}_even_first vdd_load 0 latch",
        f"X{name}_odd_first_master 0 {low} {high} {name}_odd_first_master vdd_load 0 latch",
        f"X{name}_odd_first_slave {name}_odd_first_master {high} {low} {name}_odd_first vdd_load 0 latch",
        f"X{name}_even_retime_master {name}_even_first {high} {low} {name}_even_retime_master vdd_load 0 latch",
        f"X{name}_even_retime_slave {name}_even_retime_master {low} {high} {name}_even_retimed vdd_load 0 latch",
        f"X{name}_odd_retime_slave {name}_odd_first {low} {high} {name}_odd_retimed vdd_load 0 latch",
    ]
    # The StrongARM on out_n evaluates at the operating point, where the cell's guesses hold the
    # reset state. These shares of vdd are its balanced evaluation at every corner, within a few
    # per cent, and without them the operating point needed gmin stepping at tt and ff_cold.
    lines += [f".nodeset v({name}_odd_{net})={{{share}*vdd}}" if net.startswith("decide")
              else f".nodeset v(xslicer_{name}_odd.{net})={{{share}*vdd}}" for net, share in EVALUATING.items()]
    nets = [f"{name}_{side}_decide_{half}" for side in ("even", "odd") for half in ("p", "n")]
    nets += [f"{name}_{net}" for net in ("even_first_master", "even_first", "odd_first_master", "odd_first",
                                         "even_retime_master", "even_retimed", "odd_retimed")]
    if dividers:
        lines.append(f"X{name}_divider {high} {low} reset_n {name}_divide {name}_divide_b vdd_load 0 divider")
        nets += [f"{name}_divide", f"{name}_divide_b"]
    return lines, nets


def deck_text(corner, header, netlist, offset=EDGE_OFFSET, stop=STOP, max_step=MAX_STEP):
    """The bench deck: both interpolators on the four bench clocks, loaded as in the lane."""
    codes = {"data": data_codes()}
    codes["edge"] = [edge_code(code, offset) for code in codes["data"]]
    devices = cell_devices()
    lines = [
        "Phase interpolator testbench",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* supplies, split to read each current",
        "Vdd_data vdd_data 0 {vdd}",
        "Vdd_edge vdd_edge 0 {vdd}",
        "Vdd_load vdd_load 0 {vdd}",
        "",
        "* bench clocks",
        *clock_lines(),
        "",
        f"* codes, one every {SLOT * 1e12:g} ps after a {LEAD * 1e9:g} ns lead-in",
    ]
    for name in INSTANCES:
        for index in range(CODE_BITS):
            column = [bits(code)[index] for code in codes[name]]
            lines += code_source(f"{name}_code{index}", f"{name}_c{index}", column, corner.vdd)
    pins = " ".join(CLOCK_DELAYS)
    lines += [
        "",
        "* interpolators",
        *[f"X{name} {pins} {' '.join(f'{name}_c{index}' for index in range(CODE_BITS))} "
          f"{' '.join(OUTPUTS[name])} vdd_{name} 0 phase_interp" for name in INSTANCES],
        "",
        "* start guesses for the decoders and mixing paths at their first codes",
        *[line for name in INSTANCES for line in decoder_nodesets(f"x{name}", codes[name][0], corner.vdd, devices)],
        "",
        "* slicer inputs and the dividers' reset",
        f"Vslicer_in slicer_in 0 {SLICER_INPUT}",
        f"Vreset reset_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + CODE_EDGE:.4e} {corner.vdd})",
        "",
        "* loads",
    ]
    nets = list(CLOCK_DELAYS) + [f"{name}_c{index}" for name in INSTANCES for index in range(CODE_BITS)]
    nets += [net for name in INSTANCES for net in OUTPUTS[name]]
    for name in INSTANCES:
        load, load_nets = load_lines(name, dividers=name == "edge")
        lines += load
        nets += load_nets
    lines += [
        "",
        "* wire loads of the nets joined here",
        *[f"Cw_{net} {net} 0 {WIRE}" for net in nets],
        "",
        f".option method={METHOD}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(SAVES)}",
        f"tran {PRINT_STEP:.4e} {stop:.6e} 0 {max_step:.4e}",
        f"wrdata {WAVES} {' '.join(SAVES)}",
        "rusage all",
        f"echo {MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Measurement

@dataclass
class Edges:
    """Crossing times in one slot's window."""
    clock: float
    rise_p: float
    fall_p: float
    rise_n: float
    fall_n: float

    def delay(self):
        return (self.rise_p - self.clock) % PERIOD

    def duty(self):
        return ((self.fall_p - self.rise_p) % PERIOD / PERIOD, (self.fall_n - self.rise_n) % PERIOD / PERIOD)


def nearest_crossing(times, middle, what):
    """The crossing nearest the middle of a window, with its neighbours at least 3/4 period away.

    A phase that moves by a step during the window can put one crossing just
    outside either end, so the nearest one is taken rather than those inside.
    """
    if times.size == 0:
        raise InterpError(f"interp: {what} never crosses mid-rail")
    index = int(np.argmin(np.abs(times - middle)))
    chosen = float(times[index])
    where = f"near {middle * 1e9:.4f} ns"
    if abs(chosen - middle) > 5 * PERIOD / 8:
        raise InterpError(f"interp: {what} does not cross mid-rail within a period {where}")
    for other in times[max(index - 1, 0):index + 2]:
        if other != chosen and abs(other - chosen) < 3 * PERIOD / 4:
            raise InterpError(f"interp: {what} crosses mid-rail twice within 3/4 of a period {where}")
    return chosen


def slot_edges(time, clock_wave, high, low, vdd, slots=SLOTS, name="out"):
    """The crossings of the ck_0 pin and of both outputs in every slot's window."""
    if vdd <= 0:
        raise InterpError("interp: the supply must be positive")
    level = vdd / 2
    try:
        found = {
            "clock": sampling.crossings(time, clock_wave, level, "rising"),
            "rise_p": sampling.crossings(time, high, level, "rising"),
            "fall_p": sampling.crossings(time, high, level, "falling"),
            "rise_n": sampling.crossings(time, low, level, "rising"),
            "fall_n": sampling.crossings(time, low, level, "falling"),
        }
    except sampling.SamplingError as error:
        raise InterpError(f"interp: {error}") from None
    if time[-1] < window(slots - 1)[1] - 1e-15:
        raise InterpError(f"interp: the waveforms end at {time[-1] * 1e9:.3f} ns, before the last window")
    label = {"clock": "ck_0", "rise_p": f"{name}_p", "fall_p": f"{name}_p", "rise_n": f"{name}_n",
             "fall_n": f"{name}_n"}
    edges = []
    for slot in range(slots):
        middle = sum(window(slot)) / 2
        edges.append(Edges(**{key: nearest_crossing(values, middle, label[key]) for key, values in found.items()}))
    return edges


def wrapped(values):
    """Times folded into half a period either side of zero."""
    return (np.asarray(values, dtype=float) + PERIOD / 2) % PERIOD - PERIOD / 2


@dataclass
class Curve:
    delay: np.ndarray
    steps: np.ndarray
    step: float
    monotonic_errors: int
    dnl: np.ndarray
    inl: np.ndarray

    def figures(self):
        return {"monotonic_errors": self.monotonic_errors, "dnl_step": float(np.max(np.abs(self.dnl))),
                "inl_ps": float(np.max(np.abs(self.inl))) * 1e12, "step_ps": self.step * 1e12,
                "delay_ps": float(self.delay[0]) * 1e12}


def curve(delays):
    """Steps, DNL and INL of a phase curve of 128 delays, each taken within one period.

    Each step, the wrap from the last code to code 0 among them, is folded into
    half a period either side of zero, so the steps add up to a whole number of
    periods. The mean step is their sum over the count. A step that is not
    positive is a monotonic error. DNL is each step over the mean less one. INL
    is the unwrapped delay less the line of the mean step, with the mean of that
    difference removed.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise InterpError(f"interp: a phase curve needs {CODES} finite delays")
    steps = wrapped(np.roll(delays, -1) - delays)
    total = steps.sum()
    if abs(total) < PERIOD / 2:
        raise InterpError("interp: the phase does not turn through a period over the codes")
    step = total / CODES
    unwrapped = delays[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    deviation = unwrapped - step * np.arange(CODES)
    return Curve(unwrapped, steps, step, int(np.count_nonzero(steps <= 0)), steps / step - 1,
                 deviation - deviation.mean())


@dataclass
class Measured:
    """Per-slot results of one run."""
    data_codes: list
    edge_codes: list
    edges: dict
    current: dict
    repeat_error: dict

    def delays(self, name):
        """The instance's delays over the first 128 slots, indexed by its own code."""
        codes = self.data_codes if name == "data" else self.edge_codes
        delays = np.full(CODES, np.nan)
        for slot in range(CODES):
            delays[codes[slot]] = self.edges[name][slot].delay()
        if np.any(np.isnan(delays)):
            raise InterpError(f"interp: the {name} codes of the run do not cover every code")
        return delays


def mean_current(time, current, start):
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise InterpError("interp: no supply current after the lead-in")
    return -float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def measure(columns, offset=EDGE_OFFSET):
    """Edges, currents and the repeat check from the saved waveforms."""
    time = columns["time"]
    vdd = float(np.mean(columns["v(vdd_data)"]))
    codes = data_codes()
    result = Measured(codes, [edge_code(code, offset) for code in codes], {}, {}, {})
    for name in INSTANCES:
        high, low = OUTPUTS[name]
        edges = slot_edges(time, columns["v(ck_0)"], columns[f"v({high})"], columns[f"v({low})"], vdd, name=name)
        result.edges[name] = edges
        result.current[name] = mean_current(time, columns[f"i(vdd_{name})"], LEAD)
        result.repeat_error[name] = abs(float(wrapped(edges[CODES].delay() - edges[0].delay())))
    return result


def spacing_errors(measured):
    """Edge phase less data phase less a quarter period, at each data code."""
    return wrapped([measured.edges["edge"][slot].delay() - measured.edges["data"][slot].delay() - SPACING
                    for slot in range(CODES)])


def duty_error(edges):
    """Worst |duty - 50 %| over the first 128 slots and both outputs, in %."""
    return max(abs(duty - 0.5) * 100 for slot in edges[:CODES] for duty in slot.duty())


def figures(measured):
    """Every printed figure, per instance and the worst of both."""
    found = {}
    for name in INSTANCES:
        for key, value in curve(measured.delays(name)).figures().items():
            found[f"{name}_{key}"] = value
        found[f"{name}_duty_error_pct"] = duty_error(measured.edges[name])
        found[f"{name}_current_ua"] = measured.current[name] * 1e6
    found["monotonic_errors"] = sum(found[f"{name}_monotonic_errors"] for name in INSTANCES)
    for key in ("dnl_step", "inl_ps", "duty_error_pct"):
        found[key] = max(found[f"{name}_{key}"] for name in INSTANCES)
    spacing = spacing_errors(measured)
    found["spacing_error_ps"] = float(np.max(np.abs(spacing))) * 1e12
    found["spacing_mean_ps"] = float(np.mean(spacing)) * 1e12
    found["repeat_error_ps"] = max(measured.repeat_error.values()) * 1e12
    return found


def read_waves(path):
    try:
        return waves.read_wrdata(path, SAVES)
    except waves.WaveformError as error:
        raise InterpError(f"interp: {error}") from None


def write_table(path, measured):
    """One row for each data code: both instances' codes, delays and duty cycles."""
    spacing = spacing_errors(measured)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("data_code", "data_delay_ps", "data_duty_p_pct", "data_duty_n_pct", "edge_code",
                         "edge_delay_ps", "edge_duty_p_pct", "edge_duty_n_pct", "spacing_error_ps"))
        for slot in range(CODES):
            row = [measured.data_codes[slot]]
            for name in INSTANCES:
                edges = measured.edges[name][slot]
                if name == "edge":
                    row.append(measured.edge_codes[slot])
                row += [f"{edges.delay() * 1e12:.4f}", *[f"{duty * 100:.4f}" for duty in edges.duty()]]
            row.append(f"{spacing[slot] * 1e12:.4f}")
            writer.writerow(row)
    return Path(path)


def read_table(path):
    """The delays of both instances by their own codes, in seconds, from a bench's table."""
    path = Path(path)
    if not path.is_file():
        raise InterpError(f"interp: {path} does not exist")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        delays = {name: np.full(CODES, np.nan) for name in INSTANCES}
        for row in rows:
            for name in INSTANCES:
                delays[name][int(row[f"{name}_code"])] = float(row[f"{name}_delay_ps"]) * 1e-12
    except (KeyError, ValueError, IndexError, TypeError, csv.Error) as error:
        raise InterpError(f"interp: {path} is not a phase table ({error})") from None
    for name in INSTANCES:
        if np.any(~np.isfinite(delays[name])):
            raise InterpError(f"interp: {path} does not give every {name} code")
    return delays


# Runs

def run(corner, header, netlist, folder, offset=EDGE_OFFSET):
    """Run the deck in folder; returns (measured, ngspice result)."""
    folder = Path(folder)
    text = deck_text(corner, header, netlist, offset)
    result = ngspice.run_text(text, folder, "phase_interp", MARKER)
    return measure(read_waves(folder / WAVES), offset), result


def phase_curves(corner, header, netlist, folder, offset=EDGE_OFFSET):
    """Phase curves of the data and edge interpolators at one corner, for the lane's characterisation.

    corner is an ngspice.Corner, whose vdd sets the code levels. header and
    netlist are the corner header and the cells, as signoff supplies them, and
    folder is where the deck runs. offset is the edge offset register, added to
    the data code plus 32. Both interpolators run on the bench clocks, loaded as
    in the lane, and every code is measured as the phase_interp bench does.

    Returns {"data": array, "edge": array}, each 128 delays in seconds from the
    ck_0 pin's rising mid-rail crossing to out_p's rising crossing, indexed by
    that instance's own code. Each curve is unwrapped so that it rises with the
    code from its value at code 0, which lies within one period. Raises
    InterpError or ngspice.NgspiceError when the run fails or cannot be measured.
    """
    measured, _ = run(corner, header, netlist, folder, offset)
    return {name: curve(measured.delays(name)).delay for name in INSTANCES}


def op_steps(log):
    """0 for a direct operating point, 1 after gmin stepping, 2 after source stepping."""
    try:
        method = lanesim.op_method(log)
    except lanesim.LaneError as error:
        raise InterpError(f"interp: {error}") from None
    return {"direct": 0, "gmin stepping": 1, "source stepping": 2}[method]


def report(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)


def bench(options):
    begun = clock.time()
    corner, folder, header, netlist = characterise.bench_setting("phase_interp", options.corner, options.folder)
    print(f"phase_interp bench: corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, run folder {folder}",
          flush=True)
    print(f"phase_interp bench: {SLOTS} codes of {SLOT * 1e12:g} ps, edge offset {EDGE_OFFSET}", flush=True)
    try:
        measured, result = run(corner, header, netlist, folder)
        found = figures(measured)
        steps = op_steps(result.log)
        table = write_table(folder / TABLE, measured)
    except (InterpError, ngspice.NgspiceError) as error:
        print(f"phase_interp bench failed: {error}", flush=True)
        return 1
    print(f"per-code table: {table}", flush=True)
    for name, value in found.items():
        report(name, value)
    report("op_steps", steps)
    report("cpu_s", result.cpu_s)
    print(f"phase_interp bench: done in {clock.time() - begun:.0f} s", flush=True)
    return 0


# Plot

def plot(folders, path=PLOT, run=""):
    """Phase, DNL and INL against code at every corner, from the bench's run folders."""
    from angus import plots

    plt = plots.pyplot()
    figure, (phase_axes, dnl_axes, inl_axes) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True,
                                                            height_ratios=(2, 1, 1))
    codes = np.arange(CODES)
    for corner, folder in folders.items():
        delays = read_table(Path(folder) / TABLE)
        for name, style in (("data", "-"), ("edge", "--")):
            shape = curve(delays[name])
            label = f"{corner} {name}"
            if name == "data":
                line, = phase_axes.plot(codes, shape.delay * 1e12, style, label=corner)
            dnl_axes.plot(codes, shape.dnl, style, color=line.get_color(), linewidth=0.8, label=label)
            inl_axes.plot(codes, shape.inl * 1e12, style, color=line.get_color(), linewidth=0.8, label=label)
    phase_axes.set_ylabel("delay from ck_0 (ps)")
    phase_axes.legend(fontsize=7, title="data instance", title_fontsize=7)
    dnl_axes.set_ylabel("DNL (steps)")
    inl_axes.set_ylabel("INL (ps)")
    inl_axes.set_xlabel("code (edge dashed, by its own code)")
    for axes in (phase_axes, dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3)
    inl_axes.set_xlim(0, CODES - 1)
    figure.suptitle("Phase interpolators, schematic" + (f"\n{run}" if run else ""), fontsize=8)
    figure.tight_layout()
    generator = "make interp-plots (python3 -m angus.interp plot)"
    return plots.save(figure, path, f"Generated by {generator} from {', '.join(map(str, folders.values()))}")


def corner_folders(base):
    """The run folders of `signoff sim ... phase_interp --corner X --out BASE/X` for every corner."""
    folders = {}
    for corner in CORNERS:
        folder = Path(base) / corner / "spec" / "phase_interp" / corner
        if not (folder / TABLE).is_file():
            raise InterpError(f"interp: {folder} holds no {TABLE}")
        folders[corner] = folder
    return folders


# Command

def arguments(argv):
    parser = argparse.ArgumentParser(description="Angus phase interpolator bench")
    parser.add_argument("--corner", help="corner of the limits file, for a run by hand")
    parser.add_argument("--folder", help="run folder for a run by hand")
    commands = parser.add_subparsers(dest="command")
    drawing = commands.add_parser("plot", help="draw doc/phase_interp.png from the four corners' run folders")
    drawing.add_argument("base", help="folder holding tt, ss_hot, ss_cold and ff_cold, each a signoff sim --out")
    drawing.add_argument("--run", default="", help="run named in the title")
    drawing.add_argument("--output", default=str(PLOT))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    if options.command == "plot":
        try:
            plot(corner_folders(options.base), Path(options.output), options.run)
        except InterpError as error:
            print(error, flush=True)
            return 1
        return 0
    if "SIGNOFF_NETLIST" in os.environ and options.corner is None and options.folder:
        raise SystemExit("interp: under signoff the bench works in $SIGNOFF_DIR")
    return bench(options)


if __name__ == "__main__":
    sys.exit(main())
