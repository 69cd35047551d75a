"""Clocked sampling of digital outputs"""

import numpy as np


class SamplingError(ValueError):
    """A clock or data waveform that cannot be sampled cleanly."""


def _waveform(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise SamplingError(f"sampling: {what} must be a 1-D waveform of the same length as time")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise SamplingError(f"sampling: {what} holds a NaN or infinite value")
    if np.any(np.diff(time) < 0):
        raise SamplingError("sampling: time goes backwards")
    return time, values


def crossings(time, wave, level, edge="rising"):
    """Return the times at which wave crosses level in the given direction."""
    if edge not in ("rising", "falling"):
        raise SamplingError(f"sampling: edge must be 'rising' or 'falling', got {edge!r}")
    time, wave = _waveform(time, wave, "clock")

    # find the steps that straddle the level
    below = wave < level
    if edge == "rising":
        steps = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        steps = np.nonzero(~below[:-1] & below[1:])[0]

    # interpolate inside each step
    v0, v1 = wave[steps], wave[steps + 1]
    t0, t1 = time[steps], time[steps + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def sample_bits(time, clock, data, vdd, delay, edge="rising", after=None, guard=0.1):
    """Read data as bits at delay after each clock edge, with vdd / 2 as threshold.

    data is one waveform or a mapping of names to waveforms, and the result has
    the same form. Only edges after the time given by after are used. A data
    level within guard * vdd of the threshold raises, because it means the
    sampling instant sits on a transition.
    """
    if vdd <= 0:
        raise SamplingError("sampling: vdd must be positive")
    edges = crossings(time, clock, vdd / 2, edge)
    if after is not None:
        edges = edges[edges >= after]
    instants = edges + delay
    instants = instants[instants <= np.asarray(time, dtype=float)[-1]]
    if instants.size == 0:
        raise SamplingError(f"sampling: the clock has no {edge} edge to sample on")

    # sample each signal
    signals = data if isinstance(data, dict) else {None: data}
    result = {}
    for name, wave in signals.items():
        label = "data" if name is None else name
        t, v = _waveform(time, wave, label)
        levels = np.interp(instants, t, v)
        marginal = np.abs(levels - vdd / 2) < guard * vdd
        if np.any(marginal):
            first = instants[np.argmax(marginal)]
            raise SamplingError(f"sampling: {label} is within {guard * vdd * 1e3:.0f} mV of vdd/2 at "
                                f"{np.count_nonzero(marginal)} instants, first at {first:.4e} s")
        result[name] = (levels > vdd / 2).astype(np.uint8)
    return result if isinstance(data, dict) else result[None]


def serial_from_words(words):
    """Return the serial stream from dout words, shape (count, 8), column j = dout j.

    dout[3:0] hold the even bits and dout[7:4] the odd bits, oldest first, so a
    word reads out as dout0 dout4 dout1 dout5 dout2 dout6 dout3 dout7.
    """
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 8 or words.shape[0] == 0:
        raise SamplingError(f"sampling: words must have shape (count, 8), got {words.shape}")
    if not np.all((words == 0) | (words == 1)):
        raise SamplingError("sampling: words must hold bits")
    order = [0, 4, 1, 5, 2, 6, 3, 7]
    return words[:, order].reshape(-1).astype(np.uint8)
