"""Peak-distortion model tests"""

import copy
import json
import math

import numpy as np
import pytest

from angus import logic_model, model
from angus.model import ModelError
from angus.prbs import prbs7

UI = model.UI
STEP = 0.25e-12
TIME = np.arange(round(64 * UI / STEP) + 1) * STEP
MAIN = 20 * UI + 10e-12
LA_DELAY = 8e-12
LA_GAIN = 2.5
LA_LIMIT = 0.35
SCAN_GAIN = 1.0
SCAN_LIMIT = 0.3
PAD_GAIN = 1.25
OFFSET_TERM = (12e-3 + 2e-3) / LA_GAIN
TIMING = 2 * 7.03 * 0.5e-12 + 0.5e-12 + 4e-12
KNOWN = {-1: 0.01, 0: 0.1, 1: 0.03, 2: -0.02}


def through(points, main=MAIN):
    """Piecewise-linear symbol response through {k: cursor at main + k UI}, zero beyond its ends."""
    ks = np.arange(min(points) - 1, max(points) + 2)
    return np.interp(TIME, main + ks * UI, [points.get(k, 0.0) for k in ks], left=0.0, right=0.0)


def mirrored(points):
    return {-k: value for k, value in points.items()}


def code_cursors(code):
    """Cursors of a CTLE code: post-cursors shrink as the code rises, so code 0 is closed."""
    return {-1: 0.01, 0: 0.1, 1: 0.12 - 0.008 * code, 2: 0.02 - 0.001 * code}


def tanh_curve(gain=LA_GAIN, limit=LA_LIMIT):
    dc_in = np.linspace(-0.4, 0.4, 1601)
    return dc_in, limit * np.tanh(gain * dc_in / limit)


def synthetic_char(amplitude=0.8, pad_gains=None):
    """A characterisation whose pulses are symbol responses scaled up to a pulse of amplitude."""
    pad_gains = pad_gains or [PAD_GAIN] * model.CODES
    scale = 2 * amplitude / model.SOURCE_SWING_V
    ctle = [through(code_cursors(code)) * scale for code in range(model.CODES)]
    dc_in, dc_out = tanh_curve()
    _, scan_out = tanh_curve(SCAN_GAIN, SCAN_LIMIT)
    return {
        "corner": "tt", "temp": 25.0, "vdd": 0.7, "ui": UI,
        "pulse": {
            "time": TIME.tolist(),
            "amplitude_v": amplitude,
            "pad": [(pulse / gain).tolist() for pulse, gain in zip(ctle, pad_gains)],
            "ctle": [pulse.tolist() for pulse in ctle],
            "slicer": [(LA_GAIN * scale * through(code_cursors(code), MAIN + LA_DELAY)).tolist()
                       for code in range(model.CODES)],
            "slicer_scan": [(SCAN_GAIN * scale * through(code_cursors(code), MAIN + LA_DELAY)).tolist()
                            for code in range(model.CODES)],
        },
        "la": {"dc_in_v": dc_in.tolist(), "dc_out_v": dc_out.tolist(), "gain": LA_GAIN, "bandwidth_hz": 3e10,
               "scan_dc_in_v": dc_in.tolist(), "scan_dc_out_v": scan_out.tolist(), "scan_gain": SCAN_GAIN},
        "trim": {
            "fine": {"codes": [-64, -1, 0, 63], "volts": [-0.192, -0.003, 0.0, 0.189]}, "fine_lsb_v": 3e-3,
            "coarse": {"codes": [-64, -1, 0, 63], "volts": [-0.768, -0.012, 0.0, 0.756]}, "coarse_lsb_v": 12e-3,
        },
        "slicer": {"sensitivity_v": 2e-3, "aperture_s": 4e-12, "offset_v": -0.5e-3},
        "clock": {"sample_delay_s": 30e-12, "skew_s": 0.5e-12},
        "cpu_s": 1.0,
    }


@pytest.fixture(scope="module")
def char():
    return synthetic_char()


def default_contour(ctle, pad, **overrides):
    settings = dict(la_gain=LA_GAIN, sensitivity_v=2e-3, skew_s=0.5e-12, aperture_s=4e-12)
    settings.update(overrides)
    return model.contour(TIME, ctle, pad, **settings)


def test_known_cursors_and_eye():
    pulse = through(KNOWN)
    phase = model.best_phase(TIME, pulse)
    values = model.cursors(TIME, pulse, phase)
    assert phase == pytest.approx(MAIN, abs=1e-16)

    # the tail ends 3 UI after the main cursor, so the grid's earliest phase, 1.5 UI early, needs 4
    assert values.pre == 3 and values.values.size == 3 + 1 + 4
    assert values.values[:7] == pytest.approx([0.0, 0.0, 0.01, 0.1, 0.03, -0.02, 0.0], abs=1e-12)
    assert model.inner_eye(values) == pytest.approx(0.08, abs=1e-12)

    # every 4-bit neighbourhood occurs in PRBS7, so the pattern meets the bound
    bits = prbs7(127)
    levels = model.levels(TIME, pulse, bits, phase)
    assert levels[bits == 1].min() == pytest.approx(0.04, abs=1e-12)
    assert levels[bits == 1].min() - levels[bits == 0].max() == pytest.approx(0.08, abs=1e-12)

    # the walls close 25 ps after and 20.8 ps before it, so the span's middle is later
    span, eyes = model.inner_eyes(TIME, pulse)
    open_phases = span.phases[eyes > 0]
    middle = 0.5 * (open_phases.min() + open_phases.max())
    assert middle - phase == pytest.approx((0.4 - 1 / 3) * UI / 2, abs=STEP)
    print(f"cursors {values.values[:7].round(4).tolist()}, inner eye {model.inner_eye(values) * 1e3:.2f} mV "
          f"(expect 80), PRBS7 eye 80 mV, best phase {(phase - MAIN) * 1e12:+.2f} ps from the designed "
          f"instant, open span centred {(middle - MAIN) * 1e12:+.2f} ps")


