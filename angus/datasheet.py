"""Datasheet table from a whole sign-off"""

import argparse
import csv
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "angus.toml"
TABLE = ROOT / "doc" / "datasheet_figures.rst"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
NOT_RUN = "not run"


class DatasheetError(RuntimeError):
    """A sign-off folder or configuration that the table cannot be made from."""


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    corners: tuple


def read_rows(config):
    """Every [[spec]] row of a configuration, the included file's first, in file order."""
    config = Path(config)
    try:
        top = tomllib.loads(config.read_text())
        included = top.get("include")
        entries = top.get("spec", [])
        if included:
            # signoff names the included file from the project's top, beside which signoff/ sits
            candidates = [config.parent.parent / included, config.parent / included]
            path = next((candidate for candidate in candidates if candidate.is_file()), None)
            if path is None:
                raise DatasheetError(f"datasheet: {config} includes {included}, which does not exist")
            entries = tomllib.loads(path.read_text()).get("spec", []) + entries
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"datasheet: cannot read the configuration {config}: {error}") from None
    rows = []
    for entry in entries:
        if "name" not in entry or "about" not in entry:
            raise DatasheetError(f"datasheet: a [[spec]] row of {config} has no name or about")
        rows.append(Row(entry["name"], entry["about"], entry.get("unit", ""),
                        tuple(entry.get("corners", CORNERS))))
    if not rows:
        raise DatasheetError(f"datasheet: {config} holds no [[spec]] row")
    return rows


def read_values(path):
    """{row: {corner: (value, netlist)}} from signoff's values.csv.

    A place such as "ss_hot wire_scale=2" counts as its corner, and a row may
    hold one value at each corner.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"datasheet: {path} does not exist")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"datasheet: {path} has no column {', '.join(sorted(missing))}")
        for number, record in enumerate(reader, start=2):
            corner = (record["where"] or "").split(" ")[0]
            if corner not in CORNERS:
                raise DatasheetError(f"datasheet: {path} line {number} is at an unknown place {record['where']!r}")
            try:
                float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"datasheet: {path} line {number} holds no number ({record['value']!r})") from None
            row = values.setdefault(record["row"], {})
            if corner in row:
                raise DatasheetError(f"datasheet: {path} gives {record['row']} twice at {corner}")
            row[corner] = (record["value"], record["netlist"])
    if not values:
        raise DatasheetError(f"datasheet: {path} holds no rows")
    return values


def read_statuses(path, rows):
    """Limit and status of every row from signoff's table.md, whose rows follow the configuration's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"datasheet: {path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2 or tuple(cell.strip() for cell in lines[0].strip("|").split("|")) != TABLE_COLUMNS:
        raise DatasheetError(f"datasheet: {path} does not begin with the columns {' | '.join(TABLE_COLUMNS)}")
    records = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"datasheet: {path} has a row of {len(cells)} cells: {line[:60]}")
        records.append(dict(zip(TABLE_COLUMNS, cells)))
    if len(records) != len(rows):
        raise DatasheetError(f"datasheet: {path} has {len(records)} rows and the configuration {len(rows)}")
    for row, record in zip(rows, records):
        if record["Row"] != row.about:
            raise DatasheetError(f"datasheet: {path} row {record['Row'][:50]!r} is not {row.name}")
    return {row.name: (record["Limit"], record["Status"]) for row, record in zip(rows, records)}


def shown(value, unit):
    """A value to six significant digits, with a count shown as a whole number.

    signoff writes a float's full repr, which can carry rounding noise (0.035722000000000004).
    """
    number = float(value)
    return str(int(number)) if not unit and number == int(number) else f"{number:.6g}"


def split_about(about):
    source, _, text = about.partition(": ")
    return (source, text) if text else ("", about)


def render(rows, values, statuses, run):
    netlists = {netlist for row in values.values() for _, netlist in row.values()}
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise DatasheetError(f"datasheet: values.csv holds rows that the configuration lacks: {', '.join(unknown)}")
    extracted = sorted(netlists - {"schematic", "configured"})
    source_note = (f"The sign-off marks figures as simulated on {', '.join(extracted)} netlists as well as the "
                   "schematic." if extracted else
                   "The sign-off marks every transistor figure as simulated on the schematic netlists, so no "
                   "figure comes from an extracted layout.")
    lines = [
        ".. Generated by python3 -m angus.datasheet from spec/values.csv and spec/table.md of a whole",
        "   sign-off folder. Do not edit by hand.",
        "",
        "Results at every corner",
        "~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        *textwrap.wrap(f"These figures come from {run}. {source_note} The source column "
                       "gives what each row rests on. A row with no figure is marked not run, and a blank cell is a "
                       "corner at which the row is not taken. The status is the sign-off's verdict on the row.",
                       width=100, break_on_hyphens=False),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Unit",
        *[f"     - {corner}" for corner in CORNERS],
        "     - Source",
        "     - Status",
    ]
    for row in rows:
        found = values.get(row.name, {})
        limit, status = statuses[row.name]
        source, text = split_about(row.about)
        cells = []
        for corner in CORNERS:
            if corner in found:
                cells.append(shown(found[corner][0], row.unit))
            elif corner in row.corners and not found:
                cells.append(NOT_RUN)
            else:
                cells.append("")
        lines += [f"   * - ``{row.name}``: {text}", f"     - {limit}", f"     - {row.unit}",
                  *[f"     - {cell}" for cell in cells], f"     - {source}", f"     - {status}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet table of every row from a whole sign-off")
    parser.add_argument("folder", help="the sign-off's folder, for example build/signoff/angus")
    parser.add_argument("--run", required=True,
                        help="the run as the page names it, for example 'the whole sign-off of commit abc1234'")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--output", default=str(TABLE))
    options = parser.parse_args(argv)

    folder = Path(options.folder)
    print(f"datasheet: reading {folder / 'spec'} and {options.config}", flush=True)
    try:
        rows = read_rows(options.config)
        values = read_values(folder / "spec" / "values.csv")
        statuses = read_statuses(folder / "spec" / "table.md", rows)
        text = render(rows, values, statuses, options.run)
    except DatasheetError as error:
        print(error, flush=True)
        return 1
    Path(options.output).write_text(text)
    unmeasured = [row.name for row in rows if row.name not in values]
    print(f"datasheet: wrote {options.output}, {len(rows)} rows, {len(unmeasured)} not run"
          + (f" ({', '.join(unmeasured)})" if unmeasured else ""), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
