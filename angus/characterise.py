"""Block characterisation"""

import argparse
import json
import math
import os
import re
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from angus import lanesim, ngspice, sampling, tx, waves
from angus.lanesim import PATH_HIGH, PATH_LOW, PATH_WIDTH, TRIM_WIDTH, bits_of

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 2
LIMITS = ROOT / "signoff" / "angus.limits.toml"

UI = tx.UI
CLOCK_PERIOD = 2 * UI
STEP = 0.25e-12
RAMP = tx.EDGE_20_80 / 0.6
PULSE_AMPLITUDE = 0.8
PAD_CAP = 150e-15
DC_BLOCK = 100e-9
WIRE = "{0.15f*wire_scale}"

# AC grid and pulse window
# A 16 ns period holds the channel's delay and the tails, and above 50 GHz the
# response times the transmitter spectrum is under 4e-6 of its DC value. The DC
# limit comes from the lowest and highest code, which must agree because the
# codes switch only capacitors.
AC_STEP = 62.5e6
AC_TOP = 64e9
DC_POINT = 1e6
DC_PHASE_LIMIT = 0.05
DC_CODES = (0, 15)
DC_AGREEMENT = 1e-3
BEFORE_MAIN = 8 * UI

# scan-mode pulses
# The scan deck runs one code only, to keep the CPU. Every code's scan pulse is
# its own full-gain CTLE response times the ratio of the scan-mode slicer input
# to the full-gain CTLE output at that code. This leaves out how the
# amplifier's input load changes between the modes, which moved no sample of
# any code's pulse by more than 0.03 % of its main cursor against a scan pass
# at every code at tt. The ratio's lowest point sets the DC level.
SCAN_CODE = 8
AFTER_MAIN = 64 * UI

# Every pulse window runs past the channel's echo, which reaches the pads twice the bulk delay
# after the main cursor. On the 14 dB channel the echo holds 1.6 % of the main cursor at tt.
ECHO_MARGIN = 16 * UI

# transient pulse
# The record runs PULSE_REACH past the channel's bulk delay, 44 to 47 UI past the
# CTLE output's peak, and never stops before PULSE_STOP. The step to the zero level
# starts at once, because it needs the bulk delay to reach the receiver.
PULSE_START = 10e-12
PULSE_SETTLE = 3.0e-9
PULSE_STOP = 5.0e-9
PULSE_REACH = 3.0e-9

# limiting amplifier sweep
LA_SWEEP = 0.4
LA_SWEEP_STEP = 5e-3

# path DAC ends, read at the slicer input
PATH_ENDS = {"zero": 0, "high": PATH_HIGH, "low": PATH_LOW}

# bench clock, a CMOS square wave behind 50 ohm with 15 ps edges as in the lane
# The first edge starts at 30 ps, because every SR latch starts at its lead-in level
# (chain) and no node moves by more than 9 uV after that at any corner. From the bare
# operating point, a latch at fine code 0 sits at its balance point for up to 120 ps.
CLOCK_EDGE = 15e-12
CLOCK_DELAY = 30e-12
PHASE_DELAYS = {"even": CLOCK_DELAY, "odd": CLOCK_DELAY + UI}
LEAD_PERIODS = 1
READ_AFTER = 2e-12

# trim tables and staircases
# The trim pair is smaller than the input pair, so a flip lies at the DAC's DC
# output scaled by the pairs' strength ratio. The tables are the DAC's DC levels
# times that ratio, measured at both ends of each range (RATIO_CASES) against
# fine code 0. Each staircase spans TRIM_SPREAD of the flip that TRIM_RATIO
# predicts, widened by TRIM_MARGIN. A flip outside it is sought again on
# staircases TRIM_WIDER times as wide.
TRIM_CODES = {"fine": (-64, -1, 0, 63), "coarse": (-64, -1, 0, 63)}
TRIM_RANGES = ("fine", "coarse")
RATIO_CASES = (("fine", 0), ("fine", -64), ("fine", 63), ("coarse", -64), ("coarse", 63))
TRIM_RATIO = 0.675
TRIM_SPREAD = (0.96, 1.04)
TRIM_MARGIN = 1e-3
TRIM_STEPS = 8
TRIM_WIDER = 5
LA_REST = 0.47

# step scans for the sampling instant and aperture
STEP_AMPLITUDE = 20e-3
APERTURE_SHARE = 0.8
STEP_EDGE = 1e-12
SCAN_SHARES = {"early": -APERTURE_SHARE, "mid": 0.0, "late": APERTURE_SHARE}
COARSE_OFFSETS = np.arange(0.0, 32.6e-12, 2.5e-12)
FINE_SCANS = {"early": (3.5e-12, 0.5e-12), "mid": (1.8e-12, 0.3e-12), "late": (3.5e-12, 0.5e-12)}

# Each instant, from the bench clock's crossing, lies near a fixed multiple of
# the delay to the slicer's clock pin. The fine scans are centred there, and
# the coarse scan runs only when an instant falls outside them.
INSTANT_FACTORS = {"early": 1.13, "mid": 1.32, "late": 1.52}

# history staircases for sensitivity and offset
# A decision counts when q is right 40 ps after the slicer's clock edge, the
# opening of the SR latch's valid window.
VALID_FROM = 40e-12
LARGE_INPUT = 0.2
HISTORY_STEPS = 7
HISTORY_SPAN = (-1.4e-3, 1.0e-3)
HISTORY_WIDER = 3


# both slicers at trim 0 behind their clock buffers, with the clock pins held low
IDLE_SLICERS = (
    "Rsrc_ck_i_p 0 ck_i_p 50",
    "Rsrc_ck_i_n 0 ck_i_n 50",
    "Xbuf_i_p ck_i_p ck_even vdd 0 clock_buffer",
    "Xbuf_i_n ck_i_n ck_odd vdd 0 clock_buffer",
    "Xeven sl_p sl_n ck_even 0 0 0 0 0 0 0 0 d_even db_even vdd 0 slicer",
    "Xodd sl_p sl_n ck_odd 0 0 0 0 0 0 0 0 d_odd db_odd vdd 0 slicer",
)


class CharacterisationError(RuntimeError):
    """A characterisation run that failed or whose output cannot be used."""


# Transmitter pulse and inverse FFT

def pulse_spectrum(frequency, amplitude=PULSE_AMPLITUDE, ui=UI, ramp=RAMP):
    """Spectrum of the one-UI trapezoid that angus.tx sends, with t = 0 at the start of its rising ramp.

    The trapezoid is a one-UI rectangle convolved with a unit-area ramp of the
    given length, so its transform is a product of two sinc terms, delayed to
    the middle of the pulse.
    """
    frequency = np.asarray(frequency, dtype=float)
    return amplitude * ui * np.sinc(frequency * ui) * np.sinc(frequency * ramp) \
        * np.exp(-1j * math.pi * frequency * (ui + ramp))


def transmitter_pulse(time, amplitude=PULSE_AMPLITUDE, ui=UI, ramp=RAMP):
    """The same trapezoid in time: ramps of the given length starting at 0 and at one UI."""
    time = np.asarray(time, dtype=float)
    return amplitude * (np.clip(time / ramp, 0, 1) - np.clip((time - ui) / ramp, 0, 1))


def dc_limit(low_point, frequency=DC_POINT):
    """Real DC value of a response from one AC point far below every pole but above the DC blocks' corner.

    The DC blocks' zero is left out on purpose, because the PRBS is balanced
    and their 10 us time constant is far longer than any run.
    """
    low_point = complex(low_point)
    phase = math.atan2(low_point.imag, low_point.real)
    tilt = min(abs(phase), math.pi - abs(phase))
    if not math.isfinite(abs(low_point)) or tilt > DC_PHASE_LIMIT:
        raise CharacterisationError(f"characterise: the {frequency:g} Hz point {low_point:.4g} is not near DC "
                                    f"(phase {phase:.3f} rad)")
    return math.copysign(abs(low_point), low_point.real)


