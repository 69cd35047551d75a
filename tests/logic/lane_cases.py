"""Lane logic cases against the slicer model"""

import json
import math
import os
import traceback

import cocotb
from cocotb.triggers import Timer

from angus.logic_model import CLOSED, SLICERS, TRIM_MAX, TRIM_MIN, LogicModel, Score, tie_choices
from lane_bench import (CAL_RESULT, CHECK_DISTANCE, CODES, CONTROL, EDGES_EVEN, EDGES_ODD, ERRORS_EVEN,
                        ERRORS_ODD, FAIL, MIDPOINTS, OPENING, PATH, PATH_CHECK_DISTANCE, READY, SPAN, STATUS,
                        TIMEOUT_CAL, TRAIN_CYCLES, TRIMS, BenchError, LaneBench, decode_codes, decode_edges,
                        decode_opening, decode_path, decode_span, decode_status, decode_trims, state_name)

# limits in clk_1g cycles
END_LIMIT = 256 + 2048 + 16384 + 1024 + 2000
HOLD_CYCLES = 2500
TRAIN_TOLERANCE = 4
CLOSED_DWELL = 32 + 64 + 8
RELEASE_CYCLES = 8
CHECK_DISTANCE_DEFAULT = 8
PATH_CHECK_DISTANCE_DEFAULT = 10
IDLE_FALL_CYCLES = 2
START_CYCLES = 16
CYCLE_S = 1e-9

# tolerances in trim and path codes, and the noise margin in sigma
CAL_TOLERANCE = 2
PATH_TOLERANCE = 2
NOISE_Q = 4.5
CONTROL_KEYS = ("ctle_code", "trim_even", "trim_odd", "trim_range", "path_code", "mute", "zero", "idle_req", "scan")


class Checks:
    def __init__(self):
        self.items = []

    def check(self, name, ok, detail=""):
        self.items.append({"name": name, "ok": bool(ok), "detail": detail})
        return bool(ok)


def start_candidates(cal_code):
    # SEARCH starts each slicer at its fine code / 2, rounded
    return sorted({math.floor(cal_code / 2), math.ceil(cal_code / 2)})


def code_band(model, code, starts, margin_v, path_code):
    """What noise lets the search measure at one code, from the model.

    The key runs from the worst score to the best. The openings, the spans and the clipped
    flag run from their least to their greatest, each 0 when the checker may fail to lock.
    """
    worst = min((model.score(code, margin_v, {"even": [even], "odd": [odd]}, path_code)
                 for even in starts["even"] for odd in starts["odd"]), key=lambda score: score.key)
    best = model.score(code, -margin_v, starts, path_code)
    wide = [model.outer_edges(code, slicer, -margin_v, path_code=path_code) for slicer in SLICERS]
    possible = best is not CLOSED
    sure = worst is not CLOSED
    return {
        "key": (worst.key, best.key),
        "openings": [(worst.openings[index], best.openings[index]) for index in range(2)],
        "spans": [(best.spans[index] if sure else 0, wide[index].opening if possible and wide[index] else 0)
                  for index in range(2)],
        "clipped": (sure and best.clipped,
                    possible and any(edges.lower_clipped or edges.upper_clipped for edges in wide if edges)),
    }


def measured_score(opening, span):
    """Score of one code from its OPENING and SPAN registers."""
    if not opening["locked"]:
        return CLOSED
    return Score((opening["even"], opening["odd"]), (span["even"], span["odd"]), opening["clipped"])


def describe(key):
    """A score key as words, for a check's detail."""
    rank, ratio = key
    return "closed" if rank == 0 else f"{'clipped' if rank == 1 else 'unclipped'} {float(ratio):.3f}"


def opening_over_span(score):
    """A measured score as opening / span, for a check's detail."""
    if score is CLOSED:
        return "closed"
    return f"{score.opening}/{score.span}{' clipped' if score.clipped else ''}"


def search_table(values):
    """The OPENING and SPAN registers of every code, for the result file."""
    return [{"opening_even": opening["even"], "opening_odd": opening["odd"], "span_even": span["even"],
             "span_odd": span["odd"], "clipped": opening["clipped"], "locked": opening["locked"]}
            for opening, span in zip(values["openings"], values["spans"])]


def scan_findings(trace):
    """Trace entries where scan differs from SEARCH's coarse range.

    Only SEARCH drives the coarse range, and the controls leave the logic from registers on the
    same edge, so scan must equal trim_range at every change.
    """
    return [f"scan {entry['scan']} with trim_range {entry['trim_range']} at {entry['time_s'] * 1e9:.1f} ns"
            for entry in trace if entry["scan"] != entry["trim_range"]]


