"""Long runs"""

import argparse
import datetime
import json
import math
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from angus import channel, characterise, lane, lanesim, logicbench, model, ngspice, prbs

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "long_runs"
DOC = ROOT / "doc" / "long_runs.rst"
PLOT = ROOT / "doc" / "code_scan.png"

LANE_CORNERS = ("tt", "ss_hot")
SCAN_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CHANNEL_CORNERS = ("tt",)
LANE_PERIODS = 8
CHANNEL_LOSS_DB = 20.0
DESIGN_PATHS = ("cells", "blocks", "bench", "rtl", "angus")

FAILURES = (*lane.FAILURES, channel.ChannelError)


class LongRunError(ValueError):
    """A result file that cannot be read, or figures that cannot be worked out."""


# Run records

def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return done.stdout


def provenance(command, corner):
    """Command, corner, date and commit of a run, with the design files changed since that commit."""
    changed = git("status", "--porcelain", "--", *DESIGN_PATHS)
    return {
        "command": command,
        "corner": corner,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": (git("rev-parse", "--short", "HEAD") or "").strip() or None,
        "local_changes": None if changed is None else [line[3:] for line in changed.splitlines()],
    }


def cpu_seconds():
    """CPU seconds of this process and its finished children so far."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def counted_words(periods):
    """Words that the lane counts to cover a number of PRBS7 periods."""
    if not isinstance(periods, int) or periods < 1:
        raise LongRunError(f"longruns: the periods counted must be a positive integer, got {periods!r}")
    return max(lanesim.COUNTED_WORDS, math.ceil(periods * prbs.PERIOD / lanesim.WORD_BITS))


def plain(value):
    """A NumPy scalar as its Python value, for JSON."""
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} cannot be written to JSON")


def write_result(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, default=plain) + "\n")
    print(f"longruns: wrote {path}", flush=True)


def trained_codes(corner, header, netlist, folder):
    """Characterise at the corner and at 25 C, and train the logic at 25 C as the lane bench does."""
    char_training, char_corner = lane.characterise_both(corner, header, netlist, folder)
    cpu = {"characterisation_s": char_corner["cpu_s"]
           + (char_training["cpu_s"] if char_training is not char_corner else 0.0)}
    trained = lane.train(char_training, folder)
    cpu["training_s"] = trained["cpu_s"]
    codes = {key: int(trained[key]) for key in ("ctle_code", "trim_even", "trim_odd", "path_code")}
    return char_training, char_corner, codes, cpu


def run_recorded(kind, corner_name, command, path, work, partial=None):
    """Run work(), then write its figures, or its error, with the run's record.

    On a failure the record also keeps whatever work() had put in partial.
    """
    started_cpu, started = cpu_seconds(), time.time()
    record = {"kind": kind, "run": provenance(command, corner_name)}
    try:
        record.update(status="done", **work())
    except FAILURES as error:
        record.update(partial or {})
        record.update(status="failed", error=str(error))
    except (Exception, SystemExit) as error:
        record.update(partial or {})
        record.update(status="failed", error=f"crash: {type(error).__name__}: {error}")
    record["cpu_s"] = round(cpu_seconds() - started_cpu, 1)
    record["wall_s"] = round(time.time() - started, 1)
    write_result(path, record)
    if record["status"] == "failed":
        print(f"longruns: {kind} at {corner_name} failed: {record['error']}", flush=True)
        return 1
    print(f"longruns: {kind} at {corner_name} done, {record['cpu_s']:.0f} CPU s", flush=True)
    return 0


# Long transistor lane

def long_lane(corner_name, periods, folder):
    """The transistor lane on the codes trained at 25 C, counting a number of PRBS7 periods."""
    words = counted_words(periods)
    corner, folder, header, netlist = characterise.bench_setting("long_runs", corner_name, folder)
    _, char_corner, codes, cpu = trained_codes(corner, header, netlist, folder)
    figures = model.evaluate(char_corner, codes["ctle_code"])

    # run the lane at the model's best phase
    print(f"longruns: transistor lane at {corner.name} on code {codes['ctle_code']}, trims "
          f"{codes['trim_even']}/{codes['trim_odd']}, {words} words counted", flush=True)
    result = lanesim.run_lane(corner, header, netlist, folder / "lane", {**codes, "trim_range": 0},
                              figures["phase_s"], char_corner["clock"]["sample_delay_s"], counted_words=words,
                              eye_plot=folder / "eye.png",
                              title=f"Slicer-input eye, schematic, {corner.name}")
    cpu["lane_s"] = result["cpu_s"]
    return {
        "source": "schematic",
        "periods": periods,
        "counted_words": words,
        "codes": codes,
        "phase_ps": figures["phase_s"] * 1e12,
        "model_slicer_eye_mv": figures["slicer_eye_v"] * 1e3,
        "errors": int(result["errors"]),
        "bits": int(result["bits"]),
        "simulated_bits": float(result["simulated_bits"]),
        "eye_height_mv": result["eye_height_v"] * 1e3,
        "eye_width_ui": result["eye_width_ui"],
        "energy_pj": result["energy_pj"],
        "op_method": result["op_method"],
        "step_cpu_s": cpu,
        "lane_cpu_per_bit_s": result["cpu_s"] / float(result["simulated_bits"]),
        "eye_plot": str(folder / "eye.png"),
    }


# Long channel

def long_channel(loss_db, folder, figures):
    """The lane bench at tt on a channel that angus.channel makes with loss_db at 8 GHz.

    figures fills as the bench prints them, so a failure keeps those reached.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # generate the channel and check its loss in ngspice
    print(f"longruns: fitting a channel of {loss_db:g} dB at 8 GHz", flush=True)
    trace, ladder = channel.fitted_channel(loss_db)
    path = folder / "channel.sp"
    path.write_text(channel.netlist(ladder, trace))
    frequency, simulated, _ = channel.simulate_ac(path, folder / "channel_ac")
    at = int(np.argmin(np.abs(frequency - channel.TARGET_FREQUENCY)))
    delay = lanesim.use_channel(path)
    figures["channel"] = {
        "loss_db": loss_db,
        "equations_db": float(channel.db(channel.equation_s21([channel.TARGET_FREQUENCY], "odd", trace))[0]),
        "ngspice_db": float(channel.db(simulated[at])),
        "trace_cm": trace.length * 100,
        "bulk_delay_ps": delay * 1e12,
        "netlist": str(path),
    }
    print(f"longruns: {path}, Sdd21 at 8 GHz {figures['channel']['ngspice_db']:.2f} dB in ngspice, bulk delay "
          f"{delay * 1e12:.1f} ps", flush=True)

    # run the lane bench on it
    corner, bench_folder, header, netlist = characterise.bench_setting("long_runs", "tt", folder / "lane")
    figures["figures"] = {}
    lane.run("lane", corner, header, netlist, bench_folder, figures=figures["figures"], pulses=True)
    return {"source": "model and schematic", **figures, "eye_plot": str(bench_folder / "eye.png")}