def test_tail_span_of_a_halving_tail():
    # the tail left after n cursors of main / 2^k is main (2^-n - 2^-20), first under 0.5 % at n = 8
    tails = 0.1 * 0.5 ** np.arange(1, 21)
    assert model.tail_span(tails, 0.1) == 8
    assert model.tail_left(tails)[7] == pytest.approx(0.1 * (0.5 ** 7 - 0.5 ** 20), rel=1e-12)

    # the worse of two phases counts, in either order
    later = 0.1 * 0.5 ** np.arange(0, 20)
    assert model.tail_span(np.stack([tails, later]), 0.1) == 9
    assert model.tail_span(np.stack([later, tails]), 0.1) == 9

    # the span must leave the guard's cursors in the record
    assert model.tail_span(tails[:12], 0.1) == 8
    assert model.tail_span(tails[:11], 0.1) is None
    print("halving tail: 8 cursors, 9 when a phase one UI earlier is visited, none when the record "
          "holds fewer than 4 past the span")


def test_window_follows_a_flat_tail():
    # 1 % of the main cursor on every cursor 1 to 20, falling to zero at 21, leaves 0.5 % at
    # 20.5 UI, which the earliest phase reaches with its cursor 22
    tail = {k: 0.001 for k in range(1, 21)}
    pulse = through({0: 0.1, **tail})
    span = model.window(TIME, pulse)
    assert (span.pre, span.post) == (3, 22)
    assert span.peak == pytest.approx(MAIN, abs=1e-16)
    print(f"flat tail to cursor 20: {span.post} post-cursors")


def test_record_ending_in_the_tail_fails():
    # the same tail in a record that ends 22 UI after the main cursor
    pulse = through({0: 0.1, **{k: 0.001 for k in range(1, 21)}})
    inside = TIME <= MAIN + 22 * UI
    with pytest.raises(ModelError, match="is left after cursor 16") as error:
        model.window(TIME[inside], pulse[inside])
    print(error.value)


def test_negative_main_cursor_gives_no_eye():
    values = model.Cursors(values=np.array([0.01, -0.1, 0.02]), pre=1)
    assert model.inner_eye(values) == pytest.approx(-0.26)
    pulse = -through(KNOWN)
    span, eyes = model.inner_eyes(TIME, pulse)
    assert eyes.max() < 0
    assert model.inner_eye(model.cursors(TIME, pulse, MAIN)) == pytest.approx(-0.32, abs=1e-12)
    with pytest.raises(ModelError, match="positive"):
        default_contour(pulse, pulse / PAD_GAIN)
    with pytest.raises(ModelError, match="positive"):
        default_contour(pulse, -pulse / PAD_GAIN)
    print(f"inverted pulse: best inner eye {eyes.max() * 1e3:.1f} mV, the contour refuses it")


def test_flat_top_takes_middle_of_tie():
    # a trapezoid 20 ps flat at the top and zero from 20 ps either side
    pulse = np.interp(TIME, MAIN + np.array([-20, -10, 10, 20]) * 1e-12, [0.0, 0.1, 0.1, 0.0], left=0, right=0)
    span, eyes = model.inner_eyes(TIME, pulse)
    first_best = span.phases[np.argmax(eyes)]
    phase = model.best_phase(TIME, pulse)
    assert first_best == pytest.approx(MAIN - 10e-12, abs=1e-16)
    assert phase == pytest.approx(MAIN, abs=1e-16)
    print(f"flat top from -10 to +10 ps: first maximum {(first_best - MAIN) * 1e12:+.2f} ps, "
          f"best phase {(phase - MAIN) * 1e12:+.2f} ps")


@pytest.mark.parametrize("points, steep_side", [({-1: 0.03, 0: 0.1, 1: 0.01}, "late"),
                                                ({-1: 0.01, 0: 0.1, 1: 0.03}, "early")])