def band_misses(bands, openings, spans):
    """Codes whose OPENING, SPAN or clipped flag lies outside the model's noise band."""
    misses = {"openings": [], "spans": [], "clipped": []}
    for code, band in enumerate(bands):
        for index, slicer in enumerate(SLICERS):
            low, high = band["openings"][index]
            if not low <= openings[code][slicer] <= high:
                misses["openings"].append(f"code {code} {slicer}: {openings[code][slicer]} not in {low}..{high}")
            low, high = band["spans"][index]
            if not low <= spans[code][slicer] <= high:
                misses["spans"].append(f"code {code} {slicer}: {spans[code][slicer]} not in {low}..{high}")
        sure, possible = band["clipped"]
        if openings[code]["clipped"] != sure and openings[code]["clipped"] != possible:
            misses["clipped"].append(f"code {code}: flag {int(openings[code]['clipped'])}, model "
                                     f"{'always' if sure else 'never'}")
    return misses


async def read_all(bench):
    """Read every register that the checks need."""
    values = {"status": decode_status(await bench.read(STATUS)),
              "codes": decode_codes(await bench.read(CODES))}
    trims = decode_trims(await bench.read(TRIMS))
    path = decode_path(await bench.read(PATH))
    values["codes"].update(trim_even=trims["even"], trim_odd=trims["odd"], path_code=path["driven"])
    values["cal"] = decode_trims(await bench.read(CAL_RESULT))
    values["cal"]["path"] = path["found"]
    values["check_distance"] = await bench.read(CHECK_DISTANCE)
    values["path_check_distance"] = await bench.read(PATH_CHECK_DISTANCE)
    values["midpoints"] = decode_trims(await bench.read(MIDPOINTS))
    values["openings"] = [decode_opening(await bench.read(OPENING + code)) for code in range(16)]
    values["spans"] = [decode_span(await bench.read(SPAN + code)) for code in range(16)]
    values["edges"] = {"even": decode_edges(await bench.read(EDGES_EVEN)),
                       "odd": decode_edges(await bench.read(EDGES_ODD))}
    values["train_cycles"] = await bench.read(TRAIN_CYCLES)
    return values


async def train(bench, checks, result, release_s):
    """Poll STATUS until ready or fail rises, and record the end at that edge."""
    poller = bench.start_polling()
    end = await bench.wait_end(END_LIMIT)
    end_s = bench.now_s()
    bench.polling = False
    if end is not None:
        bench.state = READY if end == "ready" else FAIL
        bench.record()
    await poller
    result["bench_train_cycles"] = round((end_s - release_s) / CYCLE_S)
    result["end_s"] = end_s
    checks.check("training ends in READY or FAIL", end is not None,
                 f"neither ready nor fail rose within {END_LIMIT} cycles" if end is None else end)
    return end


def check_calibration(model, checks, values, slicer):
    """CAL_RESULT near the trim that cancels the slicer's own offset, and within one LSB of it."""
    found = values["cal"][slicer]
    wanted = model.calibration_trim(slicer)
    checks.check(f"calibration of {slicer} within {CAL_TOLERANCE} codes",
                 abs(found - wanted) <= CAL_TOLERANCE, f"CAL_RESULT {found}, model {wanted}")
    table = model.trims["fine"]
    index = min(max(found - TRIM_MIN, 0), len(table) - 2)
    lsb = table[index + 1] - table[index]
    residual = model.own_residual_v(slicer, found)
    checks.check(f"calibration of {slicer} leaves at most one LSB of its own offset",
                 abs(residual) <= lsb * (1 + 1e-9),
                 f"CAL_RESULT {found} leaves {residual * 1e3:.2f} mV, LSB {lsb * 1e3:.2f} mV")


def check_path(model, checks, values, result):
    """PATH near the code that cancels the mean quiet-input offset, and the offset it leaves."""
    found = values["cal"]["path"]
    wanted = model.calibration_path_code()
    checks.check(f"path calibration within {PATH_TOLERANCE} codes", abs(found - wanted) <= PATH_TOLERANCE,
                 f"PATH found {found}, model {wanted}")
    table = model.trims["fine"]
    fine_lsb = (table[-1] - table[0]) / (len(table) - 1)
    limit = fine_lsb + PATH_TOLERANCE * model.path_lsb
    left = {slicer: model.quiet_v(slicer, values["cal"][slicer], found) for slicer in SLICERS}
    result["quiet_residual_mv"] = {slicer: round(value * 1e3, 3) for slicer, value in left.items()}
    checks.check(f"CAL leaves at most {limit * 1e3:.2f} mV on the quiet input at each slicer",
                 all(abs(value) <= limit for value in left.values()),
                 ", ".join(f"{slicer} {value * 1e3:.2f} mV" for slicer, value in left.items()))


