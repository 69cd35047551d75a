"""Lane logic unit tests: PRBS7 words in Icarus, synthesis and lint"""

import re
import shlex
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from angus import resettest
from angus.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
PRBS_TB = ROOT / "tests" / "rtl" / "prbs7_tb.sv"
PRBS_SOURCES = [ROOT / "rtl" / name for name in ("lane_pkg.sv", "prbs7_gen.sv", "prbs7_check.sv")]
WORD_LINE = re.compile(r"word (\d+) ([0-9a-f]{4}) source (\d) locked (\d) checked (\d) "
                       r"word_errors (\d+) (\d+) errors (\d+) (\d+) seen (\d) (\d) (\d) (\d)")
FLIPS = {30: 0x0010, 40: 0x0080, 50: 0x0003, 60: 0x8000}
LIMIT_S = 120


def run_prbs_bench(folder):
    """Compile and run the PRBS7 testbench; return one dict per reported word."""
    image = folder / "prbs7_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "prbs7_tb", "-o", str(image),
                               *map(str, PRBS_SOURCES), str(PRBS_TB)],
                              capture_output=True, text=True, timeout=LIMIT_S)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=LIMIT_S)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    assert "prbs7_tb_complete" in simulated.stdout.splitlines()
    rows = []
    for line in simulated.stdout.splitlines():
        if line.startswith("word "):
            match = WORD_LINE.fullmatch(line)
            assert match, f"unreadable line {line!r}"
            values = [int(value, 16) if position == 1 else int(value)
                      for position, value in enumerate(match.groups())]
            rows.append(dict(zip(("index", "word", "source", "locked", "checked", "even", "odd",
                                  "errors_even", "errors_odd", "zero_even", "zero_odd", "one_even", "one_odd"),
                                 values)))
    assert [row["index"] for row in rows] == list(range(len(rows)))
    return rows


@pytest.fixture(scope="module")
def prbs_rows(tmp_path_factory):
    print("running the PRBS7 generator and checker in Icarus")
    return run_prbs_bench(tmp_path_factory.mktemp("prbs7"))


def first_locked(rows, start):
    return next(row["index"] for row in rows[start:] if row["locked"])


def test_generator_matches_python(prbs_rows):
    words = np.array([row["word"] for row in prbs_rows])
    bits = ((words[:, None] >> np.arange(16)) & 1).reshape(-1)
    expected = prbs7(len(bits))
    assert np.array_equal(bits, expected)
    assert words[0] == 0x207F
    print(f"{len(words)} words of prbs7_gen equal angus.prbs.prbs7, word bit 0 first")


def test_checker_locks_after_sixteen_clean_words(prbs_rows):
    # the checker seeds from word 0, then needs words 1 to 16 clean
    assert first_locked(prbs_rows, 0) == 17
    restart = next(row["index"] for row in prbs_rows[1:] if row["source"] == 0
                   and prbs_rows[row["index"] - 1]["source"] != 0)
    assert first_locked(prbs_rows, restart) == restart + 18
    print("lock after the seed word and 16 clean words, at start and after a restart")


def test_checker_counts_each_error_once_on_its_slicer(prbs_rows):
    # one flip shows in the word after it is applied, and never again
    flagged = {row["index"] - 1: (row["even"], row["odd"]) for row in prbs_rows[:81]
               if row["even"] or row["odd"]}
    assert flagged == {30: (1, 0), 40: (0, 1), 50: (1, 1), 60: (0, 1)}
    assert (prbs_rows[80]["errors_even"], prbs_rows[80]["errors_odd"]) == (2, 3)
    print("bit 4 counted on even, bits 7 and 15 on odd, bits 0 and 1 once on each")


def test_clear_empties_both_counts(prbs_rows):
    assert (prbs_rows[80]["errors_even"], prbs_rows[80]["errors_odd"]) == (2, 3)
    assert (prbs_rows[81]["errors_even"], prbs_rows[81]["errors_odd"]) == (0, 0)
    assert prbs_rows[81]["locked"] == 1
    print("a clear empties both counts and keeps the lock")


def seen(word, received, parity):
    """Whether some sent zero and some sent one of one slicer were received right."""
    bits = range(parity, 16, 2)
    zero = any(not word >> bit & 1 and not received >> bit & 1 for bit in bits)
    one = any(word >> bit & 1 and received >> bit & 1 for bit in bits)
    return int(zero), int(one)


def test_checker_reports_right_zeros_and_ones(prbs_rows):
    # each word's flags show in the next row, against the word the generator sent
    forced = {3: lambda word: word | 0x5555, 4: lambda word: word & 0x5555}
    rows = [row for row in prbs_rows[1:] if prbs_rows[row["index"] - 1]["source"] in (0, 3, 4)
            and prbs_rows[row["index"] - 1]["locked"] and row["checked"]]
    kinds = set()
    for row in rows:
        sent = prbs_rows[row["index"] - 1]
        received = forced.get(sent["source"], lambda word: word)(sent["word"])
        flips = {30: 0x0010, 40: 0x0080, 50: 0x0003, 60: 0x8000}.get(sent["index"], 0)
        if sent["source"] == 0:
            received ^= flips
        even = seen(sent["word"], received, 0)
        odd = seen(sent["word"], received, 1)
        assert (row["zero_even"], row["one_even"], row["zero_odd"], row["one_odd"]) == (*even, *odd), row
        kinds.add((sent["source"], even, odd))
    assert {kind[0] for kind in kinds} == {0, 3, 4}
    assert all(even == (0, 1) for source, even, _ in kinds if source == 3)
    assert all(odd[1] == 0 for source, _, odd in kinds if source == 4)
    print(f"{len(rows)} locked words: a zero and a one right on each slicer, none of the forced ones")


