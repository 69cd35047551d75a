"""Transistor lane run"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from angus import compare, energy, eye, ngspice, prbs, sampling, tx, waves

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["ctle", "slicer", "demux", "lane"]

# the channel that every deck includes, bench/channel.sp unless use_channel names another
CHANNEL = ROOT / "bench" / "channel.sp"

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_BITS = 8
WORD_PERIOD = WORD_BITS * UI
CLOCK_EDGE = 15e-12
PAD_CAP = 150e-15
DC_BLOCK = 100e-9

# bit plan
# The slicer-input pulse at tt holds its main memory within 5 UI, and its post-cursors past
# 16 UI sum to 9 mV. The clocks are held in reset until 3 periods before the first counted
# bit, so the step limit sets the step while the data crosses the channel.
PATTERN_START = 0.1e-9
LEAD_IN_BITS = 16
COUNTED_WORDS = 16
CLOCK_LEAD = 3 * CLOCK_PERIOD

# demux timing at tt: from the sampling instant of a word's oldest bit to the
# clk_2g rising edge that reads the word
READ_LATENCY = 1095.9e-12
READ_MARGIN = UI

# trim DAC output at code 0, as a share of vdd
TRIM_CENTRE = 0.677

# trim code, two's complement on t0..t6
TRIM_WIDTH = 7
TRIM_LOW = -(1 << (TRIM_WIDTH - 1))
TRIM_HIGH = (1 << (TRIM_WIDTH - 1)) - 1

# path DAC code, two's complement on path0..path7
PATH_WIDTH = 8
PATH_LOW = -(1 << (PATH_WIDTH - 1))
PATH_HIGH = (1 << (PATH_WIDTH - 1)) - 1

# level of the path DAC's switch gates when on, the cascode level near 0.6 V
PATH_CAS = 0.6

# the limiting amplifier's bias, its own starting guess
LA_BIAS = 0.26

# integration
# A 2 ps step limit moved the tt eye by 0.5 % in height against 1 ps; 4 ps moved it by 1.8 %.
# The print step sets only the first step, because ngspice writes every accepted point.
MAX_STEP = 2e-12
PRINT_STEP = 2e-12

LANE_PORTS = ("pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n rst_n code0 code1 code2 code3 mute zero scan "
              "te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 trim_range "
              "path0 path1 path2 path3 path4 path5 path6 path7 "
              "dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 clk_2g vdd 0")
SAVES = ["v(pad_p)", "v(pad_n)", "v(xlane.sl_p)", "v(xlane.sl_n)", "v(ck_i_p)", "v(xlane.ck_even)",
         "v(clk_2g)", *[f"v(dout{index})" for index in range(8)], "i(vdd)"]

OP_NOTES = {
    "source stepping": re.compile(r"^\s*Note: Source stepping completed", re.MULTILINE),
    "gmin stepping": re.compile(r"^\s*Note: (Dynamic|True|spice3) gmin stepping completed", re.MULTILINE | re.IGNORECASE),
}
OP_STARTED = re.compile(r"^\s*Note: Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping",
                        re.MULTILINE | re.IGNORECASE)
OP_DONE = re.compile(r"^\s*Initial Transient Solution\s*$", re.MULTILINE)
RUSAGE = {
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "load_s": "Matrix load time",
    "factor_s": "Matrix factor time",
    "solve_s": "Matrix solve time",
    "transient_load_s": "Transient load time",
    "transient_factor_s": "Transient factor time",
    "transient_solve_s": "Transient solve time",
    "iterations": "Total iterations",
    "transient_iterations": "Transient iterations",
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "equations": "Circuit Equations",
}


class LaneError(RuntimeError):
    """A lane run that failed or cannot be measured."""


@dataclass
class Plan:
    """Times of one lane run, all in seconds from the start of the transient."""
    sample_time: float
    first_counted: float
    clocks_from: float
    release: float
    even_source_delay: float
    stop: float
    bits_sent: int
    lead_in_bits: int
    counted_words: int
    words_from: float


def op_method(log):
    """Which method found the transient's operating point: direct, gmin stepping or source stepping."""
    for method, pattern in OP_NOTES.items():
        if pattern.search(log):
            return method
    if OP_STARTED.search(log):
        raise LaneError("lanesim: a stepping method started and none completed")
    if not OP_DONE.search(log):
        raise LaneError("lanesim: the log shows no operating point")
    return "direct"


