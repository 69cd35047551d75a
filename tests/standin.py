"""Benches run on stand-in blocks"""

import re
import subprocess

FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.MULTILINE | re.IGNORECASE)


def run_on_stand_ins(bench, blocks, folder, patch=None, include=".include blocks/ctle.sp\n"):
    """A bench deck with its blocks include replaced by stand-ins, run in folder; the run and its figures."""
    title, body = bench.read_text().split("\n", 1)
    assert include in body, f"the bench no longer holds {include!r}"
    body = body.replace(include, blocks)
    if patch:
        assert patch[0] in body, f"the bench no longer holds {patch[0]!r}"
        body = body.replace(*patch)
    deck = folder / bench.name
    deck.write_text(f"{title}\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    return run, {name: float(value) for name, value in FIGURE.findall(run.stdout)}
