"""Block characterisation tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from angus import characterise, lanesim, ngspice, tx

UI = characterise.UI
STEP = characterise.STEP
GRID = np.arange(1, int(round(characterise.AC_TOP / characterise.AC_STEP)) + 1) * characterise.AC_STEP


def flat_pulse(response=1.0, dc=1.0, amplitude=0.8):
    return characterise.pulse_from_response(GRID, np.full(GRID.shape, response, complex), dc, amplitude)


# Transmitter pulse through a response

def test_flat_response_returns_the_transmitter_pulse():
    print("a flat response must give back the transmitter's own one-UI pulse, edge at time zero")
    time, volts = flat_pulse()

    # build the same pulse from angus.tx: one bit high among zeros, less the all-zero pattern
    start = 1e-9
    bits = np.zeros(8, dtype=int)
    bits[2] = 1
    sample = start + 2 * UI + time[:1200]
    one_time, one_p, one_n = tx.legs(bits, start)
    zero_time, zero_p, zero_n = tx.legs(np.zeros(8, dtype=int), start)
    expected = np.interp(sample, one_time, one_p - one_n) - np.interp(sample, zero_time, zero_p - zero_n)

    # compare away from the corners, where a band-limited pulse rounds off
    assert np.max(np.abs(volts[:1200] - expected)) < 0.03
    assert volts[int(round(0.6 * UI / STEP))] == pytest.approx(0.8, abs=0.01)
    assert volts[int(round(characterise.RAMP / 2 / STEP))] == pytest.approx(0.4, abs=0.01)
    assert volts[int(round((UI + characterise.RAMP / 2) / STEP))] == pytest.approx(0.4, abs=0.01)
    assert abs(volts[int(round(-2 * UI / STEP))]) < 0.01
    assert abs(volts[int(round(3 * UI / STEP))]) < 0.01
    print(f"plateau {volts[int(round(0.6 * UI / STEP))]:.4f} V, half level at "
          f"{characterise.RAMP / 2 * 1e12:.2f} ps")


def test_pulse_spectrum_matches_the_trapezoid():
    print("the closed-form spectrum must be the transform of the trapezoid, sign and delay included")
    time = np.arange(0, 400e-12, 0.01e-12)
    wave = characterise.transmitter_pulse(time)
    for frequency in (0.0, 3e9, 8e9, 21e9):
        numeric = np.trapezoid(wave * np.exp(-2j * math.pi * frequency * time), time)
        closed = characterise.pulse_spectrum(frequency)
        assert abs(closed - numeric) < 1e-4 * 0.8 * UI
    assert characterise.pulse_spectrum(0.0) == pytest.approx(0.8 * UI)


def test_pulse_scales_with_response_and_amplitude():
    print("a factor of 2, a sign and a delay in the response must show in the pulse")
    _, base = flat_pulse()
    _, half = flat_pulse(amplitude=0.4)
    _, inverted = flat_pulse(response=-0.5, dc=-0.5)
    assert np.allclose(half, base / 2, atol=1e-9)
    assert np.allclose(inverted, -base / 2, atol=1e-9)

    delay = 1.9e-9
    time, delayed = characterise.pulse_from_response(GRID, np.exp(-2j * math.pi * GRID * delay), 1.0)
    shift = int(round(delay / STEP))
    assert np.allclose(delayed[shift:shift + 1000], base[:1000], atol=1e-6)
    assert time[int(np.argmax(delayed))] == pytest.approx(delay + 0.5 * (UI + characterise.RAMP), abs=20e-12)


def test_pulse_refuses_a_bad_grid():
    print("a grid that does not start at df or has a gap must fail")
    response = np.ones(GRID.shape, complex)
    with pytest.raises(characterise.CharacterisationError):
        characterise.pulse_from_response(GRID + 1e6, response, 1.0)
    with pytest.raises(characterise.CharacterisationError):
        characterise.pulse_from_response(np.delete(GRID, 10), np.delete(response, 10), 1.0)
    with pytest.raises(characterise.CharacterisationError):
        characterise.pulse_from_response(GRID, np.where(GRID > 1e10, np.nan, response), 1.0)


# DC handling

def test_dc_limit_takes_the_low_point_not_the_block():
    print("the DC value is the signed magnitude of the 1 MHz point")
    assert characterise.dc_limit(0.48 * np.exp(-0.03j)) == pytest.approx(0.48)
    assert characterise.dc_limit(-0.3 * np.exp(0.02j)) == pytest.approx(-0.3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.dc_limit(0.48 * np.exp(-0.4j))
    with pytest.raises(characterise.CharacterisationError):
        characterise.dc_limit(complex(np.nan, 0))


def test_dc_value_sets_the_area():
    print("the pulse's area must be the DC value times the source pulse's area")
    for dc in (0.5, 0.25):
        _, volts = flat_pulse(response=dc, dc=dc)
        assert volts.sum() * STEP == pytest.approx(dc * 0.8 * UI, rel=1e-9)


def write_low(folder, code, pad, ctle=0.3, slicer=0.8, frequency=characterise.DC_POINT):
    (folder / f"low_{code:02d}.txt").write_text(
        " ".join(f"{name:>14}" for name in characterise.AC_NAMES) + "\n"
        + f" {frequency:.8e} {pad:.8e} 0 {ctle:.8e} 0 {slicer:.8e} 0\n")


def test_dc_values_must_agree_over_the_codes(tmp_path):
    print("the DC limit of the lowest and highest codes must agree")
    write_low(tmp_path, 0, 0.482)
    write_low(tmp_path, 15, 0.4821)
    assert characterise.dc_values(tmp_path)["pad"] == pytest.approx(0.48205)
    write_low(tmp_path, 15, 0.47)
    with pytest.raises(characterise.CharacterisationError, match="moves with the code"):
        characterise.dc_values(tmp_path)
    write_low(tmp_path, 15, 0.482, frequency=62.5e6)
    with pytest.raises(characterise.CharacterisationError, match="not at"):
        characterise.dc_values(tmp_path)


# Reading files

def test_missing_or_garbled_table_fails(tmp_path):
    print("a missing, garbled, short or mislabelled wrdata file must fail")
    names = ["time", "v(vdd)", "v(q_mid)"]
    good = "time v(vdd) v(q_mid)\n" + "".join(f"{index}e-12 0.7 0.1\n" for index in range(5))
    cases = {
        "missing": None,
        "empty": "",
        "header": good.replace("v(q_mid)", "v(q_other)"),
        "text": good.replace("0.1\n", "zz\n", 1),
        "short row": good + "5e-12 0.7\n",
        "nan": good.replace("0.1\n", "nan\n", 1),
        "backwards": good + "1e-12 0.7 0.1\n",
    }
    for label, text in cases.items():
        path = tmp_path / f"{label}.txt"
        if text is not None:
            path.write_text(text)
        with pytest.raises(characterise.CharacterisationError):
            characterise.read_table(path, names)
    path = tmp_path / "good.txt"
    path.write_text(good)
    assert characterise.read_table(path, names)["v(q_mid)"].tolist() == [0.1] * 5
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(path, names, min_rows=10)


def test_echoed_value_must_be_present(tmp_path):
    print("a value missing from the log must fail")
    log = "ctle_cm_v = 4.641634e-01\ndac_fine_p0 = -4.09797E-05\n"
    assert characterise.echoed(log, "ctle_cm_v") == pytest.approx(0.4641634)
    assert characterise.echoed(log, "dac_fine_p0") == pytest.approx(-4.09797e-5)
    with pytest.raises(characterise.CharacterisationError):
        characterise.echoed(log, "vdd_v")
    with pytest.raises(characterise.CharacterisationError):
        characterise.echoed("vdd_v = abc\n", "vdd_v")


def test_header_temperature(tmp_path):
    print("the temperature of a corner header, and a header that is missing or garbled fails")
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot at 100 C\n.include models.pm\n.temp 100\n.param vdd=0.665\n")
    assert characterise.header_temperature(header) == 100.0
    header.write_text("* ff_cold\n.TEMP -40\n")
    assert characterise.header_temperature(header) == -40.0
    for text, words in ((".temp hot\n", "not a number"), (".temp nan\n", "temperature 'nan'"),
                        (".param vdd=0.7\n", "sets no temperature")):
        header.write_text(text)
        with pytest.raises(characterise.CharacterisationError, match=words) as caught:
            characterise.header_temperature(header)
        assert str(header) in str(caught.value)
    with pytest.raises(characterise.CharacterisationError, match="cannot be read"):
        characterise.header_temperature(tmp_path / "missing.spice")

    # the characterisation stops on it before it runs anything
    header.write_text(".temp 25C\n")
    corner = ngspice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0)
    with pytest.raises(characterise.CharacterisationError, match="not a number"):
        characterise.characterise(corner, header, tmp_path / "cells.spice", tmp_path / "run")
    assert not list((tmp_path / "run").iterdir())


# Decisions

def test_flip_level_counts_the_lows():
    print("flip point of a rising staircase: half a step below the first high")
    levels = np.linspace(-3e-3, 3e-3, 13)
    highs = levels > 0.7e-3
    assert characterise.flip_level(levels, highs) == pytest.approx(0.75e-3)
    highs = levels > -1.9e-3
    assert characterise.flip_level(levels, highs) == pytest.approx(-1.75e-3)

    # a stray high before the flip moves it by one step at most
    stray = levels > 0.7e-3
    stray[6] = True
    assert characterise.flip_level(levels, stray) == pytest.approx(0.25e-3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.flip_level(levels, levels > -5e-3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.flip_level(levels, levels > 5e-3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.flip_level(levels[::-1], highs[::-1])


def test_flip_offset_finds_the_sampling_instant():
    print("a step before the sampling instant is seen (high), after it is missed (low)")
    offsets = np.arange(0, 48.1e-12, 2.5e-12)
    for instant in (13.3e-12, 31.0e-12):
        highs = offsets < instant
        found = characterise.flip_offset(offsets, highs)
        assert abs(found - instant) <= 1.25e-12
    with pytest.raises(characterise.CharacterisationError):
        characterise.flip_offset(offsets, offsets < 60e-12)
    with pytest.raises(characterise.CharacterisationError):
        characterise.flip_offset(offsets, offsets > 10e-12)


def test_aperture_from_the_two_flips():
    print("aperture is the late (10 %) point less the early (90 %) point, never negative")
    assert characterise.aperture(10e-12, 16.5e-12) == pytest.approx(6.5e-12)
    assert characterise.aperture(12e-12, 14e-12) == pytest.approx(2e-12)
    with pytest.raises(characterise.CharacterisationError):
        characterise.aperture(16.5e-12, 10e-12)


def test_decisions_read_after_the_next_clock():
    print("each decision is read just after the next clock crossing")
    time = np.arange(0, 1.2e-9, 0.5e-12)
    q = np.zeros_like(time)
    values = [0, 1, 1, 0, 1]
    for index, value in enumerate(values):
        begin = characterise.clock_crossing(200e-12, index) + 25e-12
        q[time >= begin] = 0.7 * value
    highs = characterise.decisions(time, q, 0.7, 200e-12, 4, first=0)
    assert highs.tolist() == [False, True, True, False]
    with pytest.raises(characterise.CharacterisationError):
        characterise.decisions(time, q, 0.7, 200e-12, 12, first=0)


def test_windowed_decision_must_be_right_in_time():
    print("a decision that reaches q after the window's opening reads as q's earlier level")
    step = 0.25e-12
    time = np.arange(0, 800e-12, step)
    delay = 200e-12
    clk = np.zeros_like(time)
    q = np.zeros_like(time)
    arrivals = [30e-12, 45e-12, 20e-12]
    for index, arrival in enumerate(arrivals):
        pin = characterise.clock_crossing(delay, index) + 10e-12
        clk[(time >= pin) & (time < pin + UI)] = 0.7
        q[time >= pin + arrival] = 0.7 * ((index + 1) % 2)
    highs = characterise.windowed(time, q, clk, 0.7, delay, 3, first=0)
    assert highs.tolist() == [True, True, True]
    wider = characterise.windowed(time, q, clk, 0.7, delay, 3, first=0, window=50e-12)
    assert wider.tolist() == [True, False, True]
    with pytest.raises(characterise.CharacterisationError):
        characterise.windowed(time, q, clk, 0.7, delay, 6, first=0)


def history_decisions(centre, flip_high, flip_low, scale=1):
    levels, after_high, after_low = characterise.history_levels(centre, scale)
    decisions = []
    for high_level, low_level in zip(after_high, after_low):
        decisions += [True, high_level > flip_high, False, low_level > flip_low]
    return np.array(decisions)


def test_history_flips_and_sensitivity_in_both_orders():
    print("the flips after high and after low decisions give offset and sensitivity, whichever is higher")
    centre = 0.2e-3
    step = (characterise.HISTORY_SPAN[1] - characterise.HISTORY_SPAN[0]) / (characterise.HISTORY_STEPS - 1)
    for flip_high, flip_low in ((0.9e-3, -0.4e-3), (-0.5e-3, 0.6e-3)):
        found_high, found_low = characterise.history_flips(history_decisions(centre, flip_high, flip_low), centre)
        assert abs(found_high - flip_high) <= step / 2 + 1e-12
        assert abs(found_low - flip_low) <= step / 2 + 1e-12
    assert characterise.sensitivity_and_offset(0.9e-3, -0.4e-3) == pytest.approx((0.65e-3, -0.25e-3))
    assert characterise.sensitivity_and_offset(-0.4e-3, 0.9e-3) == pytest.approx((0.65e-3, -0.25e-3))
    assert characterise.sensitivity_and_offset(2e-3, 1e-3) == pytest.approx((0.5e-3, -1.5e-3))

    # a large prior decided wrongly, or a flip outside a staircase, must fail
    bad = history_decisions(centre, 0.9e-3, -0.4e-3)
    bad[4] = False
    with pytest.raises(characterise.CharacterisationError):
        characterise.history_flips(bad, centre)
    with pytest.raises(characterise.CharacterisationError):
        characterise.history_flips(history_decisions(centre, 9e-3, -0.4e-3), centre)
    with pytest.raises(characterise.CharacterisationError):
        characterise.history_flips(bad[:-4], centre)


def test_wider_history_staircases_find_a_large_hysteresis():
    print("a slicer that keeps its last decision over +-2.5 mV is placed by staircases three times as wide")
    centre, wide = 0.1e-3, characterise.HISTORY_WIDER
    levels, after_high, after_low = characterise.history_levels(centre, wide)
    assert after_high[0] == pytest.approx(centre + wide * characterise.HISTORY_SPAN[0])
    assert after_high[-1] == pytest.approx(centre + wide * characterise.HISTORY_SPAN[1])
    assert after_low[0] == pytest.approx(centre - wide * characterise.HISTORY_SPAN[1])
    with pytest.raises(characterise.CharacterisationError, match="outside the staircase"):
        characterise.history_flips(history_decisions(centre, -2.5e-3, 2.5e-3), centre)
    step = wide * (characterise.HISTORY_SPAN[1] - characterise.HISTORY_SPAN[0]) / (characterise.HISTORY_STEPS - 1)
    found_high, found_low = characterise.history_flips(history_decisions(centre, -2.5e-3, 2.5e-3, wide), centre,
                                                       wide)
    assert abs(found_high + 2.5e-3) <= step / 2 and abs(found_low - 2.5e-3) <= step / 2


def write_decisions(path, columns, delay, periods, vdd=0.7, pin_delay=10e-12):
    """A wrdata file of q columns, each set 40 ps after its period's clock crossing to the decision given.

    columns maps a q column to its decisions from the first period after the lead-in, or a clock
    column to None. A clock column rises pin_delay after every source crossing.
    """
    stop = characterise.clock_crossing(delay, characterise.LEAD_PERIODS + periods) + 20e-12
    time = np.arange(0, stop, 0.5e-12)
    table = {"time": time, "v(vdd)": np.full_like(time, vdd)}
    for name, highs in columns.items():
        if highs is None:
            since = (time - delay - characterise.CLOCK_EDGE / 2 - pin_delay) % characterise.CLOCK_PERIOD
            table[name] = np.where((time > delay) & (since < UI), vdd, 0.0)
            continue
        q = np.zeros_like(time)
        for index, high in enumerate(highs):
            begin = characterise.clock_crossing(delay, characterise.LEAD_PERIODS + index) + 40e-12
            q = np.where(time >= begin, vdd * high, q)
        table[name] = q
    rows = np.column_stack(list(table.values()))
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(table), comments="")


def test_trim_figures_of_known_flips(tmp_path):
    print("the trim ratio at each end of each range, from fine code 0, scales the DAC levels into trim volts")
    step = 0.5e-3
    half = characterise.TRIM_STEPS // 2
    ratio = {("fine", -64): 0.66, ("fine", 63): 0.67, ("coarse", -64): 0.69, ("coarse", 63): 0.68}
    levels = {case: 1.5e-3 * case[1] * (2 if case[0] == "coarse" else 1) + 0.2e-3 for case in characterise.trim_cases()}
    windows, columns = {}, {}
    for case in characterise.RATIO_CASES:
        flip = 1.5e-3 - ratio.get(case, 0.6) * (levels[case] - levels[("fine", 0)])

        # the flip falls halfway between two steps, where the count of lows puts it exactly
        low = flip - (half - 0.5) * step
        windows[case] = (low, low + (characterise.TRIM_STEPS - 1) * step)
        _, steps = characterise.trim_levels(windows[case])
        columns[f"v(q_{characterise.trim_name(*case)})"] = steps > flip
    columns["v(clk_fine_p0)"] = None
    write_decisions(tmp_path / "trim.txt", columns, characterise.CLOCK_DELAY, characterise.TRIM_STEPS)

    flips, time, clk, vdd = characterise.trim_flips(tmp_path, windows)
    assert flips[("fine", 0)] == pytest.approx(1.5e-3, abs=1e-12)
    assert characterise.pin_delay(time, clk, vdd, characterise.CLOCK_DELAY) == pytest.approx(10e-12, abs=0.3e-12)
    trim = characterise.trim_figures(flips, levels)
    for trim_range in characterise.TRIM_RANGES:
        codes = characterise.TRIM_CODES[trim_range]
        step = 1.5e-3 * (2 if trim_range == "coarse" else 1)
        low, high = ratio[(trim_range, -64)], ratio[(trim_range, 63)]
        assert trim[trim_range]["codes"] == list(codes)
        assert trim[trim_range]["volts"] == pytest.approx([(low if code < 0 else high) * step * code for code in codes],
                                                          abs=1e-12)
        assert trim[f"{trim_range}_lsb_v"] == pytest.approx((63 * high + 64 * low) * step / 127, rel=1e-9)
        assert trim[f"{trim_range}_ratios"] == pytest.approx([low, high], rel=1e-9)
    print(f"fine LSB {trim['fine_lsb_v'] * 1e3:.3f} mV, coarse LSB {trim['coarse_lsb_v'] * 1e3:.3f} mV")

    # a flip of the wrong sign, or a DAC that does not move, fails
    swapped = dict(flips)
    swapped[("coarse", 63)] = 2 * flips[("fine", 0)] - flips[("coarse", 63)]
    with pytest.raises(characterise.CharacterisationError, match="wrong sign"):
        characterise.trim_figures(swapped, levels)
    stuck = dict(levels)
    stuck[("fine", -64)] = levels[("fine", 0)]
    with pytest.raises(characterise.CharacterisationError, match="does not move"):
        characterise.trim_figures(flips, stuck)

    # a missing case or a missing file fails
    rows = (tmp_path / "trim.txt").read_text().splitlines()
    (tmp_path / "trim.txt").write_text("\n".join(" ".join(row.split()[:-2] + row.split()[-1:]) for row in rows) + "\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.trim_flips(tmp_path, windows)
    (tmp_path / "trim.txt").unlink()
    with pytest.raises(characterise.CharacterisationError):
        characterise.trim_flips(tmp_path, windows)


def test_flip_scans_give_sample_delay_and_aperture(tmp_path):
    print("coarse then fine step scans: the flips at 90 %, 50 % and 10 % give the sample delay and aperture")
    delay = characterise.PHASE_DELAYS["even"]
    coarse_instants = {"early": 8.75e-12, "mid": 11.25e-12, "late": 16.25e-12}
    fine_instants = {"early": 9.0e-12, "mid": 11.4e-12, "late": 16.0e-12}
    for name, scans_of, instants in (("coarse", characterise.coarse_scans, coarse_instants),
                                     ("fine", lambda centre: characterise.fine_scans(coarse_instants, centre),
                                      fine_instants)):
        scans = scans_of(1e-3)
        folder = tmp_path / name
        folder.mkdir()
        columns = {}
        for scan, (offsets, _) in scans.items():
            columns[f"v(q_{scan})"] = offsets < instants[scan]
            columns[f"v(clk_{scan})"] = None
        periods = max(len(offsets) for offsets, _ in scans.values())
        write_decisions(folder / f"{name}.txt", columns, delay, periods)
        table, vdd = characterise.timing_table(folder, scans)
        assert vdd == pytest.approx(0.7)
        flips = characterise.scan_flips(table, vdd, scans)
        assert flips == pytest.approx(instants, abs=1e-15)
        assert characterise.pin_delay(table["time"], table["v(clk_mid)"], vdd, delay) == pytest.approx(10e-12,
                                                                                                      abs=0.3e-12)
        print(f"{name}: sample delay {flips['mid'] * 1e12:.2f} ps, "
              f"aperture {characterise.aperture(flips['early'], flips['late']) * 1e12:.2f} ps")
    assert characterise.aperture(flips["early"], flips["late"]) == pytest.approx(7.0e-12, abs=1e-15)

    # a scan whose q column is missing fails
    (tmp_path / "fine" / "fine.txt").write_text((tmp_path / "fine" / "fine.txt").read_text()
                                                .replace("v(q_late)", "v(q_later)", 1))
    with pytest.raises(characterise.CharacterisationError):
        characterise.timing_table(tmp_path / "fine", scans)


class FakeBlocks:
    """Stands in for run_decks and writes, for each deck, the files and log of blocks with known figures.

    The DAC's output is dac_v_per_code times the code, twice that in the coarse range, and the trim pair
    flips the slicer at minus ratio times that. The amplifier has a gain of 2.8 and a pole at 30 GHz, and
    in scan mode a gain of 1.45 and a pole at 40 GHz.
    """

    def __init__(self, dac_v_per_code=1.5e-3, ratio=0.69, instants=None, history=(0.8e-3, -0.4e-3),
                 pins=(10e-12, 12.5e-12)):
        self.dac = {case: dac_v_per_code * case[1] * (2 if case[0] == "coarse" else 1)
                    for case in characterise.trim_cases()}
        self.ratio = ratio
        self.fine = instants or {"early": 11.4e-12, "mid": 13.1e-12, "late": 15.4e-12}

        # the coarse scan finds each instant halfway between its 2.5 ps steps
        self.coarse = {scan: 1.25e-12 + 2.5e-12 * round((instant - 1.25e-12) / 2.5e-12)
                       for scan, instant in self.fine.items()}
        self.history = history
        self.pins = pins
        self.path = {"zero": 2e-3, "high": 2e-3 + 0.170, "low": 2e-3 - 0.165}
        self.names = []

    def __call__(self, folder, decks):
        results = {}
        for name, deck in decks:
            self.names.append(name)
            place = Path(folder) / name
            place.mkdir(parents=True, exist_ok=True)
            results[name] = ngspice.Result(getattr(self, f"write_{name}")(place, deck), 2.0)
        return results

    def write_ac_op(self, place, deck):
        amplifier = "xla.bias = 3.1e-01\nxla.g_scan = 0\nxla.g_full = 3.1e-01\nxla.scan_b = 7.0e-01\n"
        return "".join(f"node{index} = {0.3 + index / 1000:.6e}\n" for index in range(60)) + amplifier

    def write_ac(self, place, deck):
        delay = np.exp(-2j * math.pi * GRID * 2e-9)
        ctle = 0.3 * delay
        slicer = ctle * 2.8 / (1 + 1j * GRID / 30e9)
        for code in characterise.DC_CODES:
            write_low(place, code, 0.48, 0.3, 0.84)
        for code in range(16):
            rows = [" ".join(characterise.AC_NAMES)]
            rows += [f"{f:.8e} {0.48 * d.real:.9e} {0.48 * d.imag:.9e} {c.real:.9e} {c.imag:.9e} "
                     f"{s.real:.9e} {s.imag:.9e}" for f, d, c, s in zip(GRID, delay, ctle, slicer)]
            (place / f"ac_{code:02d}.txt").write_text("\n".join(rows) + "\n")
        return "vdd_v = 7.000000e-01\nctle_cm_v = 4.600000e-01\nslicer_cm_v = 4.700000e-01\n"

    def write_scan(self, place, deck):
        assert "Vscan scan 0 {vdd}" in deck and ".nodeset v(xla.g_scan)=0.31" in deck
        scan = 0.3 * np.exp(-2j * math.pi * GRID * 2e-9) * 1.45 / (1 + 1j * GRID / 40e9)
        rows = [" ".join(characterise.SCAN_NAMES)]
        rows += [f"{f:.8e} {s.real:.9e} {s.imag:.9e}" for f, s in zip(GRID, scan)]
        (place / f"scanac_{characterise.SCAN_CODE:02d}.txt").write_text("\n".join(rows) + "\n")
        return ""

    def write_la(self, place, deck):
        sweep = np.arange(-characterise.LA_SWEEP, characterise.LA_SWEEP + 1e-9, characterise.LA_SWEEP_STEP)
        rows = np.column_stack([sweep, sweep, 0.35 * np.tanh(2.8 * sweep / 0.35)])
        np.savetxt(place / "la_dc.txt", rows, fmt="%.9e", header="v-sweep la_in la_out", comments="")
        rows = np.column_stack([sweep, sweep, 0.5 * np.tanh(1.45 * sweep / 0.5)])
        np.savetxt(place / "la_scan_dc.txt", rows, fmt="%.9e", header="v-sweep la_in la_out", comments="")
        return ""

    def write_dac(self, place, deck):
        return "".join(f"dac_{characterise.trim_name(*case)} = {value:.9e}\n" for case, value in self.dac.items())

    def write_path(self, place, deck):
        return "".join(f"path_{name}_v = {value:.9e}\n" for name, value in self.path.items())

    def write_trim(self, place, deck):
        wide = "wide" in place.parts
        windows = characterise.trim_windows(self.dac, characterise.TRIM_WIDER if wide else 1)
        columns = {}
        for case in characterise.RATIO_CASES:
            flip = -self.ratio * self.dac[case]
            _, steps = characterise.trim_levels(windows[case])
            columns[f"v(q_{characterise.trim_name(*case)})"] = steps > flip
        columns["v(clk_fine_p0)"] = None
        write_decisions(place / "trim.txt", columns, characterise.CLOCK_DELAY, characterise.TRIM_STEPS,
                        pin_delay=self.pins[0])

        # keep the pin delay as the characterisation reads it from this file, on its sampled clock
        table = characterise.read_table(place / "trim.txt", ["time", "v(vdd)", *columns])
        self.trim_pin = characterise.pin_delay(table["time"], table["v(clk_fine_p0)"], 0.7, characterise.CLOCK_DELAY)
        return ""

    def write_scans(self, place, scans, instants):
        columns = {}
        for scan, offsets in scans.items():
            columns[f"v(q_{scan})"] = offsets < instants[scan]
            columns[f"v(clk_{scan})"] = None
        periods = max(len(offsets) for offsets in scans.values())
        write_decisions(place / f"{place.name}.txt", columns, characterise.PHASE_DELAYS["even"], periods,
                        pin_delay=self.pins[0])
        return ""

    def write_coarse(self, place, deck):
        return self.write_scans(place, {scan: characterise.COARSE_OFFSETS for scan in characterise.SCAN_SHARES},
                                self.coarse)

    def write_fine(self, place, deck):
        wide = "wide" in place.parts
        centres = self.coarse if wide else characterise.expected_instants(self.trim_pin)
        scans = {scan: offsets for scan, (offsets, _) in characterise.fine_scans(centres, 0.0).items()}
        return self.write_scans(place, scans, self.fine)

    def write_sense(self, place, deck):
        centre = characterise.TRIM_RATIO * -self.dac[("fine", 0)]
        flip_high, flip_low = (centre + value for value in self.history)
        columns = {"v(q_sense)": history_decisions(centre, flip_high, flip_low), "v(clk_sense)": None}
        periods = len(columns["v(q_sense)"])
        write_decisions(place / "sense.txt", columns, characterise.PHASE_DELAYS["odd"], periods,
                        pin_delay=self.pins[1])
        return ""


@pytest.mark.parametrize("fine, history, ratio, names", [
    ({"early": 11.4e-12, "mid": 13.1e-12, "late": 15.4e-12}, (0.8e-3, -0.4e-3), 0.69,
     ["trim", "sense", "fine"]),
    ({"early": 7.0e-12, "mid": 13.6e-12, "late": 15.5e-12}, (-0.4e-3, 0.8e-3), 0.69,
     ["trim", "sense", "fine", "coarse", "fine"]),
    ({"early": 11.4e-12, "mid": 13.1e-12, "late": 15.4e-12}, (0.8e-3, -0.4e-3), 0.55,
     ["trim", "sense", "trim", "fine"]),
], ids=["predicted", "rescanned", "wide_trim"])
def test_characterise_figures_of_known_blocks(tmp_path, monkeypatch, fine, history, ratio, names):
    print("the whole characterisation on files of blocks with known figures")
    blocks = FakeBlocks(instants=fine, history=history, ratio=ratio)
    monkeypatch.setattr(characterise, "run_decks", blocks)
    header = tmp_path / "header.spice"
    header.write_text("* tt at 25 C\n.temp 25\n")
    corner = ngspice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0)
    result = characterise.characterise(corner, header, tmp_path / "cells.spice", tmp_path / "run")
    assert blocks.names == ["ac_op", "la", "dac", "path", "ac", "scan", *names]
    assert (result["temp"], result["vdd"]) == (25.0, 0.7)

    # amplifier and trims, known to half a staircase step
    assert result["la"]["gain"] == pytest.approx(2.8, rel=2e-3)
    assert result["la"]["bandwidth_hz"] == pytest.approx(30e9, rel=2e-3)
    assert result["la"]["scan_gain"] == pytest.approx(1.45, rel=2e-3)
    assert len(result["la"]["scan_dc_in_v"]) == len(result["la"]["scan_dc_out_v"]) == len(result["la"]["dc_in_v"])

    # scan-mode pulses on the slicer pulses' time axis, at 1.45 / 2.8 of their main cursor
    pulse = result["pulse"]
    assert len(pulse["slicer_scan"]) == 16
    assert all(len(volts) == len(pulse["time"]) for volts in pulse["slicer_scan"])
    main = int(np.argmax(pulse["slicer"][5]))
    assert pulse["slicer_scan"][5][main] / pulse["slicer"][5][main] == pytest.approx(1.45 / 2.8, rel=0.03)
    trim = result["trim"]
    for trim_range, scale in (("fine", 1), ("coarse", 2)):
        lsb = ratio * 1.5e-3 * scale
        assert trim[trim_range]["volts"] == pytest.approx([lsb * code for code in characterise.TRIM_CODES[trim_range]],
                                                          rel=0.04, abs=1e-9)
        assert trim[f"{trim_range}_lsb_v"] == pytest.approx(lsb, rel=0.04)
    assert trim["coarse_lsb_v"] / trim["fine_lsb_v"] == pytest.approx(2, rel=0.08)

    # path DAC, nearer end below code 0
    assert result["path_lsb_v"] == pytest.approx(0.335 / 255, rel=1e-9)
    assert result["path_range_v"] == pytest.approx(0.165, rel=1e-9)

    # slicer and clock, from flips that fall halfway between the steps
    slicer, clock = result["slicer"], result["clock"]
    assert slicer["sensitivity_v"] == pytest.approx(0.6e-3, abs=1e-9)
    assert slicer["offset_v"] == pytest.approx(-0.2e-3, abs=1e-9)
    assert slicer["aperture_s"] == pytest.approx(fine["late"] - fine["early"], abs=0.5e-12)
    assert clock["sample_delay_s"] == pytest.approx(fine["mid"], abs=0.15e-12)
    assert clock["skew_s"] == pytest.approx(2.5e-12, abs=0.3e-12)
    print(f"fine LSB {trim['fine_lsb_v'] * 1e3:.4f} mV, sensitivity {slicer['sensitivity_v'] * 1e3:.2f} mV, "
          f"offset {slicer['offset_v'] * 1e3:.2f} mV, aperture {slicer['aperture_s'] * 1e12:.2f} ps, "
          f"sample delay {clock['sample_delay_s'] * 1e12:.2f} ps, skew {clock['skew_s'] * 1e12:.2f} ps")


def test_trim_window_covers_both_signs():
    print("a trim staircase spans 0.96 to 1.04 of its predicted flip, widened by 1 mV, either sign, or five times that")
    assert characterise.trim_window(0.1) == pytest.approx((0.096 - 0.001, 0.104 + 0.001))
    assert characterise.trim_window(-0.1) == pytest.approx((-0.104 - 0.001, -0.096 + 0.001))
    assert characterise.trim_window(0.0) == pytest.approx((-0.001, 0.001))
    assert characterise.trim_window(0.1, 5) == pytest.approx((0.08 - 0.005, 0.12 + 0.005))


def test_trim_windows_scale_the_dac_output_by_the_pair_ratio():
    print("a flip is predicted at minus the DAC output times the trim pair's strength ratio")
    log = "".join(f"dac_{characterise.trim_name(*case)} = {-0.1 if case[1] < 0 else 0.05:.6e}\n"
                  for case in characterise.trim_cases())
    levels = characterise.dac_levels(log)
    windows = characterise.trim_windows(levels)
    ratio = characterise.TRIM_RATIO
    assert set(windows) == set(characterise.RATIO_CASES)
    assert windows[("fine", -64)] == pytest.approx(characterise.trim_window(0.1 * ratio))
    assert windows[("coarse", 63)] == pytest.approx(characterise.trim_window(-0.05 * ratio))
    assert 0.5 < ratio < 0.9
    with pytest.raises(characterise.CharacterisationError):
        characterise.dac_levels(log.replace("dac_coarse_m1", "dac_coarse_x1"))


def test_instants_follow_the_clock_pin():
    print("the expected sampling instants scale with the clock pin's delay, in order")
    instants = characterise.expected_instants(12e-12)
    assert instants["early"] < instants["mid"] < instants["late"]
    assert instants["mid"] == pytest.approx(characterise.INSTANT_FACTORS["mid"] * 12e-12)
    assert characterise.expected_instants(24e-12)["late"] == pytest.approx(2 * instants["late"])


def test_la_figures_on_a_known_amplifier():
    print("gain is the DC slope at zero, bandwidth the 3-dB point of the in-circuit ratio")
    sweep = np.arange(-0.4, 0.4001, 0.005)
    out = 0.35 * np.tanh(2.8 * sweep / 0.35)
    frequency = GRID
    for gain, pole in ((2.8, 30e9), (2.0, 12e9)):
        ratio = gain / (1 + 1j * frequency / pole)
        found_gain, bandwidth = characterise.la_figures(frequency, ratio, sweep, 0.35 * np.tanh(gain * sweep / 0.35))
        assert found_gain == pytest.approx(gain, rel=2e-3)
        assert bandwidth == pytest.approx(pole, rel=2e-3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.la_figures(frequency, 2.8 / (1 + 1j * frequency / 200e9), sweep, out)
    with pytest.raises(characterise.CharacterisationError):
        characterise.la_figures(frequency, 2.8 / (1 + 1j * frequency / 30e9), sweep[sweep > 0], out[sweep > 0])


def test_scan_figures_on_known_curves():
    print("the scan gain is the DC slope at zero, and the curve must rise over the sweep through zero")
    sweep = np.arange(-0.4, 0.4001, 0.005)
    for gain in (1.45, 2.9):
        assert characterise.scan_figures(sweep, 0.5 * np.tanh(gain * sweep / 0.5)) == pytest.approx(gain, rel=2e-3)
    good = 0.5 * np.tanh(1.45 * sweep / 0.5)
    cases = {
        "inverted": -good,
        "flat end": np.minimum(good, 0.3),
        "above zero": good + 0.6,
        "below zero": good - 0.6,
        "one side": None,
    }
    for label, out in cases.items():
        with pytest.raises(characterise.CharacterisationError):
            if out is None:
                characterise.scan_figures(sweep[sweep > 0], good[sweep > 0])
            else:
                characterise.scan_figures(sweep, out)
        print(f"refused: {label}")


def test_la_deck_sweeps_both_modes():
    print("the amplifier deck sweeps at full gain, then with scan at vdd, into two tables")
    text = characterise.la_deck("header.sp", "cells.sp")
    control = text.split(".control\n")[1]
    first, second = control.split("alter vmode dc = 1")
    assert "wrdata la_dc.txt la_in la_out" in first and "la_scan_dc" not in first
    assert "wrdata la_scan_dc.txt la_in la_out" in second
    assert "Bscan scan 0 V = v(vdd) * v(mode)" in text and "Xla in_p in_n 0 scan sl_p sl_n vdd 0 limiting_amp" in text


def test_characterise_fails_on_a_missing_or_garbled_scan_curve(tmp_path, monkeypatch):
    print("the characterisation must stop when the scan-mode DC table is missing or garbled")

    class NoScanCurve(FakeBlocks):
        def __init__(self, text):
            super().__init__()
            self.text = text

        def write_la(self, place, deck):
            super().write_la(place, deck)
            scan = place / "la_scan_dc.txt"
            if self.text is None:
                scan.unlink()
            else:
                scan.write_text(self.text(scan.read_text()))
            return ""

    header = tmp_path / "header.spice"
    header.write_text("* tt at 25 C\n.temp 25\n")
    corner = ngspice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0)
    for label, text in (("missing", None), ("garbled", lambda good: good.replace("e-01", "e-0x", 3)),
                        ("mislabelled", lambda good: good.replace("la_out", "la_gain")),
                        ("short", lambda good: "\n".join(good.splitlines()[:20]) + "\n")):
        monkeypatch.setattr(characterise, "run_decks", NoScanCurve(text))
        with pytest.raises(characterise.CharacterisationError):
            characterise.characterise(corner, header, tmp_path / "cells.spice", tmp_path / label)
        print(f"refused: {label}")


def test_pin_delay_from_the_source_crossing():
    print("clock pin delay is measured from the source's own vdd/2 crossing")
    time = np.arange(0, 1.5e-9, 0.25e-12)
    delay = 200e-12
    for lag in (9.5e-12, 12.25e-12):
        clk = np.where(((time - delay - characterise.CLOCK_EDGE / 2 - lag) % (2 * UI)) < UI, 0.7, 0.0)
        clk[time < delay] = 0.0
        assert characterise.pin_delay(time, clk, 0.7, delay) == pytest.approx(lag, abs=0.3e-12)


# Reading paths with their time zero

def write_ac(folder, code, response, scan=None):
    lines = [" ".join(characterise.AC_NAMES)]
    for frequency, value in zip(GRID, response):
        lines.append(f"{frequency:.8e} {value.real:.9e} {value.imag:.9e} {value.real / 2:.9e} "
                     f"{value.imag / 2:.9e} {value.real * 2:.9e} {value.imag * 2:.9e}")
    (folder / f"ac_{code:02d}.txt").write_text("\n".join(lines) + "\n")
    if scan is not None:
        lines = [" ".join(characterise.SCAN_NAMES)]
        for frequency, value in zip(GRID, response * scan):
            lines.append(f"{frequency:.8e} {value.real:.9e} {value.imag:.9e}")
        (folder / f"scanac_{code:02d}.txt").write_text("\n".join(lines) + "\n")


def test_pulses_from_files_keep_time_zero(tmp_path):
    print("a pure 2 ns delay must put the pulse's middle at 2 ns plus half the pulse, in every signal")
    delay = 2e-9
    response = np.exp(-2j * math.pi * GRID * delay)
    for code in range(3):
        write_ac(tmp_path, code, response * (1 + code / 10))
    write_ac(tmp_path, characterise.SCAN_CODE, response, scan=1.5)
    write_low(tmp_path, 0, 1.0, 0.5, 2.0)
    write_low(tmp_path, 15, 1.0, 0.5, 2.0)
    pulse, _, _ = characterise.pulses(tmp_path, codes=range(3))
    time = pulse["time"]
    assert np.allclose(np.diff(time), STEP)
    middle = delay + (UI + characterise.RAMP) / 2
    assert time[0] <= middle - 7 * UI and time[-1] >= middle + 63 * UI
    for signal, scale in (("pad", 1.0), ("ctle", 0.5), ("slicer", 2.0), ("slicer_scan", 1.5)):
        volts = pulse[signal][0]
        assert np.interp(middle, time, volts) == pytest.approx(0.8 * scale, rel=0.01)
        assert np.interp(delay + characterise.RAMP / 2, time, volts) == pytest.approx(0.4 * scale, rel=0.02)
    assert np.interp(middle, time, pulse["pad"][2]) == pytest.approx(0.96, rel=0.01)
    assert np.interp(middle, time, pulse["slicer_scan"][2]) == pytest.approx(0.8 * 1.5 * 1.2, rel=0.01)

    # a missing or short file fails
    (tmp_path / "ac_01.txt").write_text((tmp_path / "ac_01.txt").read_text().split("\n", 400)[0])
    with pytest.raises(characterise.CharacterisationError):
        characterise.pulses(tmp_path, codes=range(3))
    (tmp_path / "ac_01.txt").unlink()
    with pytest.raises(characterise.CharacterisationError):
        characterise.pulses(tmp_path, codes=range(3))


def test_scan_pulses_need_their_own_files(tmp_path):
    print("each code's scan pulse is its CTLE response times the scan ratio at SCAN_CODE, "
          "and a missing or garbled scan table must fail")
    response = np.exp(-2j * math.pi * GRID * 2e-9)
    write_ac(tmp_path, 0, response * 2 / (1 + 1j * GRID / 10e9))
    write_ac(tmp_path, characterise.SCAN_CODE, response, scan=1.5 / (1 + 1j * GRID / 40e9))
    write_low(tmp_path, 0, 1.0, 0.5, 2.0)
    write_low(tmp_path, 15, 1.0, 0.5, 2.0)
    pulse, frequency, responses = characterise.pulses(tmp_path, codes=[0, characterise.SCAN_CODE])
    assert np.allclose(responses[0]["slicer_scan"], responses[0]["ctle"] * 3 / (1 + 1j * frequency / 40e9))
    assert np.max(pulse["slicer_scan"][1]) == pytest.approx(3 * np.max(pulse["ctle"][1]), rel=0.02)

    # the scan table may sit in its own folder
    place = tmp_path / "scan"
    place.mkdir()
    scan = tmp_path / f"scanac_{characterise.SCAN_CODE:02d}.txt"
    good = scan.read_text()
    single, _, _ = characterise.pulses(tmp_path, codes=[0])
    scan.rename(place / scan.name)
    with pytest.raises(characterise.CharacterisationError):
        characterise.pulses(tmp_path, codes=[0])
    moved, _, _ = characterise.pulses(tmp_path, codes=[0], scan_folder=place)
    assert np.allclose(moved["slicer_scan"][0], single["slicer_scan"][0])

    for label, text in (("mislabelled", good.replace("real(slicer)", "real(ctle)")),
                        ("short", good.split("\n", 300)[0]), ("garbled", good.replace("e-0", "e-x", 5)),
                        ("far from DC", good.replace(good.splitlines()[1], good.splitlines()[1].split()[0]
                                                     + " 0 1.5"))):
        scan.write_text(text)
        with pytest.raises(characterise.CharacterisationError):
            characterise.pulses(tmp_path, codes=[0])
        print(f"refused: {label}")


def test_scan_deck_and_its_seed():
    print("the scan deck runs SCAN_CODE with scan at vdd, seeded with the scan-select nodes moved")
    text = characterise.scan_deck("header.sp", "cells.sp")
    assert "Vscan scan 0 {vdd}" in text and "Xla eq_p eq_n 0 scan sl_p sl_n vdd 0 limiting_amp" in text
    assert "Vcode3 code3 0 {vdd}" in text and "Vcode0 code0 0 0" in text
    assert f"wrdata scanac_{characterise.SCAN_CODE:02d}.txt real(slicer) imag(slicer)" in text
    assert text.count("ac lin") == 1 and "echo scan_complete" in text
    assert "Xla eq_p eq_n 0 0 sl_p sl_n vdd 0 limiting_amp" in characterise.ac_deck("header.sp", "cells.sp")

    log = "xla.bias = 2.58e-01\nxla.g_full = 2.58e-01\nxla.g_scan = 4.7e-06\nxla.scan_b = 6.99e-01\nxla.t3 = 0.1\n"
    seeded = characterise.scan_seed(log)
    assert "xla.g_scan = 2.58e-01" in seeded and "xla.g_full = 0" in seeded and "xla.scan_b = 0" in seeded
    assert "xla.t3 = 0.1" in seeded
    for missing in ("xla.bias", "xla.g_full"):
        broken = "".join(line + "\n" for line in log.splitlines() if not line.startswith(missing))
        with pytest.raises(characterise.CharacterisationError):
            characterise.scan_seed(broken)


def test_windows_follow_the_channel_delay(tmp_path, monkeypatch):
    print("the AC window runs past the echo at twice the bulk delay, the transient 3 ns past the delay")
    assert characterise.tail_after(1.9e-9) == pytest.approx(3.8e-9 + 16 * UI, abs=1e-18)
    assert characterise.tail_after(2.7e-9) == pytest.approx(5.4e-9 + 16 * UI, abs=1e-18)
    assert characterise.tail_after(0.5e-9) == characterise.AFTER_MAIN
    assert characterise.pulse_stop(1.9e-9) == characterise.PULSE_STOP == 5e-9
    assert characterise.pulse_stop(2.7e-9) == pytest.approx(5.7e-9, abs=1e-18)
    for delay in (0.0, -1e-9, 1.0):
        with pytest.raises(characterise.CharacterisationError, match="not plausible"):
            characterise.tail_after(delay)
        with pytest.raises(characterise.CharacterisationError, match="not plausible"):
            characterise.pulse_stop(delay)

    # the window of the channel that the decks include, 2.7 ns here
    channel = tmp_path / "channel.sp"
    channel.write_text(".subckt channel a b c d\nT1 a 0 c 0 z0=50 td=2.7e-9\n.ends channel\n")
    monkeypatch.setattr(lanesim, "CHANNEL", lanesim.CHANNEL)
    first, last = characterise.output_window([3.0e-9, 3.1e-9])
    assert first == pytest.approx(2.5e-9 / STEP, abs=1)
    assert last == pytest.approx((3.1e-9 + 2 * 1.90439e-9 + 1e-9) / STEP, abs=1)
    lanesim.use_channel(channel)
    first, last = characterise.output_window([3.0e-9, 3.1e-9])
    assert first == pytest.approx(2.5e-9 / STEP, abs=1)
    assert last == pytest.approx((3.1e-9 + 5.4e-9 + 1e-9) / STEP, abs=1)
    assert characterise.includes("h.sp", "c.sp", channel=True)[-1] == f".include {channel.resolve()}"

    # a window past the AC record's period fails
    with pytest.raises(characterise.CharacterisationError, match="into a record of 16.00 ns"):
        characterise.output_window([10.0e-9])
    print(f"2.7 ns channel: AC window {first * STEP * 1e9:.2f} to {last * STEP * 1e9:.2f} ns")


def test_zero_level_pulses_time_zero_and_background(tmp_path, monkeypatch):
    print("each pulse is its run less the zero-level run, from the start of the pulse's bit at the source")
    pulse_at = characterise.PULSE_START + characterise.PULSE_SETTLE
    edge = 2.1e-9
    heights = {"zero": 0.0, "full": 0.2, "half": 0.08}

    def fake_run(folder, decks):
        assert [name for name, _ in decks] == ["zero", "full", "half"]
        results = {}
        for name, text in decks:
            assert f"echo {name}_complete" in text
            place = tmp_path / name
            place.mkdir(exist_ok=True)
            time = np.arange(0, pulse_at + characterise.PULSE_STOP + 1e-12, 0.5e-12)
            tail = -0.1 * np.exp(-time / 2e-9)
            ctle = tail + heights[name] * (time > pulse_at + edge)
            rows = "".join(f"{t:.9e} {0.47 + c / 2:.9e} {0.47 - c / 2:.9e} {0.47:.9e} {0.47:.9e}\n"
                           for t, c in zip(time, ctle))
            (place / "pulse.txt").write_text("time v(eq_p) v(eq_n) v(sl_p) v(sl_n)\n" + rows)
            results[name] = ngspice.Result("", 1.5)
        return results

    monkeypatch.setattr(characterise, "run_decks", fake_run)
    corner = ngspice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0)
    time, full, half, cpu = characterise.zero_level_pulses(corner, "header", "netlist", tmp_path, 15, 0.8)
    assert time[0] == 0.0 and np.allclose(np.diff(time), STEP)
    assert time[np.argmax(full > 0.1)] == pytest.approx(edge, abs=1e-12)
    assert full[0] == pytest.approx(0.0, abs=1e-9) and full[-1] == pytest.approx(0.2, abs=1e-9)
    assert half[-1] == pytest.approx(0.08, abs=1e-9)
    assert cpu == pytest.approx(4.5)


def test_deck_codes_and_pulse_source():
    print("the AC deck sets each code's bits, and the transient source is the transmitter's pulse")
    text = characterise.ac_deck("header.sp", "cells.sp")
    block = text.split("* code 5\n")[1].split("* code 6\n")[0]
    assert [line for line in block.splitlines() if line.startswith("alter")] == [
        "alter vcode0 dc = $high", "alter vcode1 dc = 0", "alter vcode2 dc = $high", "alter vcode3 dc = 0"]
    assert text.count("ac lin 1 1e+06 1e+06") == len(characterise.DC_CODES)
    assert "Vtx_p tx_p 0 dc 0 ac 0.5" in text and "Vtx_n tx_n 0 dc 0 ac -0.5" in text

    text = characterise.background_deck("header.sp", "cells.sp", 6, -0.4, 0.4)
    start, ramp = characterise.PULSE_START, characterise.RAMP
    pulse_at = start + characterise.PULSE_SETTLE
    expected = tx.pwl_inline([0.0, start, start + ramp, pulse_at, pulse_at + ramp, pulse_at + UI,
                              pulse_at + UI + ramp], [0, 0, -0.2, -0.2, 0.2, 0.2, -0.2])
    assert f"Vtx_p tx_p 0 {expected}" in text
    assert "Vcode1 code1 0 {vdd}" in text and "Vcode0 code0 0 0" in text



def lead_levels(text, name):
    """Differential input that a chain's series sources add at time zero and at the first clock edge."""
    line = next(line for line in text.replace("\n+", " ").splitlines() if line.startswith(f"Vin_p_{name} "))
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    time, volts = np.array(values[0::2]), np.array(values[1::2])
    edge = characterise.clock_crossing(characterise.CLOCK_DELAY, 0)
    return 2 * volts[0], 2 * np.interp(edge, time, volts)