def zero_findings(trace):
    """Breaches of the zero-input rules in a trace from a reset release.

    zero may be high only with mute high, the fine range and code 0, it must rise in every
    CAL that runs the SAR, and it must fall RELEASE_CYCLES before SEARCH drives the coarse range.
    """
    findings = []
    for entry in trace:
        if entry["zero"] == 1 and (entry["mute"], entry["trim_range"], entry["ctle_code"]) != (1, 0, 0):
            findings.append(f"zero high with mute {entry['mute']}, range {entry['trim_range']}, "
                            f"code {entry['ctle_code']} at {entry['time_s'] * 1e9:.1f} ns")
    highs = [index for index, entry in enumerate(trace) if entry["zero"] == 1]
    searching = [index for index, entry in enumerate(trace) if entry["trim_range"] == 1]
    if searching:
        before = [index for index in highs if index < searching[0]]
        if not before:
            findings.append("SEARCH began without zero high in CAL")
        else:
            fall = trace[before[-1] + 1]
            gap = (trace[searching[0]]["time_s"] - fall["time_s"]) / CYCLE_S
            if fall["zero"] != 0 or gap < RELEASE_CYCLES:
                findings.append(f"zero fell {gap:.0f} cycles before SEARCH")
    if trace and trace[-1]["zero"] != 0:
        findings.append("zero still high at the end")
    return findings


def idle_findings(trace, end_s):
    """Breaches of the idle_req rule in a trace from a reset release.

    idle_req must be high from the release, fall once when CAL ends and never rise again.
    CAL ends where SEARCH first drives the coarse range, or, when CAL fails, at FAIL.
    """
    findings = []
    lows = [index for index, entry in enumerate(trace) if entry["idle_req"] == 0]
    if not lows:
        return ["idle_req never fell"]
    fall = lows[0]
    if any(entry["idle_req"] != 1 for entry in trace[:fall]):
        findings.append("idle_req not high from the release until it fell")
    if any(entry["idle_req"] != 0 for entry in trace[fall:]):
        findings.append("idle_req rose again after it fell")
    searching = [entry["time_s"] for entry in trace if entry["trim_range"] == 1]
    fall_s = trace[fall]["time_s"]
    if searching:
        if abs(fall_s - searching[0]) > 0.1 * CYCLE_S:
            findings.append(f"idle_req fell at {fall_s * 1e9:.1f} ns, SEARCH began at {searching[0] * 1e9:.1f} ns")
    elif end_s is None or abs(fall_s - end_s) > IDLE_FALL_CYCLES * CYCLE_S:
        findings.append(f"idle_req fell at {fall_s * 1e9:.1f} ns, FAIL at "
                        f"{end_s * 1e9 if end_s is not None else float('nan'):.1f} ns")
    return findings


def check_common(bench, checks, values, result):
    result["train_cycles"] = values["train_cycles"]
    codes = values["codes"]
    controls = bench.read_controls()
    checks.check("CODES and TRIMS match the driven ports",
                 controls is not None and controls == tuple(codes[key] for key in CONTROL_KEYS),
                 f"CODES and TRIMS {codes}, ports {controls}")
    distance = result.get("check_distance_written", CHECK_DISTANCE_DEFAULT)
    checks.check(f"CHECK_DISTANCE reads {distance}", values["check_distance"] == distance,
                 f"read {values['check_distance']}")
    checks.check(f"PATH_CHECK_DISTANCE reads {PATH_CHECK_DISTANCE_DEFAULT}",
                 values["path_check_distance"] == PATH_CHECK_DISTANCE_DEFAULT,
                 f"read {values['path_check_distance']}")
    idle = idle_findings(bench.trace[bench.release_index:], result.get("end_s"))
    checks.check("idle_req high from reset, falls when CAL ends and never rises again", not idle,
                 "; ".join(idle[:3]))
    result["idle_findings"] = idle
    findings = zero_findings(bench.trace[bench.release_index:])
    checks.check("zero high only in CAL's trim and check, and low before SEARCH", not findings,
                 "; ".join(findings[:3]))
    result["zero_findings"] = findings
    scan = scan_findings(bench.trace[bench.release_index:])
    checks.check("scan high exactly while SEARCH drives the coarse range", not scan, "; ".join(scan[:3]))
    checks.check("controls never unknown after reset", bench.unknown_controls == 0,
                 f"{bench.unknown_controls} clk_2g periods, first {bench.unknown_note}")
    if "bench_train_cycles" in result:
        measured = result["bench_train_cycles"]
        checks.check("TRAIN_CYCLES matches the time to READY or FAIL",
                     abs(values["train_cycles"] - measured) <= TRAIN_TOLERANCE,
                     f"register {values['train_cycles']}, bench {measured} cycles")


