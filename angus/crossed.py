"""Crossed corners"""

import argparse
import csv
import datetime
import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/angus.toml"
FOLDER = ROOT / "build" / "crossed"
DOCUMENT = ROOT / "doc" / "crossed_corners.rst"
OWN_CONFIG = "crossed.toml"
RECORD = "result.json"
BENCHES = ["termination_startup", "return_loss", "limiting_amp", "ctle", "demux", "slicer"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WATCHED = ["cells", "blocks", "benches", "signoff"]
ENTRY_KEYS = {"row", "figure", "unit", "limit", "status", "reason"}


class CrossedError(RuntimeError):
    """A crossing that cannot be planned, run, read or judged."""


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: float
    reason: str


CROSSINGS = [
    Crossing("ss_cold_high_supply", "ss", 0.735, 0, 1.15,
             "The locked slow corners hold the supply at its low end. Here slow devices at 0 C meet the "
             "high supply, which raises every bias current and lifts the pad common mode towards its ceiling."),
    Crossing("ff_hot_low_supply", "ff", 0.665, 100, 0.85,
             "The fast locked corner is cold and at the high supply. Fast devices lose gain and leak most "
             "when hot, and with the low supply and the small resistors the stages have the least load "
             "resistance and headroom."),
    Crossing("ss_hot_low_passives", "ss", 0.665, 100, 0.85,
             "Passives spread independently of the transistors. Slow hot devices with resistors and "
             "capacitors 15 % low give the least gm times load resistance, so the least gain and peaking, "
             "and the lowest termination resistance."),
    Crossing("ss_cold_low_passives", "ss", 0.665, 0, 0.85,
             "The same passives against slow devices at 0 C, where the threshold is highest and the "
             "latches and slicers have the least overdrive."),
    Crossing("ff_cold_high_passives", "ff", 0.735, 0, 1.15,
             "Fast devices with resistors 15 % high drop the most voltage across the loads, so output "
             "common modes sit lowest and the poles made with the larger capacitors sit lowest. The "
             "termination resistance is highest."),
    Crossing("ff_hot_high_passives", "ff", 0.735, 100, 1.15,
             "The same passives against fast devices at 100 C, where leakage and the hot mobility loss "
             "add to the low poles of the large passives."),
]


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    stretch: bool

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        words = []
        if self.minimum is not None:
            words.append(f"≥ {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"≤ {self.maximum:g}")
        return " and ".join(words) or "none"

    def margin(self, value):
        """Least distance inside the limits, negative when a limit is missed."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins, default=0.0)


# configuration

def load_config(path, root=ROOT):
    """The configuration's entries with its includes added, lists joined."""
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.is_file():
        raise CrossedError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as reason:
        raise CrossedError(f"{path} cannot be read: {reason}") from None
    merged = {}
    included = entries.pop("include", [])
    names = [included] if isinstance(included, str) else included
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise CrossedError(f"{path}: include must name a file or a list of files, not {included!r}")
    for name in names:
        for key, value in load_config(name, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in entries.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def corners_of(config, source=CONFIG):
    found = {}
    for corner in config.get("corner", []):
        try:
            params = corner.get("params", {})
            found[corner["name"]] = {
                "process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                "res_scale": float(params.get("res_scale", 1.0)), "cap_scale": float(params.get("cap_scale", 1.0)),
                "wire_scale": float(params.get("wire_scale", 1.0)),
            }
        except KeyError as reason:
            raise CrossedError(f"{source}: a [[corner]] lacks {reason}: {corner}") from None
        except (AttributeError, TypeError, ValueError) as reason:
            raise CrossedError(f"{source}: a [[corner]] cannot be read ({reason}): {corner}") from None
    if not found:
        raise CrossedError(f"{source} has no [[corner]]")
    return found


def rows_of(config, source=CONFIG):
    rows = []
    for entry in config.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise CrossedError(f"{source}: a [[spec]] row lacks its name or figure: {entry}")
        limits = [entry[key] for key in ("min", "max") if key in entry]
        if any(isinstance(limit, bool) or not isinstance(limit, (int, float)) for limit in limits):
            raise CrossedError(f"{source}: row {entry['name']} has a limit that is not a number: {limits}")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), tuple(entry.get("corners", ())), bool(entry.get("stretch", False))))
    return rows