# Code scan

def widest_code(widths, heights):
    """The code of the widest eye, the taller of equal widths, the lower code of a full tie."""
    try:
        return model.widest_code(widths, heights)
    except model.ModelError as error:
        raise LongRunError(f"longruns: a scan's {error}") from None


def choice_loss_ui(widths, chosen):
    """Width given up by the logic's code against the widest code at the same corner."""
    try:
        return model.width_lost(widths, chosen)
    except model.ModelError as error:
        raise LongRunError(f"longruns: a scan's {error}") from None


def code_scan(corner_name, folder):
    """Model eye of every CTLE code at a corner, and the code that the logic chose at 25 C."""
    corner, folder, header, netlist = characterise.bench_setting("long_runs", corner_name, folder)
    char_training, char_corner, codes, cpu = trained_codes(corner, header, netlist, folder)
    ratings = model.rate_codes(char_corner)
    at_training = model.rate_codes(char_training)
    chosen = codes["ctle_code"]

    # check the chosen code with its transient pulses, as the model bench does
    print(f"longruns: transient pulses at code {chosen}, full and half swing", flush=True)
    check, transient, cpu["pulses_s"] = lane.pulse_check(corner, header, netlist, folder, char_corner, chosen)

    widths = [rating["contour_width_ui"] for rating in ratings]
    heights = [rating["contour_height_v"] for rating in ratings]
    return {
        "source": "model",
        "codes": codes,
        "scan": [{"code": rating["code"], "width_ui": rating["contour_width_ui"],
                  "height_mv": rating["contour_height_v"] * 1e3, "slicer_eye_mv": rating["slicer_eye_v"] * 1e3,
                  "phase_ps": rating["phase_s"] * 1e12, "training_width_ui": trained["contour_width_ui"]}
                 for rating, trained in zip(ratings, at_training)],
        "widest_code": widest_code(widths, heights),
        "choice_loss_ui": choice_loss_ui(widths, chosen),
        "transient": {"code": chosen, "width_ui": transient.width_ui, "height_mv": transient.height_v * 1e3,
                      "pulse_error_pct": check["error_pct"], "linearity_pct": check["linearity_pct"]},
        "step_cpu_s": cpu,
    }