async def check_hold(bench, checks, state):
    """READY or FAIL must stay, with steady controls, for HOLD_CYCLES."""
    await bench.write(ERRORS_EVEN, 0)
    changes = await bench.hold(HOLD_CYCLES)
    status = decode_status(await bench.read(STATUS))
    checks.check(f"{state_name(state)} holds for {HOLD_CYCLES} cycles",
                 not changes and status["state"] == state,
                 f"changes {changes[:3]}, state then {state_name(status['state'])}")
    return status


async def check_ready(bench, model, checks, values, result, expect):
    status = values["status"]
    codes = values["codes"]
    checks.check("state READY, cause 0", status["state"] == READY and status["cause"] == 0,
                 f"state {state_name(status['state'])}, cause {status['cause']}")
    checks.check("ready high, fail low", bench.port("ready") == 1 and bench.port("fail") == 0,
                 f"ready {bench.port('ready')}, fail {bench.port('fail')}")
    checks.check("checker locked in READY", status["locked"], f"STATUS {status}")

    # driven codes against the register
    controls = bench.read_controls()
    driven = dict(zip(CONTROL_KEYS, controls)) if controls else {}
    lows = tuple(driven.get(key) for key in ("trim_range", "mute", "zero", "idle_req", "scan"))
    checks.check("fine range, mute, zero, idle_req and scan low in READY", lows == (0, 0, 0, 0, 0),
                 f"trim_range, mute, zero, idle_req, scan = {lows}")

    # calibration against each slicer's own offset, seen with zero high, and a check distance
    # that quiet slicers pass
    for slicer in SLICERS:
        check_calibration(model, checks, values, slicer)
    table = model.trims["fine"]
    lsb = (table[-1] - table[0]) / (len(table) - 1)
    checks.check("check distance at least 3 sigma of the zero-mode noise plus one LSB",
                 values["check_distance"] * lsb >= 3 * model.slicer_noise + lsb,
                 f"{values['check_distance']} x {lsb * 1e3:.2f} mV against sigma {model.slicer_noise * 1e3:.2f} mV")

    # the path code against the model, and the offset that CAL leaves on the quiet input
    found_path = values["cal"]["path"]
    check_path(model, checks, values, result)
    checks.check("path check distance at least 3 sigma of the quiet input's noise plus one LSB",
                 values["path_check_distance"] * model.path_lsb >= 3 * model.quiet_noise + model.path_lsb,
                 f"{values['path_check_distance']} x {model.path_lsb * 1e3:.2f} mV against sigma "
                 f"{model.quiet_noise * 1e3:.2f} mV")

    # openings, spans and clipped flags of every code within the noise band of the scan mode
    margin = NOISE_Q * model.search_noise
    starts = {slicer: start_candidates(values["cal"][slicer]) for slicer in SLICERS}
    bands = [code_band(model, code, starts, margin, found_path) for code in range(16)]
    misses = band_misses(bands, values["openings"], values["spans"])
    checks.check("OPENING of every code within the model's noise band", not misses["openings"],
                 "; ".join(misses["openings"][:4]))
    checks.check("SPAN of every code within the model's noise band", not misses["spans"],
                 "; ".join(misses["spans"][:4]))
    checks.check("clipped flag of every code within the model's noise band", not misses["clipped"],
                 "; ".join(misses["clipped"][:4]))
    spare = [code for code in range(16) if values["spans"][code]["spare"]]
    checks.check("SPAN[15:14] read zero", not spare, f"codes {spare}")
    measured = [measured_score(values["openings"][code], values["spans"][code]) for code in range(16)]
    result["model_bands"] = [[min(band["openings"][0][0], band["openings"][1][0]),
                              min(band["openings"][0][1], band["openings"][1][1])] for band in bands]

    # each code of the search starts from the calibrated centre
    late = search_starts(bench.trace[bench.release_index:], starts)
    checks.check("SEARCH holds each code at the calibrated centre before probing", not late,
                 f"codes and trims {late[:4]}, centre candidates {starts}")

    # the chosen code
    chosen = codes["ctle_code"]
    keys = [score.key for score in measured]
    choices = tie_choices(keys)
    checks.check("chosen code follows the tie rule on the measured scores", chosen in choices,
                 f"chose {chosen}, rule gives {sorted(choices)} from "
                 f"{[opening_over_span(score) for score in measured]}")
    best_low = max(band["key"][0] for band in bands)
    checks.check("model rates the chosen code best within noise", bands[chosen]["key"][1] >= best_low,
                 f"code {chosen} at best {describe(bands[chosen]['key'][1])}, another code at worst "
                 f"{describe(best_low)}")

    # edges at the chosen code, and APPLY's trims from them
    edges = values["edges"]
    for slicer in SLICERS:
        found = edges[slicer]
        inner = model.edges(chosen, slicer, margin, path_code=found_path)
        outer = model.edges(chosen, slicer, -margin, path_code=found_path)
        ok = (inner is not None and outer is not None and outer.lower <= found["lower"] <= inner.lower
              and inner.upper <= found["upper"] <= outer.upper)
        checks.check(f"EDGES_{slicer.upper()} within the model's noise band", ok,
                     f"edges {found['lower']}..{found['upper']}, model inner {inner}, outer {outer}")
        checks.check(f"EDGES_{slicer.upper()} clipped flags mark the rails",
                     found["lower_clipped"] == (found["lower"] == TRIM_MIN)
                     and found["upper_clipped"] == (found["upper"] == TRIM_MAX), f"{found}")
        checks.check(f"trim_{slicer} is CAL's result", codes[f"trim_{slicer}"] == values["cal"][slicer],
                     f"trim {codes[f'trim_{slicer}']}, CAL_RESULT {values['cal'][slicer]}")
        wanted = min(TRIM_MAX, max(TRIM_MIN, found["upper"] + found["lower"]))
        checks.check(f"MIDPOINTS reports the midpoint of EDGES_{slicer.upper()}",
                     values["midpoints"][slicer] == wanted,
                     f"MIDPOINTS {values['midpoints'][slicer]}, from the edges {wanted}")
        checks.check(f"OPENING of the chosen code matches EDGES_{slicer.upper()}",
                     values["openings"][chosen][slicer] == found["upper"] - found["lower"],
                     f"OPENING {values['openings'][chosen][slicer]}, edges {found['lower']}..{found['upper']}")

    # an inner edge at a rail leaves its outer edge there too
    railed = any(edges[slicer][flag] for slicer in SLICERS for flag in ("lower_clipped", "upper_clipped"))
    flag = values["openings"][chosen]["clipped"]
    checks.check("STATUS clipped flag is the chosen code's, and set where EDGES reach a rail",
                 status["clipped"] == flag and (flag or not railed),
                 f"STATUS {status['clipped']}, OPENING {flag}, EDGES at a rail {railed}")

    check_common(bench, checks, values, result)

    # READY stays, error-free
    await check_hold(bench, checks, READY)
    errors = (await bench.read(ERRORS_EVEN), await bench.read(ERRORS_ODD))
    checks.check("no checker errors while READY holds", errors == (0, 0), f"even, odd = {errors}")

    checks.check("path_code is CAL's result", codes["path_code"] == found_path,
                 f"path_code {codes['path_code']}, PATH found {found_path}")

    result.update(state=state_name(status["state"]), cause=status["cause"], ctle_code=chosen,
                  trim_even=codes["trim_even"], trim_odd=codes["trim_odd"], path_code=codes["path_code"],
                  trim_range=driven.get("trim_range"), openings=[min(score.openings) for score in measured],
                  search=search_table(values))


