"""ngspice wrdata reader"""

import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, garbled or too short."""


def _aliases(name):
    """Return the spellings ngspice can give one vector."""
    name = name.strip().lower()
    names = [name]
    voltage = re.fullmatch(r"v\((.+)\)", name)
    current = re.fullmatch(r"i\((.+)\)", name)
    if voltage:
        names.append(voltage.group(1))
    elif current:
        names.append(f"{current.group(1)}#branch")
    elif name.endswith("#branch"):
        names.append(f"i({name[:-len('#branch')]})")
    else:
        names.append(f"v({name})")
    return names


def read_wrdata(path, names=None, min_rows=10, scale="time"):
    """Return {name: array} from a file written with wr_singlescale and wr_vecnames.

    The first column is the scale (time, or frequency or a sweep for other
    analyses). With names given, only time and those vectors
    are returned, each under the name asked for, and v(x) finds x and i(x) finds
    x#branch (and the other way round).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waves: {path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise WaveformError(f"waves: {path} is empty")

    # check the header
    header = [field.lower() for field in lines[0]]
    if header[0] != scale.lower():
        raise WaveformError(f"waves: {path} does not begin with a {scale} column (header {lines[0][:3]})")
    if len(set(header)) != len(header):
        raise WaveformError(f"waves: {path} repeats a column name")

    # parse every row
    rows = lines[1:]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise WaveformError(f"waves: {path} line {number} has {len(fields)} fields, not {len(header)}")
    try:
        table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError as error:
        raise WaveformError(f"waves: {path} holds a non-numeric field ({error})") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"waves: {path} holds a NaN or infinite value")
    if len(rows) < min_rows:
        raise WaveformError(f"waves: {path} has {len(rows)} rows, fewer than {min_rows}")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"waves: {path} has its {scale} going backwards")

    columns = {name: table[:, index] for index, name in enumerate(header)}
    if names is None:
        return columns

    # look up the vectors asked for
    found = {scale: columns[scale.lower()]}
    for name in names:
        match = next((alias for alias in _aliases(name) if alias in columns), None)
        if match is None:
            raise WaveformError(f"waves: {path} has no column {name!r} (columns: {' '.join(header)})")
        found[name] = columns[match]
    return found
