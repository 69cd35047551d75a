"""Long run results and their page"""

import json
from types import SimpleNamespace

import numpy as np
import pytest

from angus import channel, characterise, lane, lanesim, longruns

RUN = {"command": "python3 -m angus.longruns lane --corner tt", "corner": "tt", "date": "2026-12-20 14:00 UTC",
       "commit": "abc1234", "local_changes": []}


def lane_record(corner="tt", **changes):
    record = {"kind": "lane", "run": {**RUN, "corner": corner}, "status": "done", "cpu_s": 812.4, "wall_s": 830.0,
              "source": "schematic", "periods": 8, "counted_words": 127,
              "codes": {"ctle_code": 13, "trim_even": 2, "trim_odd": -3}, "errors": 0, "bits": 1016,
              "simulated_bits": 1077.3, "eye_height_mv": 458.9, "eye_width_ui": 0.712}
    record.update(changes)
    return record


def scan_record(corner="tt", chosen=13, widest=12, widths=None):
    widths = widths or [0.30 + 0.02 * code for code in range(16)]
    return {"kind": "scan", "run": {**RUN, "command": "python3 -m angus.longruns scan", "corner": corner},
            "status": "done", "cpu_s": 240.0, "source": "model",
            "codes": {"ctle_code": chosen, "trim_even": 1, "trim_odd": 0},
            "scan": [{"code": code, "width_ui": width, "height_mv": 100.0} for code, width in enumerate(widths)],
            "widest_code": widest, "choice_loss_ui": 0.05,
            "transient": {"code": chosen, "width_ui": 0.55, "height_mv": 90.0, "pulse_error_pct": 3.2}}


def failed_record(kind="lane", corner="tt", error="lanesim: the waveforms end at 1.2e-08 s, before 7.0e-08 s"):
    return {"kind": kind, "run": {**RUN, "corner": corner}, "status": "failed", "error": error, "cpu_s": 95.0}


CHANNEL = {"loss_db": 20.0, "equations_db": -20.0, "ngspice_db": -19.98, "trace_cm": 41.01, "bulk_delay_ps": 2703.5,
           "netlist": "build/long_runs/channel_tt/channel.sp"}
MODEL_FIGURES = {"model_ctle_code": 11, "model_trim_even": -2, "model_trim_odd": 1, "model_eye_width_ui": 0.1234,
                 "model_eye_height_mv": 12.5, "model_ac_eye_width_ui": 0.110, "model_widest_code": 10,
                 "model_width_lost_ui": 0.0123}


def channel_record(**changes):
    record = {"kind": "channel", "run": {**RUN, "command": "python3 -m angus.longruns channel"}, "status": "done",
              "cpu_s": 1480.0, "source": "model and schematic", "channel": CHANNEL,
              "figures": {**MODEL_FIGURES, "errors": 3, "bits": 128, "eye_height_mv": 41.2, "eye_width_ui": 0.21,
                          "height_error_pct": 18.5}}
    record.update(changes)
    return record


def write(folder, name, record):
    path = folder / name
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


# Counted length

def test_eight_periods_count_1016_bits():
    print("8 periods need 127 words, 2 periods 32, and one period keeps the lane's 16-word floor")
    assert longruns.counted_words(8) == 127
    assert longruns.counted_words(8) * lanesim.WORD_BITS >= 8 * 127
    assert longruns.counted_words(2) == 32
    assert longruns.counted_words(1) == lanesim.COUNTED_WORDS


@pytest.mark.parametrize("periods", [0, -2, 2.5, "8"])
def test_bad_period_counts_fail(periods):
    print(f"a period count of {periods!r} is refused")
    with pytest.raises(longruns.LongRunError):
        longruns.counted_words(periods)


# Widest code and the logic's loss

def test_widest_code_is_found_in_either_order():
    print("the widest code is found wherever it sits, first or last")
    widths = [0.1] * 16
    widths[3] = 0.6
    assert longruns.widest_code(widths, [0.2] * 16) == 3
    assert longruns.widest_code(widths[::-1], [0.2] * 16) == 12


