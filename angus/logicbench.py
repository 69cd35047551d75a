"""Logic bench: the lane logic in Icarus against the slicer model"""

import argparse
import copy
import json
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from xml.etree import ElementTree

import numpy as np

from angus.logic_model import (CODES, PATH_MIN, SLICERS, TRIM_MAX, TRIM_MIN, CaseError, LogicModel, load_case,
                               to_json)
from angus.prbs import PERIOD, prbs7

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP = "lane_logic"
TEST_MODULE = "lane_cases"
DEFAULT_CASE = ROOT / "tests" / "cases" / "logic_tt.json"
NOISE_Q = 4.5
CLOSING_Q = 8.0
STAGE1_OFFSET_V = 0.040
OWN_OFFSET_V = 0.150
OWN_SHARES = {"even": 0.4, "odd": -0.6}
PATH_OFFSETS_V = {"even": -0.012, "odd": 0.009}
CHECK_DISTANCE = 8
LOUD_SCALE = 5.0
LOUD_LEAST = 3.0
TIE_RUN = list(range(6, 11))
TIE_ISI = 0.1
CLIP_EXCESS = 1.15
PATH_BEYOND = 1.3
PEAK_CODE = 7
PEAK_RATIO = 0.8
PEAK_FALL = 0.04375
PEAK_INNER_SHARES = (0.1, 0.38)
PEAK_NOISE_V_RMS = 1e-3
NEW_CASE_KEYS = ("quiet_noise_v_rms", "path_lsb_v", "path_range_v", "scan_levels_v", "scan_gain_ratio")


class LogicBenchError(RuntimeError):
    """A build or a simulation that did not run to its end."""


# derived case data

def closed_levels(levels, least_v=0.0):
    """Levels with a heavily closed eye at the code's own amplitude, or at least_v where that is larger.

    The eye closes by 0.8 of the amplitude, so an amplitude of least_v = 3 margins closes it by
    2.4 margins, past what noise of one margin on either side could open.
    """
    amplitude = max(float(np.max(np.abs(levels))), least_v) or 0.2
    symbols = np.where(prbs7(PERIOD).astype(bool), 1.0, -1.0)
    return amplitude * (0.3 * symbols + 0.5 * np.roll(symbols, 1) + 0.2 * np.roll(symbols, 2))


def _open_somewhere(model, code, margin):
    """Whether noise of margin could let some trim pass without error, at full gain or in scan mode."""
    return any(model.edges(code, slicer, -margin, scan=False) is not None
               or model.edges(code, slicer, -margin * model.scan_ratio) is not None for slicer in SLICERS)


def _close(case, codes):
    model = LogicModel(case, 0)
    margin = CLOSING_Q * case["noise"]
    for code in codes:
        if _open_somewhere(model, code, margin):
            case["levels"][code] = closed_levels(case["levels"][code], 3 * margin)
            case["scan_levels"][code] = closed_levels(case["scan_levels"][code], 3 * margin * model.scan_ratio)
    model = LogicModel(case, 0)
    still = [code for code in codes if _open_somewhere(model, code, margin)]
    if still:
        raise CaseError(f"codes {still} could not be closed")
    return case


def scores(case, margin_v=0.0):
    model = LogicModel(case, 0)
    return [model.score(code, margin_v) for code in range(CODES)]


def best_code(case):
    """The first code of the best noiseless score, and every code's score."""
    found = scores(case)
    keys = [score.key for score in found]
    if max(keys)[0] == 0:
        raise CaseError("the loaded case has no open code")
    return keys.index(max(keys)), found


def derive_normal(case):
    return case


def fine_reach(case):
    """Largest offset that the fine range cancels on both sides."""
    table = case["trims"]["fine"]
    return float(min(-table[0], table[-1]))


def fine_lsb(case):
    table = case["trims"]["fine"]
    return float((table[-1] - table[0]) / (len(table) - 1))


def derive_odd_beyond(case):
    # The SAR ends at the bottom rail and the verify step finds the majority still high.
    case["slicer_offsets"]["odd"] = max(OWN_OFFSET_V, 1.5 * float(np.max(np.abs(case["trims"]["fine"]))))
    return case


def derive_even_beyond(case):
    # The SAR ends at the top rail, where the majority never changed sign.
    case["slicer_offsets"]["even"] = -max(OWN_OFFSET_V, 1.5 * float(np.max(np.abs(case["trims"]["fine"]))))
    return case


