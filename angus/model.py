"""Peak-distortion model"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from angus.prbs import PERIOD, prbs7

UI = 62.5e-12
CODES = 16
NODES = ("pad", "ctle", "slicer", "slicer_scan")
TRIM_CODES = np.arange(-64, 64)

# Every transmitted symbol is half the source swing, +0.4 V open circuit for a
# one and -0.4 V for a zero, so that the eye is twice the symbol's margin.
SOURCE_SWING_V = 0.8

PHASE_STEP = 0.25e-12
PRE = 3
SEARCH_UI = 0.5
SWEEP_UI = 1.5
TIE_V = 1e-9

# The post-cursors run until the sum of every |cursor| after them is below TAIL_SHARE of the main
# cursor. At tt the first 40 left out 2.2 to 2.8 % of it, about 5 mV of the worst-case eye, mostly
# the channel's echo some 61 UI after the main cursor. The record must hold TAIL_GUARD cursors past the last.
TAIL_SHARE = 0.005
TAIL_GUARD = 4

# A transient pulse must hold this many UI after its peak, and the AC pulse's tail carries on after it.
TRANSIENT_REACH = 40

Q_1E12 = 7.03
NOISE_V_RMS = 2e-3
JITTER_S_RMS = 0.5e-12
RESIDUAL_OFFSET_V = 12e-3

# The slicer's own input-referred noise, which alone reaches it while the amplifier's outputs
# are shorted. No bench measures it, because ngspice's transient devices are noiseless.
SLICER_NOISE_V_RMS = 1e-3

# path DAC figures of the characterisation, and the CTLE code at which CAL sets the path code
PATH_KEYS = ("path_lsb_v", "path_range_v")
CAL_CODE = 0

# The DC curve's slope at zero must agree with the stated small-signal gain,
# which catches a gain given in dB or a curve from another bench.
GAIN_TOLERANCE = 0.25


class ModelError(ValueError):
    """A characterisation, pulse or sequence that the model cannot use."""


# Waveform and sequence checks

def _waveform(time, pulse, what="pulse"):
    try:
        time = np.asarray(time, dtype=float)
        pulse = np.asarray(pulse, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"model: {what} or its time is not numeric ({error})") from None
    if time.ndim != 1 or time.size < 2:
        raise ModelError("model: time must be a 1-D array of at least two points")
    if pulse.shape != time.shape:
        raise ModelError(f"model: {what} has shape {pulse.shape} and time has {time.shape}")
    if not np.all(np.isfinite(time)):
        raise ModelError("model: time holds a NaN or infinite value")
    if not np.all(np.isfinite(pulse)):
        raise ModelError(f"model: {what} holds a NaN or infinite value")
    steps = np.diff(time)
    if steps[0] <= 0 or np.any(np.abs(steps - steps[0]) > 1e-3 * steps[0]):
        raise ModelError("model: time must rise in uniform steps")
    return time, pulse


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("model: bits must be a non-empty 1-D sequence of 0 and 1")
    return bits.astype(np.uint8)


def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"model: {what} is not a number ({value!r})") from None
    if not math.isfinite(value):
        raise ModelError(f"model: {what} must be finite, got {value!r}")
    return value


def _positive(value, what, allow_zero=False):
    value = _number(value, what)
    if value < 0 or (value == 0 and not allow_zero):
        limit = "zero or more" if allow_zero else "positive"
        raise ModelError(f"model: {what} must be {limit}, got {value!r}")
    return value


# Cursors and the peak-distortion eye

@dataclass(frozen=True)
class Window:
    """Phases that the model visits on one pulse, and the cursors that every one of them uses."""
    peak: float
    phases: np.ndarray
    pre: int
    post: int


def tail_left(tails):
    """Sum of every |cursor| after the first n, for n = 0 .. the cursors given, worst over the phases.

    tails holds |cursor| 1, 2, ... after the main one along its last axis, for
    one phase or many (leading axes).
    """
    tails = np.abs(np.asarray(tails, dtype=float))
    left = np.flip(np.cumsum(np.flip(tails, axis=-1), axis=-1), axis=-1)
    left = np.concatenate([left, np.zeros(tails.shape[:-1] + (1,))], axis=-1)
    return left.reshape(-1, left.shape[-1]).max(axis=0)


def tail_span(tails, main, guard=TAIL_GUARD, share=TAIL_SHARE):
    """Post-cursors needed so that every |cursor| left after them sums to less than share of main.

    The span must leave guard cursors of the record after it. Returns None
    when no span does.
    """
    left = tail_left(tails)
    spans = np.nonzero(left[:max(left.size - guard, 0)] < share * abs(main))[0]
    return int(spans[0]) if spans.size else None


def window(time, pulse, ui=UI):
    """Phase grid within SWEEP_UI of the pulse's largest magnitude, with its cursor counts.

    Every phase of the grid uses the same cursors: up to PRE before the main
    one, as many as the record holds at the first phase, and after it as many
    as tail_span finds over the whole grid.
    """
    time, pulse = _waveform(time, pulse)
    ui = _positive(ui, "ui")
    peak_index = int(np.argmax(np.abs(pulse)))
    peak = float(time[peak_index])
    before = (peak - time[0]) / ui
    if before < PRE:
        raise ModelError(f"model: the record must reach {PRE} UI before the pulse's peak, but reaches {before:.2f}")

    # lay the grid and count the cursors that fit at both ends
    reach = round(SWEEP_UI * ui / PHASE_STEP)
    phases = peak + PHASE_STEP * np.arange(-reach, reach + 1)
    pre = min(PRE, int(np.floor((phases[0] - time[0]) / ui + 1e-6)))
    room = max(int(np.floor((time[-1] - phases[-1]) / ui + 1e-6)), 0)

    # follow the tail until what is left of it is small
    tails = np.interp(phases[:, None] + ui * np.arange(1, room + 1), time, pulse)
    post = tail_span(tails, pulse[peak_index])
    if post is None:
        last = max(room - TAIL_GUARD, 0)
        left = tail_left(tails)[last] / abs(pulse[peak_index])
        raise ModelError(f"model: the record ends {(time[-1] - peak) / ui:.2f} UI after the pulse's peak, and "
                         f"{100 * left:.2f} % of the main cursor is left after cursor {last}; the record must run "
                         f"{TAIL_GUARD} UI past the cursor after which less than {100 * TAIL_SHARE:g} % is left")
    return Window(peak=peak, phases=phases, pre=pre, post=post)


@dataclass(frozen=True)
class Cursors:
    """Pulse samples one UI apart along the last axis, the main cursor at index pre."""
    values: np.ndarray
    pre: int

    @property
    def main(self):
        return self.values[..., self.pre]

    @property
    def others(self):
        return np.delete(self.values, self.pre, axis=-1)


def cursors(time, pulse, phase, ui=UI, pre=None, post=None):
    """Sample the pulse at phase + k UI for k = -pre..post.

    phase is in seconds on the pulse's own time axis and may be an array, which
    adds a leading axis. Without pre and post, the counts of the pulse's window
    are used.
    """
    time, pulse = _waveform(time, pulse)
    if pre is None or post is None:
        span = window(time, pulse, ui)
        pre = span.pre if pre is None else pre
        post = span.post if post is None else post
    instants = np.asarray(phase, dtype=float)[..., None] + ui * np.arange(-pre, post + 1)
    slack = 1e-3 * (time[1] - time[0])
    if instants.min() < time[0] - slack or instants.max() > time[-1] + slack:
        raise ModelError(f"model: cursors from {instants.min():.4e} s to {instants.max():.4e} s fall "
                         f"outside the record, {time[0]:.4e} to {time[-1]:.4e} s")
    return Cursors(values=np.interp(instants, time, pulse), pre=int(pre))


def inner_eye(values):
    """Worst-case eye, peak to peak: 2 (main - sum of |other cursors|).

    The cursors must be those of a symbol response, the response to one
    symbol of half the transmitter's swing.
    """
    return 2 * (values.main - np.abs(values.others).sum(axis=-1))


def _best_index(phases, eyes, peak, ui):
    searched = np.nonzero(np.abs(phases - peak) <= SEARCH_UI * ui + PHASE_STEP / 2)[0]
    best = searched[np.argmax(eyes[searched])]

    # take the middle of an exact tie, which a flat top gives
    tied = eyes >= eyes[best] - TIE_V
    first = last = best
    while first - 1 >= searched[0] and tied[first - 1]:
        first -= 1
    while last + 1 <= searched[-1] and tied[last + 1]:
        last += 1
    return (first + last) // 2


def inner_eyes(time, pulse, ui=UI):
    """Inner eye at every phase of the pulse's window, as (window, eyes)."""
    span = window(time, pulse, ui)
    return span, inner_eye(cursors(time, pulse, span.phases, ui, span.pre, span.post))