# Reading results

REQUIRED = {
    "lane": ("periods", "bits", "simulated_bits", "errors", "eye_height_mv", "eye_width_ui", "codes"),
    "scan": ("codes", "scan", "widest_code", "choice_loss_ui", "transient"),
    "channel": ("channel", "figures"),
}
RUN_FIELDS = ("command", "corner", "date", "commit")


def result_name(kind, corner):
    return f"{kind}_{corner}.json"


def read_result(path, kind, corner):
    """A result file checked for its kind, corner and fields, or None when the run was not made."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LongRunError(f"longruns: {path} cannot be read: {error}") from None
    if not isinstance(record, dict) or record.get("kind") != kind:
        raise LongRunError(f"longruns: {path} is not a {kind} result")
    run = record.get("run")
    if not isinstance(run, dict) or any(field not in run for field in RUN_FIELDS):
        raise LongRunError(f"longruns: {path} lacks the command, corner, date or commit of its run")
    if run["corner"] != corner:
        raise LongRunError(f"longruns: {path} holds corner {run['corner']}, not {corner}")
    if not isinstance(record.get("cpu_s"), (int, float)):
        raise LongRunError(f"longruns: {path} has no CPU time")
    status = record.get("status")
    if status == "failed":
        if not isinstance(record.get("error"), str) or not record["error"]:
            raise LongRunError(f"longruns: {path} records a failure without its reason")
        return record
    if status != "done":
        raise LongRunError(f"longruns: {path} has status {status!r}, neither done nor failed")
    missing = [field for field in REQUIRED[kind] if field not in record]
    if missing:
        raise LongRunError(f"longruns: {path} lacks {', '.join(missing)}")
    if kind == "scan":
        codes = [entry.get("code") for entry in record["scan"]]
        if codes != list(range(model.CODES)):
            raise LongRunError(f"longruns: {path} does not hold codes 0 to {model.CODES - 1} in order")
    return record


def read_results(folder):
    """Every result that the doc shows, None where the run was not made."""
    folder = Path(folder)
    return {
        "lane": {corner: read_result(folder / result_name("lane", corner), "lane", corner)
                 for corner in LANE_CORNERS},
        "scan": {corner: read_result(folder / result_name("scan", corner), "scan", corner)
                 for corner in SCAN_CORNERS},
        "channel": {corner: read_result(folder / result_name("channel", corner), "channel", corner)
                    for corner in CHANNEL_CORNERS},
    }


# Rendering

def run_text(record):
    run = record["run"]
    text = f"``{run['command']}`` at {run['corner']}, {run['date']}, commit {run['commit'] or 'unknown'}"
    changes = run.get("local_changes")
    if changes is None:
        return text + " (local changes unknown)"
    if changes:
        return text + " with local changes to " + ", ".join(f"``{name}``" for name in changes)
    return text


def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def lane_rows(lanes):
    rows = []
    for corner, record in lanes.items():
        if record is None:
            rows.append([corner, "not run"] + ["-"] * 7)
        elif record["status"] == "failed":
            rows.append([corner, "failed"] + ["-"] * 6 + [f"{record['cpu_s']:.0f}"])
        else:
            codes = record["codes"]
            rows.append([corner, "done", f"{codes['ctle_code']}, {codes['trim_even']}/{codes['trim_odd']}",
                         f"{record['bits']} ({record['periods']} periods)", f"{record['simulated_bits']:.1f}",
                         str(record["errors"]), f"{record['eye_height_mv']:.1f}", f"{record['eye_width_ui']:.3f}",
                         f"{record['cpu_s']:.0f}"])
    return rows


def scan_cell(entry, record):
    """A scan table cell, with the logic's code and the widest code marked."""
    text = f"{entry['width_ui']:.3f}"
    if entry["code"] == record["codes"]["ctle_code"]:
        text += " L"
    if entry["code"] == record["widest_code"]:
        text += " W"
    return text


