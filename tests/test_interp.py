"""Phase interpolator bench tests"""

import re

import numpy as np
import pytest

from angus import interp, ngspice

VDD = 0.7
T = interp.PERIOD
RAMP = 10e-12
CLOCK_RISE = 100e-12


def known_curve(amplitude=1e-12, base=40e-12):
    """A phase curve with a quarter-period ripple of known size."""
    codes = np.arange(interp.CODES)
    return base + codes * interp.STEP + amplitude * np.sin(2 * np.pi * codes / 32)


def square(time, rises, falls):
    """A rail-to-rail wave with 10 ps ramps centred on the given crossings."""
    corners = [(-1.0, VDD if falls[0] < rises[0] else 0.0)]
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for instant, up in edges:
        corners += [(instant - RAMP / 2, 0.0 if up else VDD), (instant + RAMP / 2, VDD if up else 0.0)]
    points = np.array(corners)
    return np.interp(time, points[:, 0], points[:, 1])


def train(time, phases):
    """One crossing a period at each slot's own phase, for as long as the slot lasts."""
    crossings = []
    for slot, phase in enumerate(phases):
        begin = interp.slot_start(slot) if slot else -T
        end = interp.slot_start(slot + 1) if slot + 1 < len(phases) else time[-1] + T
        first = phase + np.ceil((begin - phase) / T) * T
        crossings += list(np.arange(first, end, T))
    return np.array(crossings)


def outputs(time, curve_of, codes, duty=(0.5, 0.5)):
    """out_p and out_n of an instance whose delay at each code is curve_of[code].

    The delay of each slot is unwrapped along the run, so a code step moves the
    next edges by one step and the wrap from code 127 to 0 moves them a period on.
    """
    turns = np.concatenate([[0], np.cumsum(np.diff(codes) < 0)])
    phases = CLOCK_RISE + np.array([curve_of[code] for code in codes]) + turns * T
    high = square(time, train(time, phases), train(time, phases + duty[0] * T))
    low = square(time, train(time, phases + T / 2), train(time, phases + T / 2 + duty[1] * T))
    return high, low


def columns(data_curve, edge_curve, data_duty=(0.5, 0.5), edge_duty=(0.5, 0.5), offset=interp.EDGE_OFFSET):
    time = np.arange(0, interp.STOP + 0.1e-12, 0.25e-12)
    clock_rises = CLOCK_RISE + np.arange(-1, int(time[-1] / T) + 2) * T
    data_codes = interp.data_codes()
    edge_codes = [interp.edge_code(code, offset) for code in data_codes]
    data_p, data_n = outputs(time, data_curve, data_codes, data_duty)
    edge_p, edge_n = outputs(time, edge_curve, edge_codes, edge_duty)
    return {"time": time, "v(vdd_data)": np.full_like(time, VDD),
            "v(ck_0)": square(time, clock_rises, clock_rises + T / 2),
            "v(data_p)": data_p, "v(data_n)": data_n, "v(edge_p)": edge_p, "v(edge_n)": edge_n,
            "i(vdd_data)": np.full_like(time, -900e-6), "i(vdd_edge)": np.full_like(time, -950e-6)}


@pytest.fixture(scope="module")
def known_run():
    data = known_curve()
    edge = known_curve() + 0.5e-12
    return interp.measure(columns(data, edge, data_duty=(0.51, 0.497), edge_duty=(0.494, 0.502)))


