"""Wire-load run"""

import json

import pytest

from angus import wireloads
from angus.wireloads import Row, Run, WireLoadError

HEADER = "row,where,value,unit,netlist\n"


def make_row(name="eye_height", figure="lane.eye_height_mv", minimum=None, maximum=None, unit="mV",
             corners=None, wire_scale=None, stretch=False, source="schematic"):
    return Row(name, figure, minimum, maximum, unit, corners, wire_scale, stretch, source)


def make_out(folder, bench, place, values, log):
    """A signoff out folder with its values.csv and one place's run.log."""
    (folder / "spec" / bench / place).mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + values)
    (folder / "spec" / bench / place / "run.log").write_text(log)
    return folder


def judged_run(folder, bench, corner, scale, rows, returncode=0):
    run = Run(bench, corner, scale, wireloads.command_of(bench, corner, scale, folder), returncode=returncode)
    return wireloads.judge_run(run, folder, folder / "signoff.log", rows)


# margins

def test_margin_of_a_min_row():
    print("a min row: 75 mV against at least 60 mV leaves 15 mV")
    row = make_row(minimum=60)
    assert wireloads.margin(row, 75.0) == pytest.approx(15.0)
    assert wireloads.margin(row, 45.0) == pytest.approx(-15.0)


def test_margin_of_a_max_row():
    print("a max row: -14.4 dB against at most -10 dB leaves 4.4 dB")
    row = make_row("return_loss", "return_loss.sdd11_db", maximum=-10, unit="dB")
    assert wireloads.margin(row, -14.4) == pytest.approx(4.4)
    assert wireloads.margin(row, -7.0) == pytest.approx(-3.0)


def test_margin_of_a_two_sided_row_takes_the_nearer_side():
    print("a two-sided row 0.45 to 0.50 V: the smaller of the two margins, from either side")
    row = make_row("vcm_range", "termination_startup.final_vcm_v", minimum=0.45, maximum=0.50, unit="V")
    assert wireloads.margin(row, 0.48) == pytest.approx(0.02)
    assert wireloads.margin(row, 0.46) == pytest.approx(0.01)
    assert wireloads.margin(row, 0.52) == pytest.approx(-0.02)
    assert wireloads.margin(row, 0.44) == pytest.approx(-0.01)


def test_worst_corner_in_both_orders():
    print("the least margin is picked whichever corner comes first")
    margins = [("tt", 12.0), ("ss_hot", -3.0), ("ff_cold", 40.0)]
    assert wireloads.worst(margins) == ("ss_hot", -3.0)
    assert wireloads.worst(list(reversed(margins))) == ("ss_hot", -3.0)
    assert wireloads.worst([("tt", 2.0), ("ss_cold", 1.0)]) == ("ss_cold", 1.0)
    assert wireloads.worst([("ss_cold", 1.0), ("tt", 2.0)]) == ("ss_cold", 1.0)
    with pytest.raises(WireLoadError):
        wireloads.worst([])


def test_summary_picks_the_worst_corner_in_both_orders():
    print("the summary table names the corner with the least margin at each wire load")
    row = make_row(minimum=60)
    figures = {("tt", 1): 90.0, ("tt", 2): 70.0, ("ss_hot", 1): 80.0, ("ss_hot", 2): 75.0}
    for corners in (["tt", "ss_hot"], ["ss_hot", "tt"]):
        runs = {("lane", corner, scale): Run("lane", corner, scale, [], values={"eye_height": (value, "mV")})
                for (corner, scale), value in figures.items()}
        summary, detail = wireloads.margin_tables(runs, [row], corners)
        assert summary == [["eye_height", "schematic", "at least 60 mV", "20 (ss_hot)", "10 (tt)", "-10", "met"]]
        assert ["eye_height", "tt", "90", "30", "70", "10", "-20", "met at 1x, met at 2x"] in detail


def test_corner_and_wire_scale_restrictions():
    print("a row with corners is judged only there, and the wire2 row at 2x only")
    typical = make_row(corners=("tt",), maximum=0)
    wire2 = make_row(corners=("ss_hot", "ss_cold"), wire_scale=2.0, minimum=50)
    assert typical.judged("tt", 1) and typical.judged("tt", 2)
    assert not typical.judged("ss_hot", 1)
    assert wire2.judged("ss_hot", 2) and not wire2.judged("ss_hot", 1) and not wire2.judged("tt", 2)