def test_unequal_pre_and_post_cursors(points, steep_side):
    pulse = through(points)
    phase = model.best_phase(TIME, pulse)
    assert phase == pytest.approx(MAIN, abs=1e-16)

    # walls fall 0.36 and 0.28 of the eye per UI, so both orders give one span
    zero_noise = default_contour(pulse, pulse / PAD_GAIN, sensitivity_v=0, skew_s=0, aperture_s=0,
                                 noise_v_rms=0, jitter_s_rms=0, offset_v=0)
    assert zero_noise.inner_eye_v == pytest.approx(0.12, abs=1e-12)
    assert zero_noise.clear_span_s == pytest.approx((1 / 3 + 3 / 7) * UI, abs=1e-15)
    result = default_contour(pulse, pulse / PAD_GAIN)
    height = 0.12 - 2 * 7.03 * 2.5e-3 - 2 * OFFSET_TERM
    span = (height / 0.36 + height / 0.28) * UI
    assert result.height_v == pytest.approx(height, abs=1e-12)
    assert result.clear_span_s == pytest.approx(span, abs=1e-15)
    assert result.width_ui == pytest.approx((span - TIMING) / UI, abs=1e-9)

    # the peak-distortion bound and the PRBS7 levels agree
    bits = prbs7(127)
    levels = model.levels(TIME, pulse, bits, phase)
    assert levels[bits == 1].min() - levels[bits == 0].max() == pytest.approx(0.12, abs=1e-12)

    # the steep wall gives the higher error ratio at 12 ps from the best phase
    phases, ber = model.bathtub(result)
    steep, shallow = (12e-12, -12e-12) if steep_side == "late" else (-12e-12, 12e-12)
    at = {offset: ber[np.argmin(np.abs(phases - MAIN - offset))] for offset in (steep, shallow)}
    shift = TIMING / 2
    quality_steep = (0.06 - 0.18 * (12e-12 + shift) / UI - OFFSET_TERM) / 2.5e-3
    quality_shallow = (0.06 - 0.14 * (12e-12 + shift) / UI - OFFSET_TERM) / 2.5e-3
    assert at[steep] == pytest.approx(0.5 * math.erfc(quality_steep / math.sqrt(2)), rel=1e-9)
    assert at[shallow] == pytest.approx(0.5 * math.erfc(quality_shallow / math.sqrt(2)), rel=1e-9)
    print(f"{steep_side} wall steep: height {result.height_v * 1e3:.3f} mV, span {result.clear_span_s * 1e12:.3f} ps "
          f"(expect {span * 1e12:.3f}), width {result.width_ui:.4f} UI, BER {at[steep]:.3e} on the steep wall "
          f"and {at[shallow]:.3e} on the shallow one")


def test_factor_two_on_gain():
    pulse = through(KNOWN)
    pad = pulse / PAD_GAIN
    single = default_contour(pulse, pad)
    double = default_contour(2 * pulse, pad)
    assert np.allclose(double.inner_eyes_v, 2 * single.inner_eyes_v, atol=1e-15)
    assert double.phase_s == single.phase_s
    assert double.gain == pytest.approx(2 * PAD_GAIN)
    assert single.height_v == pytest.approx(0.08 - 2 * 7.03 * 2.5e-3 - 2 * OFFSET_TERM, abs=1e-12)
    assert double.height_v == pytest.approx(0.16 - 2 * 7.03 * 5e-3 - 2 * OFFSET_TERM, abs=1e-12)

    # without offset and sensitivity every height doubles and the width stays
    quiet = dict(sensitivity_v=0, offset_v=0)
    single, double = default_contour(pulse, pad, **quiet), default_contour(2 * pulse, pad, **quiet)
    assert double.height_v == pytest.approx(2 * single.height_v, abs=1e-12)
    assert double.width_ui == pytest.approx(single.width_ui, abs=1e-12)
    assert single.width_ui > 0.2

    # a transmitter twice as large leaves the gain, so noise stays
    louder = default_contour(2 * pulse, 2 * pad)
    assert louder.gain == pytest.approx(PAD_GAIN) and louder.sigma_v == pytest.approx(2.5e-3)
    print(f"CTLE x2: inner {single.inner_eye_v * 1e3:.1f} -> {double.inner_eye_v * 1e3:.1f} mV, "
          f"height {single.height_v * 1e3:.2f} -> {double.height_v * 1e3:.2f} mV, width {single.width_ui:.4f} -> "
          f"{double.width_ui:.4f} UI without offsets")


def test_noise_and_jitter_terms():
    triangle = through({0: 0.1})
    result = default_contour(triangle, triangle / 2)
    assert result.gain == pytest.approx(2.0)
    assert result.sigma_v == pytest.approx(4e-3)
    assert result.offset_v == pytest.approx(5.6e-3)
    assert result.timing_s == pytest.approx(11.53e-12, abs=1e-18)
    assert result.inner_eye_v == pytest.approx(0.2, abs=1e-12)
    assert result.height_v == pytest.approx(0.2 - 0.05624 - 0.0112, abs=1e-12)
    assert result.clear_span_s == pytest.approx(0.6628 * UI, abs=1e-16)
    assert result.width_ui == pytest.approx((41.425e-12 - 11.53e-12) / UI, abs=1e-9)
    print(f"triangle of 100 mV, gain 2: sigma {result.sigma_v * 1e3:.2f} mV, offset {result.offset_v * 1e3:.2f} mV, "
          f"height {result.height_v * 1e3:.3f} mV (expect 132.560), span {result.clear_span_s * 1e12:.3f} ps "
          f"(expect 41.425), width {result.width_ui:.5f} UI (expect 0.47832)")