def best_phase(time, pulse, ui=UI):
    """Phase of the largest inner eye on the 0.25 ps grid, within half a UI of the pulse's peak."""
    span, eyes = inner_eyes(time, pulse, ui)
    return float(span.phases[_best_index(span.phases, eyes, span.peak, ui)])


# Noise, offset and jitter on the 1e-12 contour

def main_cursor_gain(time, pad, ctle, phase):
    """Path gain for the main cursor, CTLE output over pads, both sampled at phase."""
    time, pad = _waveform(time, pad, "pad pulse")
    _, ctle = _waveform(time, ctle, "CTLE pulse")
    pad_main = float(np.interp(phase, time, pad))
    ctle_main = float(np.interp(phase, time, ctle))
    if pad_main <= 0 or ctle_main <= 0:
        raise ModelError(f"model: main cursors must be positive, pad {pad_main * 1e3:.2f} mV and "
                         f"CTLE {ctle_main * 1e3:.2f} mV at {phase * 1e12:.2f} ps")
    return ctle_main / pad_main


@dataclass(frozen=True)
class Contour:
    """Eye on the 1e-12 contour at the limiting amplifier's input."""
    phase_s: float
    inner_eye_v: float
    height_v: float
    width_ui: float
    clear_span_s: float
    gain: float
    sigma_v: float
    offset_v: float
    timing_s: float
    q: float
    phases_s: np.ndarray
    inner_eyes_v: np.ndarray
    heights_v: np.ndarray