# rows

def test_source_from_the_about_text():
    print("the source is the about text's first words, before the colon")
    assert wireloads.source_of("schematic: differential inner eye height") == "schematic"
    assert wireloads.source_of("model: eye width at an estimated BER") == "model"
    assert wireloads.source_of("model against schematic: difference") == "model against schematic"
    for about in ("eye height at the slicer", "", None, ": no source"):
        with pytest.raises(WireLoadError):
            wireloads.source_of(about)


def test_rows_of_the_project():
    print("the locked and project rows are read with their sources, corners and wire scale")
    rows = {row.name: row for row in wireloads.read_rows([wireloads.ROOT / wireloads.LIMITS,
                                                          wireloads.ROOT / wireloads.CONFIG])}
    assert rows["eye_height"].source == "schematic" and rows["eye_height"].minimum == 60
    assert rows["model_eye_width"].source == "model"
    assert rows["eye_height_wire2"].wire_scale == 2.0 and rows["eye_height_wire2"].stretch
    assert rows["energy"].corners == ("tt",)
    assert rows["vcm_range"].minimum == 0.45 and rows["vcm_range"].maximum == 0.50


def test_row_without_a_limit_or_source_fails(tmp_path):
    print("a row with no limit, no source or an unplaceable at fails the reading")
    for body in ('figure = "a.b"\nabout = "schematic: x"',
                 'figure = "a.b"\nmax = 1',
                 'figure = "a.b"\nmax = 1\nabout = "schematic: x"\nat = {vdd = 0.6}'):
        path = tmp_path / "rows.toml"
        path.write_text(f'[[spec]]\nname = "r"\n{body}\n')
        with pytest.raises(WireLoadError):
            wireloads.read_rows([path])
    with pytest.raises(WireLoadError):
        wireloads.read_rows([tmp_path / "missing.toml"])


# reading values.csv and logs

def test_values_are_read_with_their_place(tmp_path):
    print("values.csv rows at 1x and 2x are read with corner and wire scale")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "ctle_peaking,tt,14.4679,dB,schematic\n"
                    "ctle_peaking,tt wire_scale=2.0,13.9,dB,schematic\n"
                    "eye_height_wire2,ss_hot wire_scale=2,52.5,mV,schematic\n")
    found = wireloads.read_values(path)
    assert found[("ctle_peaking", "tt", 1.0)] == (14.4679, "dB")
    assert found[("ctle_peaking", "tt", 2.0)] == (13.9, "dB")
    assert found[("eye_height_wire2", "ss_hot", 2.0)] == (52.5, "mV")


@pytest.mark.parametrize("line", [
    "ctle_peaking,tt,failed,dB,schematic",
    "ctle_peaking,tt,14.4,dB",
    "ctle_peaking,tt,nan,dB,schematic",
    "ctle_peaking,tt vdd=0.6,14.4,dB,schematic",
    ",tt,14.4,dB,schematic",
    "",
])
def test_garbled_values_fail(tmp_path, line):
    print(f"values.csv line {line!r} is not read as a figure")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "ctle_stable,tt,0.0,,schematic\n" + line + "\nctle_net_cap,tt,8.3,fF,schematic\n")
    with pytest.raises(WireLoadError):
        wireloads.read_values(path)


def test_missing_or_headless_values_fail(tmp_path):
    print("a missing values.csv, or one without signoff's header, fails")
    with pytest.raises(WireLoadError):
        wireloads.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("ctle_peaking,tt,14.4,dB,schematic\n")
    with pytest.raises(WireLoadError):
        wireloads.read_values(path)


