"""ngspice runner"""

import pytest

from angus import ngspice

MARKER = "op_complete"
CLEAN = ("Warning: Model issue on line 35 :\nunrecognized parameter (version) - ignored\n"
         f"No. of Data Rows : 71\n{MARKER}\n")


@pytest.mark.parametrize("log, returncode", [
    (CLEAN, 1),
    ("No. of Data Rows : 71\n", 0),
    (f"doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n{MARKER}\n", 0),
    (f"Error: measure  fo4_fall  :  failed!\n{MARKER}\n", 0),
    (f"fatal error in model card\n{MARKER}\n", 0),
    (f"Warning: singular matrix:  check node x\n{MARKER}\n", 0),
    (f"ERROR: (internal)  no convergence in op\n{MARKER}\n", 0),
    (f"simulation interrupted\n{MARKER}\n", 0),
], ids=["exit code", "no end marker", "aborted", "measure failed", "fatal", "singular", "no convergence",
        "interrupted"])
def test_failed_runs_raise(log, returncode):
    print("a failed or aborted ngspice log must raise")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log(log, returncode, MARKER, "op.sp")


def test_clean_log_passes():
    print("a clean log with model warnings passes")
    ngspice.check_log(CLEAN, 0, MARKER, "op.sp")


def test_missing_pdk_root_is_an_error(monkeypatch, tmp_path):
    print("an unset PDK_ROOT must stop the run, not fall back to a fixed path")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT"):
        ngspice.spiceinit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="asap7"):
        ngspice.pdk_root()


def test_divider_runs_and_reports_cpu(tmp_path):
    print("a resistor divider runs to its marker and reports its CPU time")
    deck = ("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n"
            f"echo {MARKER}\n.endc\n.end\n")
    result = ngspice.run_text(deck, tmp_path, "op", marker=MARKER)
    assert "v(b) = 7.500000e-01" in result.log
    assert result.cpu_s >= 0


def test_broken_deck_raises(tmp_path):
    print("a deck with an undefined parameter must raise")
    deck = "broken\nV1 a 0 dc 1\nR1 a 0 {missing}\n.control\nop\necho op_complete\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_text(deck, tmp_path, "op")


def test_missing_deck_raises(tmp_path):
    print("a deck that does not exist must raise")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path / "absent.sp")


def test_retemper_replaces_the_temperature(tmp_path):
    print("a header moved to 25 C keeps everything but its .temp line")
    header = tmp_path / "header.spice"
    header.write_text(".include models.pm\n.temp 100\n.param vdd=0.665\n")
    moved = ngspice.retemper(header, tmp_path, 25).read_text()
    assert ".temp 25" in moved and ".temp 100" not in moved and ".param vdd=0.665" in moved
    header.write_text(".param vdd=0.665\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.retemper(header, tmp_path, 25)


def test_singular_matrix_inside_a_completed_stepping_passes():
    print("a singular matrix met and left by a completed gmin stepping is no failure")
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.n\n"
           "Note: Dynamic gmin stepping completed\ndeck_complete\n")
    ngspice.check_log(log, 0, "deck_complete", "deck.sp")


def test_singular_matrix_outside_a_stepping_fails():
    print("a singular matrix before, after or without a completed stepping fails")
    for log in ("Warning: singular matrix:  check node x.n\ndeck_complete\n",
                "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                "Warning: singular matrix:  check node x.n\ndeck_complete\n",
                "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.n\n"
                "Note: Starting source stepping\ndeck_complete\n"):
        with pytest.raises(ngspice.NgspiceError, match="singular matrix"):
            ngspice.check_log(log, 0, "deck_complete", "deck.sp")


def test_other_failures_inside_a_stepping_still_fail():
    print("an error line inside a completed stepping still fails")
    log = ("Note: Starting dynamic gmin stepping\nError: no such vector\n"
           "Note: Dynamic gmin stepping completed\ndeck_complete\n")
    with pytest.raises(ngspice.NgspiceError, match="no such vector"):
        ngspice.check_log(log, 0, "deck_complete", "deck.sp")