def read_rusage(log):
    """ngspice's rusage figures from a log, as floats."""
    figures = {}
    for key, label in RUSAGE.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)", log, re.MULTILINE)
        if match:
            try:
                figures[key] = float(match[1])
            except ValueError:
                raise LaneError(f"lanesim: the log gives {label} = {match[1]!r}, which is not a number") from None
    if "analysis_s" not in figures or "transient_s" not in figures:
        raise LaneError("lanesim: the log holds no rusage figures")
    figures["op_s"] = figures["analysis_s"] - figures["transient_s"]
    return figures


def clock_source_delay(sample_time, clock_delay, edge=CLOCK_EDGE, period=CLOCK_PERIOD):
    """Delay of a clock pulse source whose upward vdd/2 crossing comes clock_delay before sample_time.

    The result is reduced to one clock period. The source's ramp starts half an
    edge before its crossing.
    """
    if clock_delay < 0 or clock_delay > 10 * period:
        raise LaneError(f"lanesim: a clock delay of {clock_delay * 1e12:.2f} ps is not plausible")
    return (sample_time - clock_delay - edge / 2) % period


def clock_sources(vdd, even_delay, start):
    """Four 8 GHz phases behind 50 ohm, held in their reset phase until start.

    Until its first edge after start, each in-phase clock sits low, so both
    StrongARMs are in reset at the operating point. The quadrature pair sits
    complementary (ck_q_p low, ck_q_n high), so no demux latch or divider has
    both its clock inputs low.
    """
    # Write every edge to 13 digits. Edges of two phases that met within a few femtoseconds,
    # as rounding to 5 digits left them, forced femtosecond steps at each.
    offsets = {"ck_i_p": 0.0, "ck_q_p": UI / 2, "ck_i_n": UI, "ck_q_n": 3 * UI / 2}
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    rising = {net: even_delay + offset + CLOCK_PERIOD * np.ceil((start - even_delay - offset) / CLOCK_PERIOD)
              for net, offset in offsets.items()}
    lines = []
    levels = {"ck_i_p": False, "ck_i_n": False, "ck_q_p": False, "ck_q_n": True}
    for net in offsets:
        if net == "ck_q_n":
            # falls when ck_q_p rises, then runs as its complement
            delay, first, second = rising["ck_q_p"], vdd, 0
        else:
            delay, first, second = rising[net], 0, vdd
        lines.append(f"Vsrc_{net} src_{net} 0 pulse({first} {second} {delay:.12e} {CLOCK_EDGE:.12e} "
                     f"{CLOCK_EDGE:.12e} {high:.12e} {CLOCK_PERIOD:.12e})")
        lines.append(f"Rsrc_{net} src_{net} {net} 50")
    return lines, levels


def bits_of(code, width):
    """Two's complement bits of a code, least significant first."""
    if not -(1 << (width - 1)) <= code < (1 << width):
        raise LaneError(f"lanesim: code {code} does not fit in {width} bits")
    return [(code >> index) & 1 for index in range(width)]


def control_sources(vdd, codes):
    """DC levels for the CTLE code, the trims, the trim range, the path code and mute."""
    missing = {"ctle_code", "trim_even", "trim_odd", "trim_range", "path_code"} - set(codes)
    if missing:
        raise LaneError(f"lanesim: codes lack {sorted(missing)}")
    if not 0 <= codes["ctle_code"] <= 15:
        raise LaneError(f"lanesim: CTLE code {codes['ctle_code']} is outside 0..15")
    for name in ("trim_even", "trim_odd"):
        if not TRIM_LOW <= codes[name] <= TRIM_HIGH:
            raise LaneError(f"lanesim: {name} {codes[name]} is outside {TRIM_LOW}..{TRIM_HIGH}")
    if codes["trim_range"] not in (0, 1):
        raise LaneError(f"lanesim: trim_range must be 0 or 1, got {codes['trim_range']}")
    if not PATH_LOW <= codes["path_code"] <= PATH_HIGH:
        raise LaneError(f"lanesim: path_code {codes['path_code']} is outside {PATH_LOW}..{PATH_HIGH}")
    levels = {f"code{index}": bit for index, bit in enumerate(bits_of(codes["ctle_code"], 4))}
    levels.update({f"te{index}": bit for index, bit in enumerate(bits_of(codes["trim_even"], TRIM_WIDTH))})
    levels.update({f"to{index}": bit for index, bit in enumerate(bits_of(codes["trim_odd"], TRIM_WIDTH))})
    levels.update({f"path{index}": bit for index, bit in enumerate(bits_of(codes["path_code"], PATH_WIDTH))})
    levels.update(trim_range=codes["trim_range"], mute=0, zero=0, scan=0)
    return [f"V{net} {net} 0 {vdd if bit else 0}" for net, bit in levels.items()]