def test_bathtub_against_hand_point():
    triangle = through({0: 0.1})
    result = default_contour(triangle, triangle / 2)
    phases, ber = model.bathtub(result)

    # at 17.5 ps before the best phase the early wall sits 23.265 ps out
    quality = (0.1 * (1 - 2 * 23.265e-12 / UI) - 5.6e-3) / 4e-3
    expected = 0.5 * math.erfc(quality / math.sqrt(2))
    for offset in (-17.5e-12, 17.5e-12):
        index = np.argmin(np.abs(phases - MAIN - offset))
        assert ber[index] == pytest.approx(expected, rel=1e-9)
    assert quality == pytest.approx(4.988, abs=1e-9)

    # the 1e-12 crossings bound the contour width
    floor = 0.5 * math.erfc(7.03 / math.sqrt(2))
    half = result.width_ui * UI / 2
    inside = np.abs(phases - MAIN) < half - STEP
    outside = np.abs(phases - MAIN) > half + STEP
    assert np.all(ber[inside] <= floor) and np.all(ber[outside] > floor)
    assert ber.max() == 0.5
    print(f"BER at +/-17.5 ps {expected:.4e} (Q = {quality:.3f}), below {floor:.3e} over "
          f"{result.width_ui:.4f} UI")


def test_wiener_map_on_tanh():
    small = through({-1: 0.025, 0: 0.25, 2: 0.0125})
    dc_in, dc_out = tanh_curve()
    levels = model.levels(TIME, small, prbs7(127), MAIN)
    mapped = model.wiener(levels, dc_in, dc_out, LA_GAIN)
    assert np.allclose(mapped, LA_LIMIT * np.tanh(levels / LA_LIMIT), atol=1e-6, rtol=0)
    with pytest.raises(ModelError, match="leaves the DC curve"):
        model.wiener(np.array([1.2]), dc_in, dc_out, LA_GAIN)
    worst = 0.25 - 0.025 - 0.0125
    eye = 2 * LA_LIMIT * math.tanh(worst / LA_LIMIT)
    bits = prbs7(127)
    assert mapped[bits == 1].min() - mapped[bits == 0].max() == pytest.approx(eye, abs=2e-6)
    print(f"tanh map within 1 uV, eye {eye * 1e3:.3f} mV against {2 * worst * 1e3:.1f} mV linear")


def test_evaluate_known_code(char):
    rating = model.evaluate(char, 15)
    height = 0.17 - 2 * 7.03 * 2.5e-3 - 2 * OFFSET_TERM
    span = (height / 0.4 + height / 0.36) * UI
    assert rating["ctle_phase_s"] == pytest.approx(MAIN, abs=1e-16)
    assert rating["phase_s"] == pytest.approx(MAIN + LA_DELAY, abs=1e-16)
    assert rating["inner_eye_v"] == pytest.approx(0.17, abs=1e-12)
    assert rating["main_cursor_gain"] == pytest.approx(PAD_GAIN)
    assert rating["noise_v_rms"] == pytest.approx(2.5e-3)
    assert rating["contour_height_v"] == pytest.approx(height, abs=1e-12)
    assert rating["clear_span_s"] == pytest.approx(span, abs=1e-15)
    assert rating["contour_width_ui"] == pytest.approx((span - TIMING) / UI, abs=1e-9)
    assert rating["slicer_eye_v"] == pytest.approx(2 * LA_LIMIT * math.tanh(LA_GAIN * 0.085 / LA_LIMIT), abs=2e-6)
    print(f"code 15: inner {rating['inner_eye_v'] * 1e3:.1f} mV, height {rating['contour_height_v'] * 1e3:.3f} mV, "
          f"width {rating['contour_width_ui']:.4f} UI, slicer eye {rating['slicer_eye_v'] * 1e3:.2f} mV at "
          f"{(rating['phase_s'] - MAIN) * 1e12:+.2f} ps")


def test_pulse_amplitude_sets_symbol():
    full = model.evaluate(synthetic_char(0.8), 15)
    half = synthetic_char(0.8)
    half["pulse"]["amplitude_v"] = 0.4
    doubled = model.characterisation(half)
    assert model.code_contour(doubled, 15).inner_eye_v == pytest.approx(2 * full["inner_eye_v"], abs=1e-12)
    print(f"the same pulse read as 0.4 V instead of 0.8 V doubles the inner eye to "
          f"{2 * full['inner_eye_v'] * 1e3:.1f} mV")


def test_rate_codes(char):
    ratings = model.rate_codes(char)
    assert [rating["code"] for rating in ratings] == list(range(16))
    inner = np.array([rating["inner_eye_v"] for rating in ratings])
    assert np.all(inner[:6] < 0)
    assert inner[6:] == pytest.approx([2 * (0.009 * code - 0.05) for code in range(6, 16)], abs=1e-12)
    assert ratings[0]["contour_width_ui"] == 0 and ratings[0]["contour_height_v"] < 0
    assert ratings[0]["slicer_eye_v"] < 0
    widest = max(ratings, key=lambda rating: rating["contour_width_ui"])
    assert widest["code"] == 15
    print("openings by code (mV): " + " ".join(f"{value * 1e3:.0f}" for value in inner) +
          f"; code 0 closed, widest code {widest['code']}")