def _clear_span(phases, heights, best):
    if heights[best] <= 0:
        return 0.0
    closed = np.nonzero(heights <= 0)[0]
    left, right = closed[closed < best], closed[closed > best]
    if left.size == 0 or right.size == 0:
        raise ModelError("model: the eye does not close within the phases visited, so the pulse is not "
                         "a one-UI pulse")

    # interpolate each crossing between its two grid points
    def crossing(before, after):
        share = heights[before] / (heights[before] - heights[after])
        return phases[before] + share * (phases[after] - phases[before])

    return float(crossing(right[0] - 1, right[0]) - crossing(left[-1], left[-1] + 1))


def contour(time, ctle, pad, la_gain, sensitivity_v, skew_s, aperture_s, ui=UI, noise_v_rms=NOISE_V_RMS,
            jitter_s_rms=JITTER_S_RMS, offset_v=RESIDUAL_OFFSET_V, q=Q_1E12):
    """Eye height and width on the contour of Q = q at the limiting amplifier's input.

    ctle and pad are symbol responses on the same time axis. At each phase the
    height is the inner eye less 2 q sigma_v less 2 (offset + sensitivity) / G,
    where sigma_v is the pad-referred noise times the main-cursor gain at the
    best phase and G the amplifier's small-signal gain. The width is the phase
    span around the best phase where that height is positive, less
    2 q sigma_j, the clock skew and the slicer aperture, in UI and never below
    zero.
    """
    la_gain = _positive(la_gain, "limiting amplifier gain")
    sensitivity_v = _positive(sensitivity_v, "slicer sensitivity", allow_zero=True)
    skew_s = _positive(skew_s, "clock skew", allow_zero=True)
    aperture_s = _positive(aperture_s, "slicer aperture", allow_zero=True)
    noise_v_rms = _positive(noise_v_rms, "noise", allow_zero=True)
    jitter_s_rms = _positive(jitter_s_rms, "jitter", allow_zero=True)
    offset_v = _positive(offset_v, "residual offset", allow_zero=True)

    # find the best phase and the path gain there
    span, eyes = inner_eyes(time, ctle, ui)
    best = _best_index(span.phases, eyes, span.peak, ui)
    phase = float(span.phases[best])
    gain = main_cursor_gain(time, pad, ctle, phase)

    # take noise, offset and sensitivity off every phase
    sigma_v = noise_v_rms * gain
    offset_term = (offset_v + sensitivity_v) / la_gain
    heights = eyes - 2 * q * sigma_v - 2 * offset_term

    # take the timing terms off the span that stays open
    clear = _clear_span(span.phases, heights, best)
    timing = 2 * q * jitter_s_rms + skew_s + aperture_s
    return Contour(phase_s=phase, inner_eye_v=float(eyes[best]), height_v=float(heights[best]),
                   width_ui=max(clear - timing, 0.0) / ui, clear_span_s=clear, gain=gain, sigma_v=sigma_v,
                   offset_v=offset_term, timing_s=timing, q=q, phases_s=span.phases, inner_eyes_v=eyes,
                   heights_v=heights)


