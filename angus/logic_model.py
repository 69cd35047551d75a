"""Slicer decisions for the logic bench"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from angus.prbs import PERIOD, prbs7

CODES = 16
TRIM_MIN = -64
TRIM_MAX = 63
TRIM_COUNT = TRIM_MAX - TRIM_MIN + 1
PATH_MIN = -128
PATH_MAX = 127
SLICERS = ("even", "odd")
RANGES = ("fine", "coarse")
TOP_KEYS = ("generator", "source", "corner", "temp", "codes", "trim_v", "noise_v_rms",
            "slicer_noise_v_rms", "quiet_noise_v_rms", "offset_v", "slicer_offset_v", "stage1_offset_v",
            "mute_leak", "path_lsb_v", "path_range_v", "scan_gain_ratio")
CODE_KEYS = ("code", "phase_s", "levels_v", "scan_levels_v")
NOISE_BLOCK = 8192


class CaseError(ValueError):
    """A case file that is missing, unreadable or inconsistent."""


@dataclass(frozen=True)
class Edges:
    """Error-free trim interval of one slicer at one CTLE code, in codes of one range."""

    lower: int
    upper: int
    lower_clipped: bool
    upper_clipped: bool

    @property
    def opening(self):
        return self.upper - self.lower


@dataclass(frozen=True)
class Score:
    """What the search measures at one code: both slicers' inner openings and outer spans in coarse codes.

    A code that does not lock has every figure zero. Codes rank by key: any opening above none,
    an unclipped code above a clipped one, then the ratio of the opening to the span.
    """

    openings: tuple
    spans: tuple
    clipped: bool

    @property
    def opening(self):
        return sum(self.openings)

    @property
    def span(self):
        return sum(self.spans)

    @property
    def key(self):
        if self.opening <= 0:
            return (0, Fraction(0))
        return (1 if self.clipped else 2, Fraction(self.opening, max(self.span, self.opening)))


CLOSED = Score((0, 0), (0, 0), False)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise CaseError(f"{where}: not finite ({value!r})")
    return float(value)


def _numbers(values, length, where):
    if not isinstance(values, list):
        raise CaseError(f"{where}: expected a list of {length} numbers, got {type(values).__name__}")
    if len(values) != length:
        raise CaseError(f"{where}: expected {length} numbers, got {len(values)}")
    return np.array([_number(value, f"{where}[{index}]") for index, value in enumerate(values)])


def _keys(mapping, keys, where):
    if not isinstance(mapping, dict):
        raise CaseError(f"{where}: expected an object, got {type(mapping).__name__}")
    missing = [key for key in keys if key not in mapping]
    if missing:
        raise CaseError(f"{where}: missing key(s) {', '.join(missing)}")


def validate_case(data):
    """Check a parsed case file and return it with its tables as numpy arrays."""
    _keys(data, TOP_KEYS, "case")

    # codes in order, each with a full period of levels
    codes = data["codes"]
    if not isinstance(codes, list) or len(codes) != CODES:
        count = len(codes) if isinstance(codes, list) else type(codes).__name__
        raise CaseError(f"case.codes: expected {CODES} entries, got {count}")
    levels = np.zeros((CODES, PERIOD))
    scan_levels = np.zeros((CODES, PERIOD))
    phases = np.zeros(CODES)
    for index, entry in enumerate(codes):
        where = f"case.codes[{index}]"
        _keys(entry, CODE_KEYS, where)
        if isinstance(entry["code"], bool) or entry["code"] != index:
            raise CaseError(f"{where}: code {entry['code']!r} out of order, expected {index}")
        phases[index] = _number(entry["phase_s"], f"{where}.phase_s")
        levels[index] = _numbers(entry["levels_v"], PERIOD, f"{where}.levels_v")
        scan_levels[index] = _numbers(entry["scan_levels_v"], PERIOD, f"{where}.scan_levels_v")

    # trim tables, rising with the code in both ranges
    _keys(data["trim_v"], RANGES, "case.trim_v")
    trims = {}
    for name in RANGES:
        table = _numbers(data["trim_v"][name], TRIM_COUNT, f"case.trim_v.{name}")
        steps = np.diff(table)
        if np.any(steps <= 0):
            code = int(np.argmin(steps)) + TRIM_MIN
            raise CaseError(f"case.trim_v.{name}: not monotonic between codes {code} and {code + 1}")
        trims[name] = table

    # noise and offsets
    noise = {}
    for key in ("noise_v_rms", "slicer_noise_v_rms", "quiet_noise_v_rms"):
        noise[key] = _number(data[key], f"case.{key}")
        if noise[key] < 0:
            raise CaseError(f"case.{key}: negative ({noise[key]})")
    offsets = {}
    for key in ("offset_v", "slicer_offset_v"):
        _keys(data[key], SLICERS, f"case.{key}")
        offsets[key] = {name: _number(data[key][name], f"case.{key}.{name}") for name in SLICERS}
    leak = _number(data["mute_leak"], "case.mute_leak")
    if not 0 <= leak <= 1:
        raise CaseError(f"case.mute_leak: outside 0..1 ({leak})")

    # path DAC
    path = {}
    for key in ("path_lsb_v", "path_range_v"):
        path[key] = _number(data[key], f"case.{key}")
        if path[key] <= 0:
            raise CaseError(f"case.{key}: not positive ({path[key]})")

    # scan mode, whose gain is below the amplifier's full gain
    ratio = _number(data["scan_gain_ratio"], "case.scan_gain_ratio")
    if not 0 < ratio <= 1:
        raise CaseError(f"case.scan_gain_ratio: outside 0 (excluded) to 1 ({ratio})")

    checked = dict(data)
    checked.update(levels=levels, scan_levels=scan_levels, scan_ratio=ratio, phases=phases, trims=trims,
                   noise=noise["noise_v_rms"],
                   slicer_noise=noise["slicer_noise_v_rms"], quiet_noise=noise["quiet_noise_v_rms"],
                   path_lsb=path["path_lsb_v"], path_range=path["path_range_v"], offsets=offsets["offset_v"],
                   slicer_offsets=offsets["slicer_offset_v"],
                   stage1=_number(data["stage1_offset_v"], "case.stage1_offset_v"), leak=leak,
                   temp=_number(data["temp"], "case.temp"))
    return checked


def load_case(path):
    """Read and check a case file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CaseError(f"{path}: cannot read ({error})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise CaseError(f"{path}: not JSON ({error})") from error
    return validate_case(data)


def to_json(case):
    """Return a checked case as plain JSON data, for a derived case file."""
    data = {key: case[key] for key in ("generator", "source", "corner", "temp")}
    data["codes"] = [{"code": code, "phase_s": float(case["phases"][code]),
                      "levels_v": [float(value) for value in case["levels"][code]],
                      "scan_levels_v": [float(value) for value in case["scan_levels"][code]]}
                     for code in range(CODES)]
    data["trim_v"] = {name: [float(value) for value in case["trims"][name]] for name in RANGES}
    data["noise_v_rms"] = float(case["noise"])
    data["slicer_noise_v_rms"] = float(case["slicer_noise"])
    data["quiet_noise_v_rms"] = float(case["quiet_noise"])
    data["path_lsb_v"] = float(case["path_lsb"])
    data["path_range_v"] = float(case["path_range"])
    data["offset_v"] = {name: float(case["offsets"][name]) for name in SLICERS}
    data["slicer_offset_v"] = {name: float(case["slicer_offsets"][name]) for name in SLICERS}
    data["stage1_offset_v"] = float(case["stage1"])
    data["mute_leak"] = float(case["leak"])
    data["scan_gain_ratio"] = float(case["scan_ratio"])
    return data


class LogicModel:
    """Slicer decisions of the periodic PRBS7 stream under the logic's controls."""

    def __init__(self, case, seed):
        if not isinstance(case, dict) or "levels" not in case:
            case = validate_case(case)
        self.case = case
        self.bits = prbs7(PERIOD).astype(bool)
        self.levels = case["levels"]
        self.scan_levels = case["scan_levels"]
        self.scan_ratio = case["scan_ratio"]
        self.trims = case["trims"]
        self.path_offsets = np.array([case["offsets"][name] for name in SLICERS])
        self.own_offsets = np.array([case["slicer_offsets"][name] for name in SLICERS])
        self.offsets = self.path_offsets + self.own_offsets
        self.stage1 = case["stage1"]
        self.leak = case["leak"]
        self.noise = case["noise"]
        self.slicer_noise = case["slicer_noise"]
        self.quiet_noise = case["quiet_noise"]
        self.path_lsb = case["path_lsb"]
        self.path_range = case["path_range"]
        self.path_table = path_table(self.path_lsb, self.path_range)
        self.rng = np.random.default_rng(seed)
        self._draws = np.zeros(0)
        self._used = 0

    @classmethod
    def from_file(cls, path, seed):
        return cls(load_case(path), seed)

    def _noise(self, count):
        if self._used + count > len(self._draws):
            self._draws = self.rng.normal(0.0, 1.0, max(NOISE_BLOCK, count))
            self._used = 0
        draw = self._draws[self._used:self._used + count]
        self._used += count
        return draw

    def path_v(self, path_code):
        """Path DAC's voltage at the slicer input for one code."""
        if not PATH_MIN <= path_code <= PATH_MAX:
            raise ValueError(f"path_code {path_code} outside {PATH_MIN}..{PATH_MAX}")
        return float(self.path_table[path_code - PATH_MIN])

    @property
    def search_noise(self):
        """Path noise at the slicer in the scan mode, in which SEARCH runs."""
        return self.noise * self.scan_ratio

    def volts(self, first, count, ctle_code, trim_even, trim_odd, trim_range, path_code, mute, zero, quiet,
              scan=False):
        """Noiseless slicer-input voltage of bits first .. first + count - 1.

        With zero high the amplifier's outputs are shorted, so each slicer sees only its own
        offset and its trim, whatever the code, mute, path code or input. With quiet high the
        partner sends no data, and the slicers see the offsets of the path and stage 1 (unless
        muted) with the path DAC's correction. With scan high the amplifier runs at its low gain:
        the levels are the scan levels, and the offsets of the path and stage 1 and the path
        DAC's voltage shrink by the scan gain ratio, while the trims and each slicer's own offset,
        which act after the amplifier, do not.
        """
        if not 0 <= ctle_code < CODES:
            raise ValueError(f"ctle_code {ctle_code} outside 0..{CODES - 1}")
        for trim in (trim_even, trim_odd):
            if not TRIM_MIN <= trim <= TRIM_MAX:
                raise ValueError(f"trim {trim} outside {TRIM_MIN}..{TRIM_MAX}")
        path = self.path_v(path_code)
        index = np.arange(first, first + count)
        slicer = index % 2
        table = self.trims["coarse" if trim_range else "fine"]
        trim_v = np.where(slicer == 0, table[trim_even - TRIM_MIN], table[trim_odd - TRIM_MIN])
        if zero:
            return self.own_offsets[slicer] + trim_v
        gain = 0.0 if quiet else self.leak if mute else 1.0
        stage1 = 0.0 if mute else self.stage1
        levels = self.scan_levels if scan else self.levels
        ahead = self.scan_ratio if scan else 1.0
        return (gain * levels[ctle_code][index % PERIOD] + ahead * (self.path_offsets[slicer] + stage1 + path)
                + self.own_offsets[slicer] + trim_v)

    def decide(self, first, count, ctle_code, trim_even, trim_odd, trim_range, path_code, mute, zero, quiet,
               scan=False):
        """Decisions (True for one) of bits first .. first + count - 1, with noise.

        The noise is the slicer's own while zero is high, the quiet input's while the partner
        is idle, and the path's with data. The scan mode shrinks the last two by the scan gain
        ratio.
        """
        volts = self.volts(first, count, ctle_code, trim_even, trim_odd, trim_range, path_code, mute, zero, quiet,
                           scan)
        sigma = self.slicer_noise if zero else self.quiet_noise if quiet else self.noise
        if scan and not zero:
            sigma *= self.scan_ratio
        return volts + sigma * self._noise(count) > 0

    def sent(self, first, count):
        """Transmitted bits first .. first + count - 1."""
        return self.bits[np.arange(first, first + count) % PERIOD]

    # ratings from the case data, without noise unless a margin stands for it

    def _extremes(self, code, slicer, path_code=None, scan=True):
        """Lowest one, highest zero, highest one and lowest zero at one slicer, noiseless, mute low."""
        path_code = self.calibration_path_code() if path_code is None else path_code
        index = SLICERS.index(slicer)
        ahead = self.scan_ratio if scan else 1.0
        offset = ahead * (self.path_offsets[index] + self.stage1 + self.path_v(path_code)) + self.own_offsets[index]
        levels = (self.scan_levels if scan else self.levels)[code] + offset
        ones = levels[self.bits]
        zeros = levels[~self.bits]
        return ones.min(), zeros.max(), ones.max(), zeros.min()

    def _interval(self, low_one, high_zero, margin_v, trim_range):
        table = self.trims[trim_range]
        good = (low_one + table > margin_v) & (high_zero + table < -margin_v)
        if not good.any():
            return None
        codes = np.flatnonzero(good) + TRIM_MIN
        return Edges(int(codes[0]), int(codes[-1]), bool(codes[0] == TRIM_MIN), bool(codes[-1] == TRIM_MAX))

    def edges(self, code, slicer, margin_v=0.0, trim_range="coarse", path_code=None, scan=True):
        """Error-free trims of one slicer at one code with mute low, or None.

        A trim counts as error-free when every one lands above margin_v and every zero below
        -margin_v. A negative margin gives the widest interval that noise could still let pass.
        The path code is the one given, or else the one that CAL would find without noise. The
        amplifier is in its scan mode unless scan is false.
        """
        lowest_one, highest_zero, _, _ = self._extremes(code, slicer, path_code, scan)
        return self._interval(lowest_one, highest_zero, margin_v, trim_range)

    def outer_edges(self, code, slicer, margin_v=0.0, trim_range="coarse", path_code=None, scan=True):
        """Trims of one slicer at one code at which some one is decided one and some zero zero, or None.

        The upper edge is the highest trim at which the lowest zero lands below -margin_v, the
        lower edge the lowest at which the highest one lands above margin_v. A negative margin
        gives the widest span that noise could let pass.
        """
        _, _, highest_one, lowest_zero = self._extremes(code, slicer, path_code, scan)
        return self._interval(highest_one, lowest_zero, margin_v, trim_range)

    def score(self, code, margin_v=0.0, start=None, path_code=None):
        """What the search would measure at one code in the scan mode, as a Score.

        A positive margin gives the worst score that noise allows: inner edges narrowed and
        outer edges widened by margin_v, clipped if a widened outer edge reaches a rail. A
        negative margin gives the best. start maps each slicer to the trims from which the
        checker may lock. With it, a code whose inner interval holds none of them scores as a
        code that never locks. At a negative margin the narrowed outer edges can fall inside the
        widened inner ones, which only raises the ratio, so the best score stays a bound.
        """
        openings = []
        spans = []
        clipped = False
        for slicer in SLICERS:
            inner = self.edges(code, slicer, margin_v, path_code=path_code)
            if inner is None:
                return CLOSED
            if start is not None and not any(inner.lower <= trim <= inner.upper for trim in start[slicer]):
                return CLOSED
            outer = self.outer_edges(code, slicer, -margin_v, path_code=path_code) or inner
            openings.append(inner.opening)
            spans.append(outer.opening)
            clipped = clipped or outer.lower_clipped or outer.upper_clipped
        return Score(tuple(openings), tuple(spans), clipped)

    def eye_centre_trim_v(self, code, slicer, path_code=None):
        """Trim voltage that centres the eye of one slicer at one code at full gain, mute low."""
        lowest_one, highest_zero, _, _ = self._extremes(code, slicer, path_code, scan=False)
        return -(lowest_one + highest_zero) / 2

    def quiet_v(self, slicer, trim, path_code):
        """Slicer input on the quiet input with stage 1 running, noiseless: the offset left."""
        index = SLICERS.index(slicer)
        return float(self.offsets[index] + self.stage1 + self.trims["fine"][trim - TRIM_MIN] + self.path_v(path_code))

    def calibration_path_code(self):
        """Path code that centres the mean of both slicers on the quiet input, after their own trims."""
        left = np.mean([self.quiet_v(slicer, self.calibration_trim(slicer), 0) for slicer in SLICERS])
        return int(np.argmin(np.abs(self.path_table + left))) + PATH_MIN

    def within_path_range(self):
        """Whether some path code flips the mean of both trimmed slicers on the quiet input."""
        left = np.mean([self.quiet_v(slicer, self.calibration_trim(slicer), 0) for slicer in SLICERS])
        return bool(left + self.path_table[0] < 0 < left + self.path_table[-1])

    def calibration_trim(self, slicer):
        """Fine trim code that cancels the slicer's own offset, seen with zero high."""
        table = self.trims["fine"]
        offset = self.own_offsets[SLICERS.index(slicer)]
        return int(np.argmin(np.abs(table + offset))) + TRIM_MIN

    def own_residual_v(self, slicer, trim):
        """Slicer input with zero high and a fine trim, noiseless: the offset left by that trim."""
        return float(self.own_offsets[SLICERS.index(slicer)] + self.trims["fine"][trim - TRIM_MIN])

    def within_fine_range(self, slicer):
        """Whether some fine trim flips the slicer with zero high, so that CAL can pass."""
        table = self.trims["fine"]
        offset = self.own_offsets[SLICERS.index(slicer)]
        return bool(offset + table[0] < 0 < offset + table[-1])


def path_table(lsb_v, range_v):
    """Path DAC's voltage for every code -128..127: the mean step, held at the nearer end of the range."""
    codes = np.arange(PATH_MIN, PATH_MAX + 1)
    return np.clip(codes * lsb_v, -range_v, range_v)


def midpoint_trim(edges):
    """Midpoint of coarse edges in fine codes, saturated to the range, as MIDPOINTS reports it."""
    return int(min(TRIM_MAX, max(TRIM_MIN, edges.upper + edges.lower)))


def tie_choices(keys):
    """Codes that the tie rule may choose: the middle of each longest run of equal best codes.

    keys are Score keys, or plain numbers with zero for a closed code. A run of even length
    has two middle codes, and either is accepted.
    """
    best = max(keys)
    if (best[0] if isinstance(best, tuple) else best) <= 0:
        return set()
    runs = []
    start = None
    for code, value in enumerate(list(keys) + [None]):
        if value == best and start is None:
            start = code
        elif value != best and start is not None:
            runs.append((start, code - 1))
            start = None
    longest = max(last - first for first, last in runs)
    choices = set()
    for first, last in runs:
        if last - first == longest:
            choices.update({(first + last) // 2, (first + last + 1) // 2})
    return choices


# case files of 6-bit trims

WIDEN_NOTE = ("; trim tables widened from codes -32..31 to -64..63 and the slicer's own offset and noise "
              "added by python3 -m angus.logic_model widen")


def widen(data):
    """Return a case file of 6-bit trims (64 codes) with 7-bit tables and the slicer keys.

    Each table is extended as angus.model.trim_table extends a characterisation: one LSB a
    code beyond the measured codes, the LSB being the table's mean step. The slicer's own
    offsets are zero and its noise is the model's own figure.
    """
    from angus import model

    if not isinstance(data, dict) or not isinstance(data.get("trim_v"), dict):
        raise CaseError("widen: not a case file with trim tables")
    widened = dict(data)
    widened["trim_v"] = {}
    old_codes = np.arange(-32, 32)
    for name in RANGES:
        table = _numbers(data["trim_v"].get(name), len(old_codes), f"case.trim_v.{name}")
        lsb = (table[-1] - table[0]) / (old_codes[-1] - old_codes[0])
        try:
            wide = model.trim_table(old_codes, table, lsb, name)
        except model.ModelError as error:
            raise CaseError(f"widen: {error}") from error
        widened["trim_v"][name] = [float(value) for value in wide]
    widened.setdefault("slicer_offset_v", {name: 0.0 for name in SLICERS})
    widened.setdefault("slicer_noise_v_rms", model.SLICER_NOISE_V_RMS)
    widened["generator"] = str(data.get("generator", "")) + WIDEN_NOTE
    validate_case(widened)
    return widened


def main(argv=None):
    parser = argparse.ArgumentParser(description="case files of the logic bench")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("widen", help="rewrite a case file of 6-bit trims for 7-bit trims")
    command.add_argument("path")
    options = parser.parse_args(argv)

    path = Path(options.path)
    try:
        data = json.loads(path.read_text())
        widened = widen(data)
    except (OSError, json.JSONDecodeError, CaseError) as error:
        print(f"logic_model: {path}: {error}", file=sys.stderr)
        return 1
    path.write_text(json.dumps(widened, indent=1) + "\n")
    fine = widened["trim_v"]["fine"]
    print(f"logic_model: widened {path} to {len(fine)} codes, fine {fine[0] * 1e3:.1f} to {fine[-1] * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
