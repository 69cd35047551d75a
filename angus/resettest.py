"""Reset test of the lane logic"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "reset" / "reset_tb.sv"
TOP = "reset_tb"
COMPLETE = "reset_tb_complete"
RUN_LIMIT_S = 600

CHECK_LINE = re.compile(r"check (\S+) unknown (\d+)")
UNKNOWN_LINE = re.compile(r"unknown (\S+)")
TOTAL_LINE = re.compile(r"total (\d+) checks (\d+) bits (\d+)")


class ResetTestError(RuntimeError):
    """The reset test could not compile, run or be read."""


@dataclass
class Result:
    unknown_outputs: int
    output_bits: int
    checks: list = field(default_factory=list)
    unknown_bits: list = field(default_factory=list)


def rtl_sources(folder=RTL):
    """The logic's sources, packages first."""
    files = sorted(Path(folder).glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not files:
        raise ResetTestError(f"no SystemVerilog sources in {folder}")
    return files


def parse(text):
    """Read the testbench's report and return a Result; raise on anything missing or out of place."""
    checks = []
    unknown_bits = []
    total = None
    complete = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == COMPLETE:
            complete = True
        elif line.startswith("check "):
            match = CHECK_LINE.fullmatch(line)
            if not match:
                raise ResetTestError(f"unreadable check line: {line!r}")
            checks.append((match.group(1), int(match.group(2))))
        elif line.startswith("unknown "):
            match = UNKNOWN_LINE.fullmatch(line)
            if not match:
                raise ResetTestError(f"unreadable unknown-bit line: {line!r}")
            unknown_bits.append(match.group(1))
        elif line.startswith("total "):
            match = TOTAL_LINE.fullmatch(line)
            if not match:
                raise ResetTestError(f"unreadable total line: {line!r}")
            total = tuple(int(value) for value in match.groups())

    # the report must be whole and agree with itself
    if not complete:
        raise ResetTestError(f"the testbench's completion line {COMPLETE!r} is missing")
    if total is None:
        raise ResetTestError("the testbench's total line is missing")
    unknown_outputs, check_count, output_bits = total
    if check_count != len(checks) or check_count == 0:
        raise ResetTestError(f"the testbench reports {check_count} checks but printed {len(checks)}")
    if unknown_outputs != len(unknown_bits) or unknown_outputs > output_bits:
        raise ResetTestError(f"the testbench reports {unknown_outputs} unknown bits of {output_bits} "
                             f"but names {len(unknown_bits)}")
    if not any(label.startswith("asserted") for label, _ in checks):
        raise ResetTestError("no check while reset is asserted")
    if not any(label.startswith("released") for label, _ in checks):
        raise ResetTestError("no check after reset is released")
    worst = max(count for _, count in checks)
    if worst > unknown_outputs:
        raise ResetTestError(f"a check found {worst} unknown bits but the total is {unknown_outputs}")
    return Result(unknown_outputs, output_bits, checks, unknown_bits)


def run(folder, sources=None, testbench=TESTBENCH, iverilog="iverilog", vvp="vvp", log=print):
    """Compile the testbench with the sources in Icarus, run it in folder and return its Result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(path) for path in (sources if sources is not None else rtl_sources())]
    for path in [*sources, Path(testbench)]:
        if not path.is_file():
            raise ResetTestError(f"missing source {path}")
    for tool in (iverilog, vvp):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on the path")

    # compile
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-s", TOP, "-o", str(image), *map(str, sources), str(testbench)]
    log(f"compiling {len(sources)} sources and the testbench with {iverilog}")
    compiled = _call(command, folder, folder / "compile.log")
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed (exit {compiled.returncode}): {compiled.stdout.strip()[-2000:]}")

    # simulate
    log(f"running {image.name} in {folder}")
    simulated = _call([vvp, "-n", str(image)], folder, folder / "run.log")
    for line in simulated.stdout.splitlines():
        if line.startswith("check "):
            log(f"  {line}")
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed (exit {simulated.returncode}): {simulated.stdout.strip()[-2000:]}")
    return parse(simulated.stdout)


def _call(command, folder, log_path):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise ResetTestError(f"{command[0]} did not finish within {RUN_LIMIT_S} s") from error
    except OSError as error:
        raise ResetTestError(f"{command[0]} could not start: {error}") from error
    Path(log_path).write_text(done.stdout)
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of the lane logic")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "reset"))
    args = parser.parse_args(argv)
    try:
        result = run(args.folder)
    except ResetTestError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in result.unknown_bits:
        print(f"unknown after reset: {name}")
    print(f"{len(result.checks)} checks of {result.output_bits} output bits")
    print(f"unknown_outputs = {result.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