def pulse_from_response(frequency, response, dc, amplitude=PULSE_AMPLITUDE, step=STEP):
    """One-UI pulse through a response on the uniform grid df, 2 df, ... with dc at 0 Hz.

    Returns the time from the start of the bit at the source and the volts over
    one period 1/df, at the given step.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 16:
        raise CharacterisationError("characterise: the response must be a 1-D grid of at least 16 points")
    spacing = frequency[0]
    if spacing <= 0 or np.max(np.abs(np.diff(frequency) - spacing)) > 1e-6 * spacing:
        raise CharacterisationError("characterise: the AC grid must run df, 2 df, 3 df ... with no gap")
    if not np.all(np.isfinite(response)) or not math.isfinite(dc):
        raise CharacterisationError("characterise: the response holds a NaN")
    count = int(round(1 / (spacing * step)))
    if count // 2 < frequency.size:
        raise CharacterisationError("characterise: the time step is too coarse for the AC grid")

    # add the DC value, shape by the transmitter pulse and transform back
    grid = np.concatenate([[0.0], frequency])
    spectrum = pulse_spectrum(grid, amplitude) * np.concatenate([[dc], response])
    volts = np.fft.irfft(spectrum, n=count) * count * spacing
    return np.arange(count) * step, volts


def tail_after(delay):
    """Record needed after a main cursor on a channel of this bulk delay: past its echo, and never under AFTER_MAIN."""
    if not 0 < delay < 1e-6:
        raise CharacterisationError(f"characterise: a channel delay of {delay:g} s is not plausible")
    return max(AFTER_MAIN, 2 * delay + ECHO_MARGIN)


def output_window(peaks, step=STEP, before=BEFORE_MAIN, after=None, period=1 / AC_STEP):
    """First and last sample indices that hold every code's main cursor with its margins.

    Without after, the window runs tail_after(delay) past the latest main
    cursor, for the bulk delay of the channel that the decks include. It must
    end within one period of the AC grid.
    """
    after = tail_after(lanesim.bulk_delay(lanesim.channel_path())) if after is None else after
    first = int(math.floor((min(peaks) - before) / step))
    last = int(math.ceil((max(peaks) + after) / step))
    if first < 0:
        raise CharacterisationError("characterise: a main cursor comes too early for the pre-cursor window")
    if last >= round(period / step):
        raise CharacterisationError(f"characterise: the pulse window ends {last * step * 1e9:.2f} ns into a record "
                                    f"of {period * 1e9:.2f} ns")
    return first, last


# Reading ngspice output

def read_table(path, names, min_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, whose header must be names."""
    try:
        columns = waves.read_wrdata(path, min_rows=min_rows, scale=names[0])
    except waves.WaveformError as error:
        raise CharacterisationError(f"characterise: {error}") from None
    if list(columns) != [name.lower() for name in names]:
        raise CharacterisationError(f"characterise: {path} has columns {list(columns)}, expected {list(names)}")
    if np.any(np.diff(columns[names[0].lower()]) <= 0):
        raise CharacterisationError(f"characterise: {path} has a scale that does not rise")
    return {name: columns[name.lower()] for name in names}