def test_figures_of_a_log(tmp_path):
    print("echo and meas lines are figures; other ngspice lines are not")
    path = tmp_path / "run.log"
    path.write_text("Circuit: slicer\n"
                    "resolve_2mv_ps = 25.482\n"
                    "level_1             =  -7.775663e-03\n"
                    "idd                 =  -1.190858e-04 from=  3.950000e-10 to=  2.646000e-09\n"
                    "No. of Data Rows : 79\n"
                    "bw_ghz_code0 = \n"
                    "Error: stage.cneg: no such variable.\n")
    figures = wireloads.read_figures(path)
    assert figures == {"resolve_2mv_ps": [25.482], "level_1": [-7.775663e-03], "idd": [-1.190858e-04]}
    with pytest.raises(WireLoadError):
        wireloads.single(figures, "bw_ghz_code0")
    path.write_text("no figures here\n")
    with pytest.raises(WireLoadError):
        wireloads.read_figures(path)
    with pytest.raises(WireLoadError):
        wireloads.read_figures(tmp_path / "none.log")


def test_a_run_is_read_at_its_place(tmp_path):
    print("a 2x run gives its row value and its printed figures")
    rows = [make_row("ctle_peaking", "ctle.peaking_db", minimum=12, unit="dB")]
    folder = make_out(tmp_path, "ctle", "tt_wire_scale_2.0", "ctle_peaking,tt wire_scale=2.0,13.5,dB,schematic\n",
                      "peaking_db = 13.5\npeak_db_code3 = 7.5\n")
    run = judged_run(folder, "ctle", "tt", 2, rows)
    assert run.failure is None
    assert run.values == {"ctle_peaking": (13.5, "dB")}
    assert run.figures["peak_db_code3"] == [7.5]


def test_a_missing_row_figure_fails_the_run(tmp_path):
    print("a row that values.csv does not hold fails its bench, with the log's tail as reason")
    rows = [make_row("ctle_peaking", "ctle.peaking_db", minimum=12, unit="dB"),
            make_row("ctle_stable", "ctle.unstable_codes", maximum=0, unit="")]
    folder = make_out(tmp_path, "ctle", "tt", "ctle_peaking,tt,14.4,dB,schematic\n", "peaking_db = 14.4\n")
    (folder / "signoff.log").write_text("row ctle_stable, not measured: 1 of 1 runs gave no value\n")
    run = judged_run(folder, "ctle", "tt", 1, rows, returncode=1)
    assert run.failure.startswith("values.csv holds no row ctle_stable at tt, 1x")
    assert "not measured" in run.failure
    assert run.values == {} and run.figures == {}


def test_exit_status_must_be_explained(tmp_path):
    print("exit 1 with every row met, exit 2, or no record fail the run; exit 1 with an unmet row does not")
    rows = [make_row("return_loss", "return_loss.sdd11_db", maximum=-10, unit="dB")]
    for returncode in (1, 2, None):
        folder = make_out(tmp_path / f"met{returncode}", "return_loss", "tt",
                          "return_loss,tt,-14.4,dB,schematic\n", "sdd11_db = -14.4\n")
        assert judged_run(folder, "return_loss", "tt", 1, rows, returncode).failure
    folder = make_out(tmp_path / "unmet", "return_loss", "tt", "return_loss,tt,-8.0,dB,schematic\n",
                      "sdd11_db = -8.0\n")
    run = judged_run(folder, "return_loss", "tt", 1, rows, returncode=1)
    assert run.failure is None and run.values["return_loss"] == (-8.0, "dB")


def test_a_run_without_its_log_fails(tmp_path):
    print("a run folder without the place's log, or with the wrong place, fails")
    rows = []
    folder = make_out(tmp_path, "slicer", "tt", "", "cin_ff = 0.26\n")
    assert judged_run(folder, "slicer", "tt", 2, rows).failure.startswith(str(folder / "spec" / "slicer"))
    (folder / "spec" / "slicer" / "tt" / "run.log").unlink()
    assert "holds no log" in judged_run(folder, "slicer", "tt", 1, rows).failure


# rendering