def test_every_chain_starts_its_latch_where_its_lead_in_decides():
    print("each slicer chain's SR latch starts low, and each lead-in input is below the chain's flip point")
    windows = {case: (0.0398 + index * 1e-3, 0.0452 + index * 1e-3)
               for index, case in enumerate(characterise.RATIO_CASES)}
    scans = characterise.fine_scans(characterise.expected_instants(12e-12), 2e-4)
    decks = {"trim": (characterise.trim_deck("h.sp", "c.sp", 0.47, windows),
                      {characterise.trim_name(*case): window[0] for case, window in windows.items()}),
             "sense": (characterise.history_deck("h.sp", "c.sp", 0.47, 1e-3), {"sense": 1e-3}),
             "fine": (characterise.timing_deck("fine", "h.sp", "c.sp", 0.47, scans),
                      {name: 2e-4 for name in scans})}
    for deck, (text, flips) in decks.items():
        for name, flip in flips.items():
            assert f".ic v(q_{name})=0 v(qb_{name})={{vdd}}" in text, f"{deck}: {name} has no latch start"
            start, first_edge = lead_levels(text, name)
            print(f"{deck} {name}: lead-in {start * 1e3:.2f} mV against a flip near {flip * 1e3:.2f} mV")
            assert start == first_edge and start < flip - 1e-3
        assert text.count(".ic ") == len(flips)
    assert characterise.CLOCK_DELAY >= 20e-12


