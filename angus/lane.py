"""Lane bench"""

import argparse
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from angus import compare, energy, eye, prbs, sampling, tx, waves

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["termination", "ctle_stage", "limiting_amp", "trim_dac", "strongarm",
          "sr_latch", "latch", "divider", "clock_buffer"]
PARENTS = ["ctle", "slicer", "demux", "lane"]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
LEAD_IN_BITS = 40
COUNTED_WORDS = 17
PIPELINE = 1.5e-9
PATTERN_START = 0.3e-9
RESET_RELEASE = 0.6e-9
PAD_CAP = 150e-15
DC_BLOCK = 100e-9

# Fixed codes until the logic trains them. The CTLE code is the one whose
# slicer-input eye was widest in the ctle bench; the trims sit at zero in the
# fine range.
CTLE_CODE = 15
TRIM_EVEN = 0
TRIM_ODD = 0
TRIM_COARSE = 0


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float


def corner_from_environment():
    """The corner that signoff set, or typical when run by hand."""
    return Corner(
        name=os.environ.get("SIGNOFF_CORNER", "tt"),
        process=os.environ.get("SIGNOFF_PROCESS", "tt"),
        vdd=float(os.environ.get("SIGNOFF_VDD", "0.7")),
        temp=float(os.environ.get("SIGNOFF_TEMP", "25")),
        res_scale=float(os.environ.get("SIGNOFF_RES_SCALE", "1.0")),
        cap_scale=float(os.environ.get("SIGNOFF_CAP_SCALE", "1.0")),
        wire_scale=float(os.environ.get("SIGNOFF_WIRE_SCALE", "1.0")),
    )


def own_header(corner, folder):
    """A corner header like signoff's, for runs made by hand."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = folder / "header.spice"
    path.write_text(
        f"* {corner.name}\n"
        f".include {pdk}/asap7/models/ngspice/{MODELS[corner.process]}\n"
        f".temp {corner.temp}\n.param vdd={corner.vdd}\n"
        f".param res_scale={corner.res_scale}\n.param cap_scale={corner.cap_scale}\n"
        f".param wire_scale={corner.wire_scale}\n")
    return path


def own_netlist(folder, transistor_blocks):
    """Leaf cells from cells/ where named, else their behavioural twins."""
    parts = []
    for name in LEAVES:
        source = ROOT / ("cells" if name in transistor_blocks else "behavioural") / f"{name}.sp"
        if not source.exists():
            raise SystemExit(f"lane: {source} is missing")
        parts.append(source.read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def spiceinit(folder):
    """ngspice's start-up file, unless signoff already points to one."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def bits_of(code, width=6):
    """Two's complement bits of a code, least significant first."""
    return [(code >> index) & 1 for index in range(width)]


def control_sources(corner):
    """DC levels for the codes, trims and mute."""
    lines = []
    levels = {f"code{index}": bit for index, bit in enumerate(bits_of(CTLE_CODE, 4))}
    levels.update({f"te{index}": bit for index, bit in enumerate(bits_of(TRIM_EVEN))})
    levels.update({f"to{index}": bit for index, bit in enumerate(bits_of(TRIM_ODD))})
    levels.update(trim_range=TRIM_COARSE, mute=0)
    for net, bit in levels.items():
        lines.append(f"V{net} {net} 0 {corner.vdd if bit else 0}")
    return lines


def clock_sources(corner, first_edge):
    """Four 8 GHz phases behind 50 ohm with 15 ps edges."""
    lines = []
    offsets = {"ck_i_p": 0.0, "ck_q_p": UI / 2, "ck_i_n": UI, "ck_q_n": 3 * UI / 2}
    for net, offset in offsets.items():
        delay = (first_edge + offset) % CLOCK_PERIOD
        high = CLOCK_PERIOD / 2 - 15e-12
        lines.append(f"Vsrc_{net} src_{net} 0 pulse(0 {corner.vdd} {delay:.4e} 15p 15p {high:.4e} {CLOCK_PERIOD:.4e})")
        lines.append(f"Rsrc_{net} src_{net} {net} 50")
    return lines


