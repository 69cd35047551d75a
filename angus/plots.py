"""Datasheet plots"""

import argparse
import json
import re
import shlex
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from angus import channel, characterise, energy, eye, lanesim, logic_model, model, ngspice, prbs, waves

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
UI = lanesim.UI
PNG_LIMIT = 80_000
BER_LEVEL = 1e-12
STATES = ("RESET", "SETTLE", "CAL", "SEARCH", "APPLY", "READY", "FAIL")
TRACE_KEYS = ("time_s", "state", "ctle_code", "trim_even", "trim_odd", "trim_range", "mute")

# supply groups of the lane parent, by the subcircuit of each instance
GROUPS = {"termination": "termination", "ctle": "ctle", "path_dac": "path_dac", "limiting_amp": "limiting_amp",
          "clock_buffer": "clock_buffers", "slicer": "slicers", "demux": "demux"}
GROUP_LABELS = {"termination": "Termination", "ctle": "CTLE, two stages", "path_dac": "Path offset DAC",
                "limiting_amp": "Limiting amplifier",
                "clock_buffers": "Clock buffers, four", "slicers": "Slicers with trim DACs",
                "demux": "Demux and dividers"}

# bench log lines, and how far a figure measured again may stray from the one printed
PRINTED = re.compile(r"^([a-z_0-9]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
EYE_HEIGHT_TOLERANCE_MV = 0.006
WIDTH_TOLERANCE_UI = 6e-5
ENERGY_TOLERANCE = 0.005
LADDER_TOLERANCE = 1e-3
BATHTUB_TOLERANCE_UI = 2e-3


class PlotError(RuntimeError):
    """Data that a datasheet plot or its run cannot use."""


# Sign-off run folders

def printed_figures(path):
    """The `name = number` lines of a bench's log, as floats."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"plots: {path} does not exist")
    figures = {name: float(value) for name, value in PRINTED.findall(path.read_text(errors="replace"))}
    if not figures:
        raise PlotError(f"plots: {path} holds no printed figure")
    return figures


def figure(figures, name, path="the log"):
    if name not in figures:
        raise PlotError(f"plots: {path} does not print {name}")
    return figures[name]


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"plots: {what} {path} does not exist")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise PlotError(f"plots: {what} {path} is not JSON ({error})") from None


def run_folder(signoff, bench, corner):
    folder = Path(signoff) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"plots: the sign-off folder {signoff} has no {bench} run at {corner}")
    return folder


@dataclass
class LaneRun:
    folder: Path
    deck: str
    plan: lanesim.Plan
    printed: dict


def deck_times(deck):
    """Reset release and stop time written into a lane deck."""
    release = re.search(r"^Vrst rst_n 0 pwl\(0 0 (\S+) 0 ", deck, re.MULTILINE)
    stop = re.search(r"^tran \S+ (\S+) ", deck, re.MULTILINE)
    if not release or not stop:
        raise PlotError("plots: the lane deck has no reset release or no tran line")
    return float(release[1]), float(stop[1])


def rebuild_plan(phase, bulk, release, stop):
    """The lane bench's plan from its sampling phase and the times in its deck.

    The clock delay is not kept in the run folder, so it is taken back from the
    reset release. The stop time, which depends on the first counted bit,
    checks the result.
    """
    lead_in = lanesim.LEAD_IN_BITS + lanesim.LEAD_IN_BITS % 2
    first_counted = lanesim.PATTERN_START + lanesim.main_cursor_delay(phase, bulk) + lead_in * UI
    clock_delay = first_counted - release - lanesim.CLOCK_EDGE / 2 - UI / 2
    try:
        plan = lanesim.plan_run(phase, clock_delay, bulk)
    except lanesim.LaneError as error:
        raise PlotError(f"plots: no lane plan fits the deck ({error})") from None
    if abs(plan.release - release) > 1e-15 or abs(plan.stop - stop) > 1e-15:
        raise PlotError(f"plots: the deck stops at {stop:.6e} s, and the plan for phase {phase:.4e} s at "
                        f"{plan.stop:.6e} s, so the deck did not come from this lane bench")
    return plan


def lane_run(folder):
    """Deck, plan and printed figures of one lane run folder of a sign-off (spec/lane/CORNER)."""
    folder = Path(folder)
    deck_path = folder / "lane" / "lane.sp"
    if not deck_path.is_file():
        raise PlotError(f"plots: {deck_path} does not exist")
    deck = deck_path.read_text()
    phase = read_json(folder / "model.json", "model figures").get("figures", {}).get("phase_s")
    if not isinstance(phase, (int, float)):
        raise PlotError(f"plots: {folder / 'model.json'} holds no sampling phase")
    channel_include = re.search(r"^\.include (\S*channel\.sp)\s*$", deck, re.MULTILINE)
    if not channel_include:
        raise PlotError(f"plots: {deck_path} includes no channel")
    try:
        bulk = lanesim.bulk_delay(Path(channel_include[1]))
    except (OSError, lanesim.LaneError) as error:
        raise PlotError(f"plots: {error}") from None
    plan = rebuild_plan(float(phase), bulk, *deck_times(deck))
    return LaneRun(folder, deck, plan, printed_figures(folder / "command.log"))


def save(figure_object, path, description):
    """Write a figure as a small PNG that names its generator."""
    import io

    import matplotlib.pyplot as plt

    buffer = io.BytesIO()
    figure_object.savefig(buffer, format="png")
    plt.close(figure_object)
    buffer.seek(0)
    return stamp(buffer, path, description)


def stamp(source, path, description):
    """Write a PNG with a 64-colour palette and a Description that names its generator.

    A palette keeps a plot of many overlaid traces at about a quarter of its
    full-colour size.
    """
    from PIL import Image, PngImagePlugin

    path = Path(path)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", description)
    with Image.open(source) as image:
        palette = image.convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    palette.save(path, pnginfo=info, optimize=True)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise PlotError(f"plots: {path} is {size} bytes, over the {PNG_LIMIT} allowed")
    print(f"plots: wrote {path} ({size} bytes)", flush=True)
    return path


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# Slicer-input eyes

@dataclass
class SlicerEye:
    corner: str
    time: np.ndarray
    volts: np.ndarray
    instant: float
    settle: float
    height_mv: float
    width_ui: float
    bits: int


def slicer_eye(folder, corner):
    """The slicer input of a sign-off lane run, measured again and held to the printed eye."""
    run = lane_run(folder)
    data = waves.read_wrdata(Path(folder) / "lane" / "lane.txt", ["v(xlane.sl_p)", "v(xlane.sl_n)"])
    time = data["time"]
    volts = data["v(xlane.sl_p)"] - data["v(xlane.sl_n)"]
    instant = run.plan.first_counted
    settle = instant - UI
    try:
        opening = eye.eye(time, volts, UI, [instant % UI], settle, reference=prbs.prbs7(prbs.PERIOD))
    except eye.EyeError as error:
        raise PlotError(f"plots: {folder}: {error}") from None

    # hold the measurement to the bench's own
    printed_height = figure(run.printed, "eye_height_mv", folder)
    printed_width = figure(run.printed, "eye_width_ui", folder)
    if abs(opening.height_mv - printed_height) > EYE_HEIGHT_TOLERANCE_MV \
            or abs(opening.width_ui - printed_width) > WIDTH_TOLERANCE_UI:
        raise PlotError(f"plots: {folder}: the eye measures {opening.height_mv:.3f} mV and {opening.width_ui:.4f} UI, "
                        f"the bench printed {printed_height} mV and {printed_width} UI")
    return SlicerEye(corner, time, volts, instant, settle, opening.height_mv, opening.width_ui,
                     int(figure(run.printed, "bits", folder)))


def fold(time, volts, instant, settle, ui=UI):
    """Pieces of a waveform folded on two UIs centred on the sampling instants, from settle on."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise PlotError("plots: time and volts must be 1-D arrays of equal length")
    keep = time >= settle
    if np.count_nonzero(keep) < 2:
        raise PlotError(f"plots: the waveform ends before {settle:.4e} s")
    folded = (time[keep] - instant + ui) % (2 * ui) - ui
    breaks = np.nonzero(np.diff(folded) < 0)[0] + 1
    return list(zip(np.split(folded, breaks), np.split(volts[keep], breaks)))


def plot_eye(result, path, description):
    plt = pyplot()
    figure_object, axes = plt.subplots(figsize=(4.0, 2.7), dpi=100)
    for piece_time, piece_volts in fold(result.time, result.volts, result.instant, result.settle):
        axes.plot(piece_time * 1e12, piece_volts * 1e3, color="tab:blue", linewidth=0.5)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlim(-UI * 1e12, UI * 1e12)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("slicer input (mVppd)")
    axes.set_title(f"{result.corner}, schematic, {result.bits} bits: {result.height_mv:.1f} mVppd, "
                   f"{result.width_ui:.3f} UI", fontsize=8)
    axes.grid(alpha=0.3)
    figure_object.tight_layout()
    return save(figure_object, path, description)


# Model bathtub

def bathtub_run(corner_name, signoff, folder, char_path=None):
    """Bathtub of the trained code at a corner, on the transient pulse as the model bench takes it.

    The code comes from the sign-off's model run at the corner, and the eye
    width on the 1e-12 contour must come out as that run printed it.
    """
    begun = clock.time()
    corner = characterise.named_corner(corner_name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    header = ngspice.corner_header(corner, folder)
    netlist = characterise.own_netlist(folder)

    # read the trained code and the printed width
    model_folder = run_folder(signoff, "model", corner_name)
    printed = printed_figures(model_folder / "command.log")
    code = int(figure(printed, "ctle_code", model_folder))
    signoff_width = figure(printed, "eye_width_ui", model_folder)
    print(f"bathtub: {corner_name}, code {code} from {model_folder}", flush=True)

    # characterise, or take a characterisation made at this corner
    if char_path:
        char = read_json(char_path, "characterisation")
        if char.get("corner") != corner_name or char.get("temp") != corner.temp:
            raise PlotError(f"plots: {char_path} is not a characterisation of {corner_name} at {corner.temp:g} C")
        char_cpu = float(char.get("cpu_s", 0.0))
    else:
        char = characterise.characterise(corner, header, netlist, folder / "char")
        char_cpu = char["cpu_s"]

    # run the transient pulses and take the contour from the full swing
    amplitude = char["pulse"]["amplitude_v"]
    time, full, _, pulse_cpu = characterise.zero_level_pulses(corner, header, netlist, folder / "pulses", code,
                                                              amplitude)
    contour = model.transient_contour(char, code, time, full, amplitude)
    if abs(contour.width_ui - signoff_width) > WIDTH_TOLERANCE_UI:
        raise PlotError(f"plots: the rerun gives {contour.width_ui:.4f} UI at {corner_name}, the sign-off printed "
                        f"{signoff_width}, so the tree or the cells differ from the sign-off's")
    phases, ber = model.bathtub(contour)
    record = {
        "generator": f"python3 -m angus.plots bathtub-run {signoff} --corner {corner_name} --folder {folder}",
        "source": "model on schematic block characterisation",
        "corner": corner_name, "temp": corner.temp, "code": code,
        "phase_s": contour.phase_s, "width_ui": contour.width_ui, "height_v": contour.height_v,
        "signoff_width_ui": signoff_width,
        "phases_s": phases.tolist(), "ber": ber.tolist(),
        "cpu_s": char_cpu + pulse_cpu, "wall_s": clock.time() - begun,
    }
    path = folder / "bathtub.json"
    path.write_text(json.dumps(record) + "\n")
    print(f"bathtub: {corner_name} width {contour.width_ui:.4f} UI (sign-off {signoff_width}), "
          f"{record['cpu_s']:.1f} CPU s; wrote {path}", flush=True)
    return record


def width_at(phases, ber, level=BER_LEVEL):
    """Width of the span around the lowest BER where the bathtub stays below level, in seconds.

    Each wall is interpolated on the logarithm of the BER. A bathtub that does
    not rise above level on both sides cannot give a width.
    """
    phases = np.asarray(phases, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if phases.ndim != 1 or phases.shape != ber.shape or phases.size < 3:
        raise PlotError("plots: a bathtub needs matching 1-D phases and ratios")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(ber))) or np.any(np.diff(phases) <= 0):
        raise PlotError("plots: a bathtub's phases must rise and every value must be finite")
    if np.any(ber < 0) or np.any(ber > 0.5):
        raise PlotError("plots: a bathtub's ratios must lie between 0 and 0.5")
    best = int(np.argmin(ber))
    if ber[best] >= level:
        return 0.0
    log = np.log10(np.maximum(ber, 1e-300))
    target = np.log10(level)
    above = np.nonzero(ber >= level)[0]
    left, right = above[above < best], above[above > best]
    if left.size == 0 or right.size == 0:
        raise PlotError(f"plots: the bathtub does not rise above {level:g} on both sides")

    def wall(inside, outside):
        share = (target - log[inside]) / (log[outside] - log[inside])
        return phases[inside] + share * (phases[outside] - phases[inside])

    return float(wall(right[0] - 1, right[0]) - wall(left[-1] + 1, left[-1]))


def read_bathtub(path):
    """A bathtub record, whose curve must cross 1e-12 at the width that it states."""
    record = read_json(path, "bathtub")
    for key in ("corner", "code", "phase_s", "width_ui", "phases_s", "ber"):
        if key not in record:
            raise PlotError(f"plots: {path} has no {key}")
    width = width_at(record["phases_s"], record["ber"]) / UI
    if abs(width - record["width_ui"]) > BATHTUB_TOLERANCE_UI:
        raise PlotError(f"plots: the bathtub of {path} is {width:.4f} UI wide at {BER_LEVEL:g}, "
                        f"and the record states {record['width_ui']:.4f} UI")
    return record


def plot_bathtubs(records, path, description):
    plt = pyplot()
    figure_object, axes = plt.subplots(figsize=(4.6, 3.0), dpi=100)
    for record in records:
        phases = (np.asarray(record["phases_s"]) - record["phase_s"]) / UI
        ber = np.maximum(np.asarray(record["ber"]), 1e-30)
        axes.semilogy(phases, ber, linewidth=1.0,
                      label=f"{record['corner']}, code {record['code']}: {record['width_ui']:.3f} UI")
    axes.axhline(BER_LEVEL, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlim(-0.75, 0.75)
    axes.set_ylim(1e-20, 1)
    axes.set_yticks([10.0 ** exponent for exponent in range(-20, 1, 4)])
    axes.set_xlabel("phase from the best (UI)")
    axes.set_ylabel("estimated BER")
    axes.set_title("Model, transient pulse of the trained code", fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(alpha=0.3)
    figure_object.tight_layout()
    return save(figure_object, path, description)


# Vertical eye scan of the code search

SEARCH_KEYS = ("opening_even", "opening_odd", "span_even", "span_odd", "clipped", "locked")
SCAN_MARKERS = {"chosen": "s", "widest": "D"}


@dataclass
class Scan:
    corner: str
    search: list
    scores: list
    code: int
    widths_ui: list
    widest: int
    model_code: int


def search_score(entry):
    """The search's ratio of one code: both inner openings over both outer spans, zero if it did not lock."""
    opening = entry["opening_even"] + entry["opening_odd"]
    span = entry["span_even"] + entry["span_odd"]
    if not entry["locked"] or opening == 0:
        return 0.0
    return opening / span


def check_search(search, where):
    """The 16 codes of SEARCH as the OPENING and SPAN registers give them, or PlotError."""
    if not isinstance(search, list) or len(search) != model.CODES:
        raise PlotError(f"plots: {where} holds no search of {model.CODES} codes")
    for code, entry in enumerate(search):
        if not isinstance(entry, dict) or any(key not in entry for key in SEARCH_KEYS):
            raise PlotError(f"plots: {where}: search code {code} lacks one of {', '.join(SEARCH_KEYS)}")
        counts = [entry[key] for key in SEARCH_KEYS[:4]]
        if not all(isinstance(value, int) and not isinstance(value, bool) and 0 <= value < logic_model.TRIM_COUNT
                   for value in counts):
            raise PlotError(f"plots: {where}: search code {code} holds {counts}, not 0 to "
                            f"{logic_model.TRIM_COUNT - 1} coarse codes")
        if not isinstance(entry["clipped"], bool) or not isinstance(entry["locked"], bool):
            raise PlotError(f"plots: {where}: search code {code} has a clipped or locked flag that is not true or false")

        # check the order of the edges and the zeros of an unlocked code
        if entry["span_even"] < entry["opening_even"] or entry["span_odd"] < entry["opening_odd"]:
            raise PlotError(f"plots: {where}: search code {code} spans less than it opens")
        if not entry["locked"] and (any(counts) or entry["clipped"]):
            raise PlotError(f"plots: {where}: search code {code} did not lock, yet reads {counts}")
    return [dict(entry) for entry in search]


def check_code(value, where, what):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < model.CODES:
        raise PlotError(f"plots: {where} holds no {what}")
    return value


def read_scan(result_path, model_path, corner):
    """Search table and chosen code of one bring-up, with the model's widths and its widest code."""
    result = read_json(result_path, "bring-up result")
    if result.get("state") != "READY":
        raise PlotError(f"plots: {result_path} ended in {result.get('state')}, not READY")
    search = check_search(result.get("search"), result_path)
    code = check_code(result.get("ctle_code"), result_path, "chosen code")
    if not search[code]["locked"]:
        raise PlotError(f"plots: {result_path} chose code {code}, which did not lock")

    # read the model's widths at the corner
    figures = read_json(model_path, "model figures")
    widths = figures.get("widths_ui")
    if not isinstance(widths, list) or len(widths) != model.CODES or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and 0 <= value <= 1 for value in widths):
        raise PlotError(f"plots: {model_path} holds no {model.CODES} eye widths of 0 to 1 UI")
    training = figures.get("training")
    model_code = check_code(training.get("ctle_code") if isinstance(training, dict) else None, model_path,
                            "trained code")
    widest = int(np.argmax(widths))
    if widths[widest] <= 0:
        raise PlotError(f"plots: {model_path} gives no code an open eye")
    return Scan(corner, search, [search_score(entry) for entry in search], code, [float(value) for value in widths],
                widest, model_code)


def plot_scan(scans, path, description, run=""):
    plt = pyplot()
    figure_object, (score_axes, width_axes) = plt.subplots(2, 1, sharex=True, figsize=(4.6, 3.6), dpi=100,
                                                           gridspec_kw={"height_ratios": (3, 2)})
    codes = np.arange(model.CODES)
    for index, scan in enumerate(scans):
        colour = f"C{index}"
        scores = np.array(scan.scores)
        clipped = np.array([entry["clipped"] for entry in scan.search])
        locked = np.array([entry["locked"] for entry in scan.search])

        # draw a corner whose scan repeats an earlier one's as a dashed line only
        earlier = [other.corner for other in scans[:index] if other.search == scan.search and other.code == scan.code]
        if earlier:
            score_axes.plot(codes, scores, color=colour, linewidth=1.0, linestyle="--",
                            label=f"{scan.corner}, scan as {earlier[0]}")
        else:
            score_axes.plot(codes, scores, color=colour, linewidth=1.0, label=scan.corner)
            for shown, fill in ((locked & ~clipped, colour), (clipped, "white")):
                score_axes.plot(codes[shown], scores[shown], linestyle="none", marker="o", markersize=3.5,
                                markerfacecolor=fill, markeredgecolor=colour, markeredgewidth=0.8)
            score_axes.plot(codes[~locked], scores[~locked], linestyle="none", marker="x", markersize=3.5, color=colour)

        # mark the chosen and the widest code in both panels
        width_axes.plot(codes, scan.widths_ui, color=colour, linewidth=1.0, marker="o", markersize=2)
        for axes, values in ((score_axes, scores), (width_axes, scan.widths_ui)):
            for mark, code in (("chosen", scan.code), ("widest", scan.widest)):
                axes.plot([code], [values[code]], linestyle="none", marker=SCAN_MARKERS[mark], markersize=8,
                          fillstyle="none", color=colour, markeredgewidth=0.9)

    source = f"model and Icarus, {run}" if run else "model and Icarus"
    score_axes.set_title(f"Score after SEARCH; square: chosen, diamond: widest in the model\n{source}", fontsize=7)
    score_axes.set_ylabel("openings / spans", fontsize=8)
    score_axes.set_ylim(0, 1)
    score_axes.legend(fontsize=6, loc="lower right", title="hollow: clipped, x: no lock", title_fontsize=6)
    width_axes.set_ylabel("model width (UI)", fontsize=8)
    width_axes.set_xlabel("CTLE code", fontsize=8)
    width_axes.set_xticks(range(0, model.CODES, 3))
    width_axes.set_ylim(bottom=0)
    for axes in (score_axes, width_axes):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    figure_object.tight_layout(pad=0.4)
    return save(figure_object, path, description)


# Training trace

def read_trace(result_path):
    """The control trace of one logic bench case, in time order, checked for its keys and states."""
    result = read_json(result_path, "logic result")
    trace = result.get("trace")
    if not isinstance(trace, list) or len(trace) < 2:
        raise PlotError(f"plots: {result_path} holds no trace")
    for entry in trace:
        if not isinstance(entry, dict) or any(key not in entry for key in TRACE_KEYS):
            raise PlotError(f"plots: {result_path} has a trace entry without {', '.join(TRACE_KEYS)}")
        if entry["state"] not in STATES:
            raise PlotError(f"plots: {result_path} has an unknown state {entry['state']!r}")
    times = [entry["time_s"] for entry in trace]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"plots: the trace of {result_path} goes back in time")
    if trace[-1]["state"] not in ("READY", "FAIL"):
        raise PlotError(f"plots: the trace of {result_path} ends in {trace[-1]['state']}, not READY or FAIL")
    return result, trace


def plot_trace(trace, title, path, description):
    plt = pyplot()
    figure_object, (states, codes, trims) = plt.subplots(3, 1, figsize=(5.0, 4.2), dpi=100, sharex=True,
                                                         gridspec_kw={"height_ratios": [1.2, 1, 1.2]})
    times = np.array([entry["time_s"] for entry in trace]) * 1e6
    end = times[-1] * 1.02
    times = np.append(times, end)

    def steps(axes, key, **style):
        values = [entry[key] for entry in trace]
        values.append(values[-1])
        return axes.step(times, values, where="post", linewidth=1.0, **style)

    # state, code and trims against time
    states.step(times, [STATES.index(entry["state"]) for entry in trace] + [STATES.index(trace[-1]["state"])],
                where="post", linewidth=1.0, color="black")
    states.set_yticks(range(len(STATES)))
    states.set_yticklabels(STATES, fontsize=6)
    states.set_title(title, fontsize=8)
    steps(codes, "ctle_code", color="tab:blue")
    codes.set_ylabel("CTLE code", fontsize=7)
    codes.set_ylim(-1, model.CODES)
    steps(trims, "trim_even", color="tab:green", label="trim_even")
    steps(trims, "trim_odd", color="tab:orange", label="trim_odd", linestyle="--")
    coarse = [(start, stop) for entry, start, stop in zip(trace, times, times[1:]) if entry["trim_range"] == 1]
    for start, stop in coarse:
        trims.axvspan(start, stop, color="0.9", linewidth=0)
    trims.set_ylabel("trim code", fontsize=7)
    trims.set_ylim(-33, 32)
    trims.set_xlabel("simulation time (µs); grey: coarse range", fontsize=8)
    trims.legend(fontsize=6, loc="lower left")
    for axes in (states, codes, trims):
        axes.set_xlim(0, end)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    figure_object.tight_layout()
    return save(figure_object, path, description)


# Energy per bit by block

def split_lane(text):
    """The lane parent with each supply group on its own port, as subcircuit lane_split, and the groups."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt lane ")]
    if len(header) != 1:
        raise PlotError("plots: the lane parent holds no single .subckt lane line")
    ports = lines[header[0]].split()[2:]
    if ports[-2:] != ["vdd", "vss"]:
        raise PlotError("plots: the lane parent's last ports are not vdd vss")

    # move every instance to its group's supply
    groups = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        cell = fields[-1]
        if cell not in GROUPS:
            raise PlotError(f"plots: the lane parent holds {fields[0]} of {cell}, which has no supply group")
        if fields[-3:-1] != ["vdd", "vss"]:
            raise PlotError(f"plots: {fields[0]} does not end with vdd vss")
        group = GROUPS[cell]
        fields[-3] = f"vdd_{group}"
        lines[index] = " ".join(fields)
        if group not in groups:
            groups.append(group)
    if "vdd" in " ".join(line for line in lines[header[0] + 1:] if not line.startswith("*")).split():
        raise PlotError("plots: a line of the lane parent other than an instance uses vdd")
    supplies = [f"vdd_{group}" for group in groups]
    lines[header[0]] = " ".join([".subckt lane_split", *ports[:-2], *supplies, "vss"])
    text = "\n".join(lines).replace(".ends lane", ".ends lane_split")
    if ".ends lane_split" not in text:
        raise PlotError("plots: the lane parent has no .ends lane")
    return "* Angus receive lane, one supply port a block group\n" + text + "\n", groups


def split_deck(deck, split_path, groups, name="lane"):
    """A sign-off lane deck with the lane on split supplies, each fed through a 0 V meter from vdd."""
    lane_include = re.compile(r"^\.include (\S*/blocks/lane\.sp)\s*$", re.MULTILINE)
    instance = re.compile(r"^(Xlane .*) vdd 0 lane\s*$", re.MULTILINE)
    saves = re.compile(r"^(save|wrdata \S+) (.*)$", re.MULTILINE)
    if len(lane_include.findall(deck)) != 1 or len(instance.findall(deck)) != 1 or len(saves.findall(deck)) != 2:
        raise PlotError("plots: the lane deck does not include, instantiate and save the lane as the lane bench does")
    meters = [f"Vmeter_{group} vdd vdd_{group} 0" for group in groups]
    currents = " ".join(f"i(vmeter_{group})" for group in groups)
    deck = lane_include.sub(f".include {split_path}", deck)
    deck = instance.sub(lambda match: "\n".join(
        [f"{match[1]} {' '.join(f'vdd_{group}' for group in groups)} 0 lane_split", *meters]), deck)
    deck = saves.sub(lambda match: f"{match[1]} {match[2]} {currents}", deck)
    return deck


def group_energies(data, vdd, start, bits, groups):
    """Energy per bit of each group's meter current, and of the whole supply."""
    result = {}
    for group in groups:
        result[group] = energy.energy_per_bit_pj(data["time"], data[f"i(vmeter_{group})"], vdd, start, bits,
                                                 convention="load")
    total = energy.energy_per_bit_pj(data["time"], data["i(vdd)"], vdd, start, bits)
    parts = sum(result.values())
    if abs(parts - total) > ENERGY_TOLERANCE * total:
        raise PlotError(f"plots: the groups draw {parts:.4f} pJ/bit and the supply {total:.4f}, "
                        "so some current bypasses the meters")
    return result, total


def energy_run(signoff, corner_name, folder):
    """The sign-off's own lane deck at a corner, rerun with a 0 V meter in each block group's supply."""
    begun = clock.time()
    corner = characterise.named_corner(corner_name)
    source = run_folder(signoff, "lane", corner_name)
    run = lane_run(source)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)

    # write the split lane and its deck
    include = re.search(r"^\.include (\S*/blocks/lane\.sp)\s*$", run.deck, re.MULTILINE)
    if not include:
        raise PlotError(f"plots: {source} includes no lane parent")
    split_text, groups = split_lane(Path(include[1]).read_text())
    split_path = folder / "lane_split.sp"
    split_path.write_text(split_text)
    deck = folder / "lane.sp"
    deck.write_text(split_deck(run.deck, split_path, groups))
    print(f"energy: {corner_name}, lane deck of {source} on {len(groups)} metered supplies", flush=True)

    # run it and measure as the lane bench does
    job = ngspice.start(deck, folder / "lane.log", "lane_complete")
    lane = lanesim.LaneJob(job, run.plan, corner, folder, "lane")
    try:
        figures = lanesim.finish_lane(lane)
    except (lanesim.LaneError, ngspice.NgspiceError) as error:
        raise PlotError(f"plots: the metered lane failed: {error}") from None
    names = ["i(vdd)", *[f"i(vmeter_{group})" for group in groups]]
    data = waves.read_wrdata(folder / "lane.txt", names)
    start = run.plan.first_counted - UI / 2
    bits = run.plan.counted_words * lanesim.WORD_BITS
    by_group, total = group_energies(data, corner.vdd, start, bits, groups)

    # hold the rerun to the sign-off's lane
    printed_energy = figure(run.printed, "energy_pj", source)
    if figures["errors"] != figure(run.printed, "errors", source) \
            or abs(total - printed_energy) > ENERGY_TOLERANCE * printed_energy:
        raise PlotError(f"plots: the metered lane gives {figures['errors']} errors and {total:.4f} pJ/bit, "
                        f"the sign-off {run.printed['errors']:.0f} and {printed_energy}")
    record = {
        "generator": f"python3 -m angus.plots energy-run {signoff} --corner {corner_name} --folder {folder}",
        "source": "schematic", "corner": corner_name, "vdd": corner.vdd,
        "bits": int(figures["bits"]), "errors": int(figures["errors"]),
        "eye_height_mv": figures["eye_height_v"] * 1e3, "total_pj": total, "signoff_total_pj": printed_energy,
        "groups_pj": by_group, "cpu_s": figures["cpu_s"], "wall_s": clock.time() - begun,
    }
    path = folder / "energy.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    for group in groups:
        print(f"energy_{group}_pj = {by_group[group]:.4f}", flush=True)
    print(f"energy: total {total:.4f} pJ/bit (sign-off {printed_energy}), {figures['cpu_s']:.0f} CPU s; "
          f"wrote {path}", flush=True)
    return record