def gaussian_tail(q):
    """Probability that a unit Gaussian exceeds q."""
    return np.array([0.5 * math.erfc(value / math.sqrt(2)) for value in np.atleast_1d(q)])


def bathtub(result):
    """Estimated bit error ratio against phase, as (phases_s, ber), from a Contour.

    The voltage margin at phase t is Q(t) = (inner eye / 2 - (offset +
    sensitivity) / G) / sigma_v. The timing terms are folded in by moving the
    walls: the wall before the best phase moves later and the wall after it
    earlier, each by q sigma_j + (skew + aperture) / 2, and the lower Q of the
    two is kept. The ratio is the Gaussian tail of that Q, capped at 0.5.
    """
    if result.sigma_v <= 0:
        raise ModelError("model: a bathtub needs some voltage noise")
    phases = result.phases_s
    margin = (result.inner_eyes_v / 2 - result.offset_v) / result.sigma_v
    shift = result.timing_s / 2
    early = np.interp(np.minimum(phases - shift, result.phase_s), phases, margin)
    late = np.interp(np.maximum(phases + shift, result.phase_s), phases, margin)
    return phases, np.minimum(gaussian_tail(np.minimum(early, late)), 0.5)


# Levels of a periodic sequence and the limiting amplifier

def levels(time, pulse, bits, phase, ui=UI):
    """Noiseless level of every bit of a periodic sequence, bit n sampled at phase + n UI.

    pulse is the symbol response, so a one adds +pulse and a zero -pulse. The
    cursors wrap around the period (circular superposition).
    """
    symbols = 2.0 * _bits(bits) - 1
    taps = cursors(time, pulse, phase, ui)
    shifts = np.arange(-taps.pre, taps.values.size - taps.pre)
    return sum(value * np.roll(symbols, shift) for value, shift in zip(taps.values, shifts))


def wiener(small_signal, dc_in, dc_out, gain):
    """Large-signal amplifier output y = f(s / G) from a small-signal output s.

    f is the measured DC transfer (dc_in, dc_out) and G the small-signal DC
    gain. An input beyond the measured curve raises, because f is not known
    there.
    """
    equivalent = np.asarray(small_signal, dtype=float) / gain
    if equivalent.min() < dc_in[0] or equivalent.max() > dc_in[-1]:
        raise ModelError(f"model: amplifier input {equivalent.min() * 1e3:.1f} to {equivalent.max() * 1e3:.1f} mV "
                         f"leaves the DC curve, {dc_in[0] * 1e3:.1f} to {dc_in[-1] * 1e3:.1f} mV")
    return np.interp(equivalent, dc_in, dc_out)


def _opening(values, bits):
    ones = _bits(bits) == 1
    if ones.all() or not ones.any():
        raise ModelError("model: an eye needs both ones and zeros")
    return float(values[ones].min() - values[~ones].max())


# Characterisation

@dataclass(frozen=True)
class Characterisation:
    """A checked characterisation, with pulses scaled to symbol responses."""
    corner: str
    temp: float
    ui: float
    time: np.ndarray
    pulses: dict
    la_in: np.ndarray
    la_out: np.ndarray
    la_gain: float
    scan_in: np.ndarray
    scan_out: np.ndarray
    scan_gain: float
    trim: dict
    sensitivity_v: float
    aperture_s: float
    skew_s: float
    path_lsb_v: float = None
    path_range_v: float = None


def _field(record, *keys):
    value = record
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"model: the characterisation has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def _array(record, *keys):
    name = ".".join(keys)
    values = _field(record, *keys)
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"model: {name} is not a numeric array") from None
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"model: {name} must be a finite 1-D array of at least two values")
    return values


def _trim_range(record, name):
    codes = _array(record, "trim", name, "codes")
    volts = _array(record, "trim", name, "volts")
    lsb = _positive(_field(record, "trim", f"{name}_lsb_v"), f"trim.{name}_lsb_v")
    if codes.shape != volts.shape:
        raise ModelError(f"model: trim.{name} has {codes.size} codes and {volts.size} volts")
    if np.any(codes != np.round(codes)) or codes.min() < TRIM_CODES[0] or codes.max() > TRIM_CODES[-1]:
        raise ModelError(f"model: trim.{name} codes must be integers from {TRIM_CODES[0]} to {TRIM_CODES[-1]}")
    if np.any(np.diff(codes) <= 0):
        raise ModelError(f"model: trim.{name} codes must rise")
    return trim_table(codes.astype(int), volts, lsb, name)