def scan_rows(scans):
    rows = []
    for code in range(model.CODES):
        row = [str(code)]
        for record in scans.values():
            row.append(scan_cell(record["scan"][code], record) if record and record["status"] == "done" else "-")
        rows.append(row)
    return rows


def status_lines(kind, records):
    """One line for every run that failed or was not made."""
    lines = []
    for corner, record in records.items():
        if record is None:
            lines.append(f"- The {kind} at {corner} has not been run.")
        elif record["status"] == "failed":
            lines.append(f"- The {kind} at {corner} failed after {record['cpu_s']:.0f} CPU s: "
                         f"{record['error'].rstrip('.')}. Run: {run_text(record)}.")
    return lines


def provenance_lines(records):
    return [f"- {corner}: {run_text(record)}, {record['cpu_s']:.0f} CPU s."
            for corner, record in records.items() if record is not None and record["status"] == "done"]


def render(results, results_folder, command):
    """The text of doc/long_runs.rst."""
    lanes, scans = results["lane"], results["scan"]
    lines = [
        f".. Generated by {command} from the results in {results_folder}.",
        ".. Do not edit this file. Rerun the long runs and the command instead.",
        "",
        "Long runs",
        "=========",
        "",
        "Three runs are too long for CI and are kept as make targets. The long lane runs the whole",
        f"transistor lane (schematic) over at least {LANE_PERIODS} PRBS7 periods at tt and ss_hot. The",
        "code scan rates every CTLE code with the peak-distortion model at every corner. The long",
        f"channel runs the lane bench at tt on a {CHANNEL_LOSS_DB:g} dB channel. All three train the logic exactly",
        "as the lane bench does, so their codes are those found on the model at 25 C.",
        "",
        "Running them",
        "------------",
        "",
        "You start each run with a make target, and each run writes a JSON result under",
        "``build/long_runs/``. A run that fails writes its error there instead, so it appears below as",
        "a failure. Each run keeps to one ngspice process, so you can run the lane corners and the scan",
        "side by side on a machine with three free cores.",
        "",
        *table(["Target", "Command", "Writes"], [
            ["``make long-lane``", "``python3 -m angus.longruns lane --corner tt`` (then ss_hot)",
             "``lane_tt.json``, ``lane_ss_hot.json``"],
            ["``make code-scan``", "``python3 -m angus.longruns scan``", "``scan_CORNER.json`` per corner"],
            ["``make long-channel``", "``python3 -m angus.longruns channel``, then ``doc``",
             "``channel_tt.json`` and this page"],
            ["``make long-runs-doc``", "``python3 -m angus.longruns doc``",
             "this page and ``doc/code_scan.png``"]]),
        "",
        "Long lane",
        "---------",
        "",
        "Each corner is characterised at its own temperature and at 25 C. The logic is trained in",
        "Icarus on the 25 C model, and the lane then runs on its CTLE code and trims, sampling at the",
        "model's best phase for that code at the corner. The eye is measured at the slicer input from",
        "the first counted bit. Errors are counted over the bits that the demux delivers. Each run",
        "also leaves its eye plot in ``lane_CORNER/eye.png`` beside its result.",
        "",
        *table(["Corner", "Status", "Code, trims", "Bits counted", "Bits simulated", "Errors",
                "Height (mV)", "Width (UI)", "CPU s"], lane_rows(lanes)),
        "",
    ]
    done = provenance_lines(lanes)
    if done:
        lines += ["The figures come from the schematic (transistor cells of ``cells/``). They were made by:", "",
                  *done, ""]
    short = [corner for corner, record in lanes.items()
             if record and record["status"] == "done" and record["periods"] < LANE_PERIODS]
    if short:
        lines += [f"Note that the run at {', '.join(short)} counted fewer than {LANE_PERIODS} periods. It is a "
                  "trial of the bench, not the long run.", ""]
    lines += [
        "Code scan",
        "---------",
        "",
        "The scan gives the model's eye width on the 1e-12 contour for every CTLE code at every",
        "corner, from the AC-derived pulses of each code (the model bench's ``ac_eye_width_ui``). The",
        "code is the one that the logic chose on the 25 C characterisation of the same process and",
        "supply, held at the corner's own temperature. In the table, L marks the logic's code and W",
        "the widest code at that corner. The model bench's ``eye_width_ui`` comes from the transient",
        "pulse of the chosen code, which carries the CTLE's compression, and is given below the",
        "table. The plot is in ``doc/code_scan.png``.",
        "",
        *table(["Code"] + [f"{corner} (UI)" for corner in scans], scan_rows(scans)),
        "",
    ]
    summary = []
    for corner, record in scans.items():
        if record is None or record["status"] != "done":
            continue
        transient = record["transient"]
        summary.append([corner, str(record["codes"]["ctle_code"]), str(record["widest_code"]),
                        f"{record['choice_loss_ui']:.3f}", f"{transient['width_ui']:.3f}",
                        f"{transient['pulse_error_pct']:.1f}", f"{record['cpu_s']:.0f}"])
    if summary:
        header = ["Corner", "Logic's code", "Widest code", "Width lost (UI)", "Transient width of logic's code (UI)",
                  "Pulse error (%)", "CPU s"]
        lines += [*table(header, summary), "",
                  "The figures come from the model on the schematic block characterisation. They were made by:",
                  "", *provenance_lines(scans), ""]
    lines += channel_lines(results["channel"])
    missing = (status_lines("long lane", lanes) + status_lines("code scan", scans)
               + status_lines("long channel", results["channel"]))
    lines += ["Runs not made or failed", "-----------------------", ""]
    lines += missing if missing else ["Every run above was made and finished."]
    return "\n".join(lines) + "\n"