async def check_fail(bench, checks, values, result, cause):
    status = values["status"]
    checks.check(f"state FAIL, cause {cause}", status["state"] == FAIL and status["cause"] == cause,
                 f"state {state_name(status['state'])}, cause {status['cause']}")
    checks.check("fail high, ready low", bench.port("fail") == 1 and bench.port("ready") == 0,
                 f"ready {bench.port('ready')}, fail {bench.port('fail')}")
    check_common(bench, checks, values, result)
    after = await check_hold(bench, checks, FAIL)
    checks.check("cause unchanged after the hold", after["cause"] == cause, f"cause {after['cause']}")
    controls = bench.controls or (None,) * len(CONTROL_KEYS)
    measured = [measured_score(values["openings"][code], values["spans"][code]) for code in range(16)]
    result.update(state=state_name(status["state"]), cause=status["cause"], ctle_code=controls[0],
                  trim_even=controls[1], trim_odd=controls[2], trim_range=controls[3], path_code=controls[4],
                  openings=[min(score.openings) for score in measured], search=search_table(values))


def steady_entries(trace):
    """Trace entries with the cycles until the controls next change."""
    entries = []
    for index, entry in enumerate(trace):
        later = [other for other in trace[index + 1:] if any(other[key] != entry[key] for key in CONTROL_KEYS)]
        if later:
            entries.append((entry, (later[0]["time_s"] - entry["time_s"]) / CYCLE_S))
    return entries


def search_starts(trace, starts):
    """Codes of the search whose first steady trims are not the calibrated centre."""
    wrong = []
    seen = set()
    for entry, cycles in steady_entries(trace):
        code = entry["ctle_code"]
        if entry["trim_range"] != 1 or entry["mute"] != 0 or code in seen or cycles < START_CYCLES:
            continue
        seen.add(code)
        if entry["trim_even"] not in starts["even"] or entry["trim_odd"] not in starts["odd"]:
            wrong.append((code, entry["trim_even"], entry["trim_odd"]))
    missing = [code for code in range(16) if code not in seen]
    if missing:
        wrong.append(("never held", missing))
    return wrong