def trim_table(codes, volts, lsb, name="trim"):
    """Trim voltage of every code -64..63, referred to the slicer input.

    Codes between measured ones are interpolated, and codes beyond them are
    extended by the LSB. Both ranges drive the ladders with the code itself,
    so the table must rise strictly with the code.
    """
    table = np.interp(TRIM_CODES, codes, volts)
    table = np.where(TRIM_CODES < codes[0], volts[0] + (TRIM_CODES - codes[0]) * lsb, table)
    table = np.where(TRIM_CODES > codes[-1], volts[-1] + (TRIM_CODES - codes[-1]) * lsb, table)
    if np.any(np.diff(table) <= 0):
        raise ModelError(f"model: the {name} trim table does not rise with the code")
    return table


def _dc_curve(record, input_key, output_key, gain_key):
    """One DC transfer of the limiting amplifier, checked against its small-signal gain."""
    dc_in = _array(record, "la", input_key)
    dc_out = _array(record, "la", output_key)
    gain = _positive(_field(record, "la", gain_key), f"la.{gain_key}")
    if dc_in.shape != dc_out.shape:
        raise ModelError(f"model: la.{input_key} has {dc_in.size} points and la.{output_key} {dc_out.size}")
    if np.any(np.diff(dc_in) <= 0) or not dc_in[0] < 0 < dc_in[-1]:
        raise ModelError(f"model: la.{input_key} must rise through zero")
    if dc_out[-1] <= dc_out[0]:
        raise ModelError(f"model: the limiting amplifier's DC curve la.{output_key} falls, so its sign is swapped")
    slope = np.gradient(dc_out, dc_in)[np.argmin(np.abs(dc_in))]
    if abs(slope - gain) > GAIN_TOLERANCE * abs(slope):
        raise ModelError(f"model: la.{gain_key} {gain:.3f} disagrees with the DC curve's slope {slope:.3f} at zero")
    return dc_in, dc_out, gain


def characterisation(char):
    """Check a characterisation dictionary and return it as a Characterisation.

    Every pulse is scaled by SOURCE_SWING_V / (2 amplitude_v), which turns the
    characterisation's pulse into the response to one transmitted symbol.
    """
    if isinstance(char, Characterisation):
        return char
    if not isinstance(char, dict):
        raise ModelError(f"model: a characterisation is a dictionary, got {type(char).__name__}")

    # pulses, one per code at each node
    ui = _positive(_field(char, "ui"), "ui")
    time = _array(char, "pulse", "time")
    amplitude = _positive(_field(char, "pulse", "amplitude_v"), "pulse.amplitude_v")
    pulses = {}
    for node in NODES:
        table = _field(char, "pulse", node)
        if not isinstance(table, list) or len(table) != CODES:
            raise ModelError(f"model: pulse.{node} must hold {CODES} pulses, one per CTLE code")
        pulses[node] = np.array([_waveform(time, pulse, f"pulse.{node}[{code}]")[1]
                                 for code, pulse in enumerate(table)]) * SOURCE_SWING_V / (2 * amplitude)

    # limiting amplifier's DC curves against their gains, full gain and scan mode
    la_in, la_out, la_gain = _dc_curve(char, "dc_in_v", "dc_out_v", "gain")
    scan_in, scan_out, scan_gain = _dc_curve(char, "scan_dc_in_v", "scan_dc_out_v", "scan_gain")
    if scan_gain >= la_gain:
        raise ModelError(f"model: la.scan_gain {scan_gain:.3f} is not below la.gain {la_gain:.3f}, so the modes "
                         "are swapped")

    return Characterisation(
        corner=str(_field(char, "corner")), temp=_number(_field(char, "temp"), "temp"), ui=ui, time=time,
        pulses=pulses, la_in=la_in, la_out=la_out, la_gain=la_gain, scan_in=scan_in, scan_out=scan_out,
        scan_gain=scan_gain, trim={name: _trim_range(char, name) for name in ("fine", "coarse")},
        sensitivity_v=_positive(_field(char, "slicer", "sensitivity_v"), "slicer.sensitivity_v", True),
        aperture_s=_positive(_field(char, "slicer", "aperture_s"), "slicer.aperture_s", True),
        skew_s=_positive(_field(char, "clock", "skew_s"), "clock.skew_s", True),
        **{key: _positive(char[key], key) for key in PATH_KEYS if key in char})


def _code(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"model: CTLE code must be an integer from 0 to {CODES - 1}, got {code!r}")
    return int(code)