def derive_own_inside(case):
    # own offsets well inside the fine range, with path offsets of other sizes and signs
    reach = fine_reach(case)
    for slicer in SLICERS:
        case["slicer_offsets"][slicer] = OWN_SHARES[slicer] * reach
        case["offsets"][slicer] = PATH_OFFSETS_V[slicer]
    return case


def derive_loud(case):
    case["slicer_noise"] = LOUD_SCALE * CHECK_DISTANCE * fine_lsb(case)
    return case


def derive_closed_low(case):
    return _close(case, range(0, 6))


def _scan_offset(model, slicer):
    """Offset at one slicer in scan mode on CAL's noiseless path code."""
    index = SLICERS.index(slicer)
    return (model.scan_ratio * (model.path_offsets[index] + model.stage1 + model.path_v(model.calibration_path_code()))
            + model.own_offsets[index])


def derive_clipped(case):
    # Scale the scan levels of the best code and every code above it until their outer edges
    # overreach both coarse rails, so that only the codes below stay unclipped.
    first, _ = best_code(case)
    model = LogicModel(case, 0)
    margin = NOISE_Q * model.search_noise
    coarse = case["trims"]["coarse"]
    scale = 1.0
    for code in range(first, CODES):
        levels = case["scan_levels"][code]
        for slicer in SLICERS:
            offset = _scan_offset(model, slicer)
            scale = max(scale, (margin - offset - coarse[0]) / levels[model.bits].max(),
                        (-margin - offset - coarse[-1]) / levels[~model.bits].min())
    case["scan_levels"][first:] = case["scan_levels"][first:] * scale * CLIP_EXCESS

    # the scaled codes clip whatever the noise, and some code below them is open and unclipped
    found = scores(case, margin)
    unclipped = [code for code in range(first) if found[code].key[0] == 2]
    if not all(found[code].clipped and scores(case, -margin)[code].clipped for code in range(first, CODES)):
        raise CaseError(f"scaling by {scale:.2f} did not clip codes {first} to {CODES - 1}")
    if not unclipped:
        raise CaseError(f"no code below {first} is open and unclipped")
    case["clipped_codes"] = list(range(first, CODES))
    return case


def derive_ties(case):
    # Five codes take the best code's levels and every other code one more post-cursor of ISI,
    # with no noise, so that the five measure alike and the others worse.
    code, _ = best_code(case)
    symbols = np.where(prbs7(PERIOD).astype(bool), 1.0, -1.0)
    for name in ("levels", "scan_levels"):
        best = case[name][code].copy()
        cursor = TIE_ISI * float(np.max(np.abs(best)))
        case[name] = np.array([best + cursor * np.roll(symbols, 1) for _ in range(CODES)])
        for tied in TIE_RUN:
            case[name][tied] = best
    case["noise"] = 0.0
    keys = [score.key for score in scores(case)]
    tied = {keys[code] for code in TIE_RUN}
    others = [keys[other] for other in range(CODES) if other not in TIE_RUN]
    if len(tied) != 1 or max(others) >= keys[TIE_RUN[0]] or keys[TIE_RUN[0]][0] != 2:
        raise CaseError(f"codes {TIE_RUN} do not hold the only best unclipped score: {keys}")
    return case


def peak_levels(inner_v, ratio):
    """Levels of one main cursor and one post-cursor with the given half inner eye and inner / span."""
    symbols = np.where(prbs7(PERIOD).astype(bool), 1.0, -1.0)
    outer = inner_v / ratio
    return (outer + inner_v) / 2 * symbols + (outer - inner_v) / 2 * np.roll(symbols, 1)


def derive_ratio_peak(case):
    # The inner eye widens with every code while the ratio of the opening to the span peaks at
    # PEAK_CODE, in scan mode and at full gain alike, with little noise. The eyes are sized to the
    # coarse range, so that the widest span stays unclipped.
    ratio = case["scan_ratio"]
    coarse = case["trims"]["coarse"]
    reach = float(min(-coarse[0], coarse[-1]))
    inner = reach * np.linspace(*PEAK_INNER_SHARES, CODES)
    for code in range(CODES):
        levels = peak_levels(inner[code], PEAK_RATIO - PEAK_FALL * abs(code - PEAK_CODE))
        case["scan_levels"][code] = levels
        case["levels"][code] = levels / ratio
    case["noise"] = PEAK_NOISE_V_RMS / ratio

    # the widest inner opening lies outside the noise of the best ratio
    margin = NOISE_Q * PEAK_NOISE_V_RMS
    worst = scores(case, margin)
    best = scores(case, -margin)
    openings = [score.opening for score in scores(case)]
    widest = int(np.argmax(openings))
    peak, _ = best_code(case)
    if peak != PEAK_CODE or any(later <= earlier for earlier, later in zip(openings, openings[1:])):
        raise CaseError(f"the ratio does not peak at {PEAK_CODE} with openings rising: {openings}")
    if best[widest].key >= max(score.key for score in worst):
        raise CaseError(f"code {widest}, the widest inner opening, is within noise of the best ratio")
    return case


