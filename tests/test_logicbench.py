"""Logic bench: reading a case's result"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from angus import lane, logicbench, model, ngspice
from angus.logicbench import LogicBenchError
from angus.prbs import PERIOD, prbs7

READY = {"case": "bring_up", "state": "READY", "cause": 0, "ctle_code": 9, "trim_even": -3, "trim_odd": 2,
         "path_code": -21, "completed": True, "sim_time_s": 4.2e-6, "bench_train_cycles": 3100,
         "checks": [{"name": "state READY, cause 0", "ok": True, "detail": "state READY, cause 0"},
                    {"name": "checker locked in READY", "ok": True, "detail": ""}]}
PASSED = ('<testsuites><testsuite name="lane_cases" tests="1" failures="0" errors="0">'
          '<testcase name="lane_case"/></testsuite></testsuites>\n')
FAILED = PASSED.replace('failures="0"', 'failures="1"')

# stand-in path DAC figures and quiet-input noise, for a case file of these tests only
STAND_IN = {"path_lsb_v": 1.25e-3, "path_range_v": 0.16, "quiet_noise_v_rms": 3.4e-3}


def stand_in_case(folder):
    """The committed case file with the stand-in path figures, in folder."""
    data = json.loads(logicbench.DEFAULT_CASE.read_text())
    for key in STAND_IN:
        data.pop(key, None)
    path = Path(folder) / "stand_in_case.json"
    path.write_text(json.dumps({**data, **STAND_IN}))
    return path


class FakeRunner:
    """Stands in for cocotb's Icarus runner and writes the given result.json and results.xml."""

    def __init__(self, result, xml):
        self.result = result
        self.xml = xml

    def test(self, test_module, hdl_toplevel, test_dir, extra_env, results_xml, log_file):
        Path(log_file).write_text("fake simulation\n")
        if self.result is not None:
            text = self.result if isinstance(self.result, str) else json.dumps(self.result)
            Path(extra_env["LOGIC_RESULT"]).write_text(text)
        if self.xml is not None:
            Path(results_xml).write_text(self.xml)