def slicer_levels(char, code, bits, phase):
    """Noiseless slicer-input level of every bit of a periodic sequence, through the Wiener map."""
    model = characterisation(char)
    small_signal = levels(model.time, model.pulses["slicer"][_code(code)], bits, phase, model.ui)
    return wiener(small_signal, model.la_in, model.la_out, model.la_gain)


def scan_levels(char, code, bits, phase):
    """Noiseless slicer-input level of every bit with the amplifier in scan mode, through its own DC curve."""
    model = characterisation(char)
    small_signal = levels(model.time, model.pulses["slicer_scan"][_code(code)], bits, phase, model.ui)
    return wiener(small_signal, model.scan_in, model.scan_out, model.scan_gain)


def scan_linearity_pct(char, phases, bits=None):
    """Largest |f(x) - G x| / (G |x|) of the scan curve over the levels of the codes that the scan can reach.

    phases holds each code's sampling phase. x is a level referred to the
    amplifier's input, f the scan-mode DC curve and G its small-signal gain.
    A code counts when its scan levels lie within the coarse trim table's
    ends, so that the search can find its outer edges. Returns the figure in
    percent and the codes that count.
    """
    model = characterisation(char)
    if len(phases) != CODES:
        raise ModelError(f"model: scan linearity needs the phases of all {CODES} codes, got {len(phases)}")
    bits = prbs7(PERIOD) if bits is None else bits
    coarse = model.trim["coarse"]
    worst, counted = 0.0, []
    for code, phase in enumerate(phases):
        small_signal = levels(model.time, model.pulses["slicer_scan"][code], bits, phase, model.ui)
        inputs = small_signal / model.scan_gain
        outputs = wiener(small_signal, model.scan_in, model.scan_out, model.scan_gain)
        if -outputs.max() < coarse[0] or -outputs.min() > coarse[-1]:
            continue
        counted.append(code)
        inputs, outputs = inputs[inputs != 0], outputs[inputs != 0]
        if inputs.size:
            error = np.abs(outputs - model.scan_gain * inputs) / (model.scan_gain * np.abs(inputs))
            worst = max(worst, float(error.max()))
    if not counted:
        raise ModelError(f"model: no code's scan levels lie within the coarse trim range, "
                         f"{coarse[0] * 1e3:.1f} to {coarse[-1] * 1e3:.1f} mV")
    return 100 * worst, counted


def noiseless_eye_at_slicer(char, code, bits, phase):
    """Lowest one less highest zero at the slicer input, in volts, for a periodic sequence at phase."""
    return _opening(slicer_levels(char, code, bits, phase), bits)


def code_contour(char, code):
    """Contour of one CTLE code from a characterisation."""
    model = characterisation(char)
    code = _code(code)
    return contour(model.time, model.pulses["ctle"][code], model.pulses["pad"][code], model.la_gain,
                   model.sensitivity_v, model.skew_s, model.aperture_s, model.ui)


def transient_contour(char, code, time, ctle, amplitude_v):
    """Contour of one code from a transient CTLE-output pulse of a given source swing.

    The pulse is scaled to a symbol response as the AC pulses are. The pad
    pulse that sets the noise gain is the AC one, taken on the transient's
    time axis, because the pads and termination are linear. The transient
    must reach TRANSIENT_REACH UI past its peak. Past its end the AC pulse's
    tail takes over, because the tail is small and linear.
    """
    model = characterisation(char)
    code = _code(code)
    time, ctle = _waveform(time, ctle, "transient CTLE pulse")
    amplitude_v = _positive(amplitude_v, "transient pulse swing")
    inside = (time >= model.time[0]) & (time <= model.time[-1])
    if np.count_nonzero(inside) < 2:
        raise ModelError("model: the transient pulse and the AC pulses share no time")
    time, symbol = time[inside], ctle[inside] * SOURCE_SWING_V / (2 * amplitude_v)
    reach = (time[-1] - time[np.argmax(np.abs(symbol))]) / model.ui
    if reach < TRANSIENT_REACH:
        raise ModelError(f"model: the transient pulse ends {reach:.2f} UI after its peak, short of "
                         f"{TRANSIENT_REACH} UI")

    # carry the AC pulse's tail on past the transient's end
    step = time[1] - time[0]
    later = time[-1] + step * np.arange(1, int(np.floor((model.time[-1] - time[-1]) / step + 1e-6)) + 1)
    time = np.concatenate([time, later])
    symbol = np.concatenate([symbol, np.interp(later, model.time, model.pulses["ctle"][code])])
    pad = np.interp(time, model.time, model.pulses["pad"][code])
    return contour(time, symbol, pad, model.la_gain, model.sensitivity_v, model.skew_s, model.aperture_s,
                   model.ui)