# Path DAC ends

@pytest.mark.parametrize("zero, above, below, nearer", [(2e-3, 0.170, 0.165, 0.165), (-1e-3, 0.158, 0.190, 0.158)],
                         ids=["low end nearer", "high end nearer"])
def test_path_figures_of_known_ends(zero, above, below, nearer):
    print(f"path DAC {above * 1e3:.0f} mV above and {below * 1e3:.0f} mV below code 0: nearer end and mean step")
    log = f"path_zero_v = {zero:.9e}\npath_high_v = {zero + above:.9e}\npath_low_v = {zero - below:.9e}\n"
    figures = characterise.path_figures(log)
    assert figures["path_range_v"] == pytest.approx(nearer, rel=1e-9)
    assert figures["path_lsb_v"] == pytest.approx((above + below) / 255, rel=1e-9)


@pytest.mark.parametrize("log", [
    "path_zero_v = 0\npath_high_v = 0.17\n",
    "path_zero_v = 0\npath_high_v = 0.17\npath_low_v = nan?\n",
    "path_zero_v = 0\npath_high_v = -0.17\npath_low_v = 0.165\n",
    "path_zero_v = 0\npath_high_v = 0.17\npath_low_v = 0.165\n",
], ids=["missing end", "garbled end", "swapped sign", "low end above code 0"])
def test_path_figures_refuse_a_missing_garbled_or_reversed_log(log):
    print("a path log with an end missing, unreadable or on the wrong side of code 0 must fail")
    with pytest.raises(characterise.CharacterisationError):
        characterise.path_figures(log)


