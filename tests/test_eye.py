"""Slicer-input eye tests"""

import numpy as np
import pytest

from angus.compare import AlignmentError
from angus.eye import EyeError, eye
from angus.prbs import prbs7

UI = 62.5e-12
FIRST_CENTRE = 20e-12
AMPLITUDE = 0.1
SETTLE = 30 * UI


def nrz_with_isi(post_cursor, edge_ui, bits=None, settle_offset=1.0):
    """NRZ of +/-AMPLITUDE plus a post-cursor, with linear edges centred on the bit boundaries.

    The inner eye is 2 * AMPLITUDE * (1 - post_cursor) tall at the bit centre and
    1 - post_cursor * edge_ui / 2 UI wide. Before SETTLE the waveform carries a
    large offset that a measurement must ignore.
    """
    bits = prbs7(254) if bits is None else bits
    symbols = 2.0 * bits - 1
    levels = AMPLITUDE * (symbols + post_cursor * np.concatenate(([-1.0], symbols[:-1])))
    boundaries = FIRST_CENTRE + (np.arange(len(bits) - 1) + 0.5) * UI
    half_edge = edge_ui * UI / 2
    time = np.concatenate(([0.0], np.column_stack([boundaries - half_edge, boundaries + half_edge]).ravel(),
                           [FIRST_CENTRE + len(bits) * UI]))
    volts = np.concatenate(([levels[0]], np.column_stack([levels[:-1], levels[1:]]).ravel(), [levels[-1]]))
    if edge_ui == 1.0:
        time, index = np.unique(time, return_index=True)
        volts = volts[index]
    volts = volts + settle_offset * (time < SETTLE - UI)
    return time, volts


@pytest.mark.parametrize("post_cursor, edge_ui", [(0.2, 1.0), (0.4, 1.0), (0.2, 0.6), (0.0, 0.5)])
def test_known_height_and_width(post_cursor, edge_ui):
    time, volts = nrz_with_isi(post_cursor, edge_ui)
    height = 2 * AMPLITUDE * (1 - post_cursor) * 1e3
    width = 1 - post_cursor * edge_ui / 2
    for reference in (None, prbs7(127)):
        result = eye(time, volts, UI, FIRST_CENTRE, SETTLE, reference=reference)
        assert result.height_mv == pytest.approx(height, abs=0.5)
        assert result.width_ui == pytest.approx(width, abs=0.005)
    print(f"c={post_cursor} edge={edge_ui} UI: {result.height_mv:.1f} mV (expect {height:.1f}), "
          f"{result.width_ui:.3f} UI (expect {width:.3f})")


def test_height_off_centre():
    time, volts = nrz_with_isi(0.2, 1.0)
    result = eye(time, volts, UI, FIRST_CENTRE + 0.3 * UI, SETTLE)
    assert result.height_mv == pytest.approx(2 * AMPLITUDE * 0.8 * 0.4 * 1e3, abs=0.5)
    assert result.width_ui == pytest.approx(0.9, abs=0.005)
    print(f"0.3 UI late: {result.height_mv:.1f} mV, same opening of {result.width_ui:.3f} UI")


@pytest.mark.parametrize("phases", [[FIRST_CENTRE, FIRST_CENTRE + 0.3 * UI],
                                    [FIRST_CENTRE + 0.3 * UI, FIRST_CENTRE]])
def test_worst_phase_in_either_order(phases):
    time, volts = nrz_with_isi(0.2, 1.0)
    result = eye(time, volts, UI, phases, SETTLE)
    assert result.height_mv == pytest.approx(64.0, abs=0.5)
    assert sorted(round(item.height_mv) for item in result.phases) == [64, 160]
    print(f"phases {[round(p * 1e12, 2) for p in phases]} ps: worst {result.height_mv:.1f} mV")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_half_rate_pair_picks_worst_in_either_order(order):
    # a post-cursor of 0.4 on odd bits only: the odd eye is 120 mV and 0.75 UI,
    # the even eye 200 mV and 4 / (4 - 0.16) UI, both worked from the linear edges
    bits = prbs7(254)
    symbols = 2.0 * bits - 1
    odd = np.arange(bits.size) % 2 == 1
    levels = AMPLITUDE * (symbols + 0.4 * odd * np.concatenate(([-1.0], symbols[:-1])))
    time = FIRST_CENTRE + np.arange(bits.size) * UI
    phases = [FIRST_CENTRE, FIRST_CENTRE + UI]
    phases = [phases[index] for index in order]

    result = eye(time, levels, UI, phases, SETTLE, reference=prbs7(127), interval=2 * UI, min_bits=32)
    by_phase = {round(item.phase / UI): item for item in result.phases}
    assert by_phase[0].height_mv == pytest.approx(200, abs=0.5)
    assert by_phase[0].width_ui == pytest.approx(4 / 3.84, abs=0.005)
    assert by_phase[1].height_mv == pytest.approx(120, abs=0.5)
    assert by_phase[1].width_ui == pytest.approx(0.75, abs=0.005)
    assert result.height_mv == pytest.approx(120, abs=0.5)
    assert result.width_ui == pytest.approx(0.75, abs=0.005)
    print(f"order {order}: even {by_phase[0].height_mv:.1f} mV {by_phase[0].width_ui:.3f} UI, "
          f"odd {by_phase[1].height_mv:.1f} mV {by_phase[1].width_ui:.3f} UI, worst taken")