def test_swapped_sign_in_characterisation(char):
    inverted = copy.deepcopy(char)
    inverted["pulse"]["slicer"][15] = [-value for value in inverted["pulse"]["slicer"][15]]
    assert model.evaluate(inverted, 15)["slicer_eye_v"] < 0

    inverted = copy.deepcopy(char)
    inverted["pulse"]["ctle"][15] = [-value for value in inverted["pulse"]["ctle"][15]]
    with pytest.raises(ModelError, match="positive"):
        model.evaluate(inverted, 15)

    inverted = copy.deepcopy(char)
    inverted["la"]["dc_out_v"] = [-value for value in inverted["la"]["dc_out_v"]]
    with pytest.raises(ModelError, match="sign"):
        model.characterisation(inverted)
    print("inverted slicer pulse gives a negative eye, inverted CTLE pulse and amplifier curve fail")


# stand-in figures of the path DAC, for the case file's tests only
PATH_FIGURES = {"path_lsb_v": 1.25e-3, "path_range_v": 0.16}


@pytest.mark.parametrize("loud_code", [0, 2, 13])
def test_case_file_round_trip(tmp_path, loud_code):
    gains = [PAD_GAIN] * 16
    gains[loud_code] = 1.5
    char = {**synthetic_char(pad_gains=gains), **PATH_FIGURES}
    path = tmp_path / "case.json"
    written = model.case_file(char, path, "python3 -m angus.model tt.json --case-file case.json")
    read = json.loads(path.read_text())
    assert read == written
    assert read["generator"].startswith("python3 -m angus.model")
    assert read["source"] == "model on schematic block characterisation"
    assert (read["corner"], read["temp"]) == ("tt", 25.0)
    assert [entry["code"] for entry in read["codes"]] == list(range(16))
    assert read["noise_v_rms"] == pytest.approx(2e-3 * 1.5 * LA_GAIN)
    quiet_gain = 1.5 if loud_code == 0 else PAD_GAIN
    assert read["quiet_noise_v_rms"] == pytest.approx(2e-3 * quiet_gain * LA_GAIN)
    assert (read["path_lsb_v"], read["path_range_v"]) == (1.25e-3, 0.16)
    print(f"loud code {loud_code}: noise {read['noise_v_rms'] * 1e3:.2f} mV, quiet {read['quiet_noise_v_rms'] * 1e3:.2f} mV")
    assert read["offset_v"] == {"even": 0.0, "odd": 0.0}
    assert read["slicer_offset_v"] == {"even": 0.0, "odd": 0.0}
    assert read["slicer_noise_v_rms"] == model.SLICER_NOISE_V_RMS == 1e-3
    assert logic_model.load_case(path)["trims"]["fine"].size == 128
    assert read["stage1_offset_v"] == 0.0 and read["mute_leak"] == 0.0

    # levels are the Wiener-mapped slicer levels at each code's phase
    bits = prbs7(127)
    entry = read["codes"][15]
    assert entry["phase_s"] == pytest.approx(MAIN + LA_DELAY, abs=1e-16)
    assert len(entry["levels_v"]) == 127
    assert np.allclose(entry["levels_v"], model.slicer_levels(char, 15, bits, entry["phase_s"]), atol=0)

    # trims reach every code and rise
    for name, lsb in (("fine", 3e-3), ("coarse", 12e-3)):
        table = np.array(read["trim_v"][name])
        assert table.size == 128 and np.all(np.diff(table) > 0)
        assert table[0] == pytest.approx(-64 * lsb) and table[64] == 0.0
        assert table[64 - 16] == pytest.approx(-16 * lsb) and table[127] == pytest.approx(63 * lsb)

    # decide as the logic bench does, trims at zero and no noise
    for code, should_pass in ((15, True), (0, False)):
        decisions = (np.array(read["codes"][code]["levels_v"]) + read["trim_v"]["fine"][64] > 0).astype(int)
        assert (np.count_nonzero(decisions != bits) == 0) == should_pass
    print(f"case file read back: 16 codes, noise {read['noise_v_rms'] * 1e3:.2f} mV from code {loud_code}, "
          f"code 15 error-free, code 0 in error")


def test_scan_levels_through_their_own_curve(tmp_path):
    char = {**synthetic_char(), **PATH_FIGURES}
    bits = prbs7(127)
    phase = MAIN + LA_DELAY
    levels = model.scan_levels(char, 15, bits, phase)
    small = SCAN_GAIN * model.levels(TIME, through(code_cursors(15)), bits, MAIN)
    assert np.allclose(levels, SCAN_LIMIT * np.tanh(small / SCAN_LIMIT), atol=1e-6, rtol=0)
    worst = 0.1 - 0.01 - 0.005
    assert levels[bits == 1].min() == pytest.approx(SCAN_LIMIT * math.tanh(SCAN_GAIN * worst / SCAN_LIMIT), abs=2e-6)

    # the case file carries them at each code's own phase, and the ratio of the two gains
    read = json.loads(json.dumps(model.case_file(char, tmp_path / "case.json", "test")))
    assert read["scan_gain_ratio"] == pytest.approx(SCAN_GAIN / LA_GAIN) == 0.4
    for code in (0, 15):
        entry = read["codes"][code]
        assert len(entry["scan_levels_v"]) == 127
        assert np.allclose(entry["scan_levels_v"], model.scan_levels(char, code, bits, entry["phase_s"]), atol=0)
    assert np.allclose(read["codes"][15]["scan_levels_v"], levels, atol=0)
    full = np.array(read["codes"][15]["levels_v"])
    print(f"code 15: lowest one {levels[bits == 1].min() * 1e3:.2f} mV in scan mode, "
          f"{full[bits == 1].min() * 1e3:.2f} mV at full gain; gain ratio 0.4")