def closed_dwells(trace, codes):
    """Cycles that SEARCH spent on each of codes, from the trace."""
    dwell = {}
    search = [entry for entry in trace if entry["trim_range"] == 1 and entry["mute"] == 0]
    for index, entry in enumerate(trace):
        if entry not in search or entry["ctle_code"] not in codes:
            continue
        later = [other for other in trace[index + 1:] if other["ctle_code"] != entry["ctle_code"]]
        if later:
            spent = (later[0]["time_s"] - entry["time_s"]) / CYCLE_S
            dwell[entry["ctle_code"]] = max(dwell.get(entry["ctle_code"], 0), spent)
    return dwell


# scenarios

async def scenario_bring_up(bench, model, checks, result, expect):
    await bench.reset()
    end = await train(bench, checks, result, bench.now_s())
    values = await read_all(bench)
    await finish(bench, model, checks, values, result, expect, end)


async def finish(bench, model, checks, values, result, expect, end):
    if expect["end"] == "READY":
        await check_ready(bench, model, checks, values, result, expect)
    else:
        await check_fail(bench, checks, values, result, expect["cause"])
    openings = values["openings"]
    spans = values["spans"]
    status = values["status"]

    def shut(code):
        return not (openings[code]["locked"] or openings[code]["even"] or openings[code]["odd"]
                    or spans[code]["even"] or spans[code]["odd"])

    if "rail" in expect:
        railed, rail = expect["rail"]
        other = "even" if railed == "odd" else "odd"
        checks.check(f"{railed} calibration ends at the rail {rail}",
                     values["cal"][railed] == rail, f"CAL_RESULT {railed} {values['cal'][railed]}")
        checks.check(f"the model finds the {railed} offset beyond the fine range",
                     not model.within_fine_range(railed) and model.within_fine_range(other),
                     f"own offsets {model.own_offsets * 1e3} mV")
        if rail == TRIM_MIN:
            check_calibration(model, checks, values, other)
    if "quiet" in expect:
        # the check fails on the model's noise, not on an offset that CAL could not reach
        reach = all(model.within_fine_range(slicer) for slicer in SLICERS)
        table = model.trims["fine"]
        distance = CHECK_DISTANCE_DEFAULT * (table[-1] - table[0]) / (len(table) - 1)
        checks.check("the zero-mode noise is far above the check distance and both offsets are in range",
                     reach and model.slicer_noise >= expect["quiet"] * distance,
                     f"noise {model.slicer_noise * 1e3:.1f} mV, distance {distance * 1e3:.1f} mV")
    if "closed" in expect:
        left = [code for code in expect["closed"] if not shut(code)]
        checks.check(f"codes {expect['closed'][0]} to {expect['closed'][-1]} unlocked with openings and spans 0",
                     not left, f"open or locked: {left}")
        dwell = closed_dwells(bench.trace[bench.release_index:], expect["closed"])
        slow = {code: round(spent) for code, spent in dwell.items() if spent > CLOSED_DWELL}
        checks.check(f"each closed code left within {CLOSED_DWELL} cycles",
                     len(dwell) == len(expect["closed"]) and not slow,
                     f"dwell {({code: round(spent) for code, spent in dwell.items()})}")
    if "code" in expect:
        checks.check(f"ends on code {expect['code']}", values["codes"]["ctle_code"] == expect["code"],
                     f"code {values['codes']['ctle_code']}")
        run = expect["equal"]
        values_run = [(openings[code]["even"], openings[code]["odd"], spans[code]["even"], spans[code]["odd"])
                      for code in run]
        checks.check(f"OPENING and SPAN equal over codes {run[0]} to {run[-1]}", len(set(values_run)) == 1,
                     f"{values_run}")
    if "clipped_codes" in expect:
        # the clipped codes measure a ratio at least as high as their own, yet rank below
        clipped = expect["clipped_codes"]
        chosen = values["codes"]["ctle_code"]
        unflagged = [code for code in clipped if not openings[code]["clipped"]]
        checks.check(f"OPENING marks codes {clipped[0]} to {clipped[-1]} clipped", not unflagged,
                     f"unflagged: {unflagged}")
        checks.check(f"chosen code below {clipped[0]} and unclipped in OPENING and STATUS",
                     chosen < clipped[0] and not openings[chosen]["clipped"] and not status["clipped"],
                     f"code {chosen}, OPENING {openings[chosen]}, STATUS clipped {status['clipped']}")
    if "ratio_peak" in expect:
        # scoring the inner opening alone would take the widest, far above the ratio's peak
        chosen = values["codes"]["ctle_code"]
        inner = [openings[code]["even"] + openings[code]["odd"] for code in range(16)]
        widest = max(range(16), key=lambda code: inner[code])
        checks.check(f"chosen code's inner opening below the widest, whose ratio is far from the peak at "
                     f"{expect['ratio_peak']}", inner[chosen] < inner[widest],
                     f"code {chosen} of inner opening {inner[chosen]}, widest {widest} of {inner[widest]}")
    if "stage1_codes" in expect:
        # the path code takes the stage-1 offset, which step 1 never sees
        found = values["cal"]["path"]
        least = expect["stage1_codes"]
        checks.check(f"PATH moved at least {least} codes against the stage-1 offset",
                     found <= -least if model.stage1 > 0 else found >= least,
                     f"PATH found {found}, stage 1 {model.stage1 * 1e3:.1f} mV, LSB {model.path_lsb * 1e3:.2f} mV")
        chosen = values["codes"]["ctle_code"]
        for slicer in SLICERS:
            trim = values["codes"][f"trim_{slicer}"]
            centre = model.eye_centre_trim_v(chosen, slicer, values["codes"]["path_code"])
            residual = model.trims["fine"][trim - TRIM_MIN] - centre
            result.setdefault("centre_residual_mv", {})[slicer] = round(residual * 1e3, 3)
            print(f"{slicer}: kept trim {trim} is {residual * 1e3:.2f} mV from the eye's centre at code {chosen}")
    if "path_rail" in expect:
        checks.check(f"path calibration ends at the rail {expect['path_rail']}",
                     values["cal"]["path"] == expect["path_rail"], f"PATH found {values['cal']['path']}")
        checks.check("the model finds the path offset beyond the path DAC's range, and the trims in range",
                     not model.within_path_range() and all(model.within_fine_range(slicer) for slicer in SLICERS),
                     f"offsets {model.offsets * 1e3} mV, range {model.path_range * 1e3:.1f} mV")
        for slicer in SLICERS:
            check_calibration(model, checks, values, slicer)
    if expect.get("partner") == "data":
        # step 1 passed and the path offset was within range, so the data alone failed the check
        checks.check("the model finds every offset within range", model.within_path_range()
                     and all(model.within_fine_range(slicer) for slicer in SLICERS),
                     f"offsets {model.offsets * 1e3} mV")
        for slicer in SLICERS:
            check_calibration(model, checks, values, slicer)
        sent = [entry for entry in bench.trace[bench.release_index:] if entry["idle_req"] == 1
                and entry["mute"] == 0 and entry["zero"] == 0]
        checks.check("the path step ran with stage 1 live and idle_req high", bool(sent),
                     "no trace entry with idle_req high, mute and zero low")
    if "all_closed" in expect:
        left = [code for code in range(16) if not shut(code)]
        checks.check("every code unlocked with openings and spans 0", not left, f"open or locked: {left}")


