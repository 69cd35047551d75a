"""Run times of a sign-off"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff" / "angus"
LOGS = ("run.log", "command.log")


class RunTimeError(RuntimeError):
    """A sign-off folder whose runs cannot be timed."""


def run_seconds(folder):
    """Seconds from a run's command file to the last write of its log.

    signoff writes LOG.cmd as it starts a run and LOG as the run prints, so
    the span between their modification times is the run's own duration. Each
    run is one single-threaded process, so the span is also its CPU time when
    the machine has a core for every run.
    """
    folder = Path(folder)
    for name in LOGS:
        log = folder / name
        command = folder / f"{name}.cmd"
        if log.is_file() and command.is_file():
            seconds = log.stat().st_mtime - command.stat().st_mtime
            if seconds < 0:
                raise RunTimeError(f"{log} is older than its command file")
            return seconds
    raise RunTimeError(f"{folder} holds no log with its command file")


def runs(out):
    """{(bench, place): seconds} of every run folder under out.

    A run folder that holds other run folders (a planted fault's copy of the
    sign-off) is left out, because its span is the sum of theirs.
    """
    out = Path(out)
    spec = out / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{spec} does not exist; run the sign-off first")
    folders = sorted({command.parent for name in LOGS for command in out.rglob(f"{name}.cmd")})

    # skip a fault's own run, which holds the runs that it made
    leaves = [folder for folder in folders
              if not any(other != folder and folder in other.parents for other in folders)]
    found = {}
    for folder in leaves:
        relative = folder.relative_to(out)
        found[(str(relative.parent), relative.name)] = run_seconds(folder)
    if not found:
        raise RunTimeError(f"{out} holds no run")
    return found


def table(found):
    """Markdown rows, one per bench folder, with each place's seconds and the sum."""
    benches = sorted({bench for bench, _ in found})
    lines = ["| Runs | Places | Seconds |", "|---|---|---|"]
    for bench in benches:
        places = {place: seconds for (name, place), seconds in found.items() if name == bench}
        listed = ", ".join(f"{place} {seconds:.0f}" for place, seconds in sorted(places.items()))
        lines.append(f"| {bench} | {listed} | {sum(places.values()):.0f} |")
    total = sum(found.values())
    lines.append(f"| all runs | {len(found)} | {total:.0f} ({total / 60:.1f} minutes) |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time every run folder of a sign-off")
    parser.add_argument("out", nargs="?", default=str(OUT), help="signoff's out folder")
    options = parser.parse_args(argv)
    try:
        found = runs(options.out)
    except RunTimeError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