def linearity_pct(x):
    return 100 * (1 - SCAN_LIMIT * math.tanh(SCAN_GAIN * x / SCAN_LIMIT) / (SCAN_GAIN * x))


def test_scan_linearity_over_the_codes_in_reach():
    phases = [MAIN + LA_DELAY] * model.CODES

    # every code lies inside a coarse range of 0.75 V, and code 0 reaches 250 mV at the input
    figure, codes = model.scan_linearity_pct(synthetic_char(), phases)
    assert codes == list(range(16))
    assert figure == pytest.approx(linearity_pct(0.25), abs=1e-3)

    # a coarse range of 150 mV holds codes 10 to 15, whose largest level is code 10's 160 mV
    narrow = synthetic_char()
    narrow["trim"]["coarse"].update(volts=[-0.15, -0.0024, 0.0, 0.15])
    figure, codes = model.scan_linearity_pct(narrow, phases)
    assert codes == list(range(10, 16))
    assert figure == pytest.approx(linearity_pct(0.16), abs=1e-3)

    # the worst is the same whichever code holds the largest level
    swapped = copy.deepcopy(narrow)
    scan = swapped["pulse"]["slicer_scan"]
    scan[10], scan[15] = scan[15], scan[10]
    figure, codes = model.scan_linearity_pct(swapped, phases)
    assert codes == list(range(10, 16)) and figure == pytest.approx(linearity_pct(0.16), abs=1e-3)
    print(f"tanh scan curve: {linearity_pct(0.25):.2f} % over all codes, {linearity_pct(0.16):.2f} % "
          "over codes 10 to 15 in a 150 mV range")


def test_scan_linearity_needs_a_code_in_reach():
    narrow = synthetic_char()
    narrow["trim"]["coarse"].update(volts=[-0.05, -0.0008, 0.0, 0.05])
    with pytest.raises(ModelError, match="no code's scan levels"):
        model.scan_linearity_pct(narrow, [MAIN + LA_DELAY] * model.CODES)
    with pytest.raises(ModelError, match="16 codes"):
        model.scan_linearity_pct(synthetic_char(), [MAIN + LA_DELAY] * 15)
    print("a coarse range of 50 mV reaches no code, and fifteen phases are refused")


def test_widest_code_and_the_width_lost():
    widths = [0.1] * 16
    widths[3], widths[11] = 0.6, 0.45
    assert model.widest_code(widths, [0.2] * 16) == 3
    assert model.widest_code(widths[::-1], [0.2] * 16) == 12
    assert model.width_lost(widths, 11) == pytest.approx(0.15, abs=1e-12)
    assert model.width_lost(widths[::-1], 4) == pytest.approx(0.15, abs=1e-12)
    assert model.width_lost(widths, 3) == 0.0

    # equal widths go to the taller eye, a full tie to the lower code
    heights = [0.2] * 16
    heights[12] = 0.3
    assert model.widest_code([0.4] * 16, heights) == 12
    assert model.widest_code([0.4] * 16, [0.2] * 16) == 0
    for bad in ([0.3] * 15, [0.3] * 15 + [float("nan")]):
        with pytest.raises(ModelError):
            model.widest_code(bad, [0.2] * len(bad))
    for chosen in (-1, 16, 3.0, None):
        with pytest.raises(ModelError):
            model.width_lost(widths, chosen)
    print("widest code 3 of 0.6 UI, code 11 loses 0.15 UI; ties and bad inputs as expected")


def test_trim_tables():
    table = model.trim_table(np.array([-1, 0]), np.array([-0.0031, 0.0]), 3e-3)
    assert table.size == 128
    assert table[0] == pytest.approx(-0.0031 - 63 * 3e-3) and table[127] == pytest.approx(63 * 3e-3)
    assert table[63] == pytest.approx(-0.0031) and table[64] == 0.0
    with pytest.raises(ModelError, match="does not rise"):
        model.trim_table(np.array([-32, -1, 0, 31]), np.array([-0.096, 0.003, 0.0, 0.093]), 3e-3)
    print(f"two measured codes extend by the LSB to {table[0] * 1e3:.1f} and {table[127] * 1e3:.1f} mV; "
          f"a falling table fails")