def start_nodesets(vdd, codes, clock_levels):
    """Starting guesses for the lane's nodes that depend on the bench: clock buffers and trim DAC logic.

    The kit's BSIM-CMG model has no limiting of its Newton steps, so the
    operating point converges directly only from a guess near the answer at
    every transistor node. The cells carry their own guesses; these nodes
    depend on the clock levels and codes that the bench applies.
    """
    volts = {}
    buffers = {"ck_i_p": ("xbuf_i_p", "ck_even"), "ck_i_n": ("xbuf_i_n", "ck_odd"),
               "ck_q_p": ("xbuf_q_p", "ckq_p"), "ck_q_n": ("xbuf_q_n", "ckq_n")}
    for net, (instance, output) in buffers.items():
        high = clock_levels[net]
        volts[net] = volts[f"src_{net}"] = volts[f"xlane.{output}"] = vdd if high else 0.0
        volts[f"xlane.{instance}.mid"] = 0.0 if high else vdd

    # trim DAC logic follows the code bits, and its output sits near the slicer input common mode
    fine = not codes["trim_range"]
    for slicer, trim in (("xeven", codes["trim_even"]), ("xodd", codes["trim_odd"])):
        prefix = f"xlane.{slicer}.xtrim"
        centre = TRIM_CENTRE * vdd
        bits = bits_of(trim, TRIM_WIDTH)
        volts[f"{prefix}.tb6"] = 0.0 if bits[6] else vdd
        for index, bit in enumerate(bits[:6]):
            volts[f"{prefix}.bitb{index}"] = 0.0 if bit else vdd
            volts[f"{prefix}.drive_p{index}"] = vdd if bit else 0.0
            volts[f"{prefix}.drive_n{index}"] = 0.0 if bit else vdd
        volts[f"{prefix}.drive_p6"] = 0.0 if bits[6] else vdd
        volts[f"{prefix}.drive_n6"] = vdd if bits[6] else 0.0
        volts[f"{prefix}.lift"] = centre - 0.02 if fine else centre - 0.13
        for side in ("p", "n"):
            volts[f"xlane.{slicer}.trim_{side}"] = centre
            volts[f"{prefix}.top_{side}"] = centre
        volts[f"{prefix}.end_p"] = 0.0
        volts[f"{prefix}.end_n"] = vdd
    return [f".nodeset v({node})={value:.4g}" for node, value in volts.items()]


def path_nodesets(codes):
    """Starting guesses for the path DAC's buffers, which follow the path code bits.

    They swing between 0 V and the cascode level. The cell's own guesses hold
    code 0, and these must follow the lane's instance line to take their place.
    """
    volts = {}
    for index, bit in enumerate(bits_of(codes["path_code"], PATH_WIDTH)):
        volts[f"xlane.xpath.bar{index}"] = 0.0 if bit else PATH_CAS
        volts[f"xlane.xpath.on{index}"] = PATH_CAS if bit else 0.0
    return [f".nodeset v({node})={value:.4g}" for node, value in volts.items()]


def amplifier_nodesets(vdd, scan=False):
    """Starting guesses for the limiting amplifier's scan select, which follows the scan input.

    The select passes the bias to one group of tails and grounds the other. Without these
    guesses the lane's operating point at ff_cold needed gmin stepping.
    """
    volts = {"xlane.xla.scan_b": 0.0 if scan else vdd, "xlane.xla.g_full": 0.0 if scan else LA_BIAS,
             "xlane.xla.g_scan": LA_BIAS if scan else 0.0}
    return [f".nodeset v({node})={value:.4g}" for node, value in volts.items()]


