"""Wire-load run"""

import argparse
import csv
import datetime
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/angus.toml"
LIMITS = "signoff/angus.limits.toml"
OUT = ROOT / "build" / "wire_loads"
DOC = ROOT / "doc" / "wire_loads.rst"
BENCHES = ("lane", "model", "offset", "ctle", "return_loss", "demux", "termination_startup", "slicer")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SCALES = (1, 2)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOGS = ("run.log", "command.log")
RECORD_KEYS = {"command": list, "date": str, "commit": str, "changed": int, "cpu_s": (int, float),
               "returncode": int}
TAIL_LINES = 6
TAIL_WIDTH = 240
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+\w+=\s*{NUMBER})*)\s*$")
SOURCE = re.compile(r"^([A-Za-z][A-Za-z ]*?):\s")
NC_FIGURES = {
    "peak_on": "peak_db_code{code}",
    "peak_off": "peak_nc_off_db_code{code}",
    "bw_on": "bw_ghz_code{code}",
    "bw_off": "bw_nc_off_ghz_code{code}",
}


class WireLoadError(RuntimeError):
    """A run, file or row that cannot give a margin."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple | None
    wire_scale: float | None
    stretch: bool
    source: str

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def printed(self):
        return self.figure.split(".", 1)[1]

    def judged(self, corner, scale):
        if self.corners is not None and corner not in self.corners:
            return False
        if self.wire_scale is not None:
            return scale == self.wire_scale
        return True

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"


@dataclass
class Run:
    bench: str
    corner: str
    scale: int
    command: list
    date: str = ""
    commit: str = ""
    changed: int = 0
    cpu_s: float | None = None
    returncode: int | None = None
    values: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    failure: str | None = None


# rows and margins

def source_of(about):
    """The source that a row's about text starts with (schematic, model, ...)."""
    match = SOURCE.match(about or "")
    if not match:
        raise WireLoadError(f"the about text {about!r} does not start with its source and a colon")
    return match.group(1)


def row_of(spec):
    name = spec.get("name", "?")
    if "figure" not in spec or "." not in spec["figure"]:
        raise WireLoadError(f"row {name} has no BENCH.NAME figure")
    if "min" not in spec and "max" not in spec:
        raise WireLoadError(f"row {name} has neither min nor max")
    at = dict(spec.get("at", {}))
    wire_scale = at.pop("wire_scale", None)
    if at or isinstance(wire_scale, list):
        raise WireLoadError(f"row {name} is set at {spec['at']}, which this run cannot place")
    corners = spec.get("corners")
    try:
        minimum = float(spec["min"]) if "min" in spec else None
        maximum = float(spec["max"]) if "max" in spec else None
        wire_scale = float(wire_scale) if wire_scale is not None else None
    except (TypeError, ValueError):
        raise WireLoadError(f"row {name} has a limit or wire scale that is not a number") from None
    return Row(
        name=name,
        figure=spec["figure"],
        minimum=minimum,
        maximum=maximum,
        unit=spec.get("unit", ""),
        corners=tuple(corners) if corners is not None else None,
        wire_scale=wire_scale,
        stretch=bool(spec.get("stretch", False)),
        source=source_of(spec.get("about")),
    )


def read_rows(paths):
    """Every [[spec]] row of the limits file and of the project's configuration."""
    rows = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise WireLoadError(f"{path} is missing")
        try:
            with open(path, "rb") as handle:
                rows += [row_of(spec) for spec in tomllib.load(handle).get("spec", [])]
        except (OSError, tomllib.TOMLDecodeError, WireLoadError) as error:
            raise WireLoadError(f"{path}: {error}") from None
    if not rows:
        raise WireLoadError("the configuration holds no row")
    return rows


