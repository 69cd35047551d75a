"""Transistor lane run: operating point, clock placement and measurements"""

import re

import numpy as np
import pytest

from angus import lanesim, prbs

UI = lanesim.UI
PERIOD = lanesim.CLOCK_PERIOD
STEP = 0.25e-12

# log excerpts, verbatim from lane runs at tt
HEAD = """
Note: No compatibility mode selected!


Circuit: * angus transistor lane

Warning: Model issue on line 419 :
  .model pmos_slvt bsimcmg_va type=-1 version=107 bulkmod=1 igcmod=1 igbmo ...
unrecognized parameter (version) - ignored
unrecognized parameter (nseg) - ignored

"""
OP_TABLE = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
tx_p                                         0
ch_p                                     0.475
"""
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
SOURCE = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
          "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
          "Note: Starting source stepping\nNote: Source stepping completed\n")
RUSAGE = """Total elapsed time (seconds) = 190.796 
Total iterations = 42700
Transient iterations = 42684
Circuit Equations = 2688
Transient timepoints = 14023
Accepted timepoints = 14023
Rejected timepoints = 0
Total analysis time (seconds) = 190.681
Matrix load time = 166.199
Matrix synchronize time = 0
Matrix reorder time = 0.0151701
Matrix factor time = 11.7115
Matrix solve time = 4.09685
Transient analysis time = 190.413
Transient load time = 166
"""


@pytest.mark.parametrize("log, method", [
    (HEAD + OP_TABLE, "direct"),
    (HEAD + GMIN + OP_TABLE, "gmin stepping"),
    (HEAD + SOURCE + OP_TABLE, "source stepping"),
], ids=["direct", "gmin", "source"])
def test_op_method_of_real_logs(log, method):
    print(f"operating point found by {method}")
    assert lanesim.op_method(log) == method


@pytest.mark.parametrize("log", [
    HEAD,
    "",
    HEAD + "Initial Transient Solutoin\n",
    HEAD + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    "Note: Starting source stepping\n" + OP_TABLE,
], ids=["no operating point", "empty", "garbled table", "stepping never completed"])
def test_op_method_fails_without_a_method(log):
    print("a log that names no method must raise")
    with pytest.raises(lanesim.LaneError):
        lanesim.op_method(log)


def test_rusage_split():
    print("operating point time is the analysis time less the transient")
    usage = lanesim.read_rusage(HEAD + OP_TABLE + RUSAGE)
    assert usage["analysis_s"] == pytest.approx(190.681)
    assert usage["transient_s"] == pytest.approx(190.413)
    assert usage["op_s"] == pytest.approx(0.268)
    assert usage["load_s"] == pytest.approx(166.199)
    assert usage["accepted"] == 14023
    with pytest.raises(lanesim.LaneError):
        lanesim.read_rusage(HEAD + OP_TABLE + RUSAGE.replace("Transient analysis time", "Transient time"))
    with pytest.raises(lanesim.LaneError, match="Matrix load time = '166.1.99'"):
        lanesim.read_rusage(HEAD + OP_TABLE + RUSAGE.replace("= 166.199", "= 166.1.99"))


def source_crossings(line, vdd, stop=3e-9):
    """Upward vdd/2 crossings of a pulse source card, from its own parameters."""
    words = re.search(r"pulse\(([^)]*)\)", line)[1].split()
    first, second, delay, rise, fall, width, period = (float(word) for word in words)
    assert first == 0 and second == vdd, "only an upward pulse starts with a rising edge"
    return delay + rise / 2 + period * np.arange(0, int(stop / period))


@pytest.mark.parametrize("sample, clock_delay", [(2362.75e-12, 11.62e-12), (2300.0e-12, 30.0e-12),
                                                 (2255.5e-12, 4.0e-12)])
def test_clock_source_crosses_clock_delay_before_each_sample(sample, clock_delay):
    print(f"sample {sample * 1e12:.2f} ps, clock delay {clock_delay * 1e12:.2f} ps")
    delay = lanesim.clock_source_delay(sample, clock_delay)
    assert 0 <= delay < PERIOD
    lines, levels = lanesim.clock_sources(0.7, delay, 0.0)
    crossings = source_crossings(lines[0], 0.7)
    offset = (sample - crossings) / PERIOD
    assert np.allclose(offset - np.round(offset), clock_delay / PERIOD, atol=1e-9)


def test_clock_source_delay_known_value_and_sign():
    print("the first lane bench's tt placement: 93.63 ps, and a swapped sign misses it")
    delay = lanesim.clock_source_delay(2362.75e-12, 11.62e-12)
    assert delay == pytest.approx(93.63e-12, abs=1e-15)
    swapped = (2362.75e-12 + 11.62e-12 - lanesim.CLOCK_EDGE / 2) % PERIOD
    assert abs(swapped - delay) > 20e-12
    with pytest.raises(lanesim.LaneError):
        lanesim.clock_source_delay(2362.75e-12, -11.62e-12)


def test_clock_phases_and_reset_levels():
    print("quadrature phases in order, in-phase clocks low and ck_q_n high until the start")
    start = 1.0e-9
    lines, levels = lanesim.clock_sources(0.7, 93.63e-12, start)
    cards = {line.split()[0][5:]: line for line in lines if line.startswith("Vsrc_")}
    assert levels == {"ck_i_p": False, "ck_i_n": False, "ck_q_p": False, "ck_q_n": True}
    first = {net: source_crossings(cards[net], 0.7)[0] for net in ("ck_i_p", "ck_q_p", "ck_i_n")}
    assert all(value >= start for value in first.values())
    assert all(value < start + PERIOD + lanesim.CLOCK_EDGE / 2 for value in first.values())
    assert (first["ck_q_p"] - first["ck_i_p"]) % PERIOD == pytest.approx(UI / 2, abs=1e-15)
    assert (first["ck_i_n"] - first["ck_i_p"]) % PERIOD == pytest.approx(UI, abs=1e-15)

    # ck_q_n falls as ck_q_p rises, then runs as its complement
    words = re.search(r"pulse\(([^)]*)\)", cards["ck_q_n"])[1].split()
    assert float(words[0]) == 0.7 and float(words[1]) == 0
    assert float(words[2]) == pytest.approx(first["ck_q_p"] - lanesim.CLOCK_EDGE / 2, abs=1e-15)


def test_main_cursor_delay():
    print("a pulse delay is kept, a bare phase moves past the bulk delay")
    bulk = 1.90439e-9
    assert lanesim.main_cursor_delay(2062.75e-12, bulk) == pytest.approx(2062.75e-12)
    moved = lanesim.main_cursor_delay(62.75e-12, bulk)
    assert moved >= bulk + UI
    assert moved < bulk + UI + PERIOD
    assert ((moved - 62.75e-12) / PERIOD) == pytest.approx(round((moved - 62.75e-12) / PERIOD))


def test_plan_places_lead_in_release_and_stop():
    print("first counted bit after the lead-in, reset release just before it, stop after the last word")
    plan = lanesim.plan_run(2062.75e-12, 11.62e-12, 1.90439e-9, lead_in_bits=16, counted_words=16)
    assert plan.first_counted == pytest.approx(lanesim.PATTERN_START + 2062.75e-12 + 16 * UI)
    assert 0 < plan.first_counted - plan.release <= PERIOD
    release_phase = (plan.release - plan.even_source_delay) % PERIOD
    assert release_phase == pytest.approx(1.5 * UI, abs=1e-15)
    last_read = plan.first_counted + 15 * lanesim.WORD_PERIOD + lanesim.READ_LATENCY
    assert last_read < plan.stop < last_read + 2 * UI
    assert plan.bits_sent * UI + lanesim.PATTERN_START > plan.stop
    late = lanesim.plan_run(2062.75e-12, 100e-12, 1.90439e-9)
    assert late.first_counted - 100e-12 - late.release == pytest.approx(UI / 2 + lanesim.CLOCK_EDGE / 2)
    assert (late.release - late.even_source_delay) % PERIOD == pytest.approx(1.5 * UI, abs=1e-15)
    odd = lanesim.plan_run(2062.75e-12, 11.62e-12, 1.90439e-9, lead_in_bits=15)
    assert odd.lead_in_bits == 16
    with pytest.raises(lanesim.LaneError):
        lanesim.plan_run(2062.75e-12, 11.62e-12, 1.90439e-9, counted_words=15)


@pytest.mark.parametrize("shift, expected", [(16, 16), (20, 20), (16 + 127, 16)])
def test_opening_bit(shift, expected):
    print(f"shift {shift} opens the counted stream with bit {expected}")
    assert lanesim.opening_bit(shift, 16, 190) == expected


@pytest.mark.parametrize("shift", [14, 0, 30, 100])
def test_opening_bit_outside_the_plan_fails(shift):
    print(f"shift {shift} is inside the lead-in or past the first word")
    with pytest.raises(lanesim.LaneError):
        lanesim.opening_bit(shift, 16, 190)


def test_start_nodesets_follow_codes_and_clocks():
    print("trim DAC inverters follow the code bits, clock buffers follow the clock levels")
    levels = {"ck_i_p": False, "ck_i_n": False, "ck_q_p": False, "ck_q_n": True}
    codes = {"ctle_code": 15, "trim_even": -1, "trim_odd": 5, "trim_range": 1, "path_code": 0}
    lines = lanesim.start_nodesets(0.7, codes, levels)
    guesses = {re.search(r"v\((.+)\)", line)[1]: float(line.split("=")[1]) for line in lines}
    even, odd = "xlane.xeven.xtrim", "xlane.xodd.xtrim"
    assert [guesses[f"{even}.bitb{index}"] for index in range(6)] == [0.0] * 6
    assert [guesses[f"{even}.drive_p{index}"] for index in range(7)] == [0.7] * 6 + [0.0]
    assert [guesses[f"{even}.drive_n{index}"] for index in range(7)] == [0.0] * 6 + [0.7]
    assert [guesses[f"{odd}.bitb{index}"] for index in range(6)] == [0.0, 0.7, 0.0, 0.7, 0.7, 0.7]
    assert guesses[f"{odd}.tb6"] == 0.7 and guesses[f"{even}.tb6"] == 0.0
    assert f"{odd}.clip" not in guesses and f"{odd}.fine" not in guesses
    assert guesses[f"{odd}.top_p"] == pytest.approx(lanesim.TRIM_CENTRE * 0.7)
    assert guesses["xlane.ckq_n"] == 0.7 and guesses["xlane.xbuf_q_n.mid"] == 0.0
    assert guesses["xlane.ck_even"] == 0.0 and guesses["xlane.xbuf_i_p.mid"] == 0.7


def test_control_sources_and_code_range():
    print("two's complement trims on DC sources, codes out of range refused")
    lines = lanesim.control_sources(0.7, {"ctle_code": 6, "trim_even": -2, "trim_odd": 3, "trim_range": 0,
                                          "path_code": 0})
    levels = {line.split()[1]: float(line.split()[3]) for line in lines}
    assert [levels[f"code{index}"] for index in range(4)] == [0, 0.7, 0.7, 0]
    assert [levels[f"te{index}"] for index in range(7)] == [0] + [0.7] * 6
    assert [levels[f"to{index}"] for index in range(7)] == [0.7, 0.7, 0, 0, 0, 0, 0]
    assert levels["mute"] == 0 and levels["zero"] == 0
    for bad in ({"ctle_code": 16}, {"trim_even": 64}, {"trim_odd": -65}, {"trim_range": 2}):
        codes = {"ctle_code": 15, "trim_even": 0, "trim_odd": 0, "trim_range": 0, "path_code": 0, **bad}
        with pytest.raises(lanesim.LaneError):
            lanesim.control_sources(0.7, codes)
    with pytest.raises(lanesim.LaneError):
        lanesim.control_sources(0.7, {"ctle_code": 15, "trim_even": 0, "trim_odd": 0, "path_code": 0})


@pytest.mark.parametrize("code, bits", [(0, [0] * 8), (1, [1] + [0] * 7), (-1, [1] * 8),
                                        (127, [1] * 7 + [0]), (-128, [0] * 7 + [1]), (-91, [1, 0, 1, 0, 0, 1, 0, 1])])
def test_path_code_on_its_pins(code, bits):
    print(f"path code {code} drives path0..path7 as {bits}")
    codes = {"ctle_code": 3, "trim_even": 0, "trim_odd": 0, "trim_range": 0, "path_code": code}
    levels = {line.split()[1]: float(line.split()[3]) for line in lanesim.control_sources(0.7, codes)}
    assert [levels[f"path{index}"] for index in range(8)] == [0.7 * bit for bit in bits]


def test_path_code_missing_or_out_of_range_fails():
    print("a missing path code is an error, never a default, and so are -129 and 128")
    codes = {"ctle_code": 3, "trim_even": 0, "trim_odd": 0, "trim_range": 0}
    with pytest.raises(lanesim.LaneError, match="path_code"):
        lanesim.control_sources(0.7, codes)
    with pytest.raises(KeyError):
        lanesim.path_nodesets(codes)
    for bad in (-129, 128):
        with pytest.raises(lanesim.LaneError):
            lanesim.control_sources(0.7, {**codes, "path_code": bad})


def test_path_dac_nodesets_follow_the_code_after_the_lane(tmp_path):
    print("path DAC buffers: bar low and on at the cascode level for each set bit, after the lane's instance")
    codes = {"ctle_code": 3, "trim_even": 0, "trim_odd": 0, "trim_range": 0, "path_code": -126}
    lines = lanesim.path_nodesets(codes)
    guesses = {re.search(r"v\((.+)\)", line)[1]: float(line.split("=")[1]) for line in lines}
    bits = [0, 1, 0, 0, 0, 0, 0, 1]
    assert [guesses[f"xlane.xpath.bar{index}"] for index in range(8)] == [0.0 if bit else lanesim.PATH_CAS for bit in bits]
    assert [guesses[f"xlane.xpath.on{index}"] for index in range(8)] == [lanesim.PATH_CAS if bit else 0.0 for bit in bits]
    clocks = lanesim.clock_sources(0.7, 10e-12, 2e-9)
    corner = lanesim.ngspice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0)
    deck = lanesim.deck_text(corner, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "sources.sp",
                             codes, clocks, 3e-9, 12e-9, "lane.txt", lanesim.SAVES).splitlines()
    instance = next(index for index, line in enumerate(deck) if line.startswith("Xlane "))
    placed = [index for index, line in enumerate(deck) if line.startswith(".nodeset v(xlane.xpath.")]
    assert len(placed) == 16 and min(placed) > instance


def test_lane_ports_hold_the_path_code_after_trim_range():
    print("the lane's port list matches blocks/lane.sp, path0..path7 after trim_range")
    text = (lanesim.ROOT / "blocks" / "lane.sp").read_text()
    header = re.search(r"^\.subckt lane (.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)[1]
    ports = header.replace("\n+", " ").split()
    listed = lanesim.LANE_PORTS.split()
    assert len(ports) == len(listed)
    assert listed[listed.index("trim_range") + 1:listed.index("trim_range") + 9] == [f"path{index}" for index in range(8)]
    assert ports[ports.index("trim_range") + 1:ports.index("trim_range") + 9] == [f"path{index}" for index in range(8)]


def square(time, delay, vdd=0.7, period=2 * UI):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def test_clock_delay_of_a_buffer():
    print("buffer delay, non-inverting and inverting")
    time = np.arange(0, 2e-9, STEP)
    source = square(time, 10e-12)
    assert lanesim.clock_delay(time, source, square(time, 22e-12), 0.7) == pytest.approx(12e-12, abs=0.5e-12)
    assert lanesim.clock_delay(time, source, square(time, 15e-12), 0.7) == pytest.approx(5e-12, abs=0.5e-12)

    # an inverting buffer makes the next rising edge half a period later
    inverted = 0.7 - square(time, 22e-12)
    assert lanesim.clock_delay(time, source, inverted, 0.7) == pytest.approx(12e-12 + UI, abs=0.5e-12)


def test_clock_delay_fails_without_edges():
    print("a buffer output that never rises")
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(lanesim.LaneError):
        lanesim.clock_delay(time, square(time, 10e-12), np.zeros_like(time), 0.7)


def test_mean_level():
    print("mean level of a known waveform, to its end and over a window")
    time = np.arange(0, 1e-9, STEP)
    level = np.where(time < 0.5e-9, -0.2, 0.003)
    assert lanesim.mean_level(time, level, 0.5e-9) == pytest.approx(0.003, rel=1e-3)
    assert lanesim.mean_level(time, -level, 0.5e-9) == pytest.approx(-0.003, rel=1e-3)
    assert lanesim.mean_level(time, level, 0.25e-9, 0.75e-9) == pytest.approx((-0.2 + 0.003) / 2, rel=1e-3)
    with pytest.raises(lanesim.LaneError):
        lanesim.mean_level(time, level, 2e-9)
    with pytest.raises(lanesim.LaneError):
        lanesim.mean_level(time, level, 0.5e-9, 0.4e-9)
    with pytest.raises(lanesim.LaneError):
        lanesim.mean_level(time, np.full_like(time, np.nan), 0.5e-9)


def test_measure_fails_on_a_short_or_garbled_run(tmp_path):
    print("a waveform file that is missing a column, ends early or never switches must raise")
    corner = lanesim.ngspice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.0)
    plan = lanesim.plan_run(2062.75e-12, 11.62e-12, 1.90439e-9)
    log = lanesim.ngspice.Result(HEAD + OP_TABLE + RUSAGE, 190.8)
    lane = lanesim.LaneJob(None, plan, corner, tmp_path, "lane")
    def write(names, moments):
        rows = [" ".join([f"{moment:.6e}"] + ["0.35"] * len(names)) for moment in moments]
        (tmp_path / "lane.txt").write_text(" ".join(["time", *names]) + "\n" + "\n".join(rows) + "\n")

    time = np.arange(0, plan.stop + 10e-12, 1e-12)
    write(lanesim.SAVES[:-1], time)
    with pytest.raises(lanesim.LaneError, match="no column 'i\\(vdd\\)'"):
        lanesim.measure(lane, log)
    write(lanesim.SAVES, time[time < plan.stop / 2])
    with pytest.raises(lanesim.LaneError, match="end"):
        lanesim.measure(lane, log)

    # a whole run whose clock and outputs never switch
    write(lanesim.SAVES, time)
    with pytest.raises(lanesim.LaneError):
        lanesim.measure(lane, log)


# A synthetic lane run with known figures

KNOWN = {"amplitude": 0.1, "post_cursor": 0.25, "edge_ui": 1.0, "pad_offset": 3e-3, "pad_drift": 10e-3,
         "pad_swing": 0.2, "load": 2e-3, "load_rise": 1e-3, "errors": (5, 40, 77)}


def ramp_steps(times, levels, edge):
    """Corners of a waveform that holds levels[k] and moves linearly, over edge, at times[k] to levels[k + 1]."""
    corners = np.column_stack([np.asarray(times) - edge / 2, np.asarray(times) + edge / 2]).ravel()
    values = np.column_stack([levels[:-1], levels[1:]]).ravel()
    return corners, values


def write_known_run(folder, plan, vdd=0.7, name="lane"):
    """A wrdata file of a whole lane run whose figures are known, and those figures.

    Bit n of the pattern is centred at the slicer input at PATTERN_START + sample_time + n UI.
    The slicer input is NRZ with a post-cursor and linear edges centred on the bit boundaries,
    so its eye is 2 A (1 - c) tall and 1 - c e / 2 UI wide. The demux words carry the pattern
    from the planned first counted bit, with a few bits flipped. The supply current rises
    linearly, so that no two UIs draw the same charge, and the pad level drifts for the same
    reason.
    """
    bits = prbs.prbs7(plan.bits_sent + 8)
    symbols = 2.0 * bits - 1
    centres = lanesim.PATTERN_START + plan.sample_time + np.arange(bits.size) * UI
    first = plan.first_counted
    start = first - UI / 2
    end = plan.stop

    # slicer input and pads
    previous = np.concatenate(([-1.0], symbols[:-1]))
    slicer = KNOWN["amplitude"] * (symbols + KNOWN["post_cursor"] * previous)
    slicer_time, slicer_volts = ramp_steps(centres[:-1] + UI / 2, slicer, KNOWN["edge_ui"] * UI)
    pad_time, pad_volts = ramp_steps(centres[:-1] + UI / 2, KNOWN["pad_swing"] * symbols, KNOWN["edge_ui"] * UI)

    # clk_2g rises at each word's read instant and dout changes on its falling edges
    reads = first + lanesim.READ_LATENCY + np.arange(-4, plan.counted_words + 1) * lanesim.WORD_PERIOD
    edge = 15e-12
    clock_time = np.sort(np.concatenate([reads - edge / 2, reads + edge / 2,
                                         reads + lanesim.WORD_PERIOD / 2 - edge / 2,
                                         reads + lanesim.WORD_PERIOD / 2 + edge / 2]))
    clock_volts = np.tile([0.0, vdd, vdd, 0.0], reads.size)
    received = bits[plan.lead_in_bits + np.arange(-4 * 8, plan.counted_words * 8)].copy()
    for position in KNOWN["errors"]:
        received[4 * 8 + position] ^= 1
    words = received.reshape(-1, 8)
    order = [0, 2, 4, 6, 1, 3, 5, 7]
    changes = reads - lanesim.WORD_PERIOD / 2

    # one time base that holds every corner
    grid = np.arange(0.0, end, 5e-12)
    time = np.unique(np.round(np.concatenate([grid, [end], slicer_time, pad_time, clock_time,
                                              changes - 5e-12, changes + 5e-12]), 18))
    time = time[(time >= 0) & (time <= end)]
    columns = {}
    differential = np.interp(time, slicer_time, slicer_volts)
    columns["v(xlane.sl_p)"] = 0.45 + differential / 2
    columns["v(xlane.sl_n)"] = 0.45 - differential / 2
    pad = (KNOWN["pad_offset"] + KNOWN["pad_drift"] * (time - start) / (prbs.PERIOD * UI)
           + np.interp(time, pad_time, pad_volts))
    columns["v(pad_p)"] = 0.475 + pad / 2
    columns["v(pad_n)"] = 0.475 - pad / 2
    columns["v(clk_2g)"] = np.interp(time, clock_time, clock_volts)
    for pin in range(8):
        levels = vdd * words[:, order[pin]]
        corners, values = ramp_steps(changes[1:len(levels)], levels, 10e-12)
        columns[f"v(dout{pin})"] = np.interp(time, corners, values)
    window = plan.counted_words * lanesim.WORD_BITS * UI
    columns["i(vdd)"] = -(KNOWN["load"] + KNOWN["load_rise"] * (time - start) / window)
    table = np.column_stack([time] + [columns.get(save, np.zeros_like(time)) for save in lanesim.SAVES])
    header = " ".join(["time", *lanesim.SAVES])
    np.savetxt(folder / f"{name}.txt", table, fmt="%.12e", header=header, comments="")

    # figures worked by hand
    height = 2 * KNOWN["amplitude"] * (1 - KNOWN["post_cursor"])
    return {
        "errors": len(KNOWN["errors"]),
        "bits": plan.counted_words * lanesim.WORD_BITS,
        "eye_height_v": height,
        "eye_width_ui": 1 - KNOWN["post_cursor"] * KNOWN["edge_ui"] / 2,
        "energy_pj": vdd * (KNOWN["load"] + KNOWN["load_rise"] / 2) * UI * 1e12,
        "pad_mean_v": KNOWN["pad_offset"] + KNOWN["pad_drift"] / 2 + KNOWN["pad_swing"] / prbs.PERIOD,
        "lead_in_bits": plan.lead_in_bits,
    }


def known_lane(folder):
    corner = lanesim.ngspice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.0)
    plan = lanesim.plan_run(2062.75e-12, 11.62e-12, 1.90439e-9)
    job = lanesim.ngspice.Job(None, None, folder / "lane.sp", folder / "lane.log", "lane_complete")
    return lanesim.LaneJob(job, plan, corner, folder, "lane")


def test_measure_a_run_with_known_figures(tmp_path):
    print("a synthetic run: 3 planted errors, a 150 mV by 0.875 UI eye, a rising supply current, a drifting pad")
    lane = known_lane(tmp_path)
    expected = write_known_run(tmp_path, lane.plan)
    log = lanesim.ngspice.Result(HEAD + OP_TABLE + RUSAGE, 190.8)
    found = lanesim.measure(lane, log)
    print("   ".join(f"{key} {found[key]:.6g} (expect {value:.6g})" for key, value in expected.items()))
    assert found["errors"] == expected["errors"]
    assert found["bits"] == expected["bits"]
    assert found["lead_in_bits"] == expected["lead_in_bits"]
    assert found["eye_height_v"] == pytest.approx(expected["eye_height_v"], abs=0.5e-3)
    assert found["eye_width_ui"] == pytest.approx(expected["eye_width_ui"], abs=0.005)
    assert found["energy_pj"] == pytest.approx(expected["energy_pj"], rel=1e-6)
    assert found["pad_mean_v"] == pytest.approx(expected["pad_mean_v"], abs=1e-6)
    assert found["op_method"] == "direct"
    assert found["deck"] == str(tmp_path / "lane.sp")


def test_bulk_delay_of_a_channel(tmp_path):
    print("the bulk delay is the longest delay line of the channel netlist; a garbled one fails")
    assert lanesim.bulk_delay(lanesim.ROOT / "bench" / "channel.sp") == pytest.approx(1.90439e-9, rel=1e-12)
    path = tmp_path / "channel.sp"
    path.write_text("* bulk delay td=2 ns\nT1 a 0 b 0 z0=50 td=1.2e-10\nT2 c 0 d 0 z0=50 TD = 9.5e-10\n"
                    "T3 e 0 f 0 z0=50 td=3e-11 $ td=1e-9 before the trim\n")
    assert lanesim.bulk_delay(path) == pytest.approx(9.5e-10, rel=1e-12)
    for text, words in (("T1 a 0 b 0 z0=50 td=1.9n\n", "not a plain number"),
                        ("T1 a 0 b 0 z0=50 td=1.9.4e-9\n", "not a plain number"),
                        ("T1 a 0 b 0 z0=50 td=-1.9e-9\n", "delay of -1.9e-9 s"),
                        ("R1 a b 50\n", "no delay line")):
        path.write_text(text)
        with pytest.raises(lanesim.LaneError, match=words) as caught:
            lanesim.bulk_delay(path)
        assert str(path) in str(caught.value)
    with pytest.raises(lanesim.LaneError, match="cannot be read"):
        lanesim.bulk_delay(tmp_path / "missing.sp")


def test_decks_include_the_channel_in_use(tmp_path, monkeypatch):
    print("use_channel names the channel of every deck and gives its delay; one without a delay line is refused")
    monkeypatch.setattr(lanesim, "CHANNEL", lanesim.CHANNEL)
    assert lanesim.channel_path() == lanesim.ROOT / "bench" / "channel.sp"
    longer = tmp_path / "long.sp"
    longer.write_text(".subckt channel a b c d\nT1 a 0 c 0 z0=50 td=2.7e-9\n.ends channel\n")
    assert lanesim.use_channel(longer) == pytest.approx(2.7e-9)
    assert lanesim.channel_path() == longer.resolve()
    codes = {"ctle_code": 3, "trim_even": 0, "trim_odd": 0, "trim_range": 0, "path_code": 0}
    corner = lanesim.ngspice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0)
    clocks = lanesim.clock_sources(0.7, 10e-12, 2e-9)
    text = lanesim.deck_text(corner, "h.sp", "c.sp", "s.sp", codes, clocks, 3e-9, 12e-9, "out.txt", lanesim.SAVES)
    assert f".include {longer.resolve()}" in text and "bench/channel.sp" not in text
    broken = tmp_path / "broken.sp"
    broken.write_text("R1 a b 50\n")
    with pytest.raises(lanesim.LaneError, match="no delay line"):
        lanesim.use_channel(broken)
    assert lanesim.channel_path() == longer.resolve()


def test_amplifier_nodesets_follow_the_scan_input():
    print("scan low: scan_b at vdd, the full-gain tails at the bias, the scan tails grounded; scan high the reverse")
    low = {re.search(r"v\((.+)\)", line)[1]: float(line.split("=")[1]) for line in lanesim.amplifier_nodesets(0.7)}
    high = {re.search(r"v\((.+)\)", line)[1]: float(line.split("=")[1])
            for line in lanesim.amplifier_nodesets(0.7, scan=True)}
    assert low == {"xlane.xla.scan_b": 0.7, "xlane.xla.g_full": lanesim.LA_BIAS, "xlane.xla.g_scan": 0.0}
    assert high == {"xlane.xla.scan_b": 0.0, "xlane.xla.g_full": 0.0, "xlane.xla.g_scan": lanesim.LA_BIAS}