def derive_all_closed(case):
    return _close(case, range(CODES))


def derive_stage1(case):
    case["stage1"] = STAGE1_OFFSET_V
    return case


def derive_path_beyond(case):
    # The path SAR ends at the bottom rail and its verify step finds the majority still high.
    for slicer in SLICERS:
        case["offsets"][slicer] = PATH_BEYOND * case["path_range"]
    return case


def stage1_codes(case):
    """Least move of the path code that the stage-1 offset asks for, two codes short of the ideal."""
    return int(STAGE1_OFFSET_V / case["path_lsb"]) - 2


@dataclass(frozen=True)
class Case:
    letter: str
    name: str
    title: str
    seed: int
    derive: object
    expect: dict = field(default_factory=dict)
    miss: str = ""


CASES = (
    Case("a", "normal", "normal bring-up", 1, derive_normal,
         {"scenario": "bring_up", "end": "READY"}),
    Case("b", "odd_beyond", "odd slicer's own offset beyond the fine range", 2, derive_odd_beyond,
         {"scenario": "bring_up", "end": "FAIL", "cause": 2, "rail": ["odd", TRIM_MIN]}),
    Case("c", "closed_low", "closed codes 0 to 5", 3, derive_closed_low,
         {"scenario": "bring_up", "end": "READY", "closed": list(range(0, 6))}),
    Case("d", "clipped", "best code and those above it taller than the coarse range", 4, derive_clipped,
         {"scenario": "bring_up", "end": "READY", "clipped_codes": None}),
    Case("e", "ties", "equal scores on codes 6 to 10", 5, derive_ties,
         {"scenario": "bring_up", "end": "READY", "code": 8, "equal": TIE_RUN}),
    Case("f", "all_closed", "every code closed", 6, derive_all_closed,
         {"scenario": "bring_up", "end": "FAIL", "cause": 7, "all_closed": True}),
    Case("g", "stage1", "40 mV stage-1 offset that the path step takes", 7, derive_stage1,
         {"scenario": "bring_up", "end": "READY", "stage1_codes": None}),
    Case("h", "reset_search", "reset during SEARCH", 8, derive_normal,
         {"scenario": "reset_search", "end": "READY", "reset_at_code": 6, "reset_periods": 8}),
    Case("i", "cal_timeout", "CAL time-out", 9, derive_normal,
         {"scenario": "cal_timeout", "end": "FAIL", "cause": 4, "timeout_cal": 48}),
    Case("j", "even_beyond", "even slicer's own offset below the fine range", 10, derive_even_beyond,
         {"scenario": "bring_up", "end": "FAIL", "cause": 1, "rail": ["even", TRIM_MAX]}),
    Case("k", "own_inside", "own offsets inside the fine range, path offsets apart", 11, derive_own_inside,
         {"scenario": "bring_up", "end": "READY"},
         miss="the slicers' live offsets differ by more than either calibration step can take"),
    Case("l", "not_quiet", "zero-mode noise far above the check distance", 12, derive_loud,
         {"scenario": "bring_up", "end": "FAIL", "cause": 8, "quiet": LOUD_LEAST}),
    Case("m", "check_at_result", "CAL's check at 0 codes from each result", 13, derive_normal,
         {"scenario": "check_distance", "end": "FAIL", "cause": 8, "check_distance": 0}),
    Case("n", "partner_data", "partner sends data through CAL", 14, derive_normal,
         {"scenario": "bring_up", "end": "FAIL", "cause": 10, "partner": "data"}),
    Case("o", "path_beyond", "path offset beyond the path DAC's range", 15, derive_path_beyond,
         {"scenario": "bring_up", "end": "FAIL", "cause": 9, "path_rail": PATH_MIN}),
    Case("p", "ratio_peak", f"inner opening rising with the code, ratio peaking at code {PEAK_CODE}", 16,
         derive_ratio_peak, {"scenario": "bring_up", "end": "READY", "ratio_peak": PEAK_CODE}),
)