def test_failed_bench_renders_as_a_failure_row():
    print("a bench that failed at 2x stands in the margins and the failures, never as a number")
    row = make_row("ctle_peaking", "ctle.peaking_db", minimum=12, unit="dB")
    runs = {("ctle", "tt", 1): Run("ctle", "tt", 1, ["signoff"], values={"ctle_peaking": (14.4, "dB")},
                                   figures={"peaking_db": [14.4], "supply_ma": [2.7]}),
            ("ctle", "tt", 2): Run("ctle", "tt", 2, ["signoff"],
                                   failure="values.csv holds no row ctle_peaking at tt, 2x. The log ends:\n"
                                           "ngspice: Error: no such device")}
    summary, detail = wireloads.margin_tables(runs, [row], ["tt"])
    assert summary == [["ctle_peaking", "schematic", "at least 12 dB", "2.4 (tt)", "failed at tt", "", "failed"]]
    assert detail == [["ctle_peaking", "tt", "14.4", "2.4", "failed", "", "", "met at 1x, failed at 2x"]]
    text = wireloads.render(runs, [row], ["ctle"], ["tt"], "python3 -m angus.wireloads")
    failures = text[text.index("Failures\n--------"):text.index("Runs\n----")]
    assert "   * - ctle\n     - tt\n     - 2x\n     - values.csv holds no row ctle_peaking at tt, 2x." in failures
    assert "          ngspice: Error: no such device" in failures
    assert text.startswith(".. Generated by ``python3 -m angus.wireloads``; do not edit by hand.")
    assert "supply_ma" in text and "     - failed" in text


def test_nc_sentences_from_known_numbers():
    print("the array covers the load when peaking and bandwidth at the trained code do not fall")
    one = {"code": 10, "peak_on": 13.0, "peak_off": 11.8, "bw_on": 20.0, "bw_off": 17.0}
    same = dict(one, code=11, peak_on=13.1, bw_on=20.5)
    text = wireloads.nc_sentence("tt", one, same)
    assert "moved up from code 10 at 1x to code 11 at 2x" in text
    assert "the array covers the added load" in text
    short = dict(one, peak_on=12.5, bw_on=18.0, peak_off=11.0, bw_off=16.5)
    text = wireloads.nc_sentence("ss_hot", one, short)
    assert "stayed at code 10" in text
    assert "does not cover" in text
    assert "0.50 dB of peaking" in text and "2.00 GHz of bandwidth (10.0 %" in text
    assert "adds 1.50 dB of peaking and 1.50 GHz of bandwidth" in text


def test_nc_point_needs_every_figure():
    print("a trained code without the ctle figures at that code cannot be judged")
    model = Run("model", "tt", 1, [], figures={"ctle_code": [13.0]})
    ctle = Run("ctle", "tt", 1, [], figures={"peak_db_code13": [14.0], "peak_nc_off_db_code13": [12.8],
                                             "bw_ghz_code13": [19.0], "bw_nc_off_ghz_code13": [16.0]})
    assert wireloads.nc_point(ctle, model) == {"code": 13, "peak_on": 14.0, "peak_off": 12.8,
                                               "bw_on": 19.0, "bw_off": 16.0}
    del ctle.figures["bw_ghz_code13"]
    with pytest.raises(WireLoadError, match="bw_ghz_code13"):
        wireloads.nc_point(ctle, model)
    with pytest.raises(WireLoadError):
        wireloads.nc_point(ctle, None)


def test_a_failed_command_bench_gives_its_own_last_words(tmp_path):
    print("a model run that failed carries the bench's own reason from command.log")
    rows = [make_row("model_eye_width", "model.eye_width_ui", minimum=0.25, unit="UI", source="model")]
    folder = tmp_path
    (folder / "spec" / "model" / "ss_hot_wire_scale_2.0").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER)
    (folder / "spec" / "model" / "ss_hot_wire_scale_2.0" / "command.log").write_text(
        "characterising the blocks at ss_hot, 100 C\nmodel bench failed: training ended in FAIL\n")
    (folder / "signoff.log").write_text("row model_eye_width, not measured\n")
    run = judged_run(folder, "model", "ss_hot", 2, rows, returncode=1)
    assert run.failure.startswith("values.csv holds no row model_eye_width at ss_hot, 2x")
    assert run.failure.endswith("model bench failed: training ended in FAIL")


# reading the run records

RECORD = {"bench": "return_loss", "corner": "tt", "scale": 1, "command": ["signoff", "sim"],
          "date": "2026-12-20T10:00:00", "commit": "abc1234", "changed": 0, "cpu_s": 41.5, "returncode": 0}


