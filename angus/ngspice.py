"""ngspice runner"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# A failed run can still exit 0, so the log decides.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|aborted|timestep too small|singular matrix|no convergence"
    r"|measure.*failed|simulation interrupted",
    re.IGNORECASE | re.MULTILINE,
)
STEPPING = re.compile(
    r"^\s*Note: Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping.*?$"
    r"(.*?)"
    r"^\s*Note: (Dynamic gmin|True gmin|spice3 gmin|Source) stepping completed",
    re.IGNORECASE | re.MULTILINE | re.DOTALL,
)
STEP_WARNING = re.compile(r"^\s*Warning: singular matrix:.*$", re.IGNORECASE | re.MULTILINE)


class NgspiceError(RuntimeError):
    """An ngspice run that failed, stopped early or could not start."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float


@dataclass
class Job:
    process: subprocess.Popen
    handle: object
    deck: Path
    log: Path
    marker: str


@dataclass
class Result:
    log: str
    cpu_s: float


def corner_from_environment():
    """The corner that signoff set, or typical when run by hand."""
    return Corner(
        name=os.environ.get("SIGNOFF_CORNER", "tt"),
        process=os.environ.get("SIGNOFF_PROCESS", "tt"),
        vdd=float(os.environ.get("SIGNOFF_VDD", "0.7")),
        temp=float(os.environ.get("SIGNOFF_TEMP", "25")),
        res_scale=float(os.environ.get("SIGNOFF_RES_SCALE", "1.0")),
        cap_scale=float(os.environ.get("SIGNOFF_CAP_SCALE", "1.0")),
        wire_scale=float(os.environ.get("SIGNOFF_WIRE_SCALE", "1.0")),
    )


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the ASAP7 models cannot be found")
    if not Path(root, "asap7").is_dir():
        raise NgspiceError(f"PDK_ROOT={root} holds no asap7 kit")
    return Path(root)


def spiceinit(folder):
    """ngspice's start-up file, unless signoff already points to one."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n")


def corner_header(corner, folder, temp=None):
    """A corner header like signoff's, optionally at another temperature."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temp = corner.temp if temp is None else temp
    path = folder / f"header_{corner.name}_{temp:g}C.spice"
    path.write_text(
        f"* {corner.name} at {temp:g} C\n"
        f".include {pdk_root()}/asap7/models/ngspice/{MODELS[corner.process]}\n"
        f".temp {temp}\n.param vdd={corner.vdd}\n"
        f".param res_scale={corner.res_scale}\n.param cap_scale={corner.cap_scale}\n"
        f".param wire_scale={corner.wire_scale}\n")
    return path


def retemper(header, folder, temp):
    """A copy of a corner header with its .temp line replaced."""
    text = Path(header).read_text()
    lines = [line for line in text.splitlines() if not line.strip().lower().startswith(".temp")]
    if len(lines) == len(text.splitlines()):
        raise NgspiceError(f"{header} sets no temperature, so it cannot be moved to {temp:g} C")
    path = Path(folder) / f"header_{temp:g}C.spice"
    path.write_text("\n".join(lines + [f".temp {temp}"]) + "\n")
    return path


def recovered(text):
    """The log with the singular-matrix warnings of every stepping method that completed blanked out.

    Gmin and source stepping meet singular matrices at some of their
    intermediate points and step back from them. A stepping that completes
    has solved the operating point, so only a warning outside one counts.
    """
    def blank(match):
        return STEP_WARNING.sub(lambda line: " " * len(line.group(0)), match.group(0))

    return STEPPING.sub(blank, text)


def check_log(text, returncode, marker, name):
    """Raise NgspiceError for a non-zero exit, a failure line or a missing end marker."""
    match = FAILURE.search(recovered(text))
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        code = f" (exit code {returncode})" if returncode != 0 else ""
        raise NgspiceError(f"{name}: ngspice reported: {line.strip()}{code}")
    if returncode != 0:
        raise NgspiceError(f"{name}: ngspice exited with code {returncode}")
    if marker and marker not in text:
        raise NgspiceError(f"{name}: the log ends before '{marker}'")


def start(deck, log=None, marker=None):
    """Start ngspice in batch mode in the deck's folder."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    if not deck.is_file():
        raise NgspiceError(f"{deck} does not exist")
    handle = open(log, "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT)
    except OSError as error:
        handle.close()
        raise NgspiceError(f"{deck.name}: ngspice could not start: {error}") from None
    return Job(process, handle, deck, log, marker or f"{deck.stem}_complete")


def finish(job):
    """Wait for a job and check its log; returns its log and CPU seconds."""
    _, status, usage = os.wait4(job.process.pid, 0)
    job.process.returncode = os.waitstatus_to_exitcode(status)
    job.handle.close()
    text = job.log.read_text(errors="replace")
    check_log(text, job.process.returncode, job.marker, job.deck.name)
    return Result(text, usage.ru_utime + usage.ru_stime)


def run(deck, log=None, marker=None):
    """Run one deck to its end."""
    return finish(start(deck, log, marker))


def run_text(text, folder, name, marker=None):
    """Write a deck into folder and run it there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return run(deck, folder / f"{name}.log", marker)
