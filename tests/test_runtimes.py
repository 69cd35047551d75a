"""Run times of a sign-off"""

import os

import pytest

from angus import runtimes


def make_run(folder, seconds, log="run.log", start=1_000_000.0):
    folder.mkdir(parents=True)
    command = folder / f"{log}.cmd"
    command.write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(command, (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))


def test_known_spans_add_up(tmp_path):
    print("two deck runs and one command run give their own spans and their sum")
    make_run(tmp_path / "spec" / "ctle" / "tt", 160.0)
    make_run(tmp_path / "spec" / "ctle" / "ss_hot", 40.0, start=2_000_000.0)
    make_run(tmp_path / "spec" / "lane" / "tt", 300.0, log="command.log")
    found = runtimes.runs(tmp_path)
    assert found[("spec/ctle", "tt")] == pytest.approx(160.0)
    assert found[("spec/ctle", "ss_hot")] == pytest.approx(40.0)
    assert found[("spec/lane", "tt")] == pytest.approx(300.0)
    text = runtimes.table(found)
    assert "| spec/ctle | ss_hot 40, tt 160 | 200 |" in text
    assert "| all runs | 3 | 500 (8.3 minutes) |" in text


def test_fault_run_is_not_counted_twice(tmp_path):
    print("a fault's own run, which holds the model runs that it made, is left out of the sum")
    make_run(tmp_path / "spec" / "model" / "tt", 100.0)
    make_run(tmp_path / "faults" / "ctle" / "run" / "spec" / "model" / "tt", 90.0, start=3_000_000.0)
    make_run(tmp_path / "faults" / "ctle" / "run" / "spec" / "model" / "ss_hot", 80.0, start=3_000_100.0)
    command = tmp_path / "faults" / "ctle" / "command.log.cmd"
    command.write_text("signoff fault\n")
    (tmp_path / "faults" / "ctle" / "command.log").write_text("caught\n")
    os.utime(command, (2_999_990.0, 2_999_990.0))
    os.utime(tmp_path / "faults" / "ctle" / "command.log", (3_000_200.0, 3_000_200.0))
    found = runtimes.runs(tmp_path)
    assert ("faults", "ctle") not in found
    assert sum(found.values()) == pytest.approx(270.0)


def test_log_older_than_its_command_fails(tmp_path):
    print("a log written before its command file is garbled, not a zero")
    make_run(tmp_path / "spec" / "ctle" / "tt", -5.0)
    with pytest.raises(runtimes.RunTimeError):
        runtimes.runs(tmp_path)


def test_missing_log_or_folder_fails(tmp_path):
    print("a run without its log, or no sign-off folder, must fail")
    with pytest.raises(runtimes.RunTimeError):
        runtimes.runs(tmp_path)
    folder = tmp_path / "spec" / "ctle" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(runtimes.RunTimeError):
        runtimes.runs(tmp_path)
    assert runtimes.main([str(tmp_path / "absent")]) == 1