async def scenario_reset_search(bench, model, checks, result, expect):
    await bench.reset()
    poller = bench.start_polling()
    reached = None
    while reached is None and bench.now_s() < END_LIMIT * CYCLE_S:
        await Timer(20, unit="ns")
        controls = bench.controls
        if bench.state == 3 and controls and controls[0] >= expect["reset_at_code"]:
            reached = controls[0]
    bench.polling = False
    await poller
    checks.check(f"SEARCH reaches code {expect['reset_at_code']}", reached is not None, f"state {bench.state}")
    if reached is None:
        return

    # reset mid-search, then read everything before SETTLE ends
    await bench.reset(periods=expect["reset_periods"])
    release_s = bench.now_s()
    result["reset_at_code"] = reached
    train_cycles = await bench.read(TRAIN_CYCLES)
    elapsed = round((bench.now_s() - release_s) / CYCLE_S)
    values = await read_all(bench)
    stale = [code for code in range(16)
             if any(values["openings"][code].values()) or any(values["spans"][code].values())]
    clean = (values["status"]["state"] in (0, 1) and values["status"]["cause"] == 0 and not stale
             and values["codes"] == {"ctle_code": 0, "trim_range": 0, "mute": 1, "zero": 0, "idle_req": 1, "scan": 0,
                                     "trim_even": 0, "trim_odd": 0, "path_code": 0}
             and values["cal"] == {"even": 0, "odd": 0, "path": 0}
             and values["check_distance"] == CHECK_DISTANCE_DEFAULT
             and values["path_check_distance"] == PATH_CHECK_DISTANCE_DEFAULT
             and all(word == 0 for word in (await bench.read(EDGES_EVEN), await bench.read(EDGES_ODD))))
    checks.check("no stale state after the reset", clean,
                 f"STATUS {values['status']}, CODES {values['codes']}, CAL {values['cal']}, stale openings {stale}")
    checks.check("TRAIN_CYCLES restarts from zero", abs(train_cycles - elapsed) <= TRAIN_TOLERANCE,
                 f"TRAIN_CYCLES {train_cycles}, {elapsed} cycles after release")
    checks.check("ready and fail low after the reset", bench.port("ready") == 0 and bench.port("fail") == 0,
                 f"ready {bench.port('ready')}, fail {bench.port('fail')}")

    # the next bring-up from this release
    end = await train(bench, checks, result, release_s)
    values = await read_all(bench)
    await finish(bench, model, checks, values, result, expect, end)