def margin(row, value):
    """Figure less min, or max less figure, in the row's unit; the smaller of the two for a two-sided row."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    if not sides:
        raise WireLoadError(f"row {row.name} has no limit")
    return min(sides)


def worst(margins):
    """The (corner, margin) with the least margin; the first one listed on a tie."""
    if not margins:
        raise WireLoadError("no margin to pick the worst of")
    return min(margins, key=lambda pair: pair[1])


# reading a run

def parse_where(where):
    """(corner, wire scale) of a place in values.csv, such as 'tt' or 'ss_hot wire_scale=2.0'."""
    parts = where.split()
    if not parts or not re.fullmatch(r"\w+", parts[0]):
        raise WireLoadError(f"place {where!r} names no corner")
    scale = 1.0
    for part in parts[1:]:
        key, _, value = part.partition("=")
        if key != "wire_scale" or not re.fullmatch(NUMBER, value):
            raise WireLoadError(f"place {where!r} is set at {part}, which this run cannot place")
        scale = float(value)
    return parts[0], scale


def read_values(path):
    """{(row, corner, wire scale): (value, unit)} from signoff's values.csv, read strictly."""
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    records = list(csv.reader(lines))
    if not records or records[0] != VALUES_HEADER:
        raise WireLoadError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    found = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise WireLoadError(f"{path} line {number} has {len(record)} fields: {lines[number - 1]!r}")
        name, where, text, unit, _ = record
        corner, scale = parse_where(where)
        try:
            value = float(text)
        except ValueError:
            raise WireLoadError(f"{path} line {number} holds no number: {lines[number - 1]!r}") from None
        if not name or not math.isfinite(value):
            raise WireLoadError(f"{path} line {number} is garbled: {lines[number - 1]!r}")
        key = (name, corner, scale)
        if key in found and found[key][0] != value:
            raise WireLoadError(f"{path} gives row {name} at {where} twice")
        found[key] = (value, unit)
    return found


def read_figures(path):
    """{name: [values]} of every 'name = number' line in a bench's log, in print order."""
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not figures:
        raise WireLoadError(f"{path} holds no figure")
    return figures


def single(figures, name):
    """The one value printed under a name."""
    if name not in figures:
        raise WireLoadError(f"no {name} was printed")
    values = set(figures[name])
    if len(values) != 1:
        raise WireLoadError(f"{name} was printed with {len(values)} different values")
    return figures[name][0]


def place_folder(spec, bench, corner, scale):
    """The run folder of one place, spec/BENCH/CORNER or spec/BENCH/CORNER_wire_scale_X."""
    matches = []
    for folder in sorted((Path(spec) / bench).glob("*")):
        name, _, value = folder.name.partition("_wire_scale_")
        try:
            at = float(value) if value else 1.0
        except ValueError:
            continue
        if folder.is_dir() and name == corner and at == scale:
            matches.append(folder)
    if len(matches) != 1:
        raise WireLoadError(f"{Path(spec) / bench} holds {len(matches)} run folders for {corner} at {scale:g}x")
    for log in LOGS:
        if (matches[0] / log).is_file():
            return matches[0] / log
    raise WireLoadError(f"{matches[0]} holds no log")


def tail(path, count=TAIL_LINES):
    path = Path(path)
    if not path.is_file():
        return []
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return [line if len(line) <= TAIL_WIDTH else line[:TAIL_WIDTH] + " ..." for line in lines[-count:]]


def judge_run(run, folder, log, rows):
    """Fill a run's row values and figures from its out folder, or its failure with the reason."""
    try:
        if run.returncode is None:
            raise WireLoadError("the run has no record, so it did not finish")
        if run.returncode not in (0, 1):
            raise WireLoadError(f"signoff exited {run.returncode}")
        found = read_values(Path(folder) / "spec" / "values.csv")
        for row in rows:
            if row.bench == run.bench and row.judged(run.corner, run.scale):
                if (row.name, run.corner, float(run.scale)) not in found:
                    raise WireLoadError(f"values.csv holds no row {row.name} at {run.corner}, {run.scale}x")
                run.values[row.name] = found[(row.name, run.corner, float(run.scale))]
        bench_log = place_folder(Path(folder) / "spec", run.bench, run.corner, run.scale)
        run.figures = read_figures(bench_log)

        # An exit status of 1 stands for an unmet row, so one must be in the file.
        if run.returncode == 1:
            known = {row.name: row for row in rows}
            unmet = [name for (name, _, _), (value, _) in found.items()
                     if name in known and margin(known[name], value) < 0]
            if not unmet:
                raise WireLoadError("signoff exited 1, but every row in values.csv is met")
    except WireLoadError as error:
        run.failure = str(error)
        run.values = {}
        run.figures = {}
        lines = tail(log)

        # add a command bench's own last words, which signoff's summary leaves out
        try:
            bench_log = place_folder(Path(folder) / "spec", run.bench, run.corner, run.scale)
        except WireLoadError:
            bench_log = None
        if bench_log is not None and bench_log.name == "command.log":
            lines += tail(bench_log)
        if lines:
            run.failure += ". The log ends:\n" + "\n".join(lines)
    return run


# running

def command_of(bench, corner, scale, folder, jobs=1):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if scale != 1:
        command += ["--at", f"wire_scale={scale:g}"]
    return command + ["--out", str(folder), "-j", str(jobs)]