def tmp_folder(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return folder


def run(folder, result=READY, xml=PASSED):
    return logicbench.run_case(FakeRunner(result, xml), stand_in_case(tmp_folder(folder)), folder, "bring_up", 1,
                               logicbench.CASES[0].expect)


def test_result_is_read_with_cocotb_verdict(tmp_path):
    print("a READY result with a passing cocotb test has no failure; a failed cocotb test adds one")
    result = run(tmp_path / "passed")
    assert result["ctle_code"] == 9 and result["trim_even"] == -3 and result["path_code"] == -21
    assert result["failures"] == 0 and len(result["checks"]) == 2
    result = run(tmp_path / "failed", xml=FAILED)
    assert result["failures"] == 1
    assert result["checks"][-1]["name"] == "cocotb test passed"
    cut = dict(READY, completed=False)
    assert run(tmp_path / "cut", result=cut)["failures"] == 1


@pytest.mark.parametrize("result, xml, words", [
    (None, PASSED, "wrote no result"),
    ('{"case": "bring_up", "checks": [', PASSED, "result.json cannot be read"),
    ("", PASSED, "result.json cannot be read"),
    ('["READY"]', PASSED, "no list of checks"),
    (dict(READY, checks=[{"name": "state READY"}]), PASSED, "no list of checks"),
    ({key: value for key, value in READY.items() if key != "checks"}, PASSED, "no list of checks"),
    ({key: value for key, value in READY.items() if key != "ctle_code"}, PASSED, "READY without ctle_code"),
    ({key: value for key, value in READY.items() if key != "path_code"}, PASSED, "READY without path_code"),
    (READY, None, "results.xml cannot be read"),
    (READY, "<testsuites><testsuite tests=", "results.xml cannot be read"),
    (READY, PASSED.replace('tests="1"', 'tests="one"'), "results.xml cannot be read"),
], ids=["no result", "cut json", "empty json", "json list", "check without ok", "no checks", "ready without code",
        "ready without path code", "no xml", "garbled xml", "word in xml"])
def test_missing_or_garbled_result_fails(tmp_path, result, xml, words):
    print(f"a case whose output is garbled raises the bench's own error: {words}")
    with pytest.raises(LogicBenchError, match=words) as caught:
        run(tmp_path, result, xml)
    assert str(tmp_path) in str(caught.value)


def test_garbled_result_fails_the_logic_bench(tmp_path, monkeypatch, capsys):
    print("python3 -m angus.logicbench reports a garbled result.json as a case that did not run, and exits 1")
    monkeypatch.setattr(logicbench, "build", lambda folder: FakeRunner('{"checks": ', PASSED))
    case = stand_in_case(tmp_path)
    assert logicbench.main(["--case", str(case), "--only", "a", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "case a (normal bring-up): MISS, did not run" in output
    assert "result.json cannot be read" in output
    assert json.loads((tmp_path / "summary.json").read_text())["failures"] == 1


@pytest.mark.parametrize("result, xml", [('{"checks": ', PASSED), (READY, "<testsuites>")],
                         ids=["garbled json", "garbled xml"])
def test_garbled_result_fails_the_model_bench(tmp_path, monkeypatch, capsys, result, xml):
    print("the model bench reports a garbled bring-up result as its failure and exits 1")
    corner = ngspice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0)
    char = {"corner": "tt", "temp": 25.0, "cpu_s": 1.0}
    monkeypatch.setattr(lane, "setting", lambda options: (corner, tmp_path, tmp_path / "h.sp", tmp_path / "c.sp"))
    monkeypatch.setattr(lane, "characterise_both", lambda *arguments: (char, char))
    case = stand_in_case(tmp_path)
    monkeypatch.setattr(model, "case_file", lambda char, path, generator: shutil.copyfile(case, path))
    monkeypatch.setattr(logicbench, "build", lambda folder: FakeRunner(result, xml))
    assert lane.main(["model"]) == 1
    output = capsys.readouterr().out
    assert "model bench failed: case bring_up: " in output and "cannot be read" in output


def test_garbled_case_file_fails_bring_up(tmp_path):
    print("a bring-up on a case file that is not JSON raises the bench's own error")
    case = tmp_path / "case.json"
    case.write_text('{"codes": [')
    with pytest.raises(LogicBenchError, match="not JSON"):
        logicbench.bring_up(case, tmp_path / "logic")
    with pytest.raises(LogicBenchError, match="cannot read"):
        logicbench.bring_up(tmp_path / "missing.json", tmp_path / "logic")


def test_case_file_without_the_path_figures_fails(tmp_path, capsys):
    print("a case file written before the path DAC stops the logic bench with exit 2 and names the missing keys")
    data = json.loads(stand_in_case(tmp_path).read_text())
    for key in STAND_IN:
        old = tmp_path / f"without_{key}.json"
        old.write_text(json.dumps({name: value for name, value in data.items() if name != key}))
        assert logicbench.main(["--case", str(old), "--folder", str(tmp_path / key)]) == 2
        output = capsys.readouterr().out
        assert f"missing key(s) {key}" in output and "make case" in output


def test_case_file_without_the_scan_figures_fails(tmp_path, capsys):
    print("a case file written before the scan mode stops the logic bench with exit 2 and names the missing key")
    data = json.loads(stand_in_case(tmp_path).read_text())
    without_ratio = {name: value for name, value in data.items() if name != "scan_gain_ratio"}
    without_levels = json.loads(json.dumps(data))
    del without_levels["codes"][0]["scan_levels_v"]
    for key, changed in (("scan_gain_ratio", without_ratio), ("scan_levels_v", without_levels)):
        old = tmp_path / f"without_{key}.json"
        old.write_text(json.dumps(changed))
        assert logicbench.main(["--case", str(old), "--folder", str(tmp_path / key)]) == 2
        output = capsys.readouterr().out
        assert f"missing key(s) {key}" in output and "make case" in output


def failing(result):
    """A copy of result with one failed check."""
    return {**result, "checks": result["checks"] + [{"name": "path residual", "ok": False, "detail": "14.3 mV"}]}


@pytest.mark.parametrize("only, result, failures, listed", [
    ("k", failing(READY), 0, 1),
    ("k", READY, 1, 0),
    ("a", failing(READY), 1, 0),
], ids=["listed miss fails", "listed miss passes", "case fails"])
def test_listed_miss_is_counted_apart(tmp_path, monkeypatch, capsys, only, result, failures, listed):
    print("a listed miss that fails is counted apart; one that passes, or an unlisted case that fails, is a failure")
    monkeypatch.setattr(logicbench, "build", lambda folder: FakeRunner(result, PASSED))
    case = stand_in_case(tmp_path)
    assert logicbench.main(["--case", str(case), "--only", only, "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert f"failures = {failures}\n" in output and f"listed_misses = {listed}\n" in output
    summary = json.loads((tmp_path / "summary.json").read_text())
    assert (summary["failures"], summary["listed_misses"]) == (failures, listed)


def test_every_listed_miss_stands_in_pending():
    print("each listed miss of the logic bench has its row in signoff/pending")
    pending = (Path(__file__).resolve().parents[1] / "signoff" / "pending").read_text().split("\n")
    keys = {line.split()[0] for line in pending if line.strip() and not line.startswith("#")}
    listed = [case.letter for case in logicbench.CASES if case.miss]
    assert listed, "no listed miss to check"
    for letter in listed:
        assert f"logic_case_{letter}" in keys


def test_closed_levels_close_past_the_noise_margin():
    print("a code of small amplitude is closed at three margins, a large one at its own amplitude")
    bits = prbs7(PERIOD).astype(bool)
    small = np.where(bits, 0.05, -0.05)
    closed = logicbench.closed_levels(small, 0.3)
    assert closed[bits].min() - closed[~bits].max() == pytest.approx(-0.8 * 0.3)
    large = np.where(bits, 0.5, -0.5)
    closed = logicbench.closed_levels(large, 0.3)
    assert closed[bits].min() - closed[~bits].max() == pytest.approx(-0.8 * 0.5)
    assert np.max(np.abs(logicbench.closed_levels(small))) == pytest.approx(0.05)