def read_energy(path):
    record = read_json(path, "energy record")
    groups = record.get("groups_pj")
    total = record.get("total_pj")
    if not isinstance(groups, dict) or not groups or not isinstance(total, (int, float)):
        raise PlotError(f"plots: {path} holds no energy by group")
    unknown = set(groups) - set(GROUP_LABELS)
    if unknown:
        raise PlotError(f"plots: {path} names unknown groups {sorted(unknown)}")
    if any(not isinstance(value, (int, float)) or value <= 0 for value in groups.values()):
        raise PlotError(f"plots: {path} holds an energy that is not positive")
    if abs(sum(groups.values()) - total) > ENERGY_TOLERANCE * total:
        raise PlotError(f"plots: the groups of {path} do not add up to its total")
    return record


def plot_energy(record, path, description):
    plt = pyplot()
    groups = sorted(record["groups_pj"], key=record["groups_pj"].get)
    values = [record["groups_pj"][group] * 1e3 for group in groups]
    figure_object, axes = plt.subplots(figsize=(4.6, 2.6), dpi=100)
    bars = axes.barh([GROUP_LABELS[group] for group in groups], values, color="tab:blue")
    for bar, value in zip(bars, values):
        axes.text(bar.get_width(), bar.get_y() + bar.get_height() / 2, f" {value:.1f}", va="center", fontsize=7)
    axes.set_xlim(0, max(values) * 1.2)
    axes.set_xlabel("energy per bit (fJ)", fontsize=8)
    axes.set_title(f"{record['corner']}, schematic: {record['total_pj'] * 1e3:.1f} fJ/bit in all", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3, axis="x")
    figure_object.tight_layout()
    return save(figure_object, path, description)