def deck_text(corner, header, netlist, sources, codes, clocks, release, stop, outputs, saves,
              max_step=MAX_STEP, print_step=PRINT_STEP, options=(), marker="lane_complete", channel=None):
    """The whole lane with bench transmitter, DC blocks, channel and pads.

    clocks is the pair (source lines, levels at the operating point) that
    clock_sources returns.
    """
    clock_lines, clock_levels = clocks
    channel = channel or channel_path()
    lines = [
        "* Angus transistor lane",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'blocks' / name}.sp" for name in PARENTS],
        f".include {channel}",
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
        f"Vrst rst_n 0 pwl(0 0 {release:.12e} 0 {release + 20e-12:.12e} {corner.vdd})",
        *control_sources(corner.vdd, codes),
        "",
        "* clocks",
        *clock_lines,
        "",
        "* starting guesses that depend on the clock levels and codes",
        *start_nodesets(corner.vdd, codes, clock_levels),
        "",
        f"Xlane {LANE_PORTS} lane",
        "",
        "* starting guesses of the path DAC at its code and of the amplifier's scan select",
        "* Placed before the lane's instance, they lost to the cell's own guesses for code 0,",
        "* and the operating point needed gmin stepping.",
        *path_nodesets(codes),
        *amplifier_nodesets(corner.vdd),
        "",
        "* Gear integration: with the trapezoidal rule an ss_hot run stalled at its first clock edges.",
        ".option method=gear",
        *options,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran {print_step:.4e} {stop:.12e} 0 {max_step:.4e}",
        f"wrdata {outputs} {' '.join(saves)}",
        "rusage all",
        f"echo {marker}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def channel_path():
    """The channel netlist that the decks include."""
    return Path(CHANNEL)


def use_channel(path):
    """Make every deck of this process include another channel netlist, which must hold a delay line."""
    global CHANNEL
    path = Path(path).resolve()
    delay = bulk_delay(path)
    CHANNEL = path
    return delay


def bulk_delay(channel):
    """The longest lossless delay line of a channel netlist."""
    try:
        text = Path(channel).read_text()
    except (OSError, ValueError) as error:
        raise LaneError(f"lanesim: {channel} cannot be read: {error}") from None
    delays = []
    cards = "\n".join(line.split("$")[0] for line in text.splitlines() if not line.lstrip().startswith("*"))
    for value in re.findall(r"\btd\s*=\s*(\S+)", cards, re.IGNORECASE):
        try:
            delay = float(value)
        except ValueError:
            raise LaneError(f"lanesim: {channel} gives a delay of {value!r}, which is not a plain number") from None
        if not 0 < delay < 1e-6:
            raise LaneError(f"lanesim: {channel} gives a delay of {value} s")
        delays.append(delay)
    if not delays:
        raise LaneError(f"lanesim: {channel} has no delay line")
    return max(delays)


def main_cursor_delay(sample_time, bulk):
    """The sampling instant of bit 0, given any instant that equals it modulo 2 UI.

    A value from the pulse (at or after the channel's bulk delay) is taken as
    it is. A bare phase is moved by whole clock periods to the first instant
    at least one UI after the bulk delay.
    """
    if sample_time >= bulk:
        return sample_time
    return sample_time + CLOCK_PERIOD * np.ceil((bulk + UI - sample_time) / CLOCK_PERIOD)


def plan_run(sample_time, clock_delay, bulk, lead_in_bits=LEAD_IN_BITS, counted_words=COUNTED_WORDS,
             read_latency=None, clock_lead=CLOCK_LEAD):
    """Place the clocks, the reset release, the counted words and the stop time."""
    read_latency = READ_LATENCY if read_latency is None else read_latency
    if lead_in_bits < 0 or counted_words < 16:
        raise LaneError("lanesim: the lead-in must be positive and at least 16 words are counted")
    first_bit = main_cursor_delay(sample_time, bulk)
    lead_in = lead_in_bits + lead_in_bits % 2
    first_counted = PATTERN_START + first_bit + lead_in * UI
    even_delay = clock_source_delay(first_counted, clock_delay)

    # Release reset as ck_q_p starts to fall, half a UI before the clock edge of the first counted
    # bit. The demux then opens its first word with that bit.
    release = first_counted - clock_delay - CLOCK_EDGE / 2 - UI / 2
    clocks_from = max(0.0, first_counted - clock_lead)
    if release < clocks_from + CLOCK_PERIOD:
        raise LaneError("lanesim: the clocks must run a period before the reset release")

    # stop once the last counted word has been read
    words_from = first_counted + read_latency - CLOCK_PERIOD
    stop = first_counted + (counted_words - 1) * WORD_PERIOD + read_latency + READ_MARGIN
    bits_sent = int(np.ceil((stop - PATTERN_START) / UI)) + 1
    return Plan(sample_time=first_bit, first_counted=first_counted, clocks_from=clocks_from, release=release,
                even_source_delay=even_delay, stop=stop, bits_sent=bits_sent, lead_in_bits=lead_in,
                counted_words=counted_words, words_from=words_from)