def test_equal_widths_go_to_the_taller_eye_in_either_order():
    print("of two equal widths the taller eye wins, whichever code holds it")
    widths = [0.1] * 16
    widths[4] = widths[9] = 0.5
    heights = [0.2] * 16
    heights[9] = 0.25
    assert longruns.widest_code(widths, heights) == 9
    heights[9], heights[4] = 0.2, 0.25
    assert longruns.widest_code(widths, heights) == 4


def test_full_tie_goes_to_the_lower_code():
    print("a full tie picks the lower code")
    assert longruns.widest_code([0.4] * 16, [0.2] * 16) == 0


def test_choice_loss_is_the_gap_to_the_widest():
    print("the logic's code at 0.3 UI against a widest 0.6 UI loses 0.3 UI, and the widest loses none")
    widths = [0.2] * 16
    widths[5], widths[11] = 0.6, 0.3
    assert longruns.choice_loss_ui(widths, 11) == pytest.approx(0.3, abs=1e-12)
    assert longruns.choice_loss_ui(widths, 5) == 0.0
    assert longruns.choice_loss_ui(widths[::-1], 4) == pytest.approx(0.3, abs=1e-12)


@pytest.mark.parametrize("chosen", [-1, 16, 3.0, None])
def test_choice_outside_the_scan_fails(chosen):
    print(f"a logic code of {chosen!r} is refused")
    with pytest.raises(longruns.LongRunError):
        longruns.choice_loss_ui([0.3] * 16, chosen)


def test_scan_with_a_missing_or_bad_width_fails():
    print("a scan of 15 codes, or one holding a NaN, is refused")
    with pytest.raises(longruns.LongRunError):
        longruns.widest_code([0.3] * 15, [0.1] * 15)
    with pytest.raises(longruns.LongRunError):
        longruns.widest_code([0.3] * 15 + [float("nan")], [0.1] * 16)
    with pytest.raises(longruns.LongRunError):
        longruns.choice_loss_ui([0.3] * 15 + [float("nan")], 2)


# Marking the logic's choice

def test_logic_code_and_widest_code_are_marked_apart():
    print("L marks the logic's code 13, W the widest 12, and no other code is marked")
    record = scan_record(chosen=13, widest=12)
    cells = [longruns.scan_cell(entry, record) for entry in record["scan"]]
    assert cells[13] == "0.560 L"
    assert cells[12] == "0.540 W"
    assert all(cell.split() == [cell.split()[0]] for code, cell in enumerate(cells) if code not in (12, 13))


def test_logic_code_that_is_widest_carries_both_marks():
    record = scan_record(chosen=7, widest=7)
    print("a logic code that is also the widest reads L W")
    assert longruns.scan_cell(record["scan"][7], record) == f"{record['scan'][7]['width_ui']:.3f} L W"


def test_each_scan_column_marks_its_own_choice():
    print("tt marks code 13 and ss_hot code 10, each in its own column")
    scans = {"tt": scan_record("tt", chosen=13, widest=15), "ss_hot": scan_record("ss_hot", chosen=10, widest=15),
             "ss_cold": None, "ff_cold": None}
    rows = longruns.scan_rows(scans)
    marked = {column: [row[0] for row in rows if row[column].endswith("L") or " L " in row[column]]
              for column in (1, 2)}
    assert marked == {1: ["13"], 2: ["10"]}
    assert all(row[3] == "-" and row[4] == "-" for row in rows)


# Reading results

def test_missing_result_reads_as_not_run(tmp_path):
    print("no file means the run was not made")
    assert longruns.read_result(tmp_path / "lane_tt.json", "lane", "tt") is None


