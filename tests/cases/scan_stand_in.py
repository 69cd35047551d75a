"""Stand-in scan figures for a case file written before the scan mode"""

import json
import sys
from pathlib import Path

RATIO = 0.5
NOTE = f"; scan_levels_v = levels_v x {RATIO} and scan_gain_ratio = {RATIO} added by tests/cases/scan_stand_in.py"


def scan_stand_in(data, ratio=RATIO):
    """A copy of a case file's data whose scan mode is the full-gain path scaled by ratio."""
    data = json.loads(json.dumps(data))
    for entry in data["codes"]:
        entry["scan_levels_v"] = [value * ratio for value in entry["levels_v"]]
    data["scan_gain_ratio"] = ratio
    data["generator"] = str(data.get("generator", "")) + NOTE
    return data


def write(source, target):
    data = scan_stand_in(json.loads(Path(source).read_text()))
    Path(target).write_text(json.dumps(data, indent=1) + "\n")
    return Path(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 tests/cases/scan_stand_in.py CASE_FILE STAND_IN_FILE")
    written = write(sys.argv[1], sys.argv[2])
    print(f"scan stand-in written to {written}")