def expectation(case, derived):
    """A case's expectations, with the figures that depend on the case file filled in."""
    expect = dict(case.expect)
    if "stage1_codes" in expect:
        expect["stage1_codes"] = stage1_codes(derived)
    if "clipped_codes" in expect:
        expect["clipped_codes"] = derived["clipped_codes"]
    return expect


def write_case(base, case, path, source):
    derived = case.derive(copy.deepcopy(base))
    data = to_json(derived)
    data["generator"] = f"python3 -m angus.logicbench (case {case.letter}, {case.title}) from {source}"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path, expectation(case, derived)


# build and run

def _paths():
    for entry in (str(TESTS), str(ROOT)):
        if entry not in sys.path:
            sys.path.insert(0, entry)


def sources():
    files = sorted(RTL.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not (RTL / f"{TOP}.sv").exists():
        raise LogicBenchError(f"{RTL / (TOP + '.sv')} is missing")
    return files


def build(folder):
    """Compile the RTL for Icarus in folder/sim_build and return the runner."""
    from cocotb_tools.runner import get_runner

    _paths()
    runner = get_runner("icarus")
    log = Path(folder) / "build.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=Path(folder) / "sim_build",
                     timescale=("1ps", "1ps"), always=True, log_file=log)
    except (SystemExit, OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        text = log.read_text()[-2000:] if log.exists() else ""
        raise LogicBenchError(f"Icarus build failed ({error}): {text}") from error
    return runner


def run_case(runner, case_file, folder, name, seed, expect):
    """Run one case in its own folder and return its result dict."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    environment = {"LOGIC_CASE": name, "LOGIC_CASE_FILE": str(Path(case_file).resolve()),
                   "LOGIC_SEED": str(seed), "LOGIC_EXPECT": json.dumps(expect),
                   "LOGIC_RESULT": str(result_path.resolve()), "COCOTB_ANSI_OUTPUT": "0"}
    _paths()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, test_dir=folder, extra_env=environment,
                    results_xml=str((folder / "results.xml").resolve()), log_file=folder / "sim.log")
    except SystemExit as error:
        raise LogicBenchError(f"case {name}: simulator exited with {error.code}, see {folder / 'sim.log'}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result, tests, failed = read_result(folder, name)

    # a test that cocotb failed, or a scenario cut short, is a failed check
    if tests != 1 or failed:
        result["checks"].append({"name": "cocotb test passed", "ok": False,
                                 "detail": f"{failed} of {tests} failed, see {folder / 'sim.log'}"})
    if not result.get("completed"):
        result["checks"].append({"name": "scenario ran to its end", "ok": False,
                                 "detail": f"stopped at {result.get('sim_time_s', 0) * 1e9:.1f} ns"})
    result["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    result["failures"] = sum(not item["ok"] for item in result["checks"])
    return result


def read_result(folder, name):
    """A case's result.json, and the count of tests and of failures in cocotb's results.xml."""
    from cocotb_tools.check_results import get_results

    folder = Path(folder)
    result_path = folder / "result.json"
    if not result_path.exists():
        raise LogicBenchError(f"case {name}: the simulation wrote no result, see {folder / 'sim.log'}")
    try:
        result = json.loads(result_path.read_text())
    except (OSError, ValueError) as error:
        raise LogicBenchError(f"case {name}: {result_path} cannot be read: {error}") from None
    checks = result.get("checks") if isinstance(result, dict) else None
    if not isinstance(checks, list) or not all(
            isinstance(item, dict) and isinstance(item.get("name"), str) and isinstance(item.get("ok"), bool)
            and isinstance(item.get("detail"), str) for item in checks):
        raise LogicBenchError(f"case {name}: {result_path} holds no list of checks with name, ok and detail")
    if result.get("state") == "READY":
        lacking = [key for key in ("ctle_code", "trim_even", "trim_odd", "path_code")
                   if not isinstance(result.get(key), int) or isinstance(result.get(key), bool)]
        if lacking:
            raise LogicBenchError(f"case {name}: {result_path} ends in READY without {', '.join(lacking)}")

    # cocotb raises RuntimeError on a missing file and ParseError on a garbled one
    xml = folder / "results.xml"
    try:
        tests, failed = get_results(xml)
    except (RuntimeError, ElementTree.ParseError, ValueError, OSError) as error:
        raise LogicBenchError(f"case {name}: {xml} cannot be read: {error}") from None
    return result, tests, failed


def bring_up(case_path, folder, seed=1):
    """Normal bring-up on a case file; returns codes, openings, training time and trace."""
    case_path = Path(case_path)
    try:
        load_case(case_path)
    except CaseError as error:
        raise LogicBenchError(f"bring-up: {error}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = build(folder)
    result = run_case(runner, case_path, folder / "bring_up", "bring_up", seed, CASES[0].expect)
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (ended.ru_utime - started.ru_utime) + (ended.ru_stime - started.ru_stime)
    if "train_cycles" not in result:
        result["train_cycles"] = result.get("bench_train_cycles")
    return result


def summary(result):
    if result.get("state") == "READY":
        return (f"READY on code {result['ctle_code']}, trims {result['trim_even']}/{result['trim_odd']}, "
                f"path {result['path_code']}, {result.get('bench_train_cycles', '?')} cycles")
    if result.get("state") == "FAIL":
        return f"FAIL cause {result['cause']}"
    return f"ended in {result.get('state')}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane logic bench with the slicer model in the loop")
    parser.add_argument("--case", default=str(DEFAULT_CASE), help="case file written by the model bench")
    parser.add_argument("--only", default="", help="letters of the cases to run, for example 'ae'")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    arguments = parser.parse_args(argv)
    started = time.time()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench: case file {arguments.case}, folder {folder}", flush=True)
    try:
        base = load_case(arguments.case)
    except CaseError as error:
        stale = "missing key" in str(error) and any(key in str(error) for key in NEW_CASE_KEYS)
        print(f"logic bench: cannot read the case file: {error}"
              + (". A case file written before the path DAC or the scan mode lacks these, so write it again "
                 "with make case" if stale else ""), flush=True)
        return 2

    print("building lane_logic for Icarus", flush=True)
    try:
        runner = build(folder)
    except LogicBenchError as error:
        print(f"logic bench: {error}", flush=True)
        return 2

    cases = [case for case in CASES if not arguments.only or case.letter in arguments.only]
    failures = 0
    listed = 0
    crashed = False
    cpu = 0.0
    table = []
    for case in cases:
        case_folder = folder / f"{case.letter}_{case.name}"
        case_folder.mkdir(parents=True, exist_ok=True)
        print(f"case {case.letter} ({case.title}): running", flush=True)
        begun = time.time()
        try:
            case_file, expect = write_case(base, case, case_folder / "case.json", arguments.case)
            result = run_case(runner, case_file, case_folder, case.name, case.seed, expect)
        except (CaseError, LogicBenchError) as error:
            crashed = crashed or isinstance(error, LogicBenchError)
            failures += 1
            print(f"case {case.letter} ({case.title}): MISS, did not run: {error}", flush=True)
            table.append({"case": case.letter, "title": case.title, "result": "did not run", "checks": 0,
                          "failed": 1})
            continue
        cpu += result["cpu_s"]
        failed = [item for item in result["checks"] if not item["ok"]]
        seconds = time.time() - begun

        # count a listed miss apart, and a listed miss that passes as a failure
        if case.miss and failed:
            listed += len(failed)
            print(f"case {case.letter} ({case.title}): listed miss, {len(failed)} of {len(result['checks'])} "
                  f"checks failed ({case.miss}), {summary(result)}", flush=True)
            table.append({"case": case.letter, "title": case.title, "result": summary(result),
                          "checks": len(result["checks"]), "failed": len(failed), "listed_miss": case.miss})
            continue
        if case.miss:
            failures += 1
            print(f"case {case.letter} ({case.title}): listed as a miss but passes, so take it off the list, "
                  f"{summary(result)}", flush=True)
            table.append({"case": case.letter, "title": case.title, "result": summary(result),
                          "checks": len(result["checks"]), "failed": 1})
            continue
        failures += len(failed)
        if failed:
            reasons = "; ".join(f"{item['name']} ({item['detail']})" for item in failed)
            print(f"case {case.letter} ({case.title}): MISS, {len(failed)} of {len(result['checks'])} checks "
                  f"failed, {summary(result)}: {reasons}", flush=True)
        else:
            print(f"case {case.letter} ({case.title}): pass, {len(result['checks'])} checks, {summary(result)}, "
                  f"{seconds:.1f} s", flush=True)
        table.append({"case": case.letter, "title": case.title, "result": summary(result),
                      "checks": len(result["checks"]), "failed": len(failed)})

    (folder / "summary.json").write_text(json.dumps({"case_file": str(arguments.case), "cases": table,
                                                     "failures": failures, "listed_misses": listed, "cpu_s": cpu},
                                                    indent=1) + "\n")
    print(f"logic bench took {time.time() - started:.0f} s, {cpu:.0f} CPU s in the simulations", flush=True)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