@pytest.mark.parametrize("text", ["{\"kind\": \"lane\", ", "", "not json", "[1, 2]"])
def test_garbled_result_fails(tmp_path, text):
    print(f"a result reading {text!r} is refused")
    with pytest.raises(longruns.LongRunError):
        longruns.read_result(write(tmp_path, "lane_tt.json", text), "lane", "tt")


@pytest.mark.parametrize("change", [
    {"kind": "scan"}, {"status": "passed"}, {"cpu_s": None}, {"run": {"command": "x", "corner": "tt"}},
    {"eye_height_mv": None}])
def test_malformed_result_fails(tmp_path, change):
    print(f"a lane result with {change} is refused")
    record = lane_record(**change)
    if change.get("eye_height_mv", 0) is None:
        del record["eye_height_mv"]
    with pytest.raises(longruns.LongRunError):
        longruns.read_result(write(tmp_path, "lane_tt.json", record), "lane", "tt")


def test_result_of_another_corner_fails(tmp_path):
    print("a file named for tt that holds ss_hot is refused")
    with pytest.raises(longruns.LongRunError):
        longruns.read_result(write(tmp_path, "lane_tt.json", lane_record("ss_hot")), "lane", "tt")


def test_failure_without_its_reason_fails(tmp_path):
    print("a failed run must say why")
    for error in ("", None):
        with pytest.raises(longruns.LongRunError):
            longruns.read_result(write(tmp_path, "lane_tt.json", failed_record(error=error)), "lane", "tt")


def test_scan_with_a_code_missing_fails(tmp_path):
    print("a scan result of 15 codes is refused")
    record = scan_record()
    del record["scan"][6]
    with pytest.raises(longruns.LongRunError):
        longruns.read_result(write(tmp_path, "scan_tt.json", record), "scan", "tt")


# Rendering

def test_page_shows_done_failed_and_missing_runs(tmp_path):
    print("the page shows the tt lane's figures, the ss_hot failure with its reason and the scans not run")
    write(tmp_path, "lane_tt.json", lane_record())
    write(tmp_path, "lane_ss_hot.json", failed_record(corner="ss_hot"))
    write(tmp_path, "scan_tt.json", scan_record())
    text = longruns.render(longruns.read_results(tmp_path), tmp_path, "python3 -m angus.longruns doc")
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by python3 -m angus.longruns doc")
    assert "Do not edit" in lines[1]
    tt_row = next(line for line in lines if line.startswith("tt ") and "done" in line)
    assert "1016 (8 periods)" in tt_row and "458.9" in tt_row and "0.712" in tt_row
    assert any(line.startswith("ss_hot") and "failed" in line for line in lines)
    assert "The long lane at ss_hot failed after 95 CPU s: lanesim: the waveforms end at 1.2e-08 s" in text
    for corner in ("ss_hot", "ss_cold", "ff_cold"):
        assert f"The code scan at {corner} has not been run." in text
    assert "commit abc1234" in text and "2026-12-20 14:00 UTC" in text
    assert "The long lane at tt" not in text


def test_page_says_when_every_run_is_missing(tmp_path):
    print("with no results at all, every run is listed as not run")
    text = longruns.render(longruns.read_results(tmp_path), tmp_path, "python3 -m angus.longruns doc")
    assert text.count("has not been run") == (len(longruns.LANE_CORNERS) + len(longruns.SCAN_CORNERS)
                                              + len(longruns.CHANNEL_CORNERS))
    assert "The long channel at tt has not been run." in text
    assert "Every run above was made" not in text


def test_long_channel_figures_on_the_page(tmp_path):
    print("the long channel's figures and its channel appear, with the errors counted as they came")
    write(tmp_path, "channel_tt.json", channel_record())
    text = longruns.render(longruns.read_results(tmp_path), tmp_path, "python3 -m angus.longruns doc")
    lines = text.splitlines()
    assert "41.01 cm long" in text and "-19.98 dB from the" in text and "2703.5 ps" in text
    assert any(line.startswith("PRBS7 bit errors") and " 3 " in line for line in lines)
    assert any(line.startswith("Trims, even / odd") and "-2 / 1" in line for line in lines)
    assert any(line.startswith("Width lost against the widest code (UI)") and "0.012" in line for line in lines)
    assert "The run took 1480 CPU s" in text and "long channel at tt" not in text