def test_known_waves_give_their_figures(known_run):
    found = interp.figures(known_run)
    steps = np.diff(np.append(known_curve(), known_curve()[0] + T))
    dnl = np.max(np.abs(steps / interp.STEP - 1))
    assert found["data_step_ps"] == pytest.approx(0.9766, abs=1e-3)
    assert found["data_inl_ps"] == pytest.approx(1.0, abs=0.01)
    assert found["data_dnl_step"] == pytest.approx(dnl, abs=0.01)
    assert found["data_delay_ps"] == pytest.approx(40.0, abs=0.01)
    assert found["edge_delay_ps"] == pytest.approx(40.5, abs=0.01)
    assert found["monotonic_errors"] == 0
    assert found["spacing_error_ps"] == pytest.approx(0.5, abs=0.01)
    assert found["spacing_mean_ps"] == pytest.approx(0.5, abs=0.01)
    assert found["data_duty_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["edge_duty_error_pct"] == pytest.approx(0.6, abs=0.01)
    assert found["duty_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["data_current_ua"] == pytest.approx(900, abs=0.1)
    assert found["edge_current_ua"] == pytest.approx(950, abs=0.1)
    assert found["repeat_error_ps"] == pytest.approx(0, abs=0.01)
    print(f"INL {found['data_inl_ps']:.3f} ps, DNL {found['data_dnl_step']:.3f} against {dnl:.3f}, "
          f"spacing {found['spacing_error_ps']:.3f} ps")


def test_delays_come_back_by_code(known_run):
    assert np.allclose(known_run.delays("data"), known_curve() % T, atol=0.01e-12)
    assert np.allclose(known_run.delays("edge"), (known_curve() + 0.5e-12) % T, atol=0.01e-12)
    assert np.allclose(interp.curve(known_run.delays("data")).delay, known_curve(), atol=0.01e-12)
    print("each instance's delays come back indexed by its own code, and unwrap to the curve")


def test_rising_edge_is_measured_not_falling():
    curve = np.full(interp.CODES, 30e-12) + np.arange(interp.CODES) * interp.STEP
    measured = interp.measure(columns(curve, curve, data_duty=(0.3, 0.5)))
    assert np.allclose(measured.delays("data"), curve % T, atol=0.01e-12)
    assert interp.figures(measured)["data_duty_error_pct"] == pytest.approx(20, abs=0.01)
    print("a 30 % duty moves the falling edge, not the delay")


@pytest.mark.parametrize("scale", [1, 2])
def test_step_of_a_curve_that_turns_once_or_twice(scale):
    delays = (10e-12 + scale * np.arange(interp.CODES) * interp.STEP) % T
    shape = interp.curve(delays)
    assert shape.step == pytest.approx(scale * interp.STEP, rel=1e-9)
    assert shape.monotonic_errors == 0
    assert np.max(np.abs(shape.inl)) < 1e-18
    print(f"{scale} turns: step {shape.step * 1e12:.4f} ps")


def test_reversed_code_sense_counts_every_step():
    delays = (10e-12 - np.arange(interp.CODES) * interp.STEP) % T
    shape = interp.curve(delays)
    assert shape.monotonic_errors == interp.CODES
    assert shape.step == pytest.approx(-interp.STEP)
    print("a phase that moves earlier with the code fails every step")


def test_one_backward_step_is_counted():
    delays = known_curve(0)
    delays[40], delays[41] = delays[41], delays[40]
    shape = interp.curve(delays)
    assert shape.monotonic_errors == 1
    assert np.max(np.abs(shape.dnl)) == pytest.approx(2.0, abs=1e-6)
    print("two swapped codes give one backward step and a DNL of 2")


def test_a_phase_that_does_not_turn_fails():
    with pytest.raises(interp.InterpError, match="does not turn"):
        interp.curve(np.full(interp.CODES, 50e-12))
    with pytest.raises(interp.InterpError, match="128 finite"):
        interp.curve(np.full(interp.CODES - 1, 50e-12))
    print("a stuck or short curve raises")


@pytest.mark.parametrize("first, second", [((0.512, 0.5), (0.5, 0.495)), ((0.5, 0.495), (0.512, 0.5))])
def test_worst_duty_and_inl_in_both_orders(first, second):
    small, large = known_curve(0.4e-12), known_curve(1.2e-12)
    measured = interp.measure(columns(small, large, data_duty=first, edge_duty=second))
    found = interp.figures(measured)
    assert found["inl_ps"] == pytest.approx(1.2, abs=0.01)
    assert found["duty_error_pct"] == pytest.approx(1.2, abs=0.01)
    measured = interp.measure(columns(large, small, data_duty=second, edge_duty=first))
    found = interp.figures(measured)
    assert found["inl_ps"] == pytest.approx(1.2, abs=0.01)
    assert found["duty_error_pct"] == pytest.approx(1.2, abs=0.01)
    print(f"worst of {first} and {second} picked either way round")


def test_spacing_follows_the_offset():
    curve = known_curve(0)
    measured = interp.measure(columns(curve, curve, offset=2), offset=2)
    found = interp.figures(measured)
    assert found["spacing_mean_ps"] == pytest.approx(2 * interp.STEP * 1e12, abs=0.01)
    print(f"an offset of 2 moves the spacing by {found['spacing_mean_ps']:.3f} ps")


def test_a_stopped_output_fails():
    data = columns(known_curve(), known_curve())
    high = np.nonzero((data["time"] > interp.window(60)[0]) & (data["v(edge_n)"] >= VDD))[0][0]
    data["v(edge_n)"][high:] = VDD
    with pytest.raises(interp.InterpError, match="edge_n does not cross mid-rail within a period"):
        interp.measure(data)
    print("an output that stops switching raises")


def test_short_waves_fail():
    data = columns(known_curve(), known_curve())
    keep = data["time"] < interp.window(100)[1]
    with pytest.raises(interp.InterpError, match="before the last window"):
        interp.measure({name: values[keep] for name, values in data.items()})
    print("waveforms that end early raise")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(interp.InterpError, match="does not exist"):
        interp.read_waves(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vdd_data) v(ck_0)\n" + "0 0.7 nan\n" * 20)
    with pytest.raises(interp.InterpError):
        interp.read_waves(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(vdd_data) v(ck_0)\n" + "0 0.7 0\n" * 20)
    with pytest.raises(interp.InterpError, match="no column"):
        interp.read_waves(short)
    print("a missing file, a NaN and a missing column raise")


def test_table_round_trip_and_garbled_table(known_run, tmp_path):
    path = interp.write_table(tmp_path / interp.TABLE, known_run)
    delays = interp.read_table(path)
    assert np.allclose(delays["data"], known_curve() % T, atol=1e-16)
    assert np.allclose(delays["edge"], (known_curve() + 0.5e-12) % T, atol=1e-16)
    lines = path.read_text().splitlines()
    (tmp_path / "cut.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(interp.InterpError, match="every"):
        interp.read_table(tmp_path / "cut.csv")
    (tmp_path / "bad.csv").write_text(lines[0] + "\n" + lines[1].replace(",", ";") + "\n")
    with pytest.raises(interp.InterpError):
        interp.read_table(tmp_path / "bad.csv")
    print("the table reads back, and a cut or garbled one raises")


def test_decoder_steers_units_and_clocks():
    devices = interp.cell_devices()
    gates = {device.name: device.gate for device in devices}
    selects = [device for device in devices if device.name.startswith("Nselect") and device.kind == "n"]
    expected_pairs = {0: ("ck_0", "ck_90"), 1: ("ck_180", "ck_90"), 2: ("ck_180", "ck_270"), 3: ("ck_0", "ck_270")}
    for code in range(interp.CODES):
        levels = interp.logic_levels(code, devices)
        quadrant, weight = divmod(code, 32)
        odd = sum(levels[gates[f"Nodd{unit}"]] for unit in range(32))
        even = sum(levels[gates[f"Neven{unit}"]] for unit in range(32))
        assert odd + even == 32, f"code {code}: a unit is steered to both pairs or to none"
        assert odd == (weight if quadrant in (0, 2) else 32 - weight), f"code {code}: {odd} units on the odd pair"

        # the clock that each pair's mix_n transistor sees
        chosen = {device.drain: device.source for device in selects if levels[device.gate] == 1}
        assert (chosen["even_gate_n"], chosen["odd_gate_n"]) == expected_pairs[quadrant], f"code {code}"
    print("every code steers its units and chooses its clocks as the quadrant and weight say")


def test_decoder_levels_raise_on_a_short():
    devices = interp.cell_devices()
    shorted = devices + [interp.Device("Nshort", "n", "bit0", "c0", "vss")]
    with pytest.raises(interp.InterpError, match="joins vdd to vss"):
        interp.logic_levels(1, shorted)
    print("a decoder that fights itself raises")


def pwl_level(deck, name, instant):
    match = re.search(rf"^V{name} \S+ 0 pwl\((.*?)\)", deck, re.MULTILINE | re.DOTALL)
    values = [float(value) for value in match[1].replace("\n+", " ").split()]
    return np.interp(instant, values[0::2], values[1::2])


def test_deck_holds_each_code_through_its_window(tmp_path):
    corner = ngspice.Corner("tt", "tt", VDD, 25, 1, 1, 1)
    deck = interp.deck_text(corner, tmp_path / "header.spice", tmp_path / "cells.spice", offset=3)
    for slot in (0, 1, 31, 32, 77, 127, 128):
        start, stop = interp.window(slot)
        for name, code in (("data", slot % 128), ("edge", (slot + 35) % 128)):
            for index, bit in enumerate(interp.bits(code)):
                for instant in (start, stop - 1e-15):
                    assert pwl_level(deck, f"{name}_code{index}", instant) == pytest.approx(bit * VDD)
    assert deck.count(" phase_interp\n") == 2
    assert deck.count(" strongarm\n") == 4 and deck.count(" divider\n") == 1
    print("both codes hold through every window, and both instances carry their loads")


def test_a_doubled_edge_fails():
    data = columns(known_curve(), known_curve())
    start = np.nonzero(data["time"] > interp.window(30)[0] + 20e-12)[0][0]
    data["v(data_p)"][start:start + 40] = VDD - data["v(data_p)"][start:start + 40]
    with pytest.raises(interp.InterpError, match="data_p crosses mid-rail twice"):
        interp.measure(data)
    print("an output with a glitch inside a window raises")


def test_plot_reads_four_corners_and_fails_on_a_missing_one(known_run, tmp_path):
    for corner in interp.CORNERS:
        folder = tmp_path / corner / "spec" / "phase_interp" / corner
        folder.mkdir(parents=True)
        interp.write_table(folder / interp.TABLE, known_run)
    path = interp.plot(interp.corner_folders(tmp_path), tmp_path / "plot.png", "test run")
    assert path.stat().st_size > 1000
    (tmp_path / "ff_cold" / "spec" / "phase_interp" / "ff_cold" / interp.TABLE).unlink()
    with pytest.raises(interp.InterpError, match="ff_cold"):
        interp.corner_folders(tmp_path)
    print("the plot is drawn from four corners, and a missing corner raises")


def test_front_guesses_follow_code_and_clocks():
    start = interp.front_guesses(0, VDD)
    assert start["mix_p"] == pytest.approx(VDD - 0.3) and start["mix_n"] == pytest.approx(VDD)
    assert start["third_amp_p"] == pytest.approx(interp.AMPLIFIER_LOW) and start["third_amp_n"] == VDD
    flipped = interp.front_guesses(0, VDD, {"ck_0": True, "ck_90": True, "ck_180": False, "ck_270": False})
    assert flipped["mix_n"] == pytest.approx(VDD - 0.3) and flipped["third_amp_p"] == VDD
    balanced = interp.front_guesses(48, VDD)
    assert balanced["mix_p"] == pytest.approx(balanced["mix_n"])
    assert balanced["first_amp_p"] == balanced["first_amp_n"] == pytest.approx(VDD - interp.AMPLIFIER_MIDDLE)
    lines = interp.decoder_nodesets("xdata", 48, VDD)
    assert any(line.startswith(".nodeset v(xdata.steer0)=") for line in lines)
    assert any(line.startswith(".nodeset v(xdata.first_amp_p)=") for line in lines)
    print("the mixing path starts on the side that the code and the clocks pull down, or balanced at code 48")