def deck_text(corner, header, netlist, sources, first_edge, stop, outputs, saves):
    """The whole lane with bench transmitter, DC blocks, channel and pads."""
    # release reset on a falling edge of ck_q_p, away from the edges that clock the dividers
    release = first_edge + 1.5 * UI + CLOCK_PERIOD * round((RESET_RELEASE - first_edge - 1.5 * UI) / CLOCK_PERIOD)
    lane_ports = ("pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n rst_n code0 code1 code2 code3 mute "
                  "te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 trim_range "
                  "dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 clk_2g vdd 0")
    lines = [
        "* Angus lane bench",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'blocks' / name}.sp" for name in PARENTS],
        f".include {ROOT / 'bench' / 'channel.sp'}",
        "",
        "* transmitter and DC blocks",
        f".include {sources}",
        "Rtx_p tx_p txo_p 50",
        "Rtx_n tx_n txo_n 50",
        f"Cblock_p txo_p ch_p {DC_BLOCK}",
        f"Cblock_n txo_n ch_n {DC_BLOCK}",
        f"Cpad_tx_p ch_p 0 {PAD_CAP}",
        f"Cpad_tx_n ch_n 0 {PAD_CAP}",
        "Xchannel ch_p ch_n pad_p pad_n channel",
        f"Cpad_rx_p pad_p 0 {PAD_CAP}",
        f"Cpad_rx_n pad_n 0 {PAD_CAP}",
        "",
        "* supply, reset and controls",
        f"Vdd vdd 0 {corner.vdd}",
        f"Vrst rst_n 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {corner.vdd})",
        *control_sources(corner),
        "",
        "* clocks",
        *clock_sources(corner, first_edge),
        "",
        f"Xlane {lane_ports} lane",
        "",
        "* Gear integration: with the trapezoidal rule the ss_hot run stalled at 166 ps",
        "* after its operating point needed source stepping.",
        ".option method=gear",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran 0.5p {stop:.4e} 0 1p",
        f"wrdata {outputs} {' '.join(saves)}",
        "echo lane_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def launch(deck, log):
    """Start one ngspice job in the deck's folder."""
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=handle,
                               stderr=subprocess.STDOUT)
    return process, handle, deck, log


def finish(job):
    """Wait for a job; any error, abort or missing end of run is fatal."""
    process, handle, deck, log = job
    process.wait()
    handle.close()
    text = Path(log).read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if process.returncode != 0 or bad or "lane_run_complete" not in text:
        reason = bad[0] if bad else f"exit code {process.returncode}" if process.returncode else "no end of run"
        raise SystemExit(f"lane: ngspice failed on {deck.name}: {reason}; see {log}")


def pulse_sources(path, start, amplitude=tx.LEG_AMPLITUDE):
    """A lone one-UI pulse on a zero baseline, with the transmitter's edges."""
    ramp = tx.EDGE_20_80 / 0.6
    time = [0.0, start, start + ramp, start + UI, start + UI + ramp]
    level = [0.0, 0.0, amplitude, amplitude, 0.0]
    path.write_text(f"Vtx_p tx_p 0 {tx.pwl_inline(time, level)}\n"
                    f"Vtx_n tx_n 0 {tx.pwl_inline(time, [-value for value in level])}\n")


def quiet_sources(path):
    path.write_text("Vtx_p tx_p 0 0\nVtx_n tx_n 0 0\n")


def best_phase(time, response, start):
    """Sampling delay after a bit's start that opens the peak-distortion eye most.

    The inner eye at each delay is the main cursor less every other cursor's
    magnitude. The delay returned is the middle of the span within 10 % of the
    best opening, which is less sensitive to the slicer's aperture than the
    peak itself.
    """
    delays = np.arange(0.0, time[-1] - start - 8 * UI, 0.25e-12)
    if delays.size == 0:
        raise SystemExit("lane: the pulse run is too short for a phase search")
    openings = []
    for delay in delays:
        cursors = np.interp(start + delay + UI * np.arange(-4, 24), time, response)
        main = cursors[4]
        openings.append(main - (np.abs(cursors).sum() - abs(main)))
    openings = np.array(openings)
    best = openings.max()
    if best <= 0:
        raise SystemExit(f"lane: the slicer-input pulse leaves no open eye (best {best * 1e3:.1f} mV)")
    good = delays[openings >= best - 0.1 * abs(best)]
    peak = delays[openings.argmax()]
    span = good[(good > peak - UI / 2) & (good < peak + UI / 2)]
    return 0.5 * (span.min() + span.max()), best