def test_failed_long_channel_keeps_its_figures(tmp_path):
    print("a long channel that failed in training shows the channel and the failure, and no lane rows")
    record = channel_record(status="failed", error="training ended in FAIL (cause SEARCH), so the lane has no codes",
                            figures={})
    write(tmp_path, "channel_tt.json", record)
    text = longruns.render(longruns.read_results(tmp_path), tmp_path, "python3 -m angus.longruns doc")
    assert "41.01 cm long" in text and "PRBS7 bit errors" not in text
    assert "The run failed after 1480 CPU s: training ended in FAIL (cause SEARCH)" in text
    assert "The long channel at tt failed after 1480 CPU s" in text

    # the model's figures reached before a lane failure stay
    record = channel_record(status="failed", error="lanesim: only 3 words were read, 16 needed",
                            figures=dict(MODEL_FIGURES))
    write(tmp_path, "channel_tt.json", record)
    text = longruns.render(longruns.read_results(tmp_path), tmp_path, "python3 -m angus.longruns doc")
    assert "figures reached before the failure" in text and "0.123" in text and "PRBS7 bit errors" not in text


def test_long_channel_records_partial_figures(tmp_path, monkeypatch):
    print("a lane failure on the long channel is recorded with the channel and the figures printed before it")
    def fake_channel(loss_db, folder, figures):
        figures["channel"] = CHANNEL
        figures["figures"] = dict(MODEL_FIGURES)
        raise lanesim.LaneError("lanesim: only 3 words were read, 16 needed")
    monkeypatch.setattr(longruns, "long_channel", fake_channel)
    assert longruns.main(["channel", "--out", str(tmp_path)]) == 1
    record = longruns.read_result(tmp_path / "channel_tt.json", "channel", "tt")
    assert record["status"] == "failed" and "only 3 words" in record["error"]
    assert record["channel"]["trace_cm"] == 41.01 and record["figures"]["model_ctle_code"] == 11


def test_long_channel_runs_the_lane_bench_on_its_channel(tmp_path, monkeypatch):
    print("the long channel writes its netlist, makes the decks include it, and keeps a bench failure")
    frequency = np.arange(1, 321) * 25e6
    monkeypatch.setattr(channel, "fitted_channel", lambda loss_db: (SimpleNamespace(length=0.4101), None))
    monkeypatch.setattr(channel, "netlist", lambda ladder, trace: ".subckt channel a b c d\nT1 a 0 c 0 z0=50 "
                                                                   "td=2.7e-9\n.ends channel\n")
    monkeypatch.setattr(channel, "simulate_ac", lambda path, folder: (frequency, np.full(320, 0.1), None))
    monkeypatch.setattr(channel, "equation_s21", lambda frequency, mode, trace: np.array([0.1]))
    monkeypatch.setattr(lanesim, "CHANNEL", lanesim.CHANNEL)
    seen = {}

    def characterise_both(corner, header, netlist, folder):
        seen["channel"] = lanesim.channel_path()
        raise characterise.CharacterisationError("characterise: stand-in failure")

    monkeypatch.setattr(lane, "characterise_both", characterise_both)
    assert longruns.main(["channel", "--out", str(tmp_path)]) == 1
    record = longruns.read_result(tmp_path / "channel_tt.json", "channel", "tt")
    assert record["status"] == "failed" and "stand-in failure" in record["error"]
    assert record["channel"]["ngspice_db"] == pytest.approx(-20.0)
    assert record["channel"]["bulk_delay_ps"] == pytest.approx(2700.0)
    assert record["figures"] == {}
    assert seen["channel"] == (tmp_path / "channel_tt" / "channel.sp").resolve()