def echoed(log, name):
    """A value that a deck echoed as 'name = value'."""
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise CharacterisationError(f"characterise: the log holds no value for {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise CharacterisationError(f"characterise: {name} = {match.group(1)} is not a number") from None


def header_temperature(header):
    """Temperature that a corner header sets."""
    try:
        text = Path(header).read_text()
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"characterise: {header} cannot be read: {error}") from None
    match = re.search(r"^\s*\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacterisationError(f"characterise: {header} sets no temperature")
    try:
        temp = float(match.group(1))
    except ValueError:
        raise CharacterisationError(f"characterise: {header} sets the temperature {match.group(1)!r}, "
                                    "which is not a number") from None
    if not math.isfinite(temp):
        raise CharacterisationError(f"characterise: {header} sets the temperature {match.group(1)!r}")
    return temp


# Decks

# A direct Newton start seldom converges on these decks and can meet a singular
# matrix, which fails the run, so the operating point goes straight to gmin
# stepping. A 1e12 ohm shunt on every node keeps that first step non-singular
# too (the StrongARM's equaliser at ff_cold), and draws under 1 pA.
OPERATING_POINT = ["", "* start the operating point with gmin stepping", ".option noopiter rshunt=1e12"]


def includes(header, netlist, channel=False):
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {ROOT / 'blocks' / 'ctle.sp'}", f".include {ROOT / 'blocks' / 'slicer.sp'}"]
    if channel:
        lines.append(f".include {lanesim.channel_path()}")
    return lines


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {WIRE}" for net in nets]


def front_end(code_lines, scan="0"):
    """Transmitter behind 2 x 50 ohm, DC blocks, pads, channel and the lane's front end with quiet clocks.

    The demux is left out, because it loads only the SR latch outputs. Both
    slicer clocks stay low (reset), so the slicers load the limiting amplifier
    as they do between decisions.
    """
    return [
        "* transmitter, DC blocks, pads and channel",
        "Rtx_p tx_p txo_p 50",
        "Rtx_n tx_n txo_n 50",
        f"Cblock_p txo_p ch_p {DC_BLOCK:g}",
        f"Cblock_n txo_n ch_n {DC_BLOCK:g}",
        f"Cpad_tx_p ch_p 0 {PAD_CAP:g}",
        f"Cpad_tx_n ch_n 0 {PAD_CAP:g}",
        "Xchannel ch_p ch_n pad_p pad_n channel",
        f"Cpad_rx_p pad_p 0 {PAD_CAP:g}",
        f"Cpad_rx_n pad_n 0 {PAD_CAP:g}",
        "",
        "* supply, codes and quiet clocks behind 50 ohm",
        "Vdd vdd 0 {vdd}",
        *code_lines,
        "Vmute mute 0 0",
        "Vsrc_ck_i_p src_ck_i_p 0 0",
        "Rsrc_ck_i_p src_ck_i_p ck_i_p 50",
        "Vsrc_ck_i_n src_ck_i_n 0 0",
        "Rsrc_ck_i_n src_ck_i_n ck_i_n 50",
        "",
        "* front end of the lane, path DAC and trims at code 0",
        "Xterm pad_p pad_n vdd 0 termination",
        "Xctle pad_p pad_n eq_p eq_n code0 code1 code2 code3 mute vdd 0 ctle",
        "Xpath 0 0 0 0 0 0 0 0 eq_p eq_n vdd 0 path_dac",
        f"Xla eq_p eq_n 0 {scan} sl_p sl_n vdd 0 limiting_amp",
        "Xbuf_i_p ck_i_p ck_even vdd 0 clock_buffer",
        "Xbuf_i_n ck_i_n ck_odd vdd 0 clock_buffer",
        "Xeven sl_p sl_n ck_even 0 0 0 0 0 0 0 0 d_even db_even vdd 0 slicer",
        "Xodd sl_p sl_n ck_odd 0 0 0 0 0 0 0 0 d_odd db_odd vdd 0 slicer",
        "",
        "* wire loads of the lane's own nets",
        *wire_loads(["pad_p", "pad_n", "eq_p", "eq_n", "sl_p", "sl_n", "ck_i_p", "ck_i_n", "ck_even",
                     "ck_odd", "d_even", "db_even", "d_odd", "db_odd"]),
    ]


def ac_deck(header, netlist, codes=range(16)):
    """One deck that steps the CTLE code and writes the pad, CTLE and slicer-input responses.

    Each code's AC analysis needs its own operating point, so the deck is
    meant to be seeded with seeded_deck before it runs.
    """
    points = int(round(AC_TOP / AC_STEP))
    lines = [
        "* Angus characterisation, AC pulses",
        *includes(header, netlist, channel=True),
        "",
        "* differential 1 V source, open circuit",
        "Vtx_p tx_p 0 dc 0 ac 0.5",
        "Vtx_n tx_n 0 dc 0 ac -0.5",
        *front_end([f"Vcode{bit} code{bit} 0 0" for bit in range(4)]),
        *OPERATING_POINT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(pad_p) v(pad_n) v(eq_p) v(eq_n) v(sl_p) v(sl_n) v(vdd)",
        "op",
        "let vdd_v = v(vdd)",
        "let ctle_cm_v = (v(eq_p) + v(eq_n)) / 2",
        "let slicer_cm_v = (v(sl_p) + v(sl_n)) / 2",
        'echo "vdd_v = $&vdd_v"',
        'echo "ctle_cm_v = $&ctle_cm_v"',
        'echo "slicer_cm_v = $&slicer_cm_v"',
        'set high = "$&vdd_v"',
    ]
    names = "real(pad) imag(pad) real(ctle) imag(ctle) real(slicer) imag(slicer)"
    for code in codes:
        lines.append(f"* code {code}")
        for bit, value in enumerate(bits_of(code, 4)):
            lines.append(f"alter vcode{bit} dc = {'$high' if value else '0'}")
        analyses = [(f"ac lin {points} {AC_STEP:g} {points * AC_STEP:g}", "ac")]
        if code in DC_CODES:
            analyses.insert(0, (f"ac lin 1 {DC_POINT:g} {DC_POINT:g}", "low"))
        for analysis, name in analyses:
            lines += [
                analysis,
                "let pad = v(pad_p) - v(pad_n)",
                "let ctle = v(eq_p) - v(eq_n)",
                "let slicer = v(sl_p) - v(sl_n)",
                f"wrdata {name}_{code:02d}.txt {names}",
            ]
    lines += ["echo ac_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def scan_deck(header, netlist, code=SCAN_CODE):
    """The AC deck's circuit at one code with the amplifier in scan mode, writing the slicer input.

    It is meant to be seeded with seeded_deck from the AC deck's operating
    point, with the scan nodes moved by scan_seed.
    """
    points = int(round(AC_TOP / AC_STEP))
    lines = [
        "* Angus characterisation, AC pulse in scan mode",
        *includes(header, netlist, channel=True),
        "",
        "* differential 1 V source, open circuit",
        "Vtx_p tx_p 0 dc 0 ac 0.5",
        "Vtx_n tx_n 0 dc 0 ac -0.5",
        "Vscan scan 0 {vdd}",
        *front_end([f"Vcode{bit} code{bit} 0 {'{vdd}' if value else 0}"
                    for bit, value in enumerate(bits_of(code, 4))], scan="scan"),
        *OPERATING_POINT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(sl_p) v(sl_n)",
        f"ac lin {points} {AC_STEP:g} {points * AC_STEP:g}",
        "let slicer = v(sl_p) - v(sl_n)",
        f"wrdata scanac_{code:02d}.txt real(slicer) imag(slicer)",
        "echo scan_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def scan_seed(log):
    """An operating-point log at full gain with the amplifier's scan-select nodes at their scan-mode levels.

    Seeded at the full-gain levels of these three nodes, the direct Newton
    start fails and gmin stepping takes 3.6 CPU s at tt.
    """
    bias = re.search(r"^xla\.bias = (\S+)$", log, re.MULTILINE)
    if not bias:
        raise CharacterisationError("characterise: the operating-point log holds no amplifier bias")
    moved = {"xla.scan_b": "0", "xla.g_full": "0", "xla.g_scan": bias.group(1)}
    for node, level in moved.items():
        log, count = re.subn(rf"^{re.escape(node)} = \S+$", f"{node} = {level}", log, flags=re.MULTILINE)
        if count != 1:
            raise CharacterisationError(f"characterise: the operating-point log holds no {node}")
    return log


def operating_point_deck(text, name):
    """The same circuit with a control block that finds its operating point and prints every node."""
    circuit = text.split("\n.control\n")[0]
    return f"{circuit}\n.control\nop\nprint all\necho {name}_complete\n.endc\n.end\n"


def seeded_deck(text, log):
    """The deck with a .nodeset at every node of an operating point printed in log.

    From that guess a direct Newton start converges in a few iterations at
    every code, where gmin stepping took up to 2 CPU s an analysis at ff_cold.
    Device-internal nodes (named with #) are left out.
    """
    values = re.findall(r"^([A-Za-z_][\w.]*) = (\S+)$", log, re.MULTILINE)
    if len(values) < 50:
        raise CharacterisationError("characterise: the operating-point log lists too few nodes")
    lines = [f".nodeset v({node})={float(volts):.6g}" for node, volts in values]
    circuit, control = text.split("\n.control\n")
    gmin = "\n".join(OPERATING_POINT[1:])
    if gmin not in circuit:
        raise CharacterisationError("characterise: the deck does not start its operating point as expected")
    circuit = circuit.replace(gmin, "* start the operating point from the first code's\n.option rshunt=1e12")
    return "\n".join([circuit, *lines, ".control", control])


def background_deck(header, netlist, code, background_v, peak_v=None, start=PULSE_START,
                    settle=PULSE_SETTLE, stop=PULSE_STOP, name="pulse"):
    """The zero level from start, then optionally a one-UI pulse to peak_v after settle.

    Levels are open-circuit differential volts. The DC blocks charge to the
    quiet level at the operating point, so the background step decays only
    with their 10 us time constant and the line sits at the zero level when
    the pulse comes, as it does in a balanced pattern.
    """
    pulse_at = start + settle
    corners = [0.0, start, start + RAMP]
    levels = [0.0, 0.0, background_v / 2]
    if peak_v is not None:
        corners += [pulse_at, pulse_at + RAMP, pulse_at + UI, pulse_at + UI + RAMP]
        levels += [background_v / 2, peak_v / 2, peak_v / 2, background_v / 2]
    title = f"zero level {background_v:g} V" + (f", one-UI pulse to {peak_v:g} V at {pulse_at:g} s"
                                                  if peak_v is not None else "")
    return transient_text(header, netlist, code, corners, levels, pulse_at + stop, title, name)


def transient_text(header, netlist, code, corners, levels, end, title, name="pulse"):
    lines = [
        "* Angus characterisation, transient pulse",
        *includes(header, netlist, channel=True),
        "",
        f"* {title}",
        f"Vtx_p tx_p 0 {tx.pwl_inline(corners, levels)}",
        f"Vtx_n tx_n 0 {tx.pwl_inline(corners, [-level for level in levels])}",
        *front_end([f"Vcode{bit} code{bit} 0 {'{vdd}' if value else 0}"
                    for bit, value in enumerate(bits_of(code, 4))]),
        *OPERATING_POINT,
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(eq_p) v(eq_n) v(sl_p) v(sl_n)",
        f"tran 0.25p {end:.6e} 0 1p",
        "wrdata pulse.txt v(eq_p) v(eq_n) v(sl_p) v(sl_n)",
        f"echo {name}_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trim_cases():
    """(range, code) of every trim case, fine range first."""
    return [(trim_range, code) for trim_range in TRIM_RANGES for code in TRIM_CODES[trim_range]]


def trim_name(trim_range, code):
    return f"{trim_range}_{'m' if code < 0 else 'p'}{abs(code)}"


def trim_pins(trim_range, code):
    """Code pins t0..t6 and range as node names, tied to the rails."""
    pins = ["vdd" if value else "0" for value in bits_of(code, TRIM_WIDTH)]
    return " ".join(pins + ["vdd" if trim_range == "coarse" else "0"])


def la_deck(header, netlist):
    """DC transfer of the limiting amplifier loaded by both slicers, at full gain and in scan mode.

    The drive sits at the output common mode of an idle termination and CTLE,
    as the amplifier's input does in the lane.
    """
    lines = [
        "* Angus characterisation, limiting amplifier",
        *includes(header, netlist),
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* common mode of an idle CTLE, code 0",
        "Xref_term ref_pad_p ref_pad_n vdd 0 termination",
        "Xref_ctle ref_pad_p ref_pad_n ref_p ref_n 0 0 0 0 0 vdd 0 ctle",
        "Bcm cm 0 V = 0.5 * (v(ref_p) + v(ref_n))",
        *wire_loads(["ref_pad_p", "ref_pad_n", "ref_p", "ref_n"]),
        "",
        "* differential drive about the common mode",
        "Vdiff diff 0 0",
        "Bin_p in_p 0 V = v(cm) + 0.5 * v(diff)",
        "Bin_n in_n 0 V = v(cm) - 0.5 * v(diff)",
        "",
        "* amplifier and both slicers, clocks low",
        "Vmode mode 0 0",
        "Bscan scan 0 V = v(vdd) * v(mode)",
        "Xla in_p in_n 0 scan sl_p sl_n vdd 0 limiting_amp",
        *IDLE_SLICERS,
        *wire_loads(["sl_p", "sl_n", "ck_i_p", "ck_i_n", "ck_even", "ck_odd", "d_even", "db_even",
                     "d_odd", "db_odd"]),
        *OPERATING_POINT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vdiff {-LA_SWEEP:g} {LA_SWEEP:g} {LA_SWEEP_STEP:g}",
        "let la_in = v(in_p) - v(in_n)",
        "let la_out = v(sl_p) - v(sl_n)",
        "wrdata la_dc.txt la_in la_out",
        "alter vmode dc = 1",
        f"dc Vdiff {-LA_SWEEP:g} {LA_SWEEP:g} {LA_SWEEP_STEP:g}",
        "let la_in = v(in_p) - v(in_n)",
        "let la_out = v(sl_p) - v(sl_n)",
        "wrdata la_scan_dc.txt la_in la_out",
        "echo la_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dac_deck(header, netlist):
    """DC output of the trim DAC at every trim case, and its common-mode gap to the amplifier it follows.

    Every DAC senses a limiting amplifier at rest, as it senses the slicer's
    inputs in the lane, so its servo settles at the amplifier's common mode.
    """
    lines = [
        "* Angus characterisation, trim DAC levels",
        *includes(header, netlist),
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* limiting amplifier at rest",
        f"Vla_in la_in 0 {LA_REST:g}",
        "Xla la_in la_in 0 0 la_p la_n vdd 0 limiting_amp",
        *wire_loads(["la_in", "la_p", "la_n"]),
        "",
    ]
    for case in trim_cases():
        name = trim_name(*case)
        lines.append(f"Xdac_{name} {trim_pins(*case)} la_p la_n dac_p_{name} dac_n_{name} vdd 0 trim_dac")
    lines += [*OPERATING_POINT, ".control", "op"]
    for case in trim_cases():
        name = trim_name(*case)
        lines += [f"let dac_{name} = v(dac_p_{name}) - v(dac_n_{name})", f'echo "dac_{name} = $&dac_{name}"',
                  f"let dac_gap_{name} = (v(dac_p_{name}) + v(dac_n_{name}) - v(la_p) - v(la_n)) / 2",
                  f'echo "dac_gap_{name} = $&dac_gap_{name}"']
    lines += ["echo dac_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_deck(header, netlist):
    """Slicer input of the idle front end at path codes 0, 127 and -128, one operating point each.

    The code sources start at 0, so the first operating point serves code 0.
    """
    lines = [
        "* Angus characterisation, path DAC ends",
        *includes(header, netlist),
        "",
        "Vdd vdd 0 {vdd}",
        *[f"Vpath{bit} path{bit} 0 0" for bit in range(PATH_WIDTH)],
        "",
        "* idle front end at CTLE code 0, both slicers with clocks low",
        "Xterm pad_p pad_n vdd 0 termination",
        "Xctle pad_p pad_n eq_p eq_n 0 0 0 0 0 vdd 0 ctle",
        f"Xpath {' '.join(f'path{bit}' for bit in range(PATH_WIDTH))} eq_p eq_n vdd 0 path_dac",
        "Xla eq_p eq_n 0 0 sl_p sl_n vdd 0 limiting_amp",
        *IDLE_SLICERS,
        *wire_loads(["pad_p", "pad_n", "eq_p", "eq_n", "sl_p", "sl_n", "ck_i_p", "ck_i_n", "ck_even",
                     "ck_odd", "d_even", "db_even", "d_odd", "db_odd",
                     *[f"path{bit}" for bit in range(PATH_WIDTH)]]),
        *OPERATING_POINT,
        ".control",
        "op",
        "let level = v(vdd)",
        'set high = "$&level"',
    ]
    present = 0
    for name, code in PATH_ENDS.items():
        if code != present:
            bits = bits_of(code, PATH_WIDTH)
            lines += [f"alter vpath{bit} dc = {'$high' if value else 0}" for bit, value in enumerate(bits)]
            lines.append("op")
            present = code
        lines += [f"let path_{name}_v = v(sl_p) - v(sl_n)", f'echo "path_{name}_v = $&path_{name}_v"']
    lines += ["echo path_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_figures(log):
    """Mean step and nearer end of the path DAC at the slicer input, from the path deck's log."""
    volts = {name: echoed(log, f"path_{name}_v") for name in PATH_ENDS}
    high, low = volts["high"] - volts["zero"], volts["zero"] - volts["low"]
    if not (high > 0 and low > 0):
        raise CharacterisationError(f"characterise: the path DAC does not rise with its code "
                                    f"({low * 1e3:.2f} mV below code 0, {high * 1e3:.2f} mV above)")
    steps = PATH_ENDS["high"] - PATH_ENDS["low"]
    return {"path_lsb_v": (volts["high"] - volts["low"]) / steps, "path_range_v": min(high, low)}


def clock_crossing(delay, period_index):
    """Upward vdd/2 crossing of the bench clock source in a given period."""
    return delay + CLOCK_EDGE / 2 + period_index * CLOCK_PERIOD


def clock_source(name, delay):
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return f"V{name} {name} 0 pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:.6e} {CLOCK_PERIOD:.6e})"


def chain(name, source, case, time, volts, demux=False):
    """Limiting amplifier at rest, a series differential source, then one slicer clocked as in the lane.

    The ideal sources in series add volts to the amplifier's own output, so the
    slicer sees the amplifier's output impedance and common mode, and its
    kickback lands on them as it does in the lane. The demux latch on q is
    placed only where q's timing is read. The SR latch starts low, as the
    lead-in period leaves it in every deck.
    """
    half = np.asarray(volts) / 2
    lines = [
        f"* {name}: trim {case[0]} {case[1]}",
        f"Xla_{name} cm cm 0 0 la_p_{name} la_n_{name} vdd 0 limiting_amp",
        f"Vin_p_{name} sl_p_{name} la_p_{name} {tx.pwl_inline(time, half)}",
        f"Vin_n_{name} la_n_{name} sl_n_{name} {tx.pwl_inline(time, half)}",
        f"Rck_{name} {source} ck_{name} 50",
        f"Xbuf_{name} ck_{name} clk_{name} vdd 0 clock_buffer",
        f"Xsl_{name} sl_p_{name} sl_n_{name} clk_{name} {trim_pins(*case)} q_{name} qb_{name} vdd 0 slicer",
        *wire_loads([f"sl_p_{name}", f"sl_n_{name}", f"ck_{name}", f"clk_{name}", f"q_{name}", f"qb_{name}"]),
        f".ic v(q_{name})=0 v(qb_{name})={{vdd}}",
    ]
    if demux:
        lines.append(f"Xdemux_{name} q_{name} 0 vdd dq_{name} vdd 0 latch")
    return lines


def staircase(levels, delay):
    """PWL corners that hold levels[k] through period k's decision and move halfway through each reset."""
    time, volts = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        middle = clock_crossing(delay, index) - UI / 2
        time += [middle - 10e-12, middle + 10e-12]
        volts += [levels[index - 1], levels[index]]
    return time, volts


def trim_window(predicted, scale=1):
    """Staircase span about a flip point predicted from the DAC's DC output, scale times the usual width."""
    ends = sorted((1 + scale * (share - 1)) * predicted for share in TRIM_SPREAD)
    return ends[0] - scale * TRIM_MARGIN, ends[1] + scale * TRIM_MARGIN


def trim_levels(window):
    """Lead-in below the window, then TRIM_STEPS equal steps up through it."""
    low, high = window
    steps = np.linspace(low, high, TRIM_STEPS)
    return np.concatenate([np.full(LEAD_PERIODS, low - (high - low)), steps]), steps


def deck_end(name, saves, stop, max_step):
    """Gear integration, the saved vectors and the end marker."""
    return [
        *OPERATING_POINT,
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(vdd) {' '.join(saves)}",
        f"tran 0.25p {stop:.6e} 0 {max_step:g}",
        f"wrdata {name}.txt v(vdd) {' '.join(saves)}",
        f"echo {name}_complete",
        ".endc",
        ".end",
    ]


def trim_deck(header, netlist, common_mode, windows):
    """One slicer for each ratio case, each behind its own resting limiting amplifier, on a staircase input."""
    lines = [
        "* Angus characterisation, trim",
        *includes(header, netlist),
        "",
        "Vdd vdd 0 {vdd}",
        f"Vcm cm 0 {common_mode:.6f}",
        clock_source("src_ck", CLOCK_DELAY),
        "",
    ]
    saves = []
    for case in RATIO_CASES:
        name = trim_name(*case)
        levels, _ = trim_levels(windows[case])
        lines += chain(name, "src_ck", case, *staircase(levels, CLOCK_DELAY))
        saves.append(f"v(q_{name})")
    saves.append(f"v(clk_{trim_name(*RATIO_CASES[0])})")
    stop = clock_crossing(CLOCK_DELAY, LEAD_PERIODS + TRIM_STEPS) + READ_AFTER + 1e-12
    lines += deck_end("trim", saves, stop, 1e-12)
    return "\n".join(lines) + "\n"


def step_input(offsets, delay, base, amplitude=STEP_AMPLITUDE):
    """A step from base - amplitude to base + amplitude at each period's clock crossing plus its offset.

    The input falls back 100 ps after each crossing, while the slicer is in
    reset, ready for the next period. The lead-in periods hold the low level.
    """
    time, volts = [0.0], [base - amplitude]
    for index, offset in enumerate(offsets):
        crossing = clock_crossing(delay, LEAD_PERIODS + index)
        time += [crossing + offset - STEP_EDGE / 2, crossing + offset + STEP_EDGE / 2,
                 crossing + 90e-12, crossing + 110e-12]
        volts += [base - amplitude, base + amplitude, base + amplitude, base - amplitude]
    return time, volts


def history_levels(centre, scale=1):
    """Lead-in, then pairs of a large prior and a test level: (+L, after-high level, -L, after-low level).

    Returns every period's level and the two rising staircases: after a high
    decision the flip moves by the slicer's memory one way, after a low one
    the other way, so their spans are mirrored about the centre.
    """
    low, high = (scale * end for end in HISTORY_SPAN)
    after_high = centre + np.linspace(low, high, HISTORY_STEPS)
    after_low = centre + np.linspace(-high, -low, HISTORY_STEPS)
    levels = [-LARGE_INPUT + centre]
    for level_high, level_low in zip(after_high, after_low):
        levels += [centre + LARGE_INPUT, level_high, centre - LARGE_INPUT, level_low]
    return np.array(levels), after_high, after_low


def timing_deck(name, header, netlist, common_mode, scans):
    """Step scans on the even clock, each named with (offsets, base), its step times and input."""
    lines = [
        "* Angus characterisation, slicer sampling instant",
        *includes(header, netlist),
        "",
        "Vdd vdd 0 {vdd}",
        f"Vcm cm 0 {common_mode:.6f}",
        clock_source("src_even", PHASE_DELAYS["even"]),
        "",
    ]
    periods = 0
    saves = []
    for scan, (offsets, base) in scans.items():
        lines += chain(scan, "src_even", ("fine", 0), *step_input(offsets, PHASE_DELAYS["even"], base))
        periods = max(periods, LEAD_PERIODS + len(offsets))
        saves += [f"v(q_{scan})", f"v(clk_{scan})"]
    stop = clock_crossing(PHASE_DELAYS["even"], periods) + READ_AFTER + 1e-12
    lines += deck_end(name, saves, stop, 1e-12)
    return "\n".join(lines) + "\n"


def history_deck(header, netlist, common_mode, centre, scale=1):
    """The history staircases on the odd clock (ck_i_n), with the demux latch on q as in the lane."""
    levels, _, _ = history_levels(centre, scale)
    lines = [
        "* Angus characterisation, slicer sensitivity",
        *includes(header, netlist),
        "",
        "Vdd vdd 0 {vdd}",
        f"Vcm cm 0 {common_mode:.6f}",
        clock_source("src_odd", PHASE_DELAYS["odd"]),
        "",
        *chain("sense", "src_odd", ("fine", 0), *staircase(levels, PHASE_DELAYS["odd"]), demux=True),
    ]
    stop = clock_crossing(PHASE_DELAYS["odd"], len(levels)) + READ_AFTER + 1e-12
    lines += deck_end("sense", ["v(q_sense)", "v(clk_sense)"], stop, 1e-12)
    return "\n".join(lines) + "\n"


# Decisions and their figures

def decisions(time, q, vdd, delay, periods, first=LEAD_PERIODS):
    """q after each decision, read just after the next clock crossing, before the next decision reaches it."""
    reads = np.array([clock_crossing(delay, index + 1) + READ_AFTER for index in range(first, first + periods)])
    if reads[-1] > time[-1]:
        raise CharacterisationError("characterise: the run ends before the last decision")
    return np.interp(reads, time, q) > vdd / 2


def flip_level(levels, highs):
    """Input at which q starts to go high, on a rising staircase: half a step below the first high.

    The count of low decisions sets the point, so a stray decision near the
    flip moves it by one step at most. A staircase whose first decision is
    high or whose last is low holds no flip.
    """
    levels = np.asarray(levels, dtype=float)
    highs = np.asarray(highs, dtype=bool)
    if levels.size < 2 or levels.shape != highs.shape or np.any(np.diff(levels) <= 0):
        raise CharacterisationError("characterise: a staircase must rise and match its decisions")
    if highs[0] or not highs[-1]:
        raise CharacterisationError("characterise: the flip lies outside the staircase")
    lows = int(np.count_nonzero(~highs))
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    return float(levels[0] + (lows - 0.5) * step)


def flip_offset(offsets, highs):
    """Step time after the clock crossing at which the decision turns from high to low.

    An early step is seen whole and gives high, a late one is missed and gives
    low. The count of high decisions sets the point, as in flip_level.
    """
    offsets = np.asarray(offsets, dtype=float)
    highs = np.asarray(highs, dtype=bool)
    if offsets.size < 2 or offsets.shape != highs.shape or np.any(np.diff(offsets) <= 0):
        raise CharacterisationError("characterise: a scan must rise and match its decisions")
    if not highs[0] or highs[-1]:
        raise CharacterisationError("characterise: the sampling instant lies outside the scan")
    step = (offsets[-1] - offsets[0]) / (offsets.size - 1)
    return float(offsets[0] + (int(np.count_nonzero(highs)) - 0.5) * step)


def aperture(early, late):
    """Width of the sampling window from the step times at which 90 % and 10 % of the weight follow.

    With the base at -0.8 of the step, the decision flips where 90 % of the
    slicer's weight lies after the step (early). With the base at +0.8, it
    flips where 10 % does (late).
    """
    if late < early:
        raise CharacterisationError(f"characterise: the 10 % point ({late * 1e12:.2f} ps) comes before "
                                    f"the 90 % point ({early * 1e12:.2f} ps)")
    return late - early


def windowed(time, q, clk, vdd, delay, periods, first=LEAD_PERIODS, window=VALID_FROM):
    """q at the opening of its valid window, window after the slicer clock pin's rising vdd/2 crossing.

    A decision that reaches q later than that reads as q's earlier level.
    """
    time = np.asarray(time, dtype=float)
    pins = sampling.crossings(time, clk, vdd / 2, edge="rising")
    reads = []
    for index in range(first, first + periods):
        source = clock_crossing(delay, index)
        found = pins[(pins > source) & (pins < source + UI)]
        if found.size == 0:
            raise CharacterisationError(f"characterise: no clock edge reached the slicer in period {index}")
        reads.append(found[0] + window)
    if reads[-1] > time[-1]:
        raise CharacterisationError("characterise: the run ends before the last decision's window")
    return np.interp(reads, time, q) > vdd / 2


def read_history(folder, vdd, centre, scale=1):
    """The history run's table and its flip points after a high and after a low decision."""
    history = read_table(Path(folder) / "sense.txt", ["time", "v(vdd)", "v(q_sense)", "v(clk_sense)"], min_rows=100)
    levels, _, _ = history_levels(centre, scale)
    highs = windowed(history["time"], history["v(q_sense)"], history["v(clk_sense)"], vdd, PHASE_DELAYS["odd"],
                     len(levels) - LEAD_PERIODS)
    return (history, *history_flips(highs, centre, scale))


def history_flips(highs, centre, scale=1):
    """Flip points after a high and after a low decision, from the windowed decisions of every period."""
    levels, after_high, after_low = history_levels(centre, scale)
    tests = np.asarray(highs, dtype=bool)
    if tests.size != len(levels) - LEAD_PERIODS:
        raise CharacterisationError("characterise: the history staircase has the wrong number of decisions")
    priors = tests.reshape(HISTORY_STEPS, 4)
    if not (priors[:, 0].all() and not priors[:, 2].any()):
        raise CharacterisationError("characterise: a large prior input was decided wrongly")
    return flip_level(after_high, priors[:, 1]), flip_level(after_low, priors[:, 3])


def sensitivity_and_offset(flip_after_high, flip_after_low):
    """Sensitivity and offset from the two flip points.

    A right decision in every history needs the input beyond both flip
    points, so the offset is their midpoint and the sensitivity half their
    distance, whichever way the memory acts.
    """
    centre = (flip_after_high + flip_after_low) / 2
    return abs(flip_after_high - flip_after_low) / 2, -centre


def dc_gain(dc_in, dc_out):
    """Slope at zero of a DC transfer curve that straddles zero."""
    dc_in = np.asarray(dc_in, dtype=float)
    dc_out = np.asarray(dc_out, dtype=float)
    if dc_in.size < 5 or dc_in.shape != dc_out.shape or dc_in.min() >= 0 or dc_in.max() <= 0:
        raise CharacterisationError("characterise: the amplifier sweep must straddle zero")
    centre = int(np.argmin(np.abs(dc_in)))
    if centre == 0 or centre == dc_in.size - 1:
        raise CharacterisationError("characterise: the amplifier sweep must straddle zero")
    return float((dc_out[centre + 1] - dc_out[centre - 1]) / (dc_in[centre + 1] - dc_in[centre - 1]))


def la_figures(frequency, ratio, dc_in, dc_out):
    """Small-signal gain from the DC slope at zero, 3-dB bandwidth of the in-circuit output over input."""
    gain = dc_gain(dc_in, dc_out)
    magnitude = np.abs(np.asarray(ratio))
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise CharacterisationError("characterise: the amplifier's 3-dB point lies outside the AC grid")
    index = below[0]
    f0, f1 = frequency[index - 1], frequency[index]
    m0, m1 = 20 * np.log10(magnitude[index - 1]), 20 * np.log10(magnitude[index])
    target = 20 * np.log10(level)
    return gain, float(f0 + (target - m0) / (m1 - m0) * (f1 - f0))


def scan_figures(dc_in, dc_out):
    """Small-signal gain of the scan mode's DC curve, which must rise over the whole sweep through zero."""
    dc_in = np.asarray(dc_in, dtype=float)
    dc_out = np.asarray(dc_out, dtype=float)
    gain = dc_gain(dc_in, dc_out)
    if not np.all(np.diff(dc_out) > 0):
        raise CharacterisationError("characterise: the scan-mode curve does not rise over the whole sweep")
    if not dc_out[0] < 0 < dc_out[-1] or gain <= 0:
        raise CharacterisationError("characterise: the scan-mode curve does not rise through zero")
    return gain


# Runs

def run_decks(folder, decks):
    """Run decks WORKERS at a time, each in its own folder, and return {name: Result}.

    Every deck runs to its end before a failure is raised, so that none is
    left running.
    """
    def run(name, text):
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        ngspice.spiceinit(place)
        deck = place / f"{name}.sp"
        deck.write_text(text)
        return ngspice.run(deck, place / f"{name}.log", f"{name}_complete")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, name, text) for name, text in decks}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except ngspice.NgspiceError as error:
            failures.append(str(error))
    if failures:
        raise CharacterisationError("; ".join(failures))
    return results


AC_NAMES = ["frequency", "real(pad)", "imag(pad)", "real(ctle)", "imag(ctle)", "real(slicer)", "imag(slicer)"]
SCAN_NAMES = ["frequency", "real(slicer)", "imag(slicer)"]
SIGNALS = ("pad", "ctle", "slicer")


def dc_values(folder, codes=DC_CODES):
    """DC limit of each signal, from the 1 MHz point of the lowest and highest code, which must agree."""
    values = {signal: [] for signal in SIGNALS}
    for code in codes:
        low = read_table(Path(folder) / f"low_{code:02d}.txt", AC_NAMES, min_rows=1)
        if abs(low["frequency"][0] - DC_POINT) > 1e-6 * DC_POINT:
            raise CharacterisationError(f"characterise: low_{code:02d}.txt is not at {DC_POINT:g} Hz")
        for signal in SIGNALS:
            values[signal].append(dc_limit(low[f"real({signal})"][0] + 1j * low[f"imag({signal})"][0]))
    for signal, found in values.items():
        if max(found) - min(found) > DC_AGREEMENT * max(abs(value) for value in found):
            raise CharacterisationError(f"characterise: the {signal} DC limit moves with the code ({found})")
    return {signal: float(np.mean(found)) for signal, found in values.items()}


def grid_table(path, names, expected):
    table = read_table(path, names)
    frequency = table["frequency"]
    if frequency.size != expected.size or np.max(np.abs(frequency - expected)) > 1e-6 * AC_STEP:
        raise CharacterisationError(f"characterise: {Path(path).name} is not on the {AC_STEP:g} Hz grid "
                                    f"to {AC_TOP:g} Hz")
    return table


def pulses(folder, codes=range(16), scan_folder=None):
    """Pad, CTLE, slicer and scan-mode slicer pulses of every code from the AC and scan decks' files.

    The window is set by the full-gain pulses, and the scan-mode pulses are cut
    to it, so both slicer pulses share one time axis.
    """
    expected = np.arange(1, int(round(AC_TOP / AC_STEP)) + 1) * AC_STEP
    dc = dc_values(folder)

    # scan-mode slicer input over full-gain CTLE output at SCAN_CODE
    reference = grid_table(Path(folder) / f"ac_{SCAN_CODE:02d}.txt", AC_NAMES, expected)
    scan = grid_table(Path(scan_folder or folder) / f"scanac_{SCAN_CODE:02d}.txt", SCAN_NAMES, expected)
    scan_ratio = ((scan["real(slicer)"] + 1j * scan["imag(slicer)"])
                  / (reference["real(ctle)"] + 1j * reference["imag(ctle)"]))
    scan_dc = dc_limit(scan_ratio[0], expected[0]) * dc["ctle"]
    full = {signal: [] for signal in SIGNALS}
    scans = []
    responses = {}
    for code in codes:
        table = grid_table(Path(folder) / f"ac_{code:02d}.txt", AC_NAMES, expected)
        frequency = table["frequency"]
        responses[code] = {}
        for signal in SIGNALS:
            response = table[f"real({signal})"] + 1j * table[f"imag({signal})"]
            time, volts = pulse_from_response(frequency, response, dc[signal])
            full[signal].append(volts)
            responses[code][signal] = response

        # add the slicer input in scan mode
        response = responses[code]["ctle"] * scan_ratio
        scans.append(pulse_from_response(frequency, response, scan_dc)[1])
        responses[code]["slicer_scan"] = response

    # cut every pulse to one window around the main cursors
    peaks = [time[np.argmax(volts)] for signal in full.values() for volts in signal]
    first, last = output_window(peaks)
    window = slice(first, last + 1)
    result = {"time": time[window]}
    for signal, volts in full.items():
        result[signal] = [pulse[window] for pulse in volts]
    result["slicer_scan"] = [pulse[window] for pulse in scans]
    return result, frequency, responses


def dac_levels(log):
    """DC output of the DAC at every trim case, as the DAC deck echoed it."""
    return {case: echoed(log, f"dac_{trim_name(*case)}") for case in trim_cases()}


def trim_windows(levels, scale=1):
    """Staircase span of every ratio case from the DAC's DC levels.

    The trim pair balances the input pair where the input is minus the DAC's
    differential output times the pairs' strength ratio.
    """
    return {case: trim_window(-TRIM_RATIO * levels[case], scale) for case in RATIO_CASES}


def trim_flips(folder, windows):
    """Flip point of every ratio case's staircase, and the clock column of the run."""
    reference = trim_name(*RATIO_CASES[0])
    names = ["time", "v(vdd)"] + [f"v(q_{trim_name(*case)})" for case in RATIO_CASES] + [f"v(clk_{reference})"]
    table = read_table(Path(folder) / "trim.txt", names, min_rows=100)
    vdd = float(np.median(table["v(vdd)"]))
    flips = {}
    for case in RATIO_CASES:
        _, steps = trim_levels(windows[case])
        highs = decisions(table["time"], table[f"v(q_{trim_name(*case)})"], vdd, CLOCK_DELAY, TRIM_STEPS)
        flips[case] = flip_level(steps, highs)
    return flips, table["time"], table[f"v(clk_{reference})"], vdd


def trim_figures(flips, levels):
    """Trim volts at each code of both ranges, the LSBs and the ratios at each range's ends.

    A ratio is the flip's move from fine code 0 to a range's end over the
    DAC's move between them. Each code's trim is its DAC level less code 0's,
    times the ratio of its own end, so it is referred to code 0 of the same
    range and rises with the code.
    """
    reference = RATIO_CASES[0]
    ratios = {}
    for case in RATIO_CASES[1:]:
        move = levels[case] - levels[reference]
        if abs(move) < 1e-6:
            raise CharacterisationError(f"characterise: the DAC does not move from {trim_name(*reference)} "
                                        f"to {trim_name(*case)}")
        ratios[case] = (flips[reference] - flips[case]) / move
        if not 0 < ratios[case] < 1:
            raise CharacterisationError(f"characterise: the trim ratio at {trim_name(*case)} is "
                                        f"{ratios[case]:.3f}, not between 0 and 1, so a flip or a level has "
                                        "the wrong sign")
    trim = {}
    for trim_range in TRIM_RANGES:
        codes = TRIM_CODES[trim_range]
        low, high = ratios[(trim_range, codes[0])], ratios[(trim_range, codes[-1])]
        volts = [(low if code < 0 else high) * (levels[(trim_range, code)] - levels[(trim_range, 0)])
                 for code in codes]
        trim[trim_range] = {"codes": list(codes), "volts": volts}
        trim[f"{trim_range}_lsb_v"] = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
        trim[f"{trim_range}_ratios"] = [low, high]
    return trim


def pin_delay(time, clk, vdd, delay):
    """Median delay from the bench clock source's upward vdd/2 crossing to the slicer clock pin's."""
    pins = sampling.crossings(time, clk, vdd / 2, edge="rising")
    delays = []
    for index in range(int((time[-1] - delay) / CLOCK_PERIOD)):
        source = clock_crossing(delay, index)
        found = pins[(pins > source) & (pins < source + UI)]
        if found.size:
            delays.append(found[0] - source)
    if len(delays) < 3:
        raise CharacterisationError("characterise: too few clock edges reached the slicer")
    return float(np.median(delays))


def timing_table(folder, scans):
    """The q and clock-pin columns of a timing run."""
    names = ["time", "v(vdd)"]
    for scan in scans:
        names += [f"v(q_{scan})", f"v(clk_{scan})"]
    table = read_table(Path(folder) / f"{Path(folder).name}.txt", names, min_rows=100)
    return table, float(np.median(table["v(vdd)"]))


def scan_flips(table, vdd, scans):
    """Flip offset of every step scan in a timing run."""
    flips = {}
    for scan, (offsets, _) in scans.items():
        highs = decisions(table["time"], table[f"v(q_{scan})"], vdd, PHASE_DELAYS["even"], len(offsets))
        flips[scan] = flip_offset(offsets, highs)
    return flips


def expected_instants(pin):
    """Sampling instants of the three scans, predicted from the delay to the slicer's clock pin."""
    return {name: factor * pin for name, factor in INSTANT_FACTORS.items()}


def coarse_scans(centre):
    """Step scans over the whole span of likely sampling instants, one for each share of the step."""
    return {name: (COARSE_OFFSETS, centre + share * STEP_AMPLITUDE) for name, share in SCAN_SHARES.items()}


def fine_scans(instants, centre):
    """Step scans about each coarse flip offset, about the slicer's own flip point.

    The early and late scans are wider, because near the 90 % and 10 % points
    the slicer's memory of its last decision makes the decisions alternate
    over a few picoseconds (ss_hot), and the count of highs finds the middle
    of that band only when the scan holds all of it.
    """
    scans = {}
    for name, share in SCAN_SHARES.items():
        span, step = FINE_SCANS[name]
        offsets = instants[name] + np.arange(-span, span + step / 2, step)
        scans[name] = (offsets, centre + share * STEP_AMPLITUDE)
    return scans


def characterise(corner, header, netlist, folder):
    """Characterise the lane's blocks at the corner and temperature that the header sets.

    Time zero of every pulse is the start of the bit at the transmitter source,
    the start of its rising ramp, as angus.tx and the lane bench define it.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temp = header_temperature(header)
    started = clock.time()
    cpu = {}

    # run the AC pulses, the amplifier's DC sweep and the trim DAC levels
    print(f"characterise: {corner.name} at {temp:g} C in {folder}", flush=True)
    print("characterise: AC pulses of 16 codes and one in scan mode, amplifier sweeps, trim DAC levels and "
          "path DAC ends", flush=True)
    ac = ac_deck(header, netlist)
    runs = run_decks(folder, [("ac_op", operating_point_deck(ac, "ac_op")), ("la", la_deck(header, netlist)),
                              ("dac", dac_deck(header, netlist)), ("path", path_deck(header, netlist))])
    runs.update(run_decks(folder, [("ac", seeded_deck(ac, runs["ac_op"].log)),
                                   ("scan", seeded_deck(scan_deck(header, netlist), scan_seed(runs["ac_op"].log)))]))
    cpu.update({name: run.cpu_s for name, run in runs.items()})
    vdd = echoed(runs["ac"].log, "vdd_v")
    common_mode = echoed(runs["ac"].log, "ctle_cm_v")
    pulse, frequency, responses = pulses(folder / "ac", scan_folder=folder / "scan")
    sweep = read_table(folder / "la" / "la_dc.txt", ["v-sweep", "la_in", "la_out"], min_rows=50)
    gain, bandwidth = la_figures(frequency, responses[0]["slicer"] / responses[0]["ctle"], sweep["la_in"],
                                 sweep["la_out"])
    scan_sweep = read_table(folder / "la" / "la_scan_dc.txt", ["v-sweep", "la_in", "la_out"], min_rows=50)
    scan_gain = scan_figures(scan_sweep["la_in"], scan_sweep["la_out"])
    levels = dac_levels(runs["dac"].log)
    windows = trim_windows(levels)
    predicted = -TRIM_RATIO * levels[("fine", 0)]
    path = path_figures(runs["path"].log)

    # run the trim ratio staircases and the history staircases
    print(f"characterise: {sum(cpu.values()):.1f} CPU s so far; trim ratios and history", flush=True)
    runs = run_decks(folder, [("trim", trim_deck(header, netlist, common_mode, windows)),
                              ("sense", history_deck(header, netlist, common_mode, predicted))])
    cpu.update({name: run.cpu_s for name, run in runs.items()})
    try:
        flips, time, clk, _ = trim_flips(folder / "trim", windows)
    except CharacterisationError as error:
        if "outside the staircase" not in str(error):
            raise
        print(f"{error}; trim staircases again, {TRIM_WIDER} times as wide", flush=True)
        windows = trim_windows(levels, TRIM_WIDER)
        wide = run_decks(folder / "wide", [("trim", trim_deck(header, netlist, common_mode, windows))])
        cpu["trim_wide"] = wide["trim"].cpu_s
        flips, time, clk, _ = trim_flips(folder / "wide" / "trim", windows)
    trim = trim_figures(flips, levels)
    instants = expected_instants(pin_delay(time, clk, vdd, CLOCK_DELAY))
    try:
        history, flip_high, flip_low = read_history(folder / "sense", vdd, predicted)
    except CharacterisationError as error:
        # A slicer too slow to resolve the smallest levels by the window's opening holds
        # its last decision over the whole staircase (ss_hot with doubled wire loads).
        if "outside the staircase" not in str(error):
            raise
        print(f"{error}; history staircases again, {HISTORY_WIDER} times as wide", flush=True)
        wide = run_decks(folder / "wide", [("sense", history_deck(header, netlist, common_mode, predicted,
                                                                  HISTORY_WIDER))])
        cpu["sense_wide"] = wide["sense"].cpu_s
        history, flip_high, flip_low = read_history(folder / "wide" / "sense", vdd, predicted, HISTORY_WIDER)
    sensitivity, offset = sensitivity_and_offset(flip_high, flip_low)
    odd_pin = pin_delay(history["time"], history["v(clk_sense)"], vdd, PHASE_DELAYS["odd"])

    # run the fine step scans about the predicted instants and the slicer's own flip point
    print(f"characterise: {sum(cpu.values()):.1f} CPU s so far; fine step scans", flush=True)
    fine = fine_scans(instants, -offset)
    runs = run_decks(folder, [("fine", timing_deck("fine", header, netlist, common_mode, fine))])
    cpu.update({name: run.cpu_s for name, run in runs.items()})
    table, _ = timing_table(folder / "fine", fine)
    try:
        flips = scan_flips(table, vdd, fine)
    except CharacterisationError as error:
        if "outside the scan" not in str(error):
            raise

        # find the instants on the coarse scan, then scan finely about them
        print(f"{error}; coarse step scan, then the fine scans again", flush=True)
        coarse = coarse_scans(-offset)
        runs = run_decks(folder / "wide", [("coarse", timing_deck("coarse", header, netlist, common_mode,
                                                                  coarse))])
        cpu["coarse"] = runs["coarse"].cpu_s
        table, _ = timing_table(folder / "wide" / "coarse", coarse)
        fine = fine_scans(scan_flips(table, vdd, coarse), -offset)
        runs = run_decks(folder / "wide", [("fine", timing_deck("fine", header, netlist, common_mode, fine))])
        cpu["fine_wide"] = runs["fine"].cpu_s
        table, _ = timing_table(folder / "wide" / "fine", fine)
        flips = scan_flips(table, vdd, fine)
    even_pin = pin_delay(table["time"], table["v(clk_mid)"], vdd, PHASE_DELAYS["even"])
    print("characterise: CPU s " + ", ".join(f"{name} {value:.1f}" for name, value in cpu.items())
          + f"; {sum(cpu.values()):.1f} in all, {clock.time() - started:.0f} s wall", flush=True)

    return {
        "corner": corner.name,
        "temp": temp,
        "vdd": vdd,
        "ui": UI,
        "pulse": {
            "time": np.round(pulse["time"], 16).tolist(),
            "amplitude_v": PULSE_AMPLITUDE,
            **{signal: [np.round(volts, 9).tolist() for volts in pulse[signal]]
               for signal in (*SIGNALS, "slicer_scan")},
        },
        "la": {
            "dc_in_v": sweep["la_in"].tolist(),
            "dc_out_v": sweep["la_out"].tolist(),
            "gain": gain,
            "bandwidth_hz": bandwidth,
            "scan_dc_in_v": scan_sweep["la_in"].tolist(),
            "scan_dc_out_v": scan_sweep["la_out"].tolist(),
            "scan_gain": scan_gain,
        },
        "trim": trim,
        **path,
        "slicer": {
            "sensitivity_v": sensitivity,
            "aperture_s": aperture(flips["early"], flips["late"]),
            "offset_v": offset,
        },
        "clock": {
            "sample_delay_s": flips["mid"],
            "skew_s": abs(odd_pin - even_pin),
        },
        "cpu_s": sum(cpu.values()),
    }


def pulse_stop(delay):
    """End of the transient pulse's record, from the start of its bit, on a channel of this bulk delay."""
    if not 0 < delay < 1e-6:
        raise CharacterisationError(f"characterise: a channel delay of {delay:g} s is not plausible")
    return max(PULSE_STOP, delay + PULSE_REACH)


def zero_level_pulses(corner, header, netlist, folder, code, amplitude_v, stop=None):
    """Full- and half-swing one-UI pulses from the zero level, at one code, in transients.

    Three runs share one time base: the zero level alone (-amplitude_v / 2),
    a pulse from it to +amplitude_v / 2 (full swing), and a pulse from it to
    0 (half swing). Each pulse is its run less the zero-level run, so the
    slow tail of the step to the zero level cancels. Returns time from the
    start of the pulse's bit at the source, on a 0.25 ps grid, the full- and
    half-swing CTLE-output pulses, and the CPU seconds of the three runs.
    Without stop, the record ends at pulse_stop of the channel's bulk delay.
    """
    folder = Path(folder).resolve()
    stop = pulse_stop(lanesim.bulk_delay(lanesim.channel_path())) if stop is None else stop
    zero = -amplitude_v / 2
    decks = [("zero", background_deck(header, netlist, code, zero, stop=stop, name="zero")),
             ("full", background_deck(header, netlist, code, zero, amplitude_v / 2, stop=stop, name="full")),
             ("half", background_deck(header, netlist, code, zero, 0.0, stop=stop, name="half"))]
    runs = run_decks(folder, decks)
    pulse_at = PULSE_START + PULSE_SETTLE
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    ctle = {}
    for name, _ in decks:
        table = read_table(folder / name / "pulse.txt", ["time", "v(eq_p)", "v(eq_n)", "v(sl_p)", "v(sl_n)"],
                           min_rows=100)
        if table["time"][-1] < pulse_at + stop - 1e-12:
            raise CharacterisationError(f"characterise: the {name} run at code {code} ends at "
                                        f"{table['time'][-1]:g} s")
        ctle[name] = np.interp(time + pulse_at, table["time"], table["v(eq_p)"] - table["v(eq_n)"])
    cpu = sum(result.cpu_s for result in runs.values())
    return time, ctle["full"] - ctle["zero"], ctle["half"] - ctle["zero"], cpu


# Summary and command line

def eye_at_best_phase(time, volts, ui=UI, pre=3, post=40):
    """Main cursor and peak-distortion inner eye at the phase that opens the eye most.

    A symbol of the pattern is half the full-swing pulse, so the eye peak to
    peak is the pulse's main cursor less the sum of every other cursor's
    magnitude.
    """
    time = np.asarray(time)
    volts = np.asarray(volts)
    per_ui = int(round(ui / (time[1] - time[0])))
    best = (-math.inf, 0.0, 0.0)
    for start in range(pre * per_ui, len(time) - post * per_ui):
        cursors = volts[start - pre * per_ui:start + post * per_ui + 1:per_ui]
        main = cursors[pre]
        opening = main - (np.abs(cursors).sum() - abs(main))
        if opening > best[0]:
            best = (opening, main, time[start])
    return {"inner_eye_v": best[0], "main_v": best[1], "phase_s": best[2]}


def summary(result):
    """Lines of the main figures."""
    lines = [f"corner {result['corner']} at {result['temp']:g} C, vdd {result['vdd']:.3f} V"]
    eyes = [eye_at_best_phase(result["pulse"]["time"], volts) for volts in result["pulse"]["ctle"]]
    order = sorted(range(len(eyes)), key=lambda code: eyes[code]["inner_eye_v"], reverse=True)
    for code in order[:3]:
        eye = eyes[code]
        lines.append(f"code {code:2d}: CTLE main cursor {eye['main_v'] * 1e3:.1f} mV of the 0.8 V pulse, "
                     f"inner eye {eye['inner_eye_v'] * 1e3:.1f} mVppd at {eye['phase_s'] * 1e12:.2f} ps")
    la, trim, slicer, timing = result["la"], result["trim"], result["slicer"], result["clock"]
    lines += [
        f"la gain {la['gain']:.3f}, bandwidth {la['bandwidth_hz'] / 1e9:.2f} GHz, scan gain {la['scan_gain']:.3f}",
        f"trim fine LSB {trim['fine_lsb_v'] * 1e3:.3f} mV, coarse LSB {trim['coarse_lsb_v'] * 1e3:.3f} mV",
        f"slicer sensitivity {slicer['sensitivity_v'] * 1e3:.4f} mV, aperture {slicer['aperture_s'] * 1e12:.2f} ps, "
        f"offset {slicer['offset_v'] * 1e3:.2f} mV",
        f"sample delay {timing['sample_delay_s'] * 1e12:.2f} ps, skew {timing['skew_s'] * 1e12:.3f} ps",
        f"cpu {result['cpu_s']:.1f} s",
    ]
    return lines


def named_corner(name):
    """A corner of the locked limits file."""
    limits = tomllib.loads(LIMITS.read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            params = entry.get("params", {})
            return ngspice.Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]),
                                  temp=float(entry["temp"]), res_scale=float(params["res_scale"]),
                                  cap_scale=float(params["cap_scale"]), wire_scale=float(params["wire_scale"]))
    raise SystemExit(f"characterise: no corner {name} in {LIMITS}")


def bench_setting(bench, corner_name=None, folder=None):
    """Corner, run folder, header and cells: from signoff's environment, or by hand at a named corner."""
    if "SIGNOFF_NETLIST" in os.environ and corner_name is None:
        corner = ngspice.corner_from_environment()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        corner = named_corner(corner_name or "tt")
        folder = Path(folder or ROOT / "build" / bench / corner.name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = ngspice.corner_header(corner, folder)
        netlist = own_netlist(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    return corner, folder, header, netlist


def own_netlist(folder):
    """The leaf cells of cells/, concatenated, for runs by hand."""
    cells = sorted((ROOT / "cells").glob("*.sp"))
    if not cells:
        raise SystemExit("characterise: cells/ holds no cell")
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(cell.read_text() for cell in cells))
    return path


def main():
    parser = argparse.ArgumentParser(description="Characterise the Angus lane's blocks at one corner")
    parser.add_argument("--corner", default=None, help="corner of the limits file when run by hand (tt)")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--json", help="write the characterisation here")
    options = parser.parse_args()

    # find the corner, header and cells
    if "SIGNOFF_NETLIST" in os.environ and options.corner is None:
        corner = ngspice.corner_from_environment()
        folder = Path(options.folder or Path(os.environ["SIGNOFF_DIR"]) / "characterise")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        corner = named_corner(options.corner or "tt")
        folder = Path(options.folder or ROOT / "build" / "characterise" / corner.name)
        folder.mkdir(parents=True, exist_ok=True)
        header = ngspice.corner_header(corner, folder)
        netlist = own_netlist(folder)

    try:
        result = characterise(corner, header, netlist, folder)
    except (CharacterisationError, ngspice.NgspiceError) as error:
        raise SystemExit(str(error)) from None
    for line in summary(result):
        print(line, flush=True)
    if options.json:
        generator = " ".join(["python3 -m angus.characterise", *sys.argv[1:]])
        Path(options.json).write_text(json.dumps({"generator": generator, **result}))
        print(f"characterise: wrote {options.json}", flush=True)


if __name__ == "__main__":
    main()