def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return done.stdout.strip()


def paths_of(out, bench, corner, scale):
    base = Path(out) / bench / corner
    return base / f"wire{scale}", base / f"wire{scale}.log", base / f"wire{scale}.json"


def run_all(jobs, out, cores):
    """Run every (bench, corner, scale) with at most `cores` signoff processes at once."""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain")
    changed = len(changed.splitlines()) if changed else 0
    waiting = list(jobs)
    running = {}
    total = len(waiting)
    done = 0
    while waiting or running:
        while waiting and len(running) < cores:
            bench, corner, scale = waiting.pop(0)
            folder, log, record = paths_of(out, bench, corner, scale)
            log.parent.mkdir(parents=True, exist_ok=True)
            record.unlink(missing_ok=True)
            command = command_of(bench, corner, scale, folder)
            print(f"wireloads: start {bench} at {corner}, {scale}x: {shlex.join(command)}", flush=True)
            with open(log, "w") as handle:
                process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
            running[process.pid] = (process, bench, corner, scale, command,
                                    datetime.datetime.now().isoformat(timespec="seconds"))

        # Reap with wait4, which gives each signoff process its own CPU, ngspice included.
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        process, bench, corner, scale, command, date = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        done += 1
        cpu = usage.ru_utime + usage.ru_stime
        print(f"wireloads: {bench} at {corner}, {scale}x ended with exit {process.returncode} "
              f"after {cpu:.0f} CPU s ({done} of {total})", flush=True)
        _, _, record = paths_of(out, bench, corner, scale)
        record.write_text(json.dumps({"bench": bench, "corner": corner, "scale": scale, "command": command,
                                      "date": date, "commit": commit, "changed": changed, "cpu_s": cpu,
                                      "returncode": process.returncode}, indent=1) + "\n")


def read_record(path):
    """The record that run_all wrote for one run, read strictly."""
    try:
        saved = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise WireLoadError(f"{path} cannot be read: {error}") from None
    if not isinstance(saved, dict):
        raise WireLoadError(f"{path} holds no record")
    for key, kind in RECORD_KEYS.items():
        if key not in saved:
            raise WireLoadError(f"{path} lacks {key}")
        if not isinstance(saved[key], kind) or isinstance(saved[key], bool):
            raise WireLoadError(f"{path} gives {key} as {saved[key]!r}")
    return saved


def load_run(out, bench, corner, scale, rows):
    folder, log, record = paths_of(out, bench, corner, scale)
    run = Run(bench, corner, scale, command_of(bench, corner, scale, folder))
    if record.is_file():
        try:
            saved = read_record(record)
        except WireLoadError as error:
            run.failure = str(error)
            return run
        for key in RECORD_KEYS:
            setattr(run, key, saved[key])
    return judge_run(run, folder, log, rows)


# NC array

def nc_point(ctle, model, code_name="ctle_code"):
    """Trained code and the CTLE figures at it, from one ctle run and one model run."""
    for run, name in ((model, "model"), (ctle, "ctle")):
        if run is None:
            raise WireLoadError(f"the {name} bench was not run")
        if run.failure:
            raise WireLoadError(f"the {name} bench failed")
    code = single(model.figures, code_name)
    if code != int(code):
        raise WireLoadError(f"the trained code {code:g} is not a whole number")
    code = int(code)
    point = {"code": code}
    for key, pattern in NC_FIGURES.items():
        try:
            point[key] = single(ctle.figures, pattern.format(code=code))
        except WireLoadError as error:
            raise WireLoadError(f"ctle at {ctle.corner}, {ctle.scale}x: {error}") from None
    return point