def test_long_channel_refuses_a_loss_out_of_range(tmp_path):
    print("a channel of 0 or 26 dB is refused before any simulation")
    for loss in ("0", "26"):
        assert longruns.main(["channel", "--loss-db", loss, "--out", str(tmp_path)]) == 2
    assert not list(tmp_path.iterdir())


def test_short_lane_is_called_a_trial(tmp_path):
    print("a lane of 2 periods is named as a trial, not the long run")
    write(tmp_path, "lane_tt.json", lane_record(periods=2, bits=256))
    text = longruns.render(longruns.read_results(tmp_path), tmp_path, "python3 -m angus.longruns doc")
    assert "counted fewer than 8 periods" in text


def test_local_changes_are_named(tmp_path):
    print("a run made on a tree with changed cells names them")
    record = lane_record()
    record["run"]["local_changes"] = ["cells/trim_dac.sp"]
    assert "local changes to ``cells/trim_dac.sp``" in longruns.run_text(record)


def test_doc_command_fails_on_a_garbled_result(tmp_path):
    print("the doc command stops on a garbled result and writes no page")
    write(tmp_path, "scan_ff_cold.json", "{oops")
    page, plot = tmp_path / "page.rst", tmp_path / "plot.png"
    assert longruns.main(["doc", "--out", str(tmp_path), "--doc", str(page), "--plot", str(plot)]) == 1
    assert not page.exists() and not plot.exists()


def test_doc_command_writes_page_and_plot(tmp_path):
    print("the doc command writes the page and a PNG, with and without scan results")
    page, plot = tmp_path / "page.rst", tmp_path / "plot.png"
    assert longruns.main(["doc", "--out", str(tmp_path), "--doc", str(page), "--plot", str(plot)]) == 0
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    write(tmp_path, "scan_tt.json", scan_record())
    assert longruns.main(["doc", "--out", str(tmp_path), "--doc", str(page), "--plot", str(plot)]) == 0
    assert "0.560 L" in page.read_text()


# Recording a run

def test_failed_run_writes_its_error(tmp_path):
    print("a run that raises a characterisation error writes a failed result and returns 1")
    def work():
        raise characterise.CharacterisationError("characterise: ac.sp: ngspice reported: singular matrix")
    path = tmp_path / "lane_tt.json"
    assert longruns.run_recorded("lane", "tt", "cmd", path, work) == 1
    record = longruns.read_result(path, "lane", "tt")
    assert record["status"] == "failed" and "singular matrix" in record["error"]


def test_crashed_run_writes_its_error(tmp_path):
    print("a run that crashes writes a failed result naming the exception")
    path = tmp_path / "scan_tt.json"
    assert longruns.run_recorded("scan", "tt", "cmd", path, lambda: {}["ctle_code"]) == 1
    assert longruns.read_result(path, "scan", "tt")["error"].startswith("crash: KeyError")


def test_finished_run_is_recorded(tmp_path):
    print("a run that returns its figures is recorded as done, with its command and CPU time")
    figures = {key: value for key, value in lane_record().items() if key not in ("kind", "run", "status", "cpu_s")}
    path = tmp_path / "lane_tt.json"
    assert longruns.run_recorded("lane", "tt", "python3 -m angus.longruns lane", path, lambda: figures) == 0
    record = longruns.read_result(path, "lane", "tt")
    assert record["status"] == "done" and record["run"]["command"] == "python3 -m angus.longruns lane"
    assert record["cpu_s"] >= 0 and record["bits"] == 1016


def test_corners_outside_the_runs_are_refused(tmp_path):
    print("the long lane refuses ss_cold and the scan refuses nokit, before any simulation")
    assert longruns.main(["lane", "--corner", "ss_cold", "--out", str(tmp_path)]) == 2
    assert longruns.main(["scan", "--corner", "nokit", "--out", str(tmp_path)]) == 2
    assert not list(tmp_path.iterdir())