async def scenario_cal_timeout(bench, model, checks, result, expect):
    await bench.reset()

    # restart into RESET and hold there while the time-out is shortened
    await bench.write(CONTROL, 0b11)
    await bench.write(TIMEOUT_CAL, expect["timeout_cal"])
    written = await bench.read(TIMEOUT_CAL)
    checks.check("TIMEOUT_CAL reads back", written == expect["timeout_cal"], f"read {written}")
    held = await bench.status()
    checks.check("hold keeps the sequencer in RESET", held["state"] == 0, f"state {state_name(held['state'])}")
    await bench.write(CONTROL, 0)
    end = await train(bench, checks, result, bench.now_s())
    del result["bench_train_cycles"]
    values = await read_all(bench)

    # CAL must end at its time-out, not at the SAR's end
    trace = bench.trace[bench.release_index:]
    entered = [entry["time_s"] for entry in trace if entry["state"] == "CAL"]
    left = [entry["time_s"] for entry in trace if entry["state"] == "FAIL"]
    if entered and left:
        spent = (left[0] - entered[0]) / CYCLE_S
        checks.check(f"CAL ends near its time-out of {expect['timeout_cal']} cycles",
                     spent <= expect["timeout_cal"] + 8, f"CAL lasted about {spent:.0f} cycles")
    else:
        checks.check(f"CAL ends near its time-out of {expect['timeout_cal']} cycles", False,
                     "CAL or FAIL never seen in STATUS")
    await finish(bench, model, checks, values, result, expect, end)


async def scenario_check_distance(bench, model, checks, result, expect):
    await bench.reset()

    # restart into RESET and hold there while the check distance is written
    await bench.write(CONTROL, 0b11)
    await bench.write(CHECK_DISTANCE, expect["check_distance"])
    written = await bench.read(CHECK_DISTANCE)
    checks.check("CHECK_DISTANCE reads back", written == expect["check_distance"], f"read {written}")
    result["check_distance_written"] = expect["check_distance"]
    await bench.write(CONTROL, 0)
    end = await train(bench, checks, result, bench.now_s())
    del result["bench_train_cycles"]
    values = await read_all(bench)

    # with k = 0 both sides of the check sit on the results, so the side above fails
    trace = bench.trace[bench.release_index:]
    zeroed = [(entry["trim_even"], entry["trim_odd"]) for entry in trace if entry["zero"] == 1]
    results = (values["cal"]["even"], values["cal"]["odd"])
    checks.check("the check holds each trim at its own result", zeroed and zeroed[-1] == results,
                 f"last trims with zero high {zeroed[-1] if zeroed else None}, CAL_RESULT {results}")
    await finish(bench, model, checks, values, result, expect, end)


SCENARIOS = {"bring_up": scenario_bring_up, "reset_search": scenario_reset_search,
             "cal_timeout": scenario_cal_timeout, "check_distance": scenario_check_distance}


@cocotb.test()
async def lane_case(dut):
    """Run the case named by the environment and write its checks."""
    result_path = os.environ["LOGIC_RESULT"]
    expect = json.loads(os.environ["LOGIC_EXPECT"])
    model = LogicModel.from_file(os.environ["LOGIC_CASE_FILE"], int(os.environ["LOGIC_SEED"]))
    bench = LaneBench(dut, model, partner_idles=expect.get("partner", "idle") == "idle")
    checks = Checks()
    result = {"case": os.environ["LOGIC_CASE"], "state": None, "cause": None}
    bench.start()
    try:
        await Timer(1, unit="ns")
        await SCENARIOS[expect["scenario"]](bench, model, checks, result, expect)
        result["completed"] = True
    except (BenchError, AssertionError, ValueError, KeyError, TypeError, IndexError) as error:
        checks.check("bench ran to its end", False, f"{type(error).__name__}: {error}")
        result["traceback"] = traceback.format_exc()
    finally:
        bench.stop()
        result["checks"] = checks.items
        result["trace"] = bench.trace
        result["sim_time_s"] = bench.now_s()
        result["clk_2g_periods"] = bench.periods
        with open(result_path, "w") as handle:
            json.dump(result, handle, indent=1)