def nc_sentence(corner, one, two):
    """Whether the array covers the doubled load at one corner, in words."""
    if two["code"] > one["code"]:
        search = f"the code search moved up from code {one['code']} at 1x to code {two['code']} at 2x"
    elif two["code"] < one["code"]:
        search = f"the code search moved down from code {one['code']} at 1x to code {two['code']} at 2x"
    else:
        search = f"the code search stayed at code {one['code']}"
    peak_change = two["peak_on"] - one["peak_on"]
    bw_change = two["bw_on"] - one["bw_on"]
    bw_pct = 100 * bw_change / one["bw_on"] if one["bw_on"] else math.nan
    if peak_change >= 0 and bw_change >= 0:
        verdict = (f"the array covers the added load, because at the trained code the peaking "
                   f"({one['peak_on']:.2f} to {two['peak_on']:.2f} dB) and the bandwidth "
                   f"({one['bw_on']:.2f} to {two['bw_on']:.2f} GHz) are no lower at 2x than at 1x")
    else:
        short = []
        if peak_change < 0:
            short.append(f"{-peak_change:.2f} dB of peaking ({one['peak_on']:.2f} to {two['peak_on']:.2f} dB)")
        if bw_change < 0:
            short.append(f"{-bw_change:.2f} GHz of bandwidth ({-bw_pct:.1f} %, "
                         f"{one['bw_on']:.2f} to {two['bw_on']:.2f} GHz)")
        verdict = ("the array does not cover the added load, because at the trained code 2x loses "
                   + " and ".join(short) + " against 1x")
    share = (f"At 2x the array adds {two['peak_on'] - two['peak_off']:.2f} dB of peaking and "
             f"{two['bw_on'] - two['bw_off']:.2f} GHz of bandwidth to the trained code.")
    return f"At {corner} {search}, and {verdict}. {share}"


# rendering

def number(value, digits=4):
    return f"{value:.{digits}g}"


def change(value):
    text = f"{value:+.3g}"
    return "0" if float(text) == 0 else text


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for record in [header, *body]:
        for index, cell in enumerate(record):
            text = str(cell).splitlines() or [""]
            lines.append(f"   {'* -' if index == 0 else '  -'} {text[0]}".rstrip())
            lines += [f"       {line}".rstrip() for line in text[1:]]
    return lines + [""]


def failure_cell(text):
    """A failure reason as rst, with the log's tail as a literal block."""
    reason, _, log = text.partition("\n")
    if not log:
        return reason
    return reason + "\n\n::\n\n" + "\n".join(f"   {line}" for line in log.splitlines())


def margin_tables(runs, rows, corners):
    """The worst-corner summary and the per-corner table of every row's margins."""
    summary, detail = [], []
    for row in rows:
        places = [(corner, scale) for corner in corners for scale in SCALES
                  if (row.bench, corner, scale) in runs and row.judged(corner, scale)]
        if not places:
            continue
        per_scale = {scale: [] for scale in SCALES}
        failed = {scale: [] for scale in SCALES}
        for corner in corners:
            cells = {}
            for scale in SCALES:
                run = runs.get((row.bench, corner, scale))
                if run is None or not row.judged(corner, scale):
                    cells[scale] = None
                elif run.failure or row.name not in run.values:
                    cells[scale] = "failed"
                    failed[scale].append(corner)
                else:
                    value, _ = run.values[row.name]
                    cells[scale] = (value, margin(row, value))
                    per_scale[scale].append((corner, cells[scale][1]))
            if all(cell is None for cell in cells.values()):
                continue
            record = [row.name, corner]
            for scale in SCALES:
                cell = cells[scale]
                if cell is None:
                    record += ["not judged", ""]
                elif cell == "failed":
                    record += ["failed", ""]
                else:
                    record += [number(cell[0]), number(cell[1])]
            both = [cells[scale] for scale in SCALES]
            numeric = all(isinstance(cell, tuple) for cell in both)
            record.append(change(both[1][1] - both[0][1]) if numeric else "")
            record.append(", ".join(f"{'met' if cell[1] >= 0 else 'unmet'} at {scale}x"
                                    if isinstance(cell, tuple) else f"{cell or 'not judged'} at {scale}x"
                                    for scale, cell in zip(SCALES, both)))
            detail.append(record)

        worst_cells = {}
        for scale in SCALES:
            if failed[scale]:
                worst_cells[scale] = (f"failed at {', '.join(failed[scale])}", None)
            elif per_scale[scale]:
                corner, value = worst(per_scale[scale])
                worst_cells[scale] = (f"{number(value)} ({corner})", value)
            else:
                worst_cells[scale] = ("not judged", None)
        values = [worst_cells[scale][1] for scale in SCALES]
        moved = change(values[1] - values[0]) if None not in values else ""
        if any(failed.values()):
            verdict = "failed"
        elif any(value is not None and value < 0 for value in values):
            verdict = "unmet"
        else:
            verdict = "met"
        if row.stretch:
            verdict = f"stretch, {verdict}"
        summary.append([row.name, row.source, row.limit(), worst_cells[1][0], worst_cells[2][0], moved, verdict])
    return summary, detail