# Channel loss

def same_ladder(fitted, committed, name="the committed ladder", tolerance=LADDER_TOLERANCE):
    """Raise unless two channel netlists differ only in values, each within tolerance.

    The fit lands a few parts in 1e5 apart from one machine to another, so
    the values are compared as numbers.
    """
    fitted_lines = [line.split() for line in fitted.splitlines()]
    committed_lines = [line.split() for line in committed.splitlines()]
    if len(fitted_lines) != len(committed_lines):
        raise PlotError(f"plots: {name} has {len(committed_lines)} lines and the fitted ladder {len(fitted_lines)}")
    for number, (ours, theirs) in enumerate(zip(fitted_lines, committed_lines), start=1):
        if len(ours) != len(theirs):
            raise PlotError(f"plots: {name} line {number} differs from the fitted ladder")
        for mine, other in zip(ours, theirs):
            try:
                close = abs(float(mine) - float(other)) <= tolerance * max(abs(float(mine)), abs(float(other)))
            except ValueError:
                close = mine == other
            if not close:
                raise PlotError(f"plots: {name} line {number} has {other} where the fitted ladder has {mine}; "
                                "run make channel")


def channel_plot(folder, path, description):
    """Redraw the channel's loss from the committed ladder, which must be the fitted one."""
    trace, ladder = channel.fitted_channel()
    committed = ROOT / "bench" / "channel.sp"
    same_ladder(channel.netlist(ladder, trace), committed.read_text(), committed)
    frequency, simulated, _ = channel.simulate_ac(committed, Path(folder))
    shown = frequency <= channel.FIT_TOP
    channel.plot_loss(path, frequency[shown], channel.equation_s21(frequency[shown], "odd", trace), simulated[shown])
    return stamp(path, path, description)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the Angus datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("eyes", "slicer-input eyes of the sign-off's lane runs"),
                       ("scan", "search score and model width against CTLE code from the lane runs"),
                       ("trace", "training trace of the logic bench's normal bring-up"),
                       ("bathtub-run", "simulate the bathtub of the trained code at one corner"),
                       ("energy-run", "rerun the sign-off's lane deck with one supply meter a block group")):
        command = commands.add_parser(name, help=text)
        command.add_argument("signoff", help="folder of a whole sign-off (build/signoff/angus)")
        command.add_argument("--run", default="", help="the sign-off run, as the datasheet names it")
        if name.endswith("-run"):
            command.add_argument("--corner", required=True, choices=CORNERS)
            command.add_argument("--folder", required=True, help="run folder")
        if name == "bathtub-run":
            command.add_argument("--char", help="a characterisation of the corner as JSON, to reuse")
    for name, text in (("bathtub", "bathtubs from bathtub-run records"),
                       ("energy", "energy bars from an energy-run record")):
        command = commands.add_parser(name, help=text)
        command.add_argument("records", nargs="+")
        command.add_argument("--run", default="")
    command = commands.add_parser("routed", help="the routed logic, from a drawing of its GDS")
    command.add_argument("drawing", help="PNG that flow/routed_image.py drew")
    command.add_argument("--out", default=str(DOC / "routed_logic.png"))
    command = commands.add_parser("channel", help="channel loss from the committed ladder")
    command.add_argument("--folder", default=str(ROOT / "build" / "channel"))
    command.add_argument("--run", default="")
    options = parser.parse_args(argv)
    description = "Generated by " + shlex.join(["python3", "-m", "angus.plots",
                                                *(sys.argv[1:] if argv is None else argv)])

    try:
        if options.command == "eyes":
            for corner in CORNERS:
                result = slicer_eye(run_folder(options.signoff, "lane", corner), corner)
                plot_eye(result, DOC / f"eye_{corner}.png", description)
        elif options.command == "scan":
            scans = []
            for corner in CORNERS:
                folder = run_folder(options.signoff, "lane", corner)
                scan = read_scan(folder / "logic" / "bring_up" / "result.json", folder / "model.json", corner)
                scans.append(scan)
                print(f"scan: {corner} chose code {scan.code} at {scan.scores[scan.code]:.3f}, widest in the model "
                      f"code {scan.widest} at {scan.widths_ui[scan.widest]:.3f} UI, model trained code "
                      f"{scan.model_code}", flush=True)
            plot_scan(scans, DOC / "eye_scan.png", description, options.run)
        elif options.command == "trace":
            path = run_folder(options.signoff, "logic", "tt") / "a_normal" / "result.json"
            result, trace = read_trace(path)
            print(f"trace: {len(trace)} entries, {result.get('state')} on code {result.get('ctle_code')}", flush=True)
            plot_trace(trace, f"Logic bench, normal bring-up: {result.get('state')} on code "
                       f"{result.get('ctle_code')} in {result.get('train_cycles')} cycles",
                       DOC / "training_trace.png", description)
        elif options.command == "bathtub-run":
            bathtub_run(options.corner, options.signoff, options.folder, options.char)
        elif options.command == "energy-run":
            energy_run(options.signoff, options.corner, options.folder)
        elif options.command == "bathtub":
            records = sorted((read_bathtub(path) for path in options.records),
                             key=lambda record: CORNERS.index(record["corner"]))
            plot_bathtubs(records, DOC / "bathtub.png", description)
        elif options.command == "energy":
            if len(options.records) != 1:
                raise PlotError("plots: energy takes one record")
            plot_energy(read_energy(options.records[0]), DOC / "energy.png", description)
        elif options.command == "routed":
            if not Path(options.drawing).is_file():
                raise PlotError(f"plots: the drawing {options.drawing} does not exist")
            stamp(options.drawing, options.out, description)
        elif options.command == "channel":
            channel_plot(options.folder, DOC / "channel_loss.png", description)
    except (PlotError, waves.WaveformError, model.ModelError, characterise.CharacterisationError,
            ngspice.NgspiceError, channel.ChannelError) as error:
        print(f"plots: {options.command} failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
