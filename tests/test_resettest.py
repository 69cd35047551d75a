"""Reset test: the counter of unknown output bits and its failures"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from angus import resettest

ROOT = Path(__file__).resolve().parents[1]

# A stand-in for lane_logic with the same ports and every output known after reset, unless a
# fault below replaces one assignment.
STAND_IN = """\
module lane_logic (
  input  logic        clk_2g,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  output logic        clk_1g,
  output logic [15:0] word,
  output logic [15:0] prbs_word,
  output logic [3:0]  ctle_code,
  output logic [6:0]  trim_even,
  output logic [6:0]  trim_odd,
  output logic        trim_range,
  output logic [7:0]  path_code,
  output logic        mute,
  output logic        zero,
  output logic        idle_req,
  output logic        scan,
  output logic        ready,
  output logic        fail,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready
);
  logic [3:0] held;

  always_ff @(posedge clk_2g or negedge rst_n) begin
    if (!rst_n) clk_1g <= 1'b0;
    else clk_1g <= ~clk_1g;
  end

  always_ff @(posedge clk_2g or negedge rst_n) begin
    if (!rst_n) word <= '0;
    else word <= {word[7:0], dout};
  end

  always_ff @(posedge clk_2g) held <= held;

  assign prbs_word = 16'h207F;
  assign ctle_code = CTLE_CODE;
  assign trim_even = 7'd0;
  assign trim_odd = TRIM_ODD;
  assign trim_range = 1'b0;
  assign path_code = PATH_CODE;
  MUTE
  ZERO
  IDLE_REQ
  SCAN
  assign ready = 1'b0;
  assign fail = 1'b0;
  assign prdata = PRDATA;
  assign pready = 1'b1;
endmodule
"""

FAULTS = {
    "none": ({}, 0, []),
    "undriven mute": ({"MUTE": ""}, 1, ["mute"]),
    "undriven zero": ({"ZERO": ""}, 1, ["zero"]),
    "undriven idle_req": ({"IDLE_REQ": ""}, 1, ["idle_req"]),
    "undriven scan": ({"SCAN": ""}, 1, ["scan"]),
    "path sign bit unknown": ({"PATH_CODE": "{1'bx, 7'd0}"}, 1, ["path_code[7]"]),
    "top trim bit unknown": ({"TRIM_ODD": "{1'bx, 6'd0}"}, 1, ["trim_odd[6]"]),
    "ctle_code from a register without reset": ({"CTLE_CODE": "held"}, 4,
                                                [f"ctle_code[{bit}]" for bit in range(4)]),
    "prdata[3] unknown at one address": ({"PRDATA": "paddr == 8'h42 ? 16'h0008 & 16'hxxxx : 16'h0000"},
                                         1, ["prdata[3]"]),
}


def stand_in(folder, replacements):
    text = STAND_IN
    defaults = {"MUTE": "assign mute = 1'b1;", "ZERO": "assign zero = 1'b0;", "IDLE_REQ": "assign idle_req = 1'b1;",
                "SCAN": "assign scan = 1'b0;",
                "CTLE_CODE": "4'd0", "TRIM_ODD": "7'd0", "PATH_CODE": "8'd0", "PRDATA": "16'h0000"}
    for key, value in {**defaults, **replacements}.items():
        text = text.replace(key, value)
    path = Path(folder) / "stand_in.sv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_counts_unknown_bits_of_a_stand_in(tmp_path, fault):
    replacements, count, names = FAULTS[fault]
    result = resettest.run(tmp_path, sources=[stand_in(tmp_path, replacements)])
    print(f"{fault}: unknown_outputs = {result.unknown_outputs} ({', '.join(result.unknown_bits) or 'none'})")
    assert result.unknown_outputs == count
    assert result.unknown_bits == names
    assert result.output_bits == 83


def test_lane_logic_has_no_unknown_output(tmp_path):
    result = resettest.run(tmp_path)
    print(f"lane_logic: unknown_outputs = {result.unknown_outputs} in {len(result.checks)} checks")
    assert result.unknown_outputs == 0
    assert len(result.checks) >= 10


def test_missing_iverilog_fails(tmp_path):
    with pytest.raises(resettest.ResetTestError, match="not on the path"):
        resettest.run(tmp_path, iverilog="iverilog-nokit")
    print("a missing iverilog raises")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module lane_logic (input logic clk_2g;\nendmodule\n")
    with pytest.raises(resettest.ResetTestError, match="iverilog failed"):
        resettest.run(tmp_path, sources=[broken])
    print("a source that does not compile raises")


GOOD = """\
check asserted_0 unknown 2
check released_1 unknown 0
unknown mute
unknown fail
total 2 checks 2 bits 70
reset_tb_complete
"""


def test_parse_reads_a_whole_report():
    result = resettest.parse(GOOD)
    assert result.unknown_outputs == 2
    assert result.unknown_bits == ["mute", "fail"]
    assert result.checks == [("asserted_0", 2), ("released_1", 0)]
    print("a whole report reads as 2 unknown bits")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("reset_tb_complete\n", ""), "completion"),
    (lambda text: text.replace("total 2 checks 2 bits 70\n", ""), "total line is missing"),
    (lambda text: text.replace("unknown 2\n", "unknown two\n"), "unreadable check"),
    (lambda text: text.replace("unknown fail\n", ""), "names 1"),
    (lambda text: text.replace("checks 2", "checks 3"), "reports 3 checks"),
    (lambda text: text.replace("total 2 checks", "total 2 checks x"), "unreadable total"),
    (lambda text: text.replace("check released_1 unknown 0\n", "").replace("checks 2", "checks 1"),
     "after reset is released"),
    (lambda text: "", "completion"),
])
def test_parse_refuses_a_garbled_report(garble, message):
    with pytest.raises(resettest.ResetTestError, match=message):
        resettest.parse(garble(GOOD))
    print(f"refused: {message}")


def test_garbled_simulator_output_fails(tmp_path):
    fake = tmp_path / "vvp-garbled"
    fake.write_text("#!/bin/sh\necho 'check asserted_0 unknown'\necho 'reset_tb_complete'\n")
    fake.chmod(0o755)
    with pytest.raises(resettest.ResetTestError, match="unreadable check"):
        resettest.run(tmp_path, sources=[stand_in(tmp_path, {})], vvp=str(fake))
    print("garbled simulator output raises")


def test_failing_simulator_fails(tmp_path):
    fake = tmp_path / "vvp-crash"
    fake.write_text("#!/bin/sh\ncat <<EOF\n" + GOOD + "EOF\nexit 3\n")
    fake.chmod(0o755)
    with pytest.raises(resettest.ResetTestError, match="exit 3"):
        resettest.run(tmp_path, sources=[stand_in(tmp_path, {})], vvp=str(fake))
    print("a simulator that exits non-zero raises, even with a whole report")


def test_command_exits_non_zero_without_iverilog(tmp_path):
    environment = {**os.environ, "PATH": str(Path(sys.executable).parent), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "angus.resettest"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
    print(f"python3 -m angus.resettest exits {done.returncode} without iverilog")


def test_command_prints_the_figure(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "angus.resettest"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"
    assert (tmp_path / "run.log").is_file()
    print("python3 -m angus.resettest prints unknown_outputs = 0 and works in SIGNOFF_DIR")