def figure_tables(runs, rows, benches, corners):
    """Per bench, every printed figure that no row judges, at each corner and wire load."""
    sections = []
    judged = {row.figure for row in rows}
    for bench in benches:
        names = []
        for corner in corners:
            for scale in SCALES:
                run = runs.get((bench, corner, scale))
                if run is not None:
                    names += [name for name in run.figures if name not in names]
        names = [name for name in names if f"{bench}.{name}" not in judged]
        places = [(corner, scale) for corner in corners for scale in SCALES if (bench, corner, scale) in runs]
        if not names or not places:
            continue
        body = []
        for name in names:
            record = [name]
            for corner, scale in places:
                run = runs[(bench, corner, scale)]
                values = run.figures.get(name)
                record.append("failed" if run.failure else
                              " / ".join(number(value, 5) for value in dict.fromkeys(values)) if values else "")
            body.append(record)
        header = ["Figure", *[f"{corner} {scale}x" for corner, scale in places]]
        sections.append((bench, list_table(header, body)))
    return sections


def nc_section(runs, corners):
    """The NC table, its sentences and the failures that kept a corner out."""
    body, sentences, failures = [], [], []
    for corner in corners:
        points = {}
        for scale in SCALES:
            try:
                points[scale] = nc_point(runs.get(("ctle", corner, scale)), runs.get(("model", corner, scale)))
            except WireLoadError as error:
                failures.append((corner, scale, str(error)))
                body.append([corner, f"{scale}x", "", "", "", "", "", str(error)])
                continue
            point = points[scale]
            moved = ""
            if scale == 2 and 1 in points:
                moved = "moved up" if point["code"] > points[1]["code"] else "not moved up"
            body.append([corner, f"{scale}x", point["code"], number(point["peak_on"]), number(point["peak_off"]),
                         number(point["bw_on"]), number(point["bw_off"]), moved])
        if len(points) == len(SCALES):
            sentences.append(nc_sentence(corner, points[1], points[2]))
        else:
            sentences.append(f"At {corner} the array cannot be judged, because a figure it needs is missing "
                             "(see the table).")
    header = ["Corner", "Wire load", "Trained code", "Peaking, array on (dB)", "Peaking, array off (dB)",
              "Bandwidth, array on (GHz)", "Bandwidth, array off (GHz)", "Search at 2x"]
    return list_table(header, body), sentences, failures


