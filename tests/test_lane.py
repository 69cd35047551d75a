"""Model and lane bench figures"""

import numpy as np
import pytest

from angus import lane

UI = 62.5e-12
STEP = 0.25e-12


def pulse(time, peak, main=0.3, post=-0.03, pre=0.01):
    """Triangles of one UI at the main cursor and one UI either side."""
    def triangle(centre, height):
        return height * np.clip(1 - np.abs(time - centre) / UI, 0, None)
    return triangle(peak, main) + triangle(peak + UI, post) + triangle(peak - UI, pre)


def test_identical_pulses_have_no_error():
    print("a transient equal to the AC pulse, and a half swing of exactly half, read zero")
    time = np.arange(0, 5e-9, STEP)
    reference = pulse(time, 2e-9)
    check = lane.pulse_errors(time, reference, time, reference, time, reference / 2)
    assert check["error_pct"] == pytest.approx(0, abs=1e-9)
    assert check["linearity_pct"] == pytest.approx(0, abs=1e-9)
    assert check["cursors"] >= 40


def test_compressed_main_cursor_reads_its_share():
    print("a full-swing main cursor 15 % low reads 15 %, and a half swing that is linear reads 15 % too")
    time = np.arange(0, 5e-9, STEP)
    reference = pulse(time, 2e-9)
    compressed = pulse(time, 2e-9, main=0.255)
    check = lane.pulse_errors(time, reference, time, compressed, time, reference / 2)
    assert check["error_pct"] == pytest.approx(15, abs=0.01)
    assert check["linearity_pct"] == pytest.approx(15, abs=0.01)


def test_post_cursor_error_counts_against_the_main_cursor():
    print("a post-cursor 9 mV off on a 300 mV main cursor reads 3 %, early or late")
    time = np.arange(0, 5e-9, STEP)
    reference = pulse(time, 2e-9)
    for post, pre in ((-0.039, 0.01), (-0.03, 0.019)):
        check = lane.pulse_errors(time, reference, time, pulse(time, 2e-9, post=post, pre=pre),
                                  time, reference / 2)
        assert check["error_pct"] == pytest.approx(3, abs=0.01)


def test_double_half_swing_reads_as_nonlinear():
    print("a half-swing pulse as large as the full one reads 100 %")
    time = np.arange(0, 5e-9, STEP)
    reference = pulse(time, 2e-9)
    check = lane.pulse_errors(time, reference, time, reference, time, reference)
    assert check["linearity_pct"] == pytest.approx(100, abs=0.01)


def test_shifted_time_base_is_seen():
    print("a transient one UI late is a large error, not a match")
    time = np.arange(0, 5e-9, STEP)
    reference = pulse(time, 2e-9)
    late = pulse(time, 2e-9 + UI)
    assert lane.pulse_errors(time, reference, time, late, time, late / 2)["error_pct"] > 50


def test_bad_pulses_fail():
    print("an inverted, flat, NaN or too short pulse must fail")
    time = np.arange(0, 5e-9, STEP)
    reference = pulse(time, 2e-9)
    with pytest.raises(lane.BenchError):
        lane.pulse_errors(time, -reference, time, reference, time, reference / 2)
    with pytest.raises(lane.BenchError):
        lane.pulse_errors(time, reference, time, np.zeros_like(time), time, reference / 2)
    broken = reference.copy()
    broken[100] = np.nan
    with pytest.raises(lane.BenchError):
        lane.pulse_errors(time, reference, time, broken, time, reference / 2)
    short = time[time < 2.1e-9]
    with pytest.raises(lane.BenchError):
        lane.pulse_errors(time, reference, short, reference[:short.size], short, reference[:short.size] / 2)


def test_height_error_in_both_orders():
    print("a lane eye 10 % above or below the model reads 10 %, against the model's height")
    assert lane.height_error_pct(0.33, 0.30) == pytest.approx(10)
    assert lane.height_error_pct(0.27, 0.30) == pytest.approx(10)
    assert lane.height_error_pct(0.30, 0.33) == pytest.approx(100 * 0.03 / 0.33)


def test_height_error_needs_an_open_model_eye():
    print("a closed or missing model eye gives no height error")
    for model_height in (0.0, -0.05, float("nan")):
        with pytest.raises(lane.BenchError):
            lane.height_error_pct(0.3, model_height)
    with pytest.raises(lane.BenchError):
        lane.height_error_pct(float("nan"), 0.3)
