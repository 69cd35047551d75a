"""Energy per bit from the supply current"""

import numpy as np

UI = 62.5e-12


class EnergyError(ValueError):
    """A supply waveform or window that gives no energy figure."""


def energy_per_bit_pj(time, current, vdd, start, bits, ui=UI, convention="source"):
    """Return the energy drawn from the supply per bit, in pJ, over bits UIs from start.

    With convention "source" the current is the supply source's own branch
    current as ngspice reports it (i(vdd) or vdd#branch), which is negative
    while the source delivers power. With "load" it is the current drawn by
    the circuit, positive while it draws power. vdd is a number or a waveform
    on the same time points. Net power flowing back into the supply raises,
    because it means the convention is the wrong one.
    """
    if convention not in ("source", "load"):
        raise EnergyError(f"energy: convention must be 'source' or 'load', got {convention!r}")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape:
        raise EnergyError("energy: time and current must be non-empty 1-D arrays of equal length")
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if not all(np.all(np.isfinite(values)) for values in (time, current, supply)):
        raise EnergyError("energy: a waveform holds a NaN or infinite value")
    if np.any(np.diff(time) < 0):
        raise EnergyError("energy: time goes backwards")
    if not isinstance(bits, (int, np.integer)) or bits < 1:
        raise EnergyError(f"energy: the window must hold at least one whole UI, got {bits!r}")

    # place the window of whole UIs
    stop = start + bits * ui
    if start < time[0] or stop > time[-1]:
        raise EnergyError(f"energy: window {start:.4e} to {stop:.4e} s lies outside the waveform "
                          f"({time[0]:.4e} to {time[-1]:.4e} s)")

    # integrate the power delivered over the window
    power = supply * current * (-1.0 if convention == "source" else 1.0)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, power)
    energy = np.trapezoid(values, points)
    if energy <= 0:
        raise EnergyError(f"energy: the supply delivered {energy:.3e} J over the window; "
                          f"check the {convention!r} sign convention")
    return energy / bits * 1e12