def differential(data, positive, negative):
    return data[positive] - data[negative]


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
        raise LaneError("lanesim: no clock edge reached the slicer")
    return float(np.median(delays))


def mean_level(time, volts, start, stop=None):
    """Time average of a waveform from start to stop, or to its end."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or time.size < 2:
        raise LaneError("lanesim: time and volts must be 1-D arrays of equal length")
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise LaneError(f"lanesim: the window {start:.4e} to {stop:.4e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, volts)
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(volts[inside])):
        raise LaneError("lanesim: the waveform to average holds a NaN")
    return float(np.trapezoid(values, points) / (stop - start))


def opening_bit(shift, lead_in_bits, bits_sent, period=prbs.PERIOD):
    """Index of the bit sent that opens the counted stream, from the shift that compare found.

    Of the bits sent that sit at that shift of the pattern, the one nearest the
    planned lead-in is taken. One inside the lead-in, or more than a word after
    it, means that the demux framed the words otherwise than planned.
    """
    candidates = shift % period + period * np.arange(0, bits_sent // period + 2)
    first = int(candidates[np.argmin(np.abs(candidates - lead_in_bits))])
    if first < lead_in_bits:
        raise LaneError(f"lanesim: the counted stream opens with bit {first}, inside the {lead_in_bits}-bit lead-in")
    if first >= lead_in_bits + WORD_BITS:
        raise LaneError(f"lanesim: the counted stream opens with bit {first}, not bit {lead_in_bits}; "
                        "the word framing or read latency is not the one planned")
    return first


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


@dataclass
class LaneJob:
    job: ngspice.Job
    plan: Plan
    corner: ngspice.Corner
    folder: Path
    name: str
    eye_plot: Path = None
    title: str = ""


def start_lane(corner, header, netlist, folder, codes, sample_time_s, clock_delay_s, name="lane",
               lead_in_bits=LEAD_IN_BITS, counted_words=COUNTED_WORDS, max_step_s=MAX_STEP,
               print_step_s=PRINT_STEP, clock_lead_s=CLOCK_LEAD, options=(), channel=None, eye_plot=None,
               title=None):
    """Write the lane deck and start ngspice on it; finish_lane waits and measures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    channel = Path(channel) if channel else channel_path()
    plan = plan_run(sample_time_s, clock_delay_s, bulk_delay(channel), lead_in_bits, counted_words,
                    clock_lead=clock_lead_s)

    # write the pattern, the clocks and the deck
    sources = folder / f"{name}_sources.sp"
    tx.write_sources(sources, prbs.prbs7(plan.bits_sent), PATTERN_START)
    clocks = clock_sources(corner.vdd, plan.even_source_delay, plan.clocks_from)
    deck = folder / f"{name}.sp"
    marker = f"{name}_complete"
    deck.write_text(deck_text(corner, header, netlist, sources, codes, clocks, plan.release, plan.stop,
                              f"{name}.txt", SAVES, max_step_s, print_step_s, options, marker, channel))
    job = ngspice.start(deck, folder / f"{name}.log", marker)
    return LaneJob(job, plan, corner, folder, name, Path(eye_plot) if eye_plot else None,
                   title or f"Slicer-input eye, schematic, {corner.name}")


def finish_lane(lane):
    """Wait for a lane run, then compare its bits and measure its eye, energy and pad level.

    A waveform that cannot be measured raises LaneError, a failed run ngspice.NgspiceError.
    """
    return measure(lane, ngspice.finish(lane.job))