def placement(crossing, corners):
    """(base corner, {name: value} for --at, own) for a crossing.

    signoff sim's --at sets vdd and temp on any deck, but it refuses
    res_scale and cap_scale on a deck that never writes them itself, and it
    cannot set the process. A crossing whose passives no locked corner of its
    process carries gets a corner of its own in a generated configuration.
    """
    choices = []
    for name, corner in corners.items():
        if (corner["process"] == crossing.process and corner["res_scale"] == crossing.passives
                and corner["cap_scale"] == crossing.passives and corner["wire_scale"] == 1.0):
            at = {}
            if corner["vdd"] != crossing.vdd:
                at["vdd"] = crossing.vdd
            if corner["temp"] != crossing.temp:
                at["temp"] = crossing.temp
            choices.append((len(at), name, at))
    if not choices:
        return crossing.name, {}, True
    _, name, at = min(choices, key=lambda choice: choice[0])
    return name, at, False


def own_config_text(crossings, corners):
    lines = [
        "# Generated by python3 -m angus.crossed run; do not edit.",
        "# Crossed corners that signoff sim --at cannot reach, added to the project's configuration.",
        f'include = "{CONFIG}"',
    ]
    for crossing in crossings:
        if placement(crossing, corners)[2]:
            lines += [
                "", "[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                f"vdd = {crossing.vdd}", f"temp = {crossing.temp}",
                f"params = {{res_scale = {crossing.passives}, cap_scale = {crossing.passives}, wire_scale = 1.0}}",
            ]
    return "\n".join(lines) + "\n"


def command_of(crossing, bench, corners, own_config, out):
    base, at, own = placement(crossing, corners)
    command = ["signoff", "sim", str(own_config) if own else CONFIG, bench, "--corner", base]
    for name, value in at.items():
        command += ["--at", f"{name}={value:g}"]
    return command + ["--out", str(out), "-j", "1"]


# reading and judging

def read_values(path, rows, base):
    """{row: [value, ...]} from signoff's values.csv, refusing anything it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"{path} is missing")
    known = {row.name: row for row in rows}
    found = {}
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != COLUMNS:
        raise CrossedError(f"{path}: the header is {records[0] if records else 'missing'}, not {COLUMNS}")
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(COLUMNS):
            raise CrossedError(f"{path} line {number}: {len(record)} fields in place of {len(COLUMNS)}")
        name, where, text, unit, _ = record
        if name not in known:
            raise CrossedError(f"{path} line {number}: no row of the configuration is named {name!r}")
        if where.split(" ")[0] != base:
            raise CrossedError(f"{path} line {number}: {where!r} is not at corner {base}")
        if unit != known[name].unit:
            raise CrossedError(f"{path} line {number}: unit {unit!r}, where the row has {known[name].unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise CrossedError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossedError(f"{path} line {number}: {text!r} is not finite")
        found.setdefault(name, []).append(value)
    return found


def judge(row, values):
    """(worst value, met) of a row's values; met is None for a row with no limit."""
    if not values:
        raise CrossedError(f"row {row.name} has no value to judge")
    worst = min(values, key=row.margin)
    if row.minimum is None and row.maximum is None:
        return worst, None
    return worst, row.margin(worst) >= 0


def signoff_line(output, start):
    for line in output.splitlines():
        if line.startswith(start):
            return line.strip()
    return ""


def evaluate(bench, rows, values_path, base, output, exit_code):
    """One entry for each row of the bench, or one for a bench that no row holds."""
    held = [row for row in rows if row.bench == bench]
    error = signoff_line(output, "SIGNOFF ERROR")
    summary = signoff_line(output, f"{bench} {base}")
    try:
        values = read_values(values_path, rows, base)
        unread = ""
    except CrossedError as reason:
        values, unread = {}, str(reason)

    if not held:
        failed = exit_code != 0 or bool(unread) or not summary
        reason = error or summary or unread or f"signoff sim exited {exit_code} and printed no summary"
        if not failed:
            reason = f"no row holds a figure of this bench; signoff printed: {summary}"
        return [{"row": "", "figure": "", "unit": "", "limit": "", "status": "failed" if failed else "ran",
                 "reason": reason}]

    entries = []
    for row in held:
        limit = f"{row.limit} {row.unit}".strip() if row.limit != "none" else row.limit
        entry = {"row": row.name, "figure": "", "unit": row.unit, "limit": limit, "reason": ""}
        if row.name in values:
            worst, met = judge(row, values[row.name])
            entry["figure"] = f"{worst:.5g}"
            entry["status"] = "measured" if met is None else "met" if met else "unmet"
        else:
            entry["status"] = "failed"
            entry["reason"] = (error or signoff_line(output, f"row {row.name},") or unread
                               or f"signoff sim exited {exit_code} and wrote no figure for this row")
        if row.corners:
            entry["reason"] = " ".join(filter(None, [f"outside its corners ({', '.join(row.corners)})",
                                                     entry["reason"]]))
        if row.stretch:
            entry["status"] += " (stretch)"
        entries.append(entry)

    if exit_code != 0 and all(entry["status"] in ("met", "measured") for entry in entries):
        entries.append({"row": "", "figure": "", "unit": "", "limit": "", "status": "failed",
                        "reason": f"signoff sim exited {exit_code} although every row was met: {error or summary}"})
    return entries