def evaluate(char, code):
    """Model figures of one CTLE code at its best phase.

    phase_s is where the slicer samples, the best phase of the small-signal
    slicer-input pulse. The contour is taken at the amplifier's input, at the
    best phase of the CTLE-output pulse (ctle_phase_s). Both are in seconds
    from the start of the bit at the transmitter source.
    """
    model = characterisation(char)
    code = _code(code)
    result = code_contour(model, code)
    phase = best_phase(model.time, model.pulses["slicer"][code], model.ui)
    return {
        "code": code,
        "phase_s": phase,
        "ctle_phase_s": result.phase_s,
        "inner_eye_v": result.inner_eye_v,
        "main_cursor_gain": result.gain,
        "noise_v_rms": result.sigma_v,
        "contour_height_v": result.height_v,
        "contour_width_ui": result.width_ui,
        "clear_span_s": result.clear_span_s,
        "slicer_eye_v": noiseless_eye_at_slicer(model, code, prbs7(PERIOD), phase),
    }


def rate_codes(char):
    """evaluate() for every CTLE code, in code order."""
    model = characterisation(char)
    return [evaluate(model, code) for code in range(CODES)]


def widest_code(widths, heights):
    """The code of the widest eye, the taller of equal widths, the lower code of a full tie."""
    if len(widths) != CODES or len(heights) != CODES:
        raise ModelError(f"model: the widest code needs {CODES} widths and heights")
    values = np.column_stack([widths, heights]).astype(float)
    if not np.all(np.isfinite(values)):
        raise ModelError("model: a width or height is not a finite number")
    return int(max(range(CODES), key=lambda code: (values[code, 0], values[code, 1], -code)))


def width_lost(widths, chosen):
    """Width that a chosen code gives up against the widest code."""
    if not isinstance(chosen, (int, np.integer)) or not 0 <= chosen < len(widths):
        raise ModelError(f"model: the chosen code {chosen!r} is not one of the {len(widths)} rated")
    widths = np.asarray(widths, dtype=float)
    if not np.all(np.isfinite(widths)):
        raise ModelError("model: a width is not a finite number")
    return float(widths.max() - widths[chosen])


# Logic bench case file

def case_file(char, path, generator, ratings=None):
    """Write the logic bench's case file and return its contents.

    Levels are taken at each code's slicer phase through the Wiener map, at
    full gain and in scan mode, each through its own DC curve. The
    noise at the slicer input with data is the pad noise times the largest main-cursor
    gain of the 16 codes times the amplifier's gain. On the quiet input it is the pad noise
    carried by the gain of code 0, at which CAL runs. The slicer's own noise, which alone
    reaches it in the zero-input mode, is SLICER_NOISE_V_RMS. The path DAC's LSB and range
    come from the characterisation, and every offset is zero.
    """
    model = characterisation(char)
    missing = [key for key in PATH_KEYS if getattr(model, key) is None]
    if missing:
        raise ModelError(f"model: the characterisation has no {', '.join(missing)}, which the case file needs")
    ratings = rate_codes(model) if ratings is None else ratings
    if len(ratings) != CODES:
        raise ModelError(f"model: a case file needs {CODES} rated codes, got {len(ratings)}")
    if ratings[CAL_CODE]["code"] != CAL_CODE:
        raise ModelError(f"model: the ratings are not in code order, entry {CAL_CODE} is code {ratings[CAL_CODE]['code']}")
    pattern = prbs7(PERIOD)
    contents = {
        "generator": str(generator),
        "source": "model on schematic block characterisation",
        "corner": model.corner,
        "temp": model.temp,
        "codes": [{"code": rating["code"], "phase_s": rating["phase_s"],
                   "levels_v": slicer_levels(model, rating["code"], pattern, rating["phase_s"]).tolist(),
                   "scan_levels_v": scan_levels(model, rating["code"], pattern, rating["phase_s"]).tolist()}
                  for rating in ratings],
        "scan_gain_ratio": model.scan_gain / model.la_gain,
        "trim_v": {name: table.tolist() for name, table in model.trim.items()},
        "noise_v_rms": NOISE_V_RMS * max(rating["main_cursor_gain"] for rating in ratings) * model.la_gain,
        "slicer_noise_v_rms": SLICER_NOISE_V_RMS,
        "quiet_noise_v_rms": NOISE_V_RMS * ratings[CAL_CODE]["main_cursor_gain"] * model.la_gain,
        "path_lsb_v": model.path_lsb_v,
        "path_range_v": model.path_range_v,
        "offset_v": {"even": 0.0, "odd": 0.0},
        "slicer_offset_v": {"even": 0.0, "odd": 0.0},
        "stage1_offset_v": 0.0,
        "mute_leak": 0.0,
    }
    Path(path).write_text(json.dumps(contents, indent=1) + "\n")
    return contents