def test_path_deck_sets_the_end_codes_and_the_pulses_hold_the_dac():
    print("the path deck steps codes 0, 127 and -128 in two's complement; the pulse decks load eq with the DAC")
    text = characterise.path_deck("header.sp", "cells.sp")
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert [f"Vpath{bit} path{bit} 0 0" in text for bit in range(8)] == [True] * 8
    assert alters[:8] == [f"alter vpath{bit} dc = $high" for bit in range(7)] + ["alter vpath7 dc = 0"]
    assert alters[8:] == [f"alter vpath{bit} dc = 0" for bit in range(7)] + ["alter vpath7 dc = $high"]
    control = text.split(".control\n")[1]
    assert control.count("op\n") == 3 and "path_complete" in text
    assert control.index("path_zero_v") < control.index("alter") < control.index("path_high_v")
    for deck in (characterise.ac_deck("header.sp", "cells.sp", codes=[0]),
                 characterise.background_deck("header.sp", "cells.sp", 6, -0.4, 0.4)):
        assert "Xpath 0 0 0 0 0 0 0 0 eq_p eq_n vdd 0 path_dac" in deck


# One short real run

def test_trim_dac_levels_from_ngspice(tmp_path):
    print("running the trim DAC deck at tt: levels must rise with the code, a coarse step about 2 fine ones")
    corner = characterise.named_corner("tt")
    header = ngspice.corner_header(corner, tmp_path)
    netlist = characterise.own_netlist(tmp_path)
    runs = characterise.run_decks(tmp_path, [("dac", characterise.dac_deck(header, netlist))])
    levels = {case: characterise.echoed(runs["dac"].log, f"dac_{characterise.trim_name(*case)}")
              for case in characterise.trim_cases()}
    for trim_range in characterise.TRIM_RANGES:
        row = [levels[(trim_range, code)] for code in characterise.TRIM_CODES[trim_range]]
        assert row == sorted(row) and row[0] < -0.1 and abs(row[2]) < 1e-3
    fine = (levels[("fine", 63)] - levels[("fine", -64)]) / 127
    coarse = (levels[("coarse", 63)] - levels[("coarse", -64)]) / 127
    print(f"fine -64: {levels[('fine', -64)] * 1e3:.2f} mV, coarse/fine step {coarse / fine:.2f}, "
          f"{runs['dac'].cpu_s:.2f} CPU s")
    assert 1.9 < coarse / fine < 2.1
    windows = characterise.trim_windows(characterise.dac_levels(runs["dac"].log))
    assert windows[("fine", -64)][0] > 0 > windows[("coarse", 63)][1]