# running

def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *WATCHED], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as reason:
        raise CrossedError(f"git cannot name the commit: {reason}") from None
    return commit, sorted(line[3:] for line in changed if line.strip())


def run_one(crossing, bench, corners, rows, folder):
    place = Path(folder) / bench / crossing.name
    place.mkdir(parents=True, exist_ok=True)
    out = place / "signoff"
    command = command_of(crossing, bench, corners, Path(folder) / OWN_CONFIG, out)
    base = command[command.index("--corner") + 1]
    commit, changed = git_state()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"crossed: {bench} at {crossing.name}: {' '.join(command)}", flush=True)

    # Wait with wait4, which gives the CPU time of signoff and its ngspice alone.
    with open(place / "signoff.out", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (place / "signoff.out").read_text()

    entries = evaluate(bench, rows, out / "spec" / "values.csv", base, output, process.returncode)
    record = {
        "bench": bench, "crossing": crossing.name, "command": " ".join(command), "date": started,
        "commit": commit, "changed": changed, "exit": process.returncode,
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "rows": entries,
    }
    (place / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    counts = {status: sum(entry["status"].startswith(status) for entry in entries)
              for status in ("met", "unmet", "failed", "ran")}
    print(f"crossed: {bench} at {crossing.name}: " + ", ".join(f"{count} {status}" for status, count in counts.items()
                                                              if count) + f", {record['cpu_s']} s CPU", flush=True)
    return record


def select(names, known, what):
    if not names:
        return list(known.values())
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CrossedError(f"no {what} {unknown}; there are {list(known)}")
    return [known[name] for name in names]


def run(args):
    config = load_config(CONFIG)
    corners, rows = corners_of(config), rows_of(config)
    crossings = select(args.crossings, {crossing.name: crossing for crossing in CROSSINGS}, "crossing")
    benches = select(args.benches, {bench: bench for bench in BENCHES}, "bench")
    if args.jobs not in (1, 2):
        raise CrossedError("--jobs takes 1 or 2")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / OWN_CONFIG).write_text(own_config_text(CROSSINGS, corners))

    # run bench by bench, in the order given
    pairs = [(crossing, bench) for bench in benches for crossing in crossings]
    print(f"crossed: {len(pairs)} runs into {folder}", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(lambda pair: run_one(*pair, corners, rows, folder), pairs))

    failed = [f"{record['bench']} at {record['crossing']}" for record in records
              if any(entry["status"].startswith("failed") for entry in record["rows"])]
    unmet = [f"{entry['row']} at {record['crossing']}" for record in records for entry in record["rows"]
             if entry["status"] == "unmet"]
    print(f"crossed: {len(records)} runs, {len(failed)} failed, {len(unmet)} binding rows unmet", flush=True)
    for text in failed:
        print(f"crossed: failed {text}")
    for text in unmet:
        print(f"crossed: unmet {text}")
    return 1 if failed or unmet else 0


# document

def read_records(folder):
    records = {}
    for path in sorted(Path(folder).glob(f"*/*/{RECORD}")):
        try:
            record = json.loads(path.read_text())
        except ValueError as reason:
            raise CrossedError(f"{path} cannot be read: {reason}") from None
        if not isinstance(record, dict) or not isinstance(record.get("rows"), list) \
                or not all(isinstance(entry, dict) for entry in record["rows"]):
            raise CrossedError(f"{path} cannot be read: it holds no object with a list of rows")
        lacking = {"bench", "crossing", "command", "date", "commit", "changed", "exit", "cpu_s", "rows"} - set(record)
        lacking |= {key for entry in record.get("rows", []) for key in ENTRY_KEYS - set(entry)}
        if lacking or not record["rows"]:
            raise CrossedError(f"{path} cannot be read: it lacks {sorted(lacking) or ['rows']}")
        records[(record["bench"], record["crossing"])] = record
    if not records:
        raise CrossedError(f"{folder} holds no result; run python3 -m angus.crossed run first")
    return records


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for values in [header, *body]:
        texts = [" ".join(str(value).split()) for value in values]
        lines.append(f"   * - {texts[0]}".rstrip())
        lines += [f"     - {value}".rstrip() for value in texts[1:]]
    return lines + [""]


def render(records, crossings, corners, folder_name):
    entries = [entry for record in records.values() for entry in record["rows"]]
    count = {word: sum(entry["status"].startswith(word) for entry in entries) for word in ("met", "unmet", "failed")}
    missing = [(bench, crossing.name) for crossing in crossings for bench in BENCHES
               if (bench, crossing.name) not in records]
    lines = [
        ".. Generated by ``python3 -m angus.crossed doc`` from the results that",
        f"   ``python3 -m angus.crossed run --folder {folder_name}`` wrote. Do not edit by hand.",
        "",
        "Crossed corners",
        "===============",
        "",
        "The locked corners pair slow transistors with the low supply and the high passives, and fast",
        "transistors with the high supply, the low passives and 0 C. The specification's ranges are wider:",
        "0.7 V ± 5 %, 0 to 100 C, ss, tt and ff transistors, and passives ± 15 % independent of the",
        "transistors. The block benches were run once at the crossings below, which the locked corners",
        "leave out. These runs are outside CI and gate nothing. Every figure comes from the schematic",
        "(transistors with ideal passives, junction areas and estimated wire loads).",
        "",
        f"The results hold {sum(count.values())} row figures: {count['met']} met, {count['unmet']} unmet and "
        f"{count['failed']} that could not be measured." + (" Runs that were not made are listed as not run."
                                                           if missing else ""),
        "",
        "Crossings",
        "---------",
        "",
        "A crossing that keeps the process and passives of a locked corner is run on that corner with",
        "``--at vdd=...`` or ``--at temp=...``. signoff sim refuses ``--at res_scale`` on a deck that never",
        "writes ``{res_scale}`` itself and cannot change the process, so the other crossings are corners",
        f"of their own in ``{folder_name}/{OWN_CONFIG}``, which includes the project's configuration.",
        "",
    ]
    body = []
    for crossing in crossings:
        base, at, own = placement(crossing, corners)
        where = f"``{base}" + "".join(f" --at {name}={value:g}" for name, value in at.items()) + "``"
        where += f" in {OWN_CONFIG}" if own else ""
        body.append([crossing.name, crossing.process, f"{crossing.vdd:g}", f"{crossing.temp:g}",
                     f"{crossing.passives:g}", where, crossing.reason])
    lines += list_table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Passives", "signoff corner",
                         "Reason"], body)

    lines += [
        "Results",
        "-------",
        "",
        "A figure is the worst of the values that signoff wrote for the row in the run's values.csv. A",
        "row that is restricted to some corners is still judged, and marked as outside its corners. A",
        "bench that no row holds is listed once, with the summary that signoff printed. The run column",
        "names the entry of the runs table below.",
        "",
    ]
    body, runs = [], []
    for crossing in crossings:
        for bench in BENCHES:
            record = records.get((bench, crossing.name))
            if record is None:
                body.append([crossing.name, bench, "", "", "", "not run", "", ""])
                continue
            runs.append(record)
            for entry in record["rows"]:
                figure = f"{entry['figure']} {entry['unit']}".strip()
                body.append([crossing.name, bench, entry["row"], figure, entry["limit"], entry["status"],
                             entry["reason"], f"r{len(runs)}"])
    lines += list_table(["Crossing", "Bench", "Row", "Figure", "Limit", "Status", "Note", "Run"], body)

    lines += [
        "Runs",
        "----",
        "",
        "Each run is one ``signoff sim`` of one bench at one crossing, started from the project's root.",
        "The commit is the one checked out, and the changed column lists the files under cells, blocks,",
        "benches and signoff that differed from it when the run started. The CPU time is that of signoff",
        "and its single ngspice process.",
        "",
    ]
    body = [[f"r{number}", f"``{record['command']}``", record["date"], record["commit"],
             ", ".join(record["changed"]) or "none", record["exit"], record["cpu_s"]]
            for number, record in enumerate(runs, start=1)]
    lines += list_table(["Run", "Command", "Date", "Commit", "Changed", "Exit", "CPU (s)"], body)
    return "\n".join(lines).rstrip() + "\n"


def document(args):
    config = load_config(CONFIG)
    records = read_records(args.folder)
    folder = Path(args.folder).resolve()
    name = str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)
    text = render(records, CROSSINGS, corners_of(config), name)
    Path(args.output).write_text(text)
    print(f"crossed: wrote {args.output} from {len(records)} runs", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m angus.crossed")
    actions = parser.add_subparsers(dest="action", required=True)
    running = actions.add_parser("run", help="run the benches at the crossed corners")
    running.add_argument("--benches", nargs="+", help=f"some of {', '.join(BENCHES)}")
    running.add_argument("--crossings", nargs="+", help=", ".join(crossing.name for crossing in CROSSINGS))
    running.add_argument("--folder", default=str(FOLDER))
    running.add_argument("--jobs", type=int, default=1, help="signoff sim runs at a time, 1 or 2")
    writing = actions.add_parser("doc", help="write the crossed-corner document from the results")
    writing.add_argument("--folder", default=str(FOLDER))
    writing.add_argument("--output", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    try:
        return run(args) if args.action == "run" else document(args)
    except CrossedError as reason:
        print(f"crossed: {reason}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