def clock_delay(time, source, buffered, vdd):
    """Delay from a clock pin's rising edge to the buffer output's next rising edge."""
    pins = sampling.crossings(time, source, vdd / 2, edge="rising")
    outs = sampling.crossings(time, buffered, vdd / 2, edge="rising")
    delays = []
    for edge in pins[2:]:
        later = outs[outs > edge]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise SystemExit("lane: no clock edge reached the slicer")
    return float(np.median(delays))


def mean_level(time, volts, start):
    """Time average of a waveform from start to its end."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    span = time >= start
    if time.shape != volts.shape or np.count_nonzero(span) < 2:
        raise SystemExit("lane: no waveform to average after the settle time")
    if not np.all(np.isfinite(volts[span])):
        raise SystemExit("lane: the waveform to average holds a NaN")
    return float(np.trapezoid(volts[span], time[span]) / (time[span][-1] - time[span][0]))


def lane_saves():
    return ["v(pad_p)", "v(pad_n)", "v(xlane.sl_p)", "v(xlane.sl_n)", "v(ck_i_p)", "v(xlane.ck_even)",
            "v(clk_2g)", *[f"v(dout{index})" for index in range(8)], "i(vdd)"]


def differential(data, positive, negative):
    return data[positive] - data[negative]


def plot_eye(path, time, volts, phase, settle, title):
    """Fold the slicer input on two UIs around the sampling instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = time >= settle
    folded = ((time[keep] - phase + UI) % (2 * UI)) - UI
    order = np.argsort(time[keep])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    jumps = np.nonzero(np.diff(folded[order]) < 0)[0] + 1
    for piece_time, piece_volts in zip(np.split(folded[order], jumps), np.split(volts[keep][order], jumps)):
        axes.plot(piece_time * 1e12, piece_volts * 1e3, color="tab:blue", linewidth=0.5, alpha=0.6)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def arguments():
    parser = argparse.ArgumentParser(description="Angus transistor lane with PRBS7 through the channel")
    parser.add_argument("--transistors", default="all",
                        help="leaf cells taken from cells/ when run by hand (comma list, all or none); "
                             "the rest come from behavioural/")
    parser.add_argument("--folder", help="run folder when run by hand")
    return parser.parse_args()