def make_place(out, scale, record):
    """One return_loss run at tt as run_all leaves it: signoff's out folder, its log and its record."""
    folder, log, path = wireloads.paths_of(out, "return_loss", "tt", scale)
    place = "tt" if scale == 1 else f"tt_wire_scale_{scale:.1f}"
    where = "tt" if scale == 1 else f"tt wire_scale={scale:.1f}"
    make_out(folder, "return_loss", place, f"return_loss,{where},-14.4,dB,schematic\n", "sdd11_db = -14.4\n")
    log.write_text("return_loss tt: sdd11_db=-14.4\n")
    if record is not None:
        path.write_text(record if isinstance(record, str) else json.dumps(dict(RECORD, scale=scale, **record)))
    return path


def test_a_run_is_loaded_from_its_record(tmp_path):
    print("a run's record gives its command, date, commit and CPU time, and its folder gives the row")
    rows = [make_row("return_loss", "return_loss.sdd11_db", maximum=-10, unit="dB")]
    make_place(tmp_path, 1, {})
    run = wireloads.load_run(tmp_path, "return_loss", "tt", 1, rows)
    assert run.failure is None
    assert (run.date, run.commit, run.cpu_s, run.returncode) == ("2026-12-20T10:00:00", "abc1234", 41.5, 0)
    assert run.values == {"return_loss": (-14.4, "dB")}


@pytest.mark.parametrize("record, words", [
    ('{"bench": "return_loss", "returncode": ', "cannot be read"),
    ("", "cannot be read"),
    ('["return_loss", 0]', "holds no record"),
    ({"returncode": None, "cpu_s": None}, "gives"),
    ({"cpu_s": "41.5"}, "gives cpu_s as '41.5'"),
    ({"changed": True}, "gives changed"),
], ids=["cut", "empty", "list", "null exit", "text cpu", "bool changed"])
def test_a_garbled_record_fails_the_run(tmp_path, record, words):
    print(f"a garbled run record fails its run, naming the file: {words}")
    rows = [make_row("return_loss", "return_loss.sdd11_db", maximum=-10, unit="dB")]
    path = make_place(tmp_path, 1, record)
    run = wireloads.load_run(tmp_path, "return_loss", "tt", 1, rows)
    assert run.failure.startswith(str(path)) and words in run.failure
    assert run.values == {} and run.figures == {}


def test_a_record_without_a_key_fails_the_run(tmp_path):
    print("a record that lacks its exit status fails its run")
    path = make_place(tmp_path, 1, None)
    path.write_text(json.dumps({key: value for key, value in RECORD.items() if key != "returncode"}))
    run = wireloads.load_run(tmp_path, "return_loss", "tt", 1, [])
    assert run.failure == f"{path} lacks returncode"


def test_a_garbled_record_fails_the_command(tmp_path, capsys):
    print("python3 -m angus.wireloads --render lists a garbled record as a failed run and exits 1")
    make_place(tmp_path / "out", 1, {})
    make_place(tmp_path / "out", 2, '{"returncode": 0, ')
    doc = tmp_path / "wire_loads.rst"
    status = wireloads.main(["--render", "--benches", "return_loss", "--corners", "tt",
                             "--out", str(tmp_path / "out"), "--doc", str(doc)])
    output = capsys.readouterr().out
    assert status == 1
    assert "wireloads: return_loss at tt, 1x figures read" in output
    assert "wireloads: return_loss at tt, 2x failed: " in output and "wire2.json cannot be read" in output
    assert "wire2.json cannot be read" in doc.read_text()


def test_a_garbled_limit_fails_the_reading(tmp_path):
    print("a row whose limit is a word fails the reading, naming the file")
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "r"\nfigure = "a.b"\nmax = "one"\nabout = "schematic: x"\n')
    with pytest.raises(WireLoadError, match="rows.toml: row r has a limit"):
        wireloads.read_rows([path])
    path.write_text('[[spec]\nname = "r"\n')
    with pytest.raises(WireLoadError, match="rows.toml"):
        wireloads.read_rows([path])