# Datasheet plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_bathtub(char, code, path):
    """Bathtub of one code against phase from its best, as a small PNG."""
    model = characterisation(char)
    result = code_contour(model, code)
    phases, ber = bathtub(result)
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    axes.semilogy((phases - result.phase_s) * 1e12, np.maximum(ber, 1e-30), color="tab:blue")
    axes.axhline(10 ** -12, color="tab:red", linewidth=0.8)
    axes.set_xlim(-model.ui * 1e12, model.ui * 1e12)
    axes.set_ylim(1e-18, 1)
    axes.set_yticks([10.0 ** exponent for exponent in range(-18, 1, 3)])
    axes.set_xlabel("phase from best (ps)")
    axes.set_ylabel("estimated BER")
    axes.set_title(f"Model bathtub, code {code}, {model.corner}\n{NOISE_V_RMS * 1e3:g} mV rms pad noise, "
                   f"{JITTER_S_RMS * 1e12:g} ps rms jitter", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_openings(char, path, ratings=None):
    """Inner eye, contour height and noiseless slicer eye against CTLE code, as a small PNG."""
    model = characterisation(char)
    ratings = rate_codes(model) if ratings is None else ratings
    codes = [rating["code"] for rating in ratings]
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    for key, label in (("inner_eye_v", "inner eye, CTLE output"), ("contour_height_v", "on 1e-12 contour"),
                       ("slicer_eye_v", "noiseless, slicer input")):
        axes.plot(codes, [rating[key] * 1e3 for rating in ratings], marker="o", markersize=3, label=label)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("CTLE code")
    axes.set_ylabel("vertical opening (mVppd)")
    axes.set_title(f"Model openings, {model.corner}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Peak-distortion model of the Angus lane on a characterisation")
    parser.add_argument("characterisation", help="characterisation dictionary as JSON")
    parser.add_argument("--case-file", help="write the logic bench's case file here")
    parser.add_argument("--plots", help="write the bathtub of the widest code and the openings here")
    options = parser.parse_args(arguments)

    # read and rate every code
    try:
        char = json.loads(Path(options.characterisation).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"model: cannot read {options.characterisation}: {error}")
    model = characterisation(char)
    print(f"model: corner {model.corner}, {model.temp} C, {options.characterisation}", flush=True)
    ratings = rate_codes(model)
    print("code  phase_ps  ctle_phase_ps  inner_mv  gain   noise_mv  height_mv  width_ui  slicer_mv")
    for rating in ratings:
        print(f"{rating['code']:4d}  {rating['phase_s'] * 1e12:8.2f}  {rating['ctle_phase_s'] * 1e12:13.2f}  "
              f"{rating['inner_eye_v'] * 1e3:8.2f}  {rating['main_cursor_gain']:5.3f}  "
              f"{rating['noise_v_rms'] * 1e3:8.3f}  {rating['contour_height_v'] * 1e3:9.2f}  "
              f"{rating['contour_width_ui']:8.4f}  {rating['slicer_eye_v'] * 1e3:9.2f}")
    widest = max(ratings, key=lambda rating: (rating["contour_width_ui"], rating["contour_height_v"]))
    print(f"widest_code = {widest['code']}")
    print(f"model_eye_width_ui = {widest['contour_width_ui']:.4f}")
    print(f"model_eye_height_mv = {widest['contour_height_v'] * 1e3:.3f}")

    # write the case file and plots
    if options.case_file:
        generator = f"python3 -m angus.model {options.characterisation} --case-file {options.case_file}"
        case_file(model, options.case_file, generator, ratings)
        print(f"model: wrote {options.case_file}")
    if options.plots:
        folder = Path(options.plots)
        folder.mkdir(parents=True, exist_ok=True)
        plot_bathtub(model, widest["code"], folder / f"bathtub_{model.corner}.png")
        plot_openings(model, folder / f"openings_{model.corner}.png", ratings)
        print(f"model: wrote plots in {folder}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        sys.exit(str(error))
