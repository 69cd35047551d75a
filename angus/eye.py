"""Eye at the slicer input"""

from dataclasses import dataclass

import numpy as np

from angus.compare import compare


class EyeError(ValueError):
    """A waveform from which no eye can be measured."""


@dataclass(frozen=True)
class PhaseEye:
    phase: float
    height_mv: float
    width_ui: float
    samples: int


@dataclass(frozen=True)
class Eye:
    height_mv: float
    width_ui: float
    phases: tuple


def _check(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.size < 2 or volts.shape != time.shape:
        raise EyeError("eye: time and volts must be non-empty 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise EyeError("eye: the waveform holds a NaN or infinite value")
    if np.any(np.diff(time) < 0):
        raise EyeError("eye: time goes backwards")
    return time, volts


def _inner_height(levels, ones):
    return levels[ones].min() - levels[~ones].max()


def _zero_between(offsets, heights, first, second):
    share = heights[first] / (heights[first] - heights[second])
    return offsets[first] + share * (offsets[second] - offsets[first])


def eye_at_phase(time, volts, ui, phase, settle, reference=None, interval=None, step_ui=1 / 256,
                 min_bits=64):
    """Measure the inner eye at one sampling phase.

    The instants are phase + k * interval (phase measured from time zero, and
    interval one UI unless given, for example two UIs for one slicer of a
    half-rate pair), from settle to the end of the waveform with one UI to
    spare on each side. Each instant is a one or a zero by the sign of the
    waveform there, or, with reference given, by the reference bit at the
    alignment that compare finds for those signs. The height is the lowest one
    less the highest zero. The width is the phase range around the instant
    over which that height stays above zero.
    """
    time, volts = _check(time, volts)
    interval = ui if interval is None else interval
    if ui <= 0 or interval <= 0 or not 0 < step_ui <= 0.1:
        raise EyeError("eye: ui and interval must be positive and step_ui in (0, 0.1]")

    # pick the sampling instants
    first = np.ceil((max(settle, time[0]) + ui - phase) / interval)
    last = np.floor((time[-1] - ui - phase) / interval)
    if last < first:
        raise EyeError(f"eye: no UI between settle {settle:.4e} s and the end {time[-1]:.4e} s")
    instants = phase + np.arange(first, last + 1) * interval

    # decide ones and zeros
    centre = np.interp(instants, time, volts)
    if reference is None:
        ones = centre > 0
    else:
        match = compare((centre > 0).astype(np.uint8), reference, min_bits=min_bits)
        reference = np.asarray(reference)
        ones = reference[(match.shift + np.arange(instants.size)) % reference.size] == 1
    if ones.all() or not ones.any():
        raise EyeError("eye: the samples hold only ones or only zeros")

    # sweep the phase one UI either way
    offsets = np.arange(-round(1 / step_ui), round(1 / step_ui) + 1) * step_ui * ui
    heights = np.array([_inner_height(np.interp(instants + offset, time, volts), ones)
                        for offset in offsets])
    middle = offsets.size // 2
    height = heights[middle]

    # find where the opening closes on each side
    if height <= 0:
        width = 0.0
    else:
        closed = np.nonzero(heights <= 0)[0]
        right = closed[closed > middle]
        left = closed[closed < middle]
        if right.size == 0 or left.size == 0:
            raise EyeError("eye: the eye does not close within one UI, so the decisions cannot be right")
        right_edge = _zero_between(offsets, heights, right[0] - 1, right[0])
        left_edge = _zero_between(offsets, heights, left[-1], left[-1] + 1)
        width = (right_edge - left_edge) / ui

    return PhaseEye(phase=float(phase), height_mv=float(height * 1e3), width_ui=float(width),
                    samples=int(instants.size))


def eye(time, volts, ui, phases, settle, reference=None, interval=None, step_ui=1 / 256, min_bits=64):
    """Measure the eye at each sampling phase and return the worst height and width.

    The height and the width are each the smallest over the phases, so they
    can come from different phases.
    """
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    if phases.ndim != 1 or phases.size == 0:
        raise EyeError("eye: give at least one sampling phase")
    results = tuple(eye_at_phase(time, volts, ui, phase, settle, reference, interval, step_ui, min_bits)
                    for phase in phases)
    return Eye(height_mv=min(result.height_mv for result in results),
               width_ui=min(result.width_ui for result in results),
               phases=results)