def uneven_bits(long_ui=1.2, edge_ui=0.2, even_cursor=0.2):
    """Even bits long_ui and odd bits 2 - long_ui wide, linear edges centred on the boundaries, and a
    post-cursor on the even bits only."""
    bits = prbs7(254)
    symbols = 2.0 * bits - 1
    even = np.arange(bits.size) % 2 == 0
    levels = AMPLITUDE * (symbols + even_cursor * even * np.concatenate(([-1.0], symbols[:-1])))
    centres = FIRST_CENTRE + np.arange(bits.size) * UI
    boundaries = centres[:-1] + np.where(even[:-1], long_ui / 2, 1 - long_ui / 2) * UI
    half_edge = edge_ui * UI / 2
    time = np.concatenate(([0.0], np.column_stack([boundaries - half_edge, boundaries + half_edge]).ravel(),
                           [centres[-1] + UI]))
    volts = np.concatenate(([levels[0]], np.column_stack([levels[:-1], levels[1:]]).ravel(), [levels[-1]]))
    return time, volts


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_narrowest_phase_is_not_the_lowest(order):
    # Worked from the linear edges: the even eye is 160 mV tall and 1 + 0.2 * 16 / 18 UI wide, and
    # the odd eye 200 mV tall and 0.6 + 0.2 * (1 / 1.8 + 1 / 2.2) UI wide, so the worst height
    # comes from the even phase and the worst width from the odd one.
    time, volts = uneven_bits()
    phases = [FIRST_CENTRE, FIRST_CENTRE + UI]
    phases = [phases[index] for index in order]
    even_width = 1 + 0.2 * 16 / 18
    odd_width = 0.6 + 0.2 * (1 / 1.8 + 1 / 2.2)

    result = eye(time, volts, UI, phases, SETTLE, reference=prbs7(127), interval=2 * UI, min_bits=32)
    by_phase = {round((item.phase - FIRST_CENTRE) / UI): item for item in result.phases}
    assert by_phase[0].height_mv == pytest.approx(160, abs=0.5)
    assert by_phase[0].width_ui == pytest.approx(even_width, abs=0.005)
    assert by_phase[1].height_mv == pytest.approx(200, abs=0.5)
    assert by_phase[1].width_ui == pytest.approx(odd_width, abs=0.005)
    assert result.height_mv == pytest.approx(160, abs=0.5)
    assert result.width_ui == pytest.approx(odd_width, abs=0.005)
    print(f"order {order}: even {by_phase[0].height_mv:.1f} mV {by_phase[0].width_ui:.3f} UI, "
          f"odd {by_phase[1].height_mv:.1f} mV {by_phase[1].width_ui:.3f} UI, "
          f"worst {result.height_mv:.1f} mV and {result.width_ui:.3f} UI")


def test_phase_on_the_crossing_fails():
    time, volts = nrz_with_isi(0.2, 1.0)
    for phases in ([FIRST_CENTRE, FIRST_CENTRE + 0.55 * UI], [FIRST_CENTRE + 0.55 * UI, FIRST_CENTRE]):
        with pytest.raises(AlignmentError):
            eye(time, volts, UI, phases, SETTLE, reference=prbs7(127))
    print("a phase past the crossing finds no alignment in either order")


def test_swapped_sign_fails_with_reference():
    time, volts = nrz_with_isi(0.2, 1.0)
    with pytest.raises(AlignmentError):
        eye(time, -volts, UI, FIRST_CENTRE, SETTLE, reference=prbs7(127))
    print("inverted slicer input finds no alignment")


def test_closed_eye_is_negative():
    time, volts = nrz_with_isi(0.2, 1.0)
    centres = FIRST_CENTRE + np.array([60, 90, 120]) * UI
    for centre in centres:
        index = np.argmin(np.abs(time - centre))
        volts[index] = -volts[index]
    result = eye(time, volts, UI, FIRST_CENTRE, SETTLE, reference=prbs7(127))
    assert result.height_mv < -100
    assert result.width_ui == 0
    print(f"three flipped bits give {result.height_mv:.1f} mV and zero width")


def test_bad_input_raises():
    time, volts = nrz_with_isi(0.2, 1.0)
    with pytest.raises(EyeError):
        eye([], [], UI, FIRST_CENTRE, SETTLE)
    with pytest.raises(EyeError):
        eye(time, volts[:-1], UI, FIRST_CENTRE, SETTLE)
    with pytest.raises(EyeError):
        eye(time, volts, UI, [], SETTLE)
    with pytest.raises(EyeError, match="no UI"):
        eye(time, volts, UI, FIRST_CENTRE, time[-1])
    with pytest.raises(EyeError, match="only ones"):
        eye(time, np.abs(volts), UI, FIRST_CENTRE, SETTLE)
    garbled = volts.copy()
    garbled[10] = np.nan
    with pytest.raises(EyeError, match="NaN"):
        eye(time, garbled, UI, FIRST_CENTRE, SETTLE)
    print("empty, ragged, phase-less, late-settle, one-sided and NaN inputs raise")