def main():
    options = arguments()
    corner = corner_from_environment()

    # find header, cells and run folder
    behavioural = False
    if "SIGNOFF_NETLIST" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        folder = Path(options.folder or ROOT / "build" / "lane" / corner.name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        chosen = {"all": set(LEAVES), "none": set()}.get(options.transistors)
        if chosen is None:
            chosen = set(options.transistors.split(","))
            unknown = chosen - set(LEAVES)
            if unknown:
                raise SystemExit(f"lane: unknown cells {sorted(unknown)}")
        header = own_header(corner, folder)
        netlist = own_netlist(folder, chosen)
        behavioural = chosen != set(LEAVES)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    print(f"lane: corner {corner.name}, {corner.vdd} V, {corner.temp} C, run folder {folder}", flush=True)

    # simulate a lone pulse and a quiet input with the clocks running
    pulse_start = 0.3e-9
    pulse_stop = pulse_start + 5.5e-9
    saves = ["v(xlane.sl_p)", "v(xlane.sl_n)", "v(ck_i_p)", "v(xlane.ck_even)"]
    jobs = []
    for name, write in (("pulse", lambda path: pulse_sources(path, pulse_start)), ("quiet", quiet_sources)):
        sources = folder / f"{name}_sources.sp"
        write(sources)
        deck = folder / f"{name}.sp"
        deck.write_text(deck_text(corner, header, netlist, sources, 0.0, pulse_stop, f"{name}.txt", saves))
        jobs.append(launch(deck, folder / f"{name}.log"))
    print("lane: pulse and quiet runs started", flush=True)
    for job in jobs:
        finish(job)
    pulse = waves.read_wrdata(folder / "pulse.txt")
    quiet = waves.read_wrdata(folder / "quiet.txt")
    response = differential(pulse, "v(xlane.sl_p)", "v(xlane.sl_n)") - np.interp(
        pulse["time"], quiet["time"], differential(quiet, "v(xlane.sl_p)", "v(xlane.sl_n)"))

    # place the sampling clock at the pulse's best phase
    delay, opening = best_phase(pulse["time"], response, pulse_start)
    pin_offset = float(sampling.crossings(pulse["time"], pulse["v(ck_i_p)"], corner.vdd / 2)[2] % CLOCK_PERIOD)
    buffer = clock_delay(pulse["time"], pulse["v(ck_i_p)"], pulse["v(xlane.ck_even)"], corner.vdd)
    print(f"lane: pulse opening {opening * 1e3:.1f} mV at {delay * 1e12:.2f} ps after the bit starts; "
          f"clock pin {pin_offset * 1e12:.2f} ps after its source, buffer {buffer * 1e12:.2f} ps", flush=True)

    # send PRBS7 after a lead-in and run the whole lane
    bits_needed = LEAD_IN_BITS + 8 * COUNTED_WORDS + round((delay + PIPELINE) / UI) + 16
    sent = prbs.prbs7(bits_needed)
    sources = folder / "lane_sources.sp"
    tx.write_sources(sources, sent, PATTERN_START)
    sample_time = PATTERN_START + delay
    first_edge = (sample_time - pin_offset - buffer) % CLOCK_PERIOD
    stop = PATTERN_START + bits_needed * UI
    deck = folder / "lane.sp"
    deck.write_text(deck_text(corner, header, netlist, sources, first_edge, stop, "lane.txt", lane_saves()))
    print(f"lane: {bits_needed} bits, {stop * 1e9:.2f} ns, first clock edge {first_edge * 1e12:.2f} ps", flush=True)
    finish(launch(deck, folder / "lane.log"))
    data = waves.read_wrdata(folder / "lane.txt")
    time = data["time"]

    # read the words and compare the serial stream with the pattern sent
    counted_from = PATTERN_START + delay + LEAD_IN_BITS * UI + PIPELINE
    outputs = {index: data[f"v(dout{index})"] for index in range(8)}
    read = sampling.sample_bits(time, data["v(clk_2g)"], outputs, corner.vdd, 0.0, edge="rising",
                                after=counted_from)
    words = np.column_stack([read[index] for index in range(8)])[:COUNTED_WORDS]
    if len(words) < COUNTED_WORDS:
        raise SystemExit(f"lane: only {len(words)} words after the lead-in, {COUNTED_WORDS} needed")
    received = sampling.serial_from_words(words)
    result = compare.compare(received, prbs.prbs7(prbs.PERIOD), min_bits=prbs.PERIOD)

    # eye at the slicer input, energy and pad level over the counted span
    slicer_input = differential(data, "v(xlane.sl_p)", "v(xlane.sl_n)")
    settle = PATTERN_START + delay + LEAD_IN_BITS * UI
    opening_eye = eye.eye(time, slicer_input, UI, [sample_time % UI], settle, reference=prbs.prbs7(prbs.PERIOD))
    window_bits = int((time[-1] - settle) / UI) - 1
    if behavioural:
        print("lane: energy not measured, because behavioural blocks draw no supply current", flush=True)
        energy_pj = None
    else:
        energy_pj = energy.energy_per_bit_pj(time, data["i(vdd)"], corner.vdd, settle, window_bits)
    pad_mean = mean_level(time, differential(data, "v(pad_p)", "v(pad_n)"), settle)
    source = "behavioural blocks" if behavioural else "schematic"
    plot_eye(folder / "eye.png", time, slicer_input, sample_time, settle,
             f"Slicer-input eye, {source}, {corner.name}, {result.bits} bits")

    # report
    print(f"sampling_delay_ps = {delay * 1e12:.3f}")
    print(f"clock_buffer_ps = {buffer * 1e12:.3f}")
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"eye_height_mv = {opening_eye.height_mv:.3f}")
    print(f"eye_width_ui = {opening_eye.width_ui:.4f}")
    if energy_pj is not None:
        print(f"energy_pj = {energy_pj:.4f}")
    print(f"pad_mean_mv = {pad_mean * 1e3:.3f}")
    print(f"simulated_bits = {bits_needed}")


if __name__ == "__main__":
    main()