CHANNEL_ROWS = (
    ("model_ctle_code", "Trained CTLE code", "{}", "Icarus on the model at 25 C"),
    ("model_trim_even", "Trims, even / odd", "{}", "Icarus on the model at 25 C"),
    ("model_eye_width_ui", "Model eye width at 1e-12, transient pulse (UI)", "{:.3f}", "model"),
    ("model_eye_height_mv", "Model eye height at 1e-12, transient pulse (mV)", "{:.1f}", "model"),
    ("model_ac_eye_width_ui", "Model eye width at 1e-12, AC pulse (UI)", "{:.3f}", "model"),
    ("model_widest_code", "Widest code, AC pulses", "{}", "model"),
    ("model_width_lost_ui", "Width lost against the widest code (UI)", "{:.3f}", "model"),
    ("errors", "PRBS7 bit errors", "{}", "schematic"),
    ("bits", "Bits compared", "{}", "schematic"),
    ("eye_height_mv", "Eye height at the slicer input (mV)", "{:.1f}", "schematic"),
    ("eye_width_ui", "Eye width at the slicer input (UI)", "{:.3f}", "schematic"),
    ("height_error_pct", "Eye height, model against lane (%)", "{:.2f}", "model and schematic"),
)


def channel_rows(record):
    """Figure, value and source of a long channel run, as far as it went."""
    found = record.get("figures") or {}
    rows = []
    for key, label, form, source in CHANNEL_ROWS:
        if key not in found:
            continue
        value = found[key]
        if key == "model_trim_even":
            value = f"{value} / {found.get('model_trim_odd', '-')}"
        rows.append([label, form.format(value), source])
    return rows


def channel_lines(records):
    """The long channel section of the page."""
    lines = [
        "Long channel",
        "------------",
        "",
        f"The lane bench runs at tt on a channel that ``angus.channel`` fits to {CHANNEL_LOSS_DB:g} dB of Sdd21",
        "loss at 8 GHz, the same trace made longer, in place of the 14 dB channel of ``bench/channel.sp``.",
        "The pulse windows of the characterisation and of the transient pulse follow the channel's bulk",
        "delay, and the logic is trained on it at 25 C as in the lane bench. The specification's rows",
        "apply to the 14 dB channel, so this run shows the margin that a longer one leaves.",
        "",
    ]
    for corner, record in records.items():
        if record is None:
            continue
        line = record.get("channel")
        if line:
            lines += [f"The channel's trace is {line['trace_cm']:.2f} cm long. Its Sdd21 at 8 GHz is "
                      f"{line['equations_db']:.2f} dB from the equations and {line['ngspice_db']:.2f} dB from the "
                      f"ladder in ngspice, and its bulk delay is {line['bulk_delay_ps']:.1f} ps.", ""]
        rows = channel_rows(record)
        if rows:
            lines += [*table(["Figure", corner, "Source"], rows), ""]
        if record["status"] == "done":
            lines += [f"The run took {record['cpu_s']:.0f} CPU s. It was made by {run_text(record)}.", ""]
        else:
            lines += [f"The run failed after {record['cpu_s']:.0f} CPU s: {record['error'].rstrip('.')}. "
                      + ("The table holds the figures reached before the failure. " if rows else "")
                      + f"It was made by {run_text(record)}.", ""]
    return lines


