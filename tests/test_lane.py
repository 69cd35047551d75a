"""Lane bench measurements"""

import numpy as np
import pytest

from angus import lane

UI = lane.UI
STEP = 0.25e-12


def pulse(time, start, peak, width, post=0.0, pre=0.0):
    """A triangular pulse peaking at start + peak, with cursors one UI either side."""
    def triangle(centre):
        return np.clip(1 - np.abs(time - start - centre) / width, 0, None)
    return 0.2 * (triangle(peak) + post * triangle(peak + UI) + pre * triangle(peak - UI))


def decaying(time, start, peak, tail):
    """A triangular pulse whose fall ends in an exponential tail of the given share."""
    after = np.clip(time - start - peak, 0, None)
    main = np.clip(1 - np.abs(time - start - peak) / UI, 0, None)
    return 0.2 * (main + tail * (time > start + peak) * (1 - np.exp(-after / 10e-12)) * np.exp(-after / UI))


def test_best_phase_finds_a_symmetric_peak():
    print("best phase of a symmetric pulse")
    time = np.arange(0, 3e-9, STEP)
    for peak in (400e-12, 437e-12):
        delay, opening = lane.best_phase(time, pulse(time, 0.3e-9, peak, UI), 0.3e-9)
        assert delay == pytest.approx(peak, abs=1e-12)
        assert opening == pytest.approx(0.2, rel=0.02)


def test_best_phase_moves_away_from_a_post_cursor():
    print("best phase with a post-cursor")
    time = np.arange(0, 3e-9, STEP)
    clean, _ = lane.best_phase(time, decaying(time, 0.3e-9, 400e-12, 0.0), 0.3e-9)
    tailed, opening = lane.best_phase(time, decaying(time, 0.3e-9, 400e-12, 0.5), 0.3e-9)
    print(f"clean {clean * 1e12:.2f} ps, with tail {tailed * 1e12:.2f} ps")
    assert tailed > clean + 2e-12
    assert opening < 0.2


def test_best_phase_fails_on_a_closed_or_short_pulse():
    print("closed and short pulses")
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(SystemExit):
        lane.best_phase(time, pulse(time, 0.3e-9, 400e-12, UI, post=0.75, pre=0.75), 0.3e-9)
    with pytest.raises(SystemExit):
        lane.best_phase(time, -pulse(time, 0.3e-9, 400e-12, UI), 0.3e-9)
    short = np.arange(0, 0.5e-9, STEP)
    with pytest.raises(SystemExit):
        lane.best_phase(short, pulse(short, 0.3e-9, 100e-12, UI), 0.3e-9)


def square(time, delay, vdd=0.7, period=2 * UI):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def test_clock_delay_of_a_buffer():
    print("buffer delay, non-inverting and inverting")
    time = np.arange(0, 2e-9, STEP)
    source = square(time, 10e-12)
    assert lane.clock_delay(time, source, square(time, 22e-12), 0.7) == pytest.approx(12e-12, abs=0.5e-12)
    assert lane.clock_delay(time, source, square(time, 15e-12), 0.7) == pytest.approx(5e-12, abs=0.5e-12)

    # an inverting buffer makes the next rising edge half a period later
    inverted = 0.7 - square(time, 22e-12)
    assert lane.clock_delay(time, source, inverted, 0.7) == pytest.approx(12e-12 + UI, abs=0.5e-12)


def test_clock_delay_fails_without_edges():
    print("a buffer output that never rises")
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(SystemExit):
        lane.clock_delay(time, square(time, 10e-12), np.zeros_like(time), 0.7)


def test_mean_level():
    print("mean level of a known waveform")
    time = np.arange(0, 1e-9, STEP)
    level = np.where(time < 0.5e-9, -0.2, 0.003)
    assert lane.mean_level(time, level, 0.5e-9) == pytest.approx(0.003, rel=1e-3)
    assert lane.mean_level(time, -level, 0.5e-9) == pytest.approx(-0.003, rel=1e-3)
    with pytest.raises(SystemExit):
        lane.mean_level(time, level, 2e-9)
    with pytest.raises(SystemExit):
        lane.mean_level(time, np.full_like(time, np.nan), 0.5e-9)
