"""Crossed-corner reading, judging and rendering"""

import pytest

from angus import crossed
from angus.crossed import CrossedError, Row

PEAKING = Row("ctle_peaking", "ctle.peaking_db", 12, None, "dB", (), False)
RETURN_LOSS = Row("return_loss", "return_loss.sdd11_db", None, -10, "dB", (), False)
VCM = Row("vcm_range", "termination_startup.final_vcm_v", 0.45, 0.50, "V", (), False)
SETTLE = Row("startup_settle", "termination_startup.settle_us", None, 5000, "us", (), False)
ENERGY = Row("energy", "lane.energy_pj", None, 1.0, "pJ/bit", ("tt",), False)
ROWS = [PEAKING, RETURN_LOSS, VCM, SETTLE, ENERGY]
HEADER = "row,where,value,unit,netlist\n"


def write(folder, text):
    path = folder / "values.csv"
    path.write_text(text)
    return path


# judging

def test_min_row_catches_half_and_sign():
    print("peaking of at least 12 dB: 13 meets, half of it and its negative miss")
    assert crossed.judge(PEAKING, [13.0]) == (13.0, True)
    assert crossed.judge(PEAKING, [6.5]) == (6.5, False)
    assert crossed.judge(PEAKING, [-13.0]) == (-13.0, False)


def test_max_row_catches_half_and_sign():
    print("return loss of -10 dB at most: -14.4 meets, half of it and its negative miss")
    assert crossed.judge(RETURN_LOSS, [-14.4]) == (-14.4, True)
    assert crossed.judge(RETURN_LOSS, [-7.2]) == (-7.2, False)
    assert crossed.judge(RETURN_LOSS, [14.4]) == (14.4, False)


def test_two_sided_row_catches_both_sides():
    print("common mode from 0.45 to 0.50 V: 0.475 meets, half, double and negative miss")
    assert crossed.judge(VCM, [0.475]) == (0.475, True)
    for wrong in (0.2375, 0.95, -0.475):
        assert crossed.judge(VCM, [wrong]) == (wrong, False)
    assert crossed.judge(VCM, [0.45]) == (0.45, True)
    assert crossed.judge(VCM, [0.5]) == (0.5, True)


@pytest.mark.parametrize("values", [[13.0, 11.0], [11.0, 13.0]])
def test_worst_of_a_min_row_in_both_orders(values):
    print(f"peaking values {values}: 11 is the worst and misses")
    assert crossed.judge(PEAKING, values) == (11.0, False)


@pytest.mark.parametrize("values", [[0.46, 0.51], [0.51, 0.46], [0.44, 0.49], [0.49, 0.44]])
def test_worst_of_a_two_sided_row_in_both_orders(values):
    outside = [value for value in values if not 0.45 <= value <= 0.50][0]
    print(f"common-mode values {values}: {outside} is the worst and misses")
    assert crossed.judge(VCM, values) == (outside, False)


def test_no_value_to_judge_fails():
    print("a row with no value cannot be judged")
    with pytest.raises(CrossedError, match="no value"):
        crossed.judge(PEAKING, [])


# reading values.csv

def test_values_are_read(tmp_path):
    print("two rows, one of them twice, are read with their numbers")
    path = write(tmp_path, HEADER + "vcm_range,ss_cold vdd=0.735,0.49875,V,schematic\n"
                 "startup_settle,ss_cold vdd=0.735,4081.73,us,schematic\n"
                 "vcm_range,ss_cold vdd=0.735,0.47,V,schematic\n")
    assert crossed.read_values(path, ROWS, "ss_cold") == {"vcm_range": [0.49875, 0.47], "startup_settle": [4081.73]}