def render(runs, rows, benches, corners, command):
    """The rst section, from the judged runs."""
    ran = sorted(runs.values(), key=lambda run: (benches.index(run.bench), corners.index(run.corner), run.scale))
    commits = sorted({(run.commit, run.changed) for run in ran if run.commit})
    provenance = " and ".join(f"commit {commit}" + (f" ({changed} files changed or new in the tree)"
                                                    if changed else "") for commit, changed in commits)
    left_out = [bench for bench in BENCHES if bench not in benches]
    title = "Wire loads"
    lines = [
        f".. Generated by ``{command}``; do not edit by hand.",
        ".. Rerun that command to renew it.",
        "",
        title,
        "=" * len(title),
        "",
        "No analog block of the lane is drawn on ASAP7, so the layout is stood in for by the estimated",
        "wire load on every local net of every cell, ``Cw_NET NET vss {0.15f*wire_scale}``. This section",
        "reruns the benches with that load as estimated (1x) and doubled (2x) and shows how each margin",
        "moves. Every figure comes from the schematic or from the model, as the Source column says, and",
        "none comes from an extracted layout.",
        "",
        "A margin is the figure less its minimum, or its maximum less the figure, in the row's unit. A",
        "two-sided row shows the smaller of the two. A margin of zero or more is met, and signoff's own",
        "verdict on each run stands in that run's ``spec/table.md``. A row restricted to some corners is",
        "judged only there, and the stretch row ``eye_height_wire2`` is judged at 2x only. Row figures are",
        "read from each run's ``spec/values.csv``, and the other figures from the bench's log.",
        "",
        f"The runs were made on {provenance or 'an unknown commit'} at the "
        + (f"corner {corners[0]}." if len(corners) == 1 else f"corners {', '.join(corners)}."),
    ]
    if left_out:
        named = f"bench {left_out[0]} was" if len(left_out) == 1 else f"benches {', '.join(left_out)} were"
        owner = "its" if len(left_out) == 1 else "their"
        lines.append(f"The {named} not run, so the tables hold none of {owner} rows.")
    lines.append("")

    # margins
    summary, detail = margin_tables(runs, rows, corners)
    lines += ["Margins", "-------", "",
              "The worst margin over the corners, with its corner, at each wire load.", ""]
    lines += list_table(["Row", "Source", "Limit", "Worst margin 1x", "Worst margin 2x", "Change", "Status"],
                        summary)
    lines += ["Every margin at every corner, in the row's unit.", ""]
    lines += list_table(["Row", "Corner", "Figure 1x", "Margin 1x", "Figure 2x", "Margin 2x", "Change",
                         "Status"], detail)

    # NC array
    nc_failures = []
    if "ctle" in benches and "model" in benches:
        table, sentences, nc_failures = nc_section(runs, corners)
        lines += ["NC array", "--------", "",
                  "The CTLE's peaking at 8 GHz and its 3-dB bandwidth at the code that the model bench",
                  "trained, with the NC array as coded and switched off, from the ctle and model benches at",
                  "each wire load.", ""]
        lines += table
        lines += [*sentences, ""]
    else:
        lines += ["NC array", "--------", "",
                  "The NC array is judged from the ctle and model benches together, and this run left out "
                  + " and ".join(bench for bench in ("ctle", "model") if bench not in benches) + ".", ""]

    # other figures
    lines += ["Other figures", "-------------", "",
              "Figures that no row judges, as each bench printed them.", ""]
    for bench, table in figure_tables(runs, rows, benches, corners):
        lines += [bench, "~" * len(bench), "", *table]

    # failures
    failed = [run for run in ran if run.failure]
    lines += ["Failures", "--------", ""]
    if failed or nc_failures:
        body = [[run.bench, run.corner, f"{run.scale}x", failure_cell(run.failure)] for run in failed]
        body += [["NC array", corner, f"{scale}x", reason] for corner, scale, reason in nc_failures]
        lines += list_table(["Bench", "Corner", "Wire load", "Reason"], body, widths=[12, 10, 10, 68])
    else:
        lines += ["Every run gave its figures.", ""]

    # runs
    lines += ["Runs", "----", "",
              "Each run is one signoff simulation of one bench at one corner, timed in CPU seconds of",
              "signoff and its ngspice processes.", ""]
    body = [[run.bench, run.corner, f"{run.scale}x", run.date or "no record",
             f"{run.cpu_s:.0f}" if run.cpu_s is not None else "", f"``{shlex.join(run.command)}``"]
            for run in ran]
    lines += list_table(["Bench", "Corner", "Wire load", "Date", "CPU s", "Command"], body,
                        widths=[10, 8, 8, 14, 6, 54])
    return "\n".join(lines).rstrip() + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(description="Every bench with a row at 1x and 2x wire load")
    parser.add_argument("--benches", nargs="+", choices=BENCHES, default=list(BENCHES))
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=1, help="signoff processes at once, one core each")
    parser.add_argument("--out", default=str(OUT.relative_to(ROOT)), help="folder of the runs")
    parser.add_argument("--doc", default=str(DOC.relative_to(ROOT)), help="rst file to write")
    parser.add_argument("--render", action="store_true", help="write the rst from the runs in --out alone")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    return options


def main(argv=None):
    options = arguments(argv)
    argv = sys.argv[1:] if argv is None else argv
    command = shlex.join(["python3", "-m", "angus.wireloads", *argv])
    out = ROOT / options.out
    benches = [bench for bench in BENCHES if bench in options.benches]
    corners = [corner for corner in CORNERS if corner in options.corners]
    try:
        rows = read_rows([ROOT / LIMITS, ROOT / CONFIG])
    except (WireLoadError, tomllib.TOMLDecodeError) as error:
        print(f"wireloads: {error}", file=sys.stderr)
        return 2

    # longest benches first, so that the short ones fill the cores at the end
    jobs = [(bench, corner, scale) for bench in benches for corner in corners for scale in SCALES]
    if not options.render:
        try:
            run_all(jobs, out, options.jobs)
        except OSError as error:
            print(f"wireloads: cannot run signoff: {error}", file=sys.stderr)
            return 2

    runs = {}
    for bench, corner, scale in jobs:
        runs[(bench, corner, scale)] = run = load_run(out, bench, corner, scale, rows)
        state = "failed: " + run.failure.split(". The log ends:")[0] if run.failure else "figures read"
        print(f"wireloads: {bench} at {corner}, {scale}x {state}", flush=True)
    doc = ROOT / options.doc
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(render(runs, rows, benches, corners, command))
    print(f"wireloads: wrote {doc}", flush=True)
    failed = [run for run in runs.values() if run.failure]
    if failed:
        print(f"wireloads: {len(failed)} of {len(runs)} runs failed", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