def plot_scan(scans, path):
    """Eye width against code at every corner, with the logic's code and the transient width marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    shown = 0
    for corner, record in scans.items():
        if record is None or record["status"] != "done":
            continue
        widths = [entry["width_ui"] for entry in record["scan"]]
        chosen = record["codes"]["ctle_code"]
        line, = axes.plot(range(model.CODES), widths, marker="o", markersize=3, linewidth=1, label=corner)
        axes.plot([chosen], [widths[chosen]], marker="s", markersize=8, fillstyle="none", color=line.get_color())
        axes.plot([chosen], [record["transient"]["width_ui"]], marker="x", markersize=7, color=line.get_color())
        shown += 1
    if shown == 0:
        axes.text(0.5, 0.5, "code scan not run", ha="center", va="center", transform=axes.transAxes)
    axes.set_xlabel("CTLE code")
    axes.set_ylabel("eye width at 1e-12 (UI)")
    axes.set_title("Model, AC pulses; square: logic's code, x: transient pulse", fontsize=8)
    axes.set_xticks(range(0, model.CODES, 3))
    axes.grid(alpha=0.3)
    if shown:
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(description="Angus long runs: the long transistor lane and the code scan")
    parser.add_argument("run", choices=("lane", "scan", "channel", "doc"))
    parser.add_argument("--corner", help="lane: tt or ss_hot; scan: one corner instead of all four")
    parser.add_argument("--loss-db", type=float, default=CHANNEL_LOSS_DB, help="channel: Sdd21 loss at 8 GHz")
    parser.add_argument("--periods", type=int, default=LANE_PERIODS, help="lane: PRBS7 periods counted")
    parser.add_argument("--out", default=str(OUT), help="folder of the results and runs")
    parser.add_argument("--doc", default=str(DOC), help="doc: the page to write")
    parser.add_argument("--plot", default=str(PLOT), help="doc: the code scan plot to write")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = arguments(argv)
    command = shlex.join(["python3", "-m", "angus.longruns", *argv])
    out = Path(options.out).resolve()

    # write the page and plot from the results there are
    if options.run == "doc":
        try:
            results = read_results(out)
        except LongRunError as error:
            print(error, flush=True)
            return 1
        shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
        Path(options.doc).write_text(render(results, shown, command))
        plot_scan(results["scan"], options.plot)
        print(f"longruns: wrote {options.doc} and {options.plot}", flush=True)
        return 0

    # characterise one deck at a time, so that long runs can share the machine
    characterise.WORKERS = 1

    # run the long lane at one corner
    if options.run == "lane":
        corner = options.corner or "tt"
        if corner not in LANE_CORNERS:
            print(f"longruns: the long lane runs at {' or '.join(LANE_CORNERS)}, not {corner}", flush=True)
            return 2
        print(f"longruns: long lane at {corner}, {options.periods} PRBS7 periods counted", flush=True)
        return run_recorded("lane", corner, command, out / result_name("lane", corner),
                            lambda: long_lane(corner, options.periods, out / f"lane_{corner}"))

    # run the lane bench at tt on a longer channel
    if options.run == "channel":
        if not 0 < options.loss_db <= CHANNEL_LOSS_DB:
            print(f"longruns: the channel's loss must lie above 0 and up to {CHANNEL_LOSS_DB:g} dB", flush=True)
            return 2
        print(f"longruns: lane bench at tt on a {options.loss_db:g} dB channel", flush=True)
        partial = {}
        return run_recorded("channel", "tt", command, out / result_name("channel", "tt"),
                            lambda: long_channel(options.loss_db, out / "channel_tt", partial), partial)

    # scan the codes at one corner or all four
    corners = [options.corner] if options.corner else list(SCAN_CORNERS)
    if any(corner not in SCAN_CORNERS for corner in corners):
        print(f"longruns: the code scan runs at {', '.join(SCAN_CORNERS)}", flush=True)
        return 2
    failed = 0
    for corner in corners:
        print(f"longruns: code scan at {corner}", flush=True)
        failed += run_recorded("scan", corner, command, out / result_name("scan", corner),
                               lambda corner=corner: code_scan(corner, out / f"scan_{corner}"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