@pytest.mark.parametrize("text, words", [
    (HEADER + "vcm_range,ss_cold,0.49875,V\n", "4 fields"),
    (HEADER + "vcm_range,ss_cold,0.49875,V,schematic,extra\n", "6 fields"),
    (HEADER + "vcm_range,ss_cold,0.4987x,V,schematic\n", "not a number"),
    (HEADER + "vcm_range,ss_cold,,V,schematic\n", "not a number"),
    (HEADER + "vcm_range,ss_cold,nan,V,schematic\n", "not finite"),
    (HEADER + "vcm_rang,ss_cold,0.49875,V,schematic\n", "no row"),
    (HEADER + "vcm_range,ss_cold,0.49875,mV,schematic\n", "unit"),
    (HEADER + "vcm_range,ss_hot vdd=0.735,0.49875,V,schematic\n", "not at corner"),
    ("row,where,value,netlist\nvcm_range,ss_cold,0.49875,schematic\n", "header"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, text, words):
    print(f"a garbled values.csv fails with '{words}'")
    with pytest.raises(CrossedError, match=words):
        crossed.read_values(write(tmp_path, text), ROWS, "ss_cold")


def test_missing_values_file_fails(tmp_path):
    print("a values.csv that is missing fails")
    with pytest.raises(CrossedError, match="missing"):
        crossed.read_values(tmp_path / "values.csv", ROWS, "ss_cold")


def test_missing_figure_is_a_failed_row(tmp_path):
    print("a row that signoff did not measure is failed, with signoff's reason")
    path = write(tmp_path, HEADER + "vcm_range,ss_cold vdd=0.735,0.49875,V,schematic\n")
    output = ("termination_startup ss_cold vdd=0.735: final_vcm_v=0.49875\n"
              "row startup_settle, not measured: 1 of 1 runs gave no value: at ss_cold vdd=0.735, "
              "no line 'settle_us = number' was printed\n")
    entries = crossed.evaluate("termination_startup", ROWS, path, "ss_cold", output, 1)
    assert [(entry["row"], entry["status"]) for entry in entries] == [("vcm_range", "met"), ("startup_settle", "failed")]
    assert "settle_us = number" in entries[1]["reason"]
    assert entries[1]["figure"] == ""


def test_missing_figure_with_clean_exit_still_fails(tmp_path):
    print("a row with no figure fails even when signoff exits 0")
    path = write(tmp_path, HEADER + "vcm_range,ss_cold,0.47,V,schematic\n")
    entries = crossed.evaluate("termination_startup", ROWS, path, "ss_cold", "", 0)
    assert entries[1]["status"] == "failed"
    assert "wrote no figure" in entries[1]["reason"]


def test_unreadable_values_fail_every_row(tmp_path):
    print("a garbled values.csv fails every row of the bench with the reading's reason")
    path = write(tmp_path, HEADER + "vcm_range,ss_cold,0.47,V\n")
    entries = crossed.evaluate("termination_startup", ROWS, path, "ss_cold", "", 0)
    assert [entry["status"] for entry in entries] == ["failed", "failed"]
    assert all("4 fields" in entry["reason"] for entry in entries)


def test_signoff_error_fails_every_row(tmp_path):
    print("a SIGNOFF ERROR fails every row with its line")
    output = "SIGNOFF ERROR: the deck of bench ctle never uses {cap_scale}, which this row or its corners set\n"
    entries = crossed.evaluate("ctle", ROWS + [Row("ctle_stable", "ctle.unstable_codes", None, 0, "", (), False)],
                               tmp_path / "values.csv", "ss_cold", output, 2)
    assert [entry["status"] for entry in entries] == ["failed", "failed"]
    assert all(entry["reason"].startswith("SIGNOFF ERROR") for entry in entries)


def test_nonzero_exit_with_every_row_met_fails(tmp_path):
    print("signoff's non-zero exit is never a pass, even when every row was met")
    path = write(tmp_path, HEADER + "return_loss,ff_cold,-14.4,dB,schematic\n")
    entries = crossed.evaluate("return_loss", ROWS, path, "ff_cold", "return_loss ff_cold: sdd11_db=-14.4\n", 1)
    assert [entry["status"] for entry in entries] == ["met", "failed"]
    assert "exited 1" in entries[1]["reason"]


def test_bench_without_rows(tmp_path):
    print("a bench that no row holds ran on exit 0 and failed otherwise")
    path = write(tmp_path, HEADER)
    summary = "limiting_amp ff_cold temp=100 vdd=0.665: gain_db=8.1\n"
    ran = crossed.evaluate("limiting_amp", ROWS, path, "ff_cold", summary, 0)
    assert [entry["status"] for entry in ran] == ["ran"]
    assert "gain_db=8.1" in ran[0]["reason"]
    broken = "limiting_amp ff_cold temp=100 vdd=0.665: ngspice: Error: timestep too small; see run.log\n"
    failed = crossed.evaluate("limiting_amp", ROWS, path, "ff_cold", broken, 1)
    assert [entry["status"] for entry in failed] == ["failed"]
    assert "timestep too small" in failed[0]["reason"]
    silent = crossed.evaluate("limiting_amp", ROWS, tmp_path / "none.csv", "ff_cold", "", 0)
    assert [entry["status"] for entry in silent] == ["failed"]


def test_row_restricted_to_corners_is_marked(tmp_path):
    print("a row restricted to tt is judged and marked as outside its corners")
    path = write(tmp_path, HEADER + "energy,ss_cold vdd=0.735,2.0,pJ/bit,schematic\n")
    entries = crossed.evaluate("lane", ROWS, path, "ss_cold", "", 1)
    assert entries[0]["status"] == "unmet"
    assert "outside its corners (tt)" in entries[0]["reason"]


# planning

CORNERS = {
    "tt": {"process": "tt", "vdd": 0.70, "temp": 25.0, "res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0},
    "ss_hot": {"process": "ss", "vdd": 0.665, "temp": 100.0, "res_scale": 1.15, "cap_scale": 1.15, "wire_scale": 1.0},
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": 0.0, "res_scale": 1.15, "cap_scale": 1.15, "wire_scale": 1.0},
    "ff_cold": {"process": "ff", "vdd": 0.735, "temp": 0.0, "res_scale": 0.85, "cap_scale": 0.85, "wire_scale": 1.0},
}


def test_placement_uses_at_where_it_can():
    print("slow cold at the high supply runs on ss_cold with --at vdd; low passives on ss need a corner")
    high = crossed.Crossing("ss_cold_high_supply", "ss", 0.735, 0, 1.15, "")
    assert crossed.placement(high, CORNERS) == ("ss_cold", {"vdd": 0.735}, False)
    hot = crossed.Crossing("ff_hot_low_supply", "ff", 0.665, 100, 0.85, "")
    assert crossed.placement(hot, CORNERS) == ("ff_cold", {"vdd": 0.665, "temp": 100}, False)
    low = crossed.Crossing("ss_hot_low_passives", "ss", 0.665, 100, 0.85, "")
    assert crossed.placement(low, CORNERS) == ("ss_hot_low_passives", {}, True)
    command = crossed.command_of(hot, "demux", CORNERS, "own.toml", "out")
    assert command == ["signoff", "sim", "signoff/angus.toml", "demux", "--corner", "ff_cold",
                       "--at", "vdd=0.665", "--at", "temp=100", "--out", "out", "-j", "1"]
    text = crossed.own_config_text([high, low], CORNERS)
    assert 'name = "ss_hot_low_passives"' in text and "ss_cold_high_supply" not in text
    assert "res_scale = 0.85, cap_scale = 0.85" in text


# rendering

def record(bench, crossing, rows, exit_code=0):
    return {"bench": bench, "crossing": crossing, "command": f"signoff sim signoff/angus.toml {bench}",
            "date": "2026-12-20 10:00 UTC", "commit": "abc1234", "changed": ["benches/ctle.sp"],
            "exit": exit_code, "cpu_s": 12.5, "rows": rows}


def test_failed_run_is_rendered():
    print("a failed run renders as a failed row with its reason, and an absent run as not run")
    failed = {"row": "ctle_peaking", "figure": "", "unit": "dB", "limit": "≥ 12", "status": "failed",
              "reason": "row ctle_peaking, not measured: ngspice: Error: no such device"}
    met = {"row": "return_loss", "figure": "-14.4", "unit": "dB", "limit": "≤ -10", "status": "met", "reason": ""}
    records = {("ctle", "ss_cold_high_supply"): record("ctle", "ss_cold_high_supply", [failed], 1),
               ("return_loss", "ss_cold_high_supply"): record("return_loss", "ss_cold_high_supply", [met])}
    text = crossed.render(records, crossed.CROSSINGS[:1], CORNERS, "build/crossed")
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by ``python3 -m angus.crossed doc``")
    assert "Do not edit by hand" in lines[1]
    assert "2 row figures: 1 met, 0 unmet and 1 that could not be measured" in text
    at = lines.index("     - ctle_peaking")
    assert lines[at - 2:at + 6] == ["   * - ss_cold_high_supply", "     - ctle", "     - ctle_peaking", "     - dB",
                                    "     - ≥ 12", "     - failed",
                                    "     - row ctle_peaking, not measured: ngspice: Error: no such device",
                                    "     - r2"]
    assert "     - not run" in lines
    assert "     - ``signoff sim signoff/angus.toml ctle``" in lines


def test_garbled_record_fails(tmp_path):
    print("a result record without its rows fails the document")
    place = tmp_path / "ctle" / "tt_hot"
    place.mkdir(parents=True)
    (place / crossed.RECORD).write_text('{"bench": "ctle", "crossing": "tt_hot"}\n')
    with pytest.raises(CrossedError, match="cannot be read"):
        crossed.read_records(tmp_path)
    (place / crossed.RECORD).write_text('{"bench": "ctle", ')
    with pytest.raises(CrossedError, match="cannot be read"):
        crossed.read_records(tmp_path)
    for text in ('["bench", "crossing"]\n', '{"bench": "ctle", "rows": ["met"]}\n'):
        (place / crossed.RECORD).write_text(text)
        with pytest.raises(CrossedError, match="cannot be read"):
            crossed.read_records(tmp_path)
    with pytest.raises(CrossedError, match="holds no result"):
        crossed.read_records(tmp_path / "empty")


# reading the configuration

CONFIG = """include = "limits.toml"

[[spec]]
name = "ctle_peaking"
figure = "ctle.peaking_db"
min = 12
unit = "dB"
"""
LIMITS = """[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = 0
params = {res_scale = 1.15, cap_scale = 1.15, wire_scale = 1.0}

[[spec]]
name = "vcm_range"
figure = "termination_startup.final_vcm_v"
min = 0.45
max = 0.50
unit = "V"
"""


def write_config(folder, config=CONFIG, limits=LIMITS):
    (folder / "crossed.toml").write_text(config)
    (folder / "limits.toml").write_text(limits)
    return crossed.load_config("crossed.toml", root=folder)


def test_configuration_is_read_with_its_include(tmp_path):
    print("a configuration and its include give the corners and both files' rows")
    config = write_config(tmp_path)
    assert crossed.corners_of(config) == {"ss_cold": {"process": "ss", "vdd": 0.665, "temp": 0.0, "res_scale": 1.15,
                                                      "cap_scale": 1.15, "wire_scale": 1.0}}
    assert [(row.name, row.minimum, row.maximum) for row in crossed.rows_of(config)] == [
        ("vcm_range", 0.45, 0.50), ("ctle_peaking", 12, None)]
    config = crossed.load_config(crossed.CONFIG)
    assert {"tt", "ss_hot", "ss_cold", "ff_cold"} <= set(crossed.corners_of(config))
    assert "energy" in {row.name for row in crossed.rows_of(config)}


@pytest.mark.parametrize("config, limits, words", [
    (CONFIG.replace('min = 12', 'min = 12 12'), LIMITS, "crossed.toml cannot be read"),
    (CONFIG, LIMITS.replace("[[corner]]", "[[corner]"), "limits.toml cannot be read"),
    (CONFIG.replace('"limits.toml"', '"missing.toml"'), LIMITS, "missing.toml is missing"),
    (CONFIG.replace('include = "limits.toml"', "include = 3"), LIMITS, "include must name"),
    (CONFIG, LIMITS.replace("vdd = 0.665\n", ""), "lacks 'vdd'"),
    (CONFIG, LIMITS.replace("vdd = 0.665", 'vdd = "low"'), "cannot be read"),
    (CONFIG, LIMITS.replace("params = {", "params = 3\nextra = {"), "cannot be read"),
    (CONFIG, LIMITS.replace("[[corner]]", "[[cornr]]"), "has no"),
    (CONFIG.replace("min = 12", 'min = "12 dB"'), LIMITS, "not a number"),
    (CONFIG.replace('name = "ctle_peaking"\n', ""), LIMITS, "lacks its name"),
], ids=["garbled config", "garbled include", "missing include", "include number", "corner without vdd",
        "word for vdd", "params number", "no corner", "word for a limit", "row without name"])
def test_garbled_configuration_fails(tmp_path, config, limits, words):
    print(f"a garbled configuration raises CrossedError: {words}")
    with pytest.raises(CrossedError, match=words):
        loaded = write_config(tmp_path, config, limits)
        crossed.corners_of(loaded)
        crossed.rows_of(loaded)


def test_garbled_configuration_fails_the_command(tmp_path, monkeypatch, capsys):
    print("python3 -m angus.crossed reports a garbled configuration and exits 2")
    (tmp_path / "crossed.toml").write_text("include = [\n")
    monkeypatch.setattr(crossed, "CONFIG", str(tmp_path / "crossed.toml"))
    assert crossed.main(["doc", "--folder", str(tmp_path / "runs"), "--output", str(tmp_path / "doc.rst")]) == 2
    assert "crossed.toml cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "doc.rst").exists()