def test_coarse_table_rises_over_every_code():
    codes, volts = np.array([-64, -1, 0, 63]), np.array([-0.2057, -0.0032, 0.0, 0.2025])
    table = model.trim_table(codes, volts, 3.2e-3, "coarse")
    assert table[0] == pytest.approx(-0.2057) and table[127] == pytest.approx(0.2025)
    assert table[64 - 32] == pytest.approx(-0.0032 - 31 * (0.2057 - 0.0032) / 63)
    assert np.all(np.diff(table) > 0)
    with pytest.raises(ModelError, match="does not rise"):
        model.trim_table(codes, np.array([-0.2057, 0.0, 0.0, 0.2025]), 3.2e-3, "coarse")
    with pytest.raises(ModelError, match="does not rise"):
        model.trim_table(np.array([-32, 31]), np.array([-0.1, 0.1]), -3.2e-3, "coarse")
    print(f"coarse table from {table[0] * 1e3:.1f} to {table[127] * 1e3:.1f} mV, rising at every code; "
          "a flat step or a falling extension fails")


def _garble(char, change):
    broken = copy.deepcopy(char)
    change(broken)
    return broken


def _nonuniform(char):
    char["pulse"]["time"][100] += 0.1e-12


def _nan(char):
    char["pulse"]["ctle"][7][5000] = float("nan")


def _short_record(char):
    # end the record 6 UI after the main cursor, inside the early phases' reach of the tail
    length = round((MAIN + 6 * UI) / STEP)
    char["pulse"]["time"] = char["pulse"]["time"][:length]
    for node in model.NODES:
        char["pulse"][node] = [pulse[:length] for pulse in char["pulse"][node]]