@pytest.mark.parametrize("source, name", [(1, "all zeros"), (2, "all ones")])
def test_checker_never_locks_on_a_constant_stream(prbs_rows, source, name):
    rows = [row for row in prbs_rows if row["source"] == source]
    assert len(rows) > 40
    assert not any(row["locked"] for row in rows[1:])
    print(f"no lock in {len(rows)} words of {name}")


def make(*arguments):
    command = ["make", "--no-print-directory", "-C", str(ROOT), *arguments]
    print("running " + shlex.join(command))
    return subprocess.run(command, capture_output=True, text=True, timeout=LIMIT_S)


def test_make_synth_passes_and_reports(tmp_path):
    done = make("synth", f"SYNTH_DIR={tmp_path}")
    assert done.returncode == 0, done.stdout + done.stderr
    stat = (tmp_path / "stat.txt").read_text()
    cells = re.search(r"^\s+(\d+)\s+([\d.E+]+)\s+cells$", stat, re.M)
    area = re.search(r"Chip area for module '\\lane_logic': ([\d.]+)", stat)
    assert cells and area, "stat report lacks the cell count or the area"
    assert not re.search(r"DHLx|DLLx|DLATCH|dlatch", stat)
    flops = sum(int(count) for count, _ in re.findall(r"^\s+(\d+)\s+[\d.]+\s+(DFF\w+)", stat, re.M))
    netlist = (tmp_path / "lane_logic.v").read_text()
    assert netlist.startswith("// Generated by make synth")
    assert "module lane_logic" in netlist
    assert int(cells.group(1)) > 1000 and flops > 500
    print(f"{cells.group(1)} cells, {flops} flip-flops, {float(area.group(1)):.1f} um^2")


# Yosys stops on a latch in one of two places: read_slang turns an incomplete always_comb into a
# combinational loop, which check -assert refuses, and an incomplete always @* into a latch cell,
# which the select after it refuses.
LATCHES = {
    "always_comb": ("always_comb begin\n    if (enable) q = d;\n  end",
                    r"found logic loop in module latch_fixture.*ERROR: Found \d+ problems in 'check -assert'"),
    "always": ("always @* begin\n    if (enable) q = d;\n  end",
               r"ERROR: Assertion failed: selection is not empty: t:\$dlatch"),
}


@pytest.mark.parametrize("style", sorted(LATCHES))
def test_make_synth_fails_on_a_latch(tmp_path, style):
    body, message = LATCHES[style]
    source = tmp_path / "latch_fixture.sv"
    source.write_text("module latch_fixture (input logic enable, input logic [1:0] d, output logic [1:0] q);\n"
                      f"  {body}\nendmodule\n")
    done = make("synth", f"RTL_FILES={source}", "RTL_TOP=latch_fixture", f"SYNTH_DIR={tmp_path / 'synth'}")
    output = done.stdout + done.stderr
    assert done.returncode != 0
    assert re.search(message, output, re.DOTALL), f"make synth failed without the latch message:\n{output[-2000:]}"
    print(f"a latch written with {style} fails make synth with Yosys's own message")


def test_make_lint_passes():
    done = make("lint")
    assert done.returncode == 0, done.stdout + done.stderr
    print("verilator -Wall finds nothing")


def test_make_lint_fails_on_a_warning(tmp_path):
    source = tmp_path / "unused_fixture.sv"
    source.write_text("module unused_fixture (input logic [1:0] a, output logic q);\n"
                      "  assign q = a[0];\nendmodule\n")
    done = make("lint", f"RTL_FILES={source}", "RTL_TOP=unused_fixture")
    assert done.returncode != 0
    assert "UNUSED" in done.stdout + done.stderr
    print("an unused input bit fails make lint")


def test_make_and_reset_test_read_the_same_sources():
    done = make("-n", "lint")
    assert done.returncode == 0
    command = shlex.split(done.stdout.strip().splitlines()[-1])
    listed = [ROOT / word for word in command if word.endswith(".sv")]
    assert listed == resettest.rtl_sources()
    assert {path.name for path in listed} >= {
        "rx_deser.sv", "prbs7_gen.sv", "prbs7_check.sv", "offset_cal.sv", "ctle_search.sv",
        "sequencer.sv", "regs.sv", "lane_logic.sv"}
    print(f"{len(listed)} sources, package first, in make and in the reset test")


def test_tools_are_present():
    for tool in ("iverilog", "vvp", "yosys", "verilator"):
        assert shutil.which(tool), f"{tool} is not on the path"
