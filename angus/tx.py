"""Bench transmitter"""

from pathlib import Path

import numpy as np

UI = 62.5e-12
LEG_AMPLITUDE = 0.2
EDGE_20_80 = 20e-12


def legs(bits, start, ui=UI, amplitude=LEG_AMPLITUDE, edge_20_80=EDGE_20_80):
    """Return (time, p, n) corner points of the two open-circuit source legs.

    Both legs sit at 0 V until start. Bit k then drives p to +amplitude for a
    one (n to -amplitude) with a linear ramp that begins at start + k * ui and
    lasts edge_20_80 / 0.6, whatever the size of the step.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("tx: bits must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("tx: bits must be 0 or 1")
    if start <= 0 or ui <= 0 or amplitude <= 0 or edge_20_80 <= 0:
        raise ValueError("tx: start, ui, amplitude and edge must be positive")
    ramp = edge_20_80 / 0.6
    if ramp >= ui:
        raise ValueError(f"tx: a {ramp * 1e12:.1f} ps ramp does not fit in a {ui * 1e12:.1f} ps UI")

    # hold zero through the operating point
    time = [0.0]
    level = [0.0]
    previous = 0.0

    # add a ramp wherever the level changes
    for k, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        if target == previous:
            continue
        begin = start + k * ui
        time += [begin, begin + ramp]
        level += [previous, target]
        previous = target

    time = np.array(time)
    p = np.array(level)
    return time, p, -p


def _points(time, values):
    """Corner points as float arrays, checked for shape and rising time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size == 0:
        raise ValueError("tx: time and values must be equal, non-empty 1-D sequences")
    if np.any(np.diff(time) <= 0):
        raise ValueError("tx: PWL times must increase")
    return time, values


def pwl_inline(time, values, per_line=4):
    """Return an inline PWL(...) with continuation lines for a source card."""
    time, values = _points(time, values)
    pairs = [f"{t:.9e} {v:.6e}" for t, v in zip(time, values)]
    lines = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def write_pwl(path, time, values):
    """Write two columns (time, value), as the XSPICE filesource reads them."""
    time, values = _points(time, values)
    Path(path).write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, values)))
    return Path(path)


def write_sources(path, bits, start, node_p="tx_p", node_n="tx_n", **options):
    """Write a netlist fragment with both legs as inline PWL sources to ground."""
    time, p, n = legs(bits, start, **options)
    text = (f"* bench transmitter written by angus.tx, {len(bits)} bits from {start:.4e} s\n"
            f"Vtx_p {node_p} 0 {pwl_inline(time, p)}\n"
            f"Vtx_n {node_n} 0 {pwl_inline(time, n)}\n")
    Path(path).write_text(text)
    return Path(path)