def test_seeded_deck_sets_every_printed_node():
    print("the seeded deck carries a nodeset for every node of the printed operating point, none internal")
    text = characterise.ac_deck("header.sp", "cells.sp", codes=[0])
    op = characterise.operating_point_deck(text, "ac_op")
    assert op.count("\nop\n") == 1 and "print all" in op and "ac lin" not in op and "echo ac_op_complete" in op
    log = "".join(f"node{index} = {index / 100:.6e}\n" for index in range(60))
    log += "xctle.mid_p = 4.6e-01\nl.xchannel.l1#branch = 1e-12\nn.xeven.xhold.nreset_up#t = 0.1\n"
    seeded = characterise.seeded_deck(text, log)
    assert ".nodeset v(xctle.mid_p)=0.46" in seeded and ".nodeset v(node59)=0.59" in seeded
    assert "#" not in "".join(line for line in seeded.splitlines() if line.startswith(".nodeset"))
    assert "noopiter" not in seeded and "rshunt=1e12" in seeded
    assert seeded.split(".control\n")[1] == text.split(".control\n")[1]
    with pytest.raises(characterise.CharacterisationError):
        characterise.seeded_deck(text, "pad_p = 0.47\n")


def test_eye_at_best_phase_of_known_cursors():
    print("the printed inner eye is the main cursor less every other cursor's magnitude, at the best phase")
    time = np.arange(0, 6e-9, STEP)
    per_ui = int(round(UI / STEP))
    for post, pre in ((-0.05, 0.02), (0.02, -0.05)):
        volts = np.zeros_like(time)
        centre = int(round(2e-9 / STEP))
        for offset, value in ((-1, pre), (0, 0.3), (1, post)):
            index = centre + offset * per_ui
            volts += value * np.clip(1 - np.abs(np.arange(time.size) - index) / (per_ui / 4), 0, None)
        eye = characterise.eye_at_best_phase(time, volts)
        assert eye["inner_eye_v"] == pytest.approx(0.3 - 0.07, abs=1e-6)
        assert eye["main_v"] == pytest.approx(0.3, abs=1e-6)
        assert eye["phase_s"] == pytest.approx(2e-9, abs=STEP / 2)