GARBLED = {
    "missing gain": lambda char: char["la"].pop("gain"),
    "missing slicer pulses": lambda char: char["pulse"].pop("slicer"),
    "missing skew": lambda char: char["clock"].pop("skew_s"),
    "NaN in a pulse": _nan,
    "short pulse": lambda char: char["pulse"]["pad"][3].pop(),
    "fifteen codes": lambda char: char["pulse"]["ctle"].pop(),
    "non-uniform time": _nonuniform,
    "text for a number": lambda char: char["slicer"].update(sensitivity_v="2 mV"),
    "gain in dB": lambda char: char["la"].update(gain=7.96),
    "zero amplitude": lambda char: char["pulse"].update(amplitude_v=0.0),
    "ragged DC curve": lambda char: char["la"]["dc_out_v"].pop(),
    "falling trim": lambda char: char["trim"]["fine"].update(volts=[0.189, 0.0, -0.003, -0.192]),
    "trim code off range": lambda char: char["trim"]["coarse"].update(codes=[-65, -1, 0, 63]),
    "trim code over the top": lambda char: char["trim"]["fine"].update(codes=[-64, -1, 0, 64]),
    "record too short": _short_record,
    "missing scan gain": lambda char: char["la"].pop("scan_gain"),
    "missing scan pulses": lambda char: char["pulse"].pop("slicer_scan"),
    "missing scan curve": lambda char: char["la"].pop("scan_dc_out_v"),
    "ragged scan curve": lambda char: char["la"]["scan_dc_in_v"].pop(),
    "falling scan curve": lambda char: char["la"].update(scan_dc_out_v=[-v for v in char["la"]["scan_dc_out_v"]]),
    "scan gain in dB": lambda char: char["la"].update(scan_gain=20 * math.log10(SCAN_GAIN * 3)),
    "scan gain text": lambda char: char["la"].update(scan_gain="1 V/V"),
    "fifteen scan pulses": lambda char: char["pulse"]["slicer_scan"].pop(),
    "NaN in a scan pulse": lambda char: char["pulse"]["slicer_scan"][4].__setitem__(5000, float("nan")),
    "modes swapped": lambda char: char["la"].update(
        scan_dc_out_v=char["la"]["dc_out_v"], dc_out_v=char["la"]["scan_dc_out_v"],
        scan_gain=char["la"]["gain"], gain=char["la"]["scan_gain"]),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_missing_or_garbled_input_fails(char, name):
    broken = _garble(char, GARBLED[name])
    with pytest.raises(ModelError) as error:
        model.evaluate(broken, 15)
    print(f"{name}: {error.value}")


def test_bad_calls_fail(char):
    with pytest.raises(ModelError, match="CTLE code"):
        model.evaluate(char, 16)
    with pytest.raises(ModelError, match="bits"):
        model.noiseless_eye_at_slicer(char, 15, [0, 1, 2], MAIN)
    with pytest.raises(ModelError, match="both ones and zeros"):
        model.noiseless_eye_at_slicer(char, 15, np.ones(127, dtype=int), MAIN)
    with pytest.raises(ModelError, match="outside the record"):
        model.cursors(TIME, through(KNOWN), 0.5 * UI, pre=3, post=40)
    print("code 16, non-binary bits, one-sided bits and cursors off the record fail")


def test_plots_and_command(tmp_path, char, capsys):
    source = tmp_path / "tt.json"
    source.write_text(json.dumps({**char, **PATH_FIGURES}))
    model.main([str(source), "--case-file", str(tmp_path / "case.json"), "--plots", str(tmp_path)])
    output = capsys.readouterr().out
    assert "widest_code = 15" in output and "model_eye_width_ui = " in output
    for name in ("bathtub_tt.png", "openings_tt.png"):
        data = (tmp_path / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 150_000
    assert len(json.loads((tmp_path / "case.json").read_text())["codes"]) == 16
    with capsys.disabled():
        print("command printed the widest code, wrote the case file and two PNGs of "
              f"{(tmp_path / 'bathtub_tt.png').stat().st_size // 1000} and "
              f"{(tmp_path / 'openings_tt.png').stat().st_size // 1000} kB")


def test_transient_contour_matches_the_ac_pulse(char):
    print("a transient pulse equal to the AC pulse gives the AC contour; half swing read as half gives it too")
    rating = model.evaluate(char, 15)
    time = np.asarray(char["pulse"]["time"])
    full = np.asarray(char["pulse"]["ctle"][15])
    same = model.transient_contour(char, 15, time, full, 0.8)
    assert same.inner_eye_v == pytest.approx(rating["inner_eye_v"], abs=1e-12)
    assert same.width_ui == pytest.approx(rating["contour_width_ui"], abs=1e-9)
    half = model.transient_contour(char, 15, time, full / 2, 0.4)
    assert half.height_v == pytest.approx(rating["contour_height_v"], abs=1e-12)


def test_compressed_transient_pulse_shrinks_the_eye(char):
    print("a transient pulse at half the AC pulse halves the inner eye and keeps the noise gain of the pads")
    rating = model.evaluate(char, 15)
    time = np.asarray(char["pulse"]["time"])
    full = np.asarray(char["pulse"]["ctle"][15])
    halved = model.transient_contour(char, 15, time, full / 2, 0.8)
    assert halved.inner_eye_v == pytest.approx(rating["inner_eye_v"] / 2, abs=1e-12)
    assert halved.gain == pytest.approx(PAD_GAIN / 2)
    assert halved.width_ui < rating["contour_width_ui"]


def long_tail_char():
    """The synthetic characterisation on a 96 UI record, code 15 with 0.5 mV on cursors 3 to 60."""
    char = synthetic_char()
    longer = np.arange(round(96 * UI / STEP) + 1) * STEP
    for node in model.NODES:
        char["pulse"][node] = [np.interp(longer, TIME, pulse, right=0.0).tolist() for pulse in char["pulse"][node]]
    char["pulse"]["time"] = longer.tolist()
    ks = np.arange(2, 62)
    tail = np.interp(longer, MAIN + ks * UI, np.where((ks >= 3) & (ks <= 60), 1e-3, 0.0), left=0.0, right=0.0)
    char["pulse"]["ctle"][15] = (np.asarray(char["pulse"]["ctle"][15]) + tail).tolist()
    return char, longer


def test_transient_pulse_takes_the_ac_tail_past_its_end():
    char, time = long_tail_char()
    ac = model.code_contour(char, 15)
    assert model.window(time, model.characterisation(char).pulses["ctle"][15]).post > 55

    # a transient equal to the AC pulse up to 45 UI after the peak gives the AC contour
    full = np.asarray(char["pulse"]["ctle"][15])
    kept = time <= MAIN + 45 * UI
    spliced = model.transient_contour(char, 15, time[kept], full[kept], 0.8)
    assert spliced.inner_eye_v == pytest.approx(ac.inner_eye_v, abs=1e-12)
    assert spliced.width_ui == pytest.approx(ac.width_ui, abs=1e-9)
    assert ac.inner_eye_v == pytest.approx(2 * (0.1 - 0.01 - 0.005 - 58 * 0.5e-3), abs=1e-9)

    # without the AC tail the record ends inside the tail
    with pytest.raises(ModelError, match="left after cursor"):
        model.window(time[kept], full[kept] / 2)

    # a transient that ends 30 UI after its peak is refused
    with pytest.raises(ModelError, match="short of 40 UI"):
        model.transient_contour(char, 15, time[time <= MAIN + 30 * UI], full[time <= MAIN + 30 * UI], 0.8)
    print(f"tail of 58 cursors: AC inner eye {ac.inner_eye_v * 1e3:.2f} mV (expect 112.00), the transient cut "
          "at 45 UI gives the same, one cut at 30 UI fails")


def test_transient_contour_needs_a_clean_pulse(char):
    print("a NaN, a swing of zero or a pulse outside the AC window must fail")
    time = np.asarray(char["pulse"]["time"])
    full = np.asarray(char["pulse"]["ctle"][15]).copy()
    with pytest.raises(model.ModelError):
        model.transient_contour(char, 15, time, full, 0.0)
    with pytest.raises(model.ModelError):
        model.transient_contour(char, 15, time + 1.0, full, 0.8)
    full[10] = np.nan
    with pytest.raises(model.ModelError):
        model.transient_contour(char, 15, time, full, 0.8)


@pytest.mark.parametrize("key", ["path_lsb_v", "path_range_v"])
def test_case_file_needs_the_path_figures(tmp_path, key):
    char = {**synthetic_char(), **PATH_FIGURES}
    del char[key]
    with pytest.raises(ModelError, match=key):
        model.case_file(char, tmp_path / "case.json", "test")
    assert not (tmp_path / "case.json").exists()
    char[key] = -1e-3
    with pytest.raises(ModelError, match=key):
        model.case_file(char, tmp_path / "case.json", "test")
    print(f"a characterisation without {key}, or with a negative one, writes no case file")