def measure(lane, result):
    """Figures of a finished lane run, from its log and waveforms."""
    try:
        return figures(lane, result)
    except (waves.WaveformError, sampling.SamplingError, compare.AlignmentError, eye.EyeError,
            energy.EnergyError) as error:
        raise LaneError(f"lanesim: {lane.name}: {error}") from None


def figures(lane, result):
    plan, vdd = lane.plan, lane.corner.vdd
    ignored = re.search(r"^.*Nodeset on non-existent node.*$", result.log, re.MULTILINE | re.IGNORECASE)
    if ignored:
        raise LaneError(f"lanesim: {ignored[0].strip()}")
    method = op_method(result.log)
    usage = read_rusage(result.log)
    data = waves.read_wrdata(lane.folder / f"{lane.name}.txt", SAVES)
    time = data["time"]
    if time[-1] < plan.stop * (1 - 1e-6):
        raise LaneError(f"lanesim: the waveforms end at {time[-1]:.4e} s, before {plan.stop:.4e} s")

    # read the counted words and compare them with the pattern
    outputs = {index: data[f"v(dout{index})"] for index in range(8)}
    read = sampling.sample_bits(time, data["v(clk_2g)"], outputs, vdd, 0.0, edge="rising", after=plan.words_from)
    words = np.column_stack([read[index] for index in range(8)])[:plan.counted_words]
    if len(words) < plan.counted_words:
        raise LaneError(f"lanesim: only {len(words)} words were read, {plan.counted_words} needed")
    received = sampling.serial_from_words(words)
    match = compare.compare(received, prbs.prbs7(prbs.PERIOD), min_bits=prbs.PERIOD)

    first_bit = opening_bit(match.shift, plan.lead_in_bits, plan.bits_sent)

    # eye at the slicer input from the first counted bit on
    slicer = differential(data, "v(xlane.sl_p)", "v(xlane.sl_n)")
    settle = plan.first_counted - UI
    opening = eye.eye(time, slicer, UI, [plan.first_counted % UI], settle, reference=prbs.prbs7(prbs.PERIOD))

    # energy over the counted bits, pad level over one pattern period of them
    start = plan.first_counted - UI / 2
    counted_bits = plan.counted_words * WORD_BITS
    energy_pj = energy.energy_per_bit_pj(time, data["i(vdd)"], vdd, start, counted_bits)
    pad_mean = mean_level(time, differential(data, "v(pad_p)", "v(pad_n)"), start, start + prbs.PERIOD * UI)
    if lane.eye_plot:
        plot_eye(lane.eye_plot, time, slicer, plan.first_counted, settle, f"{lane.title}, {match.bits} bits")

    return {
        "corner": lane.corner.name,
        "errors": match.errors,
        "bits": match.bits,
        "eye_height_v": opening.height_mv * 1e-3,
        "eye_width_ui": opening.width_ui,
        "energy_pj": energy_pj,
        "pad_mean_v": pad_mean,
        "op_method": method,
        "simulated_bits": round((plan.stop - PATTERN_START) / UI, 1),
        "cpu_s": result.cpu_s,
        "lead_in_bits": first_bit,
        "sample_time_s": plan.sample_time,
        "stop_s": plan.stop,
        "rusage": usage,
        "deck": str(lane.job.deck),
        "time_s": time,
        "slicer_v": slicer,
    }


def run_lane(corner, header, netlist, folder, codes, sample_time_s, clock_delay_s, **options):
    """Run the corner's whole transistor lane and measure it.

    codes holds ctle_code, trim_even, trim_odd, trim_range and path_code. sample_time_s is
    the sampling instant at the slicer input after the start of bit 0 at the
    transmitter source, and clock_delay_s the delay from the clock source's
    upward vdd/2 crossing to that instant. The options are those of
    start_lane. The result holds errors, bits, eye_height_v, eye_width_ui,
    energy_pj, pad_mean_v, op_method, simulated_bits and cpu_s, with time_s and
    slicer_v (the differential slicer input) for the eye, lead_in_bits (the
    history of the first counted bit) and ngspice's rusage figures.
    """
    return finish_lane(start_lane(corner, header, netlist, folder, codes, sample_time_s, clock_delay_s,
                                  **options))
