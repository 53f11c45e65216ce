# ----------------------------------------------------------------------------
# report.py  rows of the comparison, its CSV and its document
# ----------------------------------------------------------------------------
"""Figure rows of the comparison, read and written as CSV and reStructuredText."""

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from sleepshift import record

HEADER = ["cell", "kit_cell", "figure", "condition", "ours", "kit", "unit", "run"]

# rows that the datasheets read, for every cell
STATIC_CONDITIONS = ("tt_25C", "tt_100C", "ss_100C", "ff_100C_1v95")
REQUIRED = [("area_um2", "")] + [("static_max_pa", condition) for condition in STATIC_CONDITIONS]

# the shifters' delay point off the grid: a straight ramp of 0.1 ns from 0% to 100% into 20 fF at tt
SHIFTER_RAMP_NS  = 0.1
SHIFTER_LOAD_PF  = 0.020
SHIFTER_CORNER   = "tt_25C"
SHIFTER_POINT    = f"{SHIFTER_CORNER} ramp_{SHIFTER_RAMP_NS:g}ns load_{SHIFTER_LOAD_PF * 1000:g}fF"
SHIFTER_DELAYS   = ("delay_rise_ns", "delay_fall_ns")
SHIFTER_REQUIRED = [(figure, SHIFTER_POINT) for figure in SHIFTER_DELAYS]


class ReportError(ValueError):
    """A row or a table that cannot be trusted."""


@dataclass(frozen=True)
class Row:
    cell:      str
    kit_cell:  str
    figure:    str
    condition: str
    ours:      object      # float, or None where the figure does not apply to our cell
    kit:       object      # float, or None where it does not apply to the kit cell
    unit:      str
    run:       str

    @property
    def ratio(self):
        if self.ours is None or self.kit is None or self.kit == 0:
            return None
        return self.ours / self.kit


# ----------------------------------------------------------------------------
# Picks over states
# ----------------------------------------------------------------------------
def largest(values):
    """(label, value) of the greatest of {label: value}; an empty or unread set fails."""
    if not values:
        raise ReportError("no value to pick the largest from")
    for label, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ReportError(f"{label}: no number ({value!r})")
    label = max(values, key=values.__getitem__)
    return label, values[label]


def slowest_delay(rows):
    """The delay row whose ratio of ours to the kit's is greatest; no row or a row without a ratio fails."""
    if not rows:
        raise ReportError("no delay row to pick the slowest from")
    for row in rows:
        if row.ratio is None or row.ratio <= 0:
            raise ReportError(f"{row.cell} {row.figure} {row.condition}: no ratio of ours to the kit's")
    return max(rows, key=lambda row: row.ratio)


def paired(ours, kit):
    """Labels of both sides in order, ours first; a label on one side only keeps an empty other side."""
    labels = list(ours) + [label for label in kit if label not in ours]
    return [(label, ours.get(label), kit.get(label)) for label in labels]


# ----------------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------------
def number(value):
    return "" if value is None else f"{value:.6g}"


def csv_text(rows):
    check(rows)
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(HEADER)
    for row in rows:
        writer.writerow([row.cell, row.kit_cell, row.figure, row.condition, number(row.ours), number(row.kit),
                         row.unit, row.run])
    return stream.getvalue()


def read_csv(path):
    """Rows of a comparison CSV; a wrong header, an unread number or a missing field fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no comparison CSV")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != ",".join(HEADER):
        raise ReportError(f"{path}: the header is not '{','.join(HEADER)}'")
    rows = []
    for number_, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(HEADER):
            raise ReportError(f"{path}:{number_}: {len(fields)} fields, not {len(HEADER)}")
        values = []
        for name in ("ours", "kit"):
            text = fields[HEADER.index(name)]
            try:
                values.append(float(text) if text else None)
            except ValueError:
                raise ReportError(f"{path}:{number_}: {name} '{text}' is not a number") from None
        cell, kit_cell, figure, condition, _, _, unit, run = fields
        if not (cell and kit_cell and figure and unit and run):
            raise ReportError(f"{path}:{number_}: an empty name, unit or run")
        rows.append(Row(cell, kit_cell, figure, condition, values[0], values[1], unit, run))
    check(rows)
    return rows


def is_shifter(cell):
    try:
        return bool(record.get(cell).input_supply)
    except record.RecordError as error:
        raise ReportError(str(error)) from None


def check(rows):
    """Raise unless every row is once and every cell has the rows the datasheets read, on both sides."""
    seen = set()
    for row in rows:
        key = (row.cell, row.figure, row.condition)
        if key in seen:
            raise ReportError(f"{row.cell} {row.figure} {row.condition or '(no condition)'} is given twice")
        seen.add(key)
        if row.ours is None and row.kit is None:
            raise ReportError(f"{row.cell} {row.figure} {row.condition}: no value on either side")
        for value in (row.ours, row.kit):
            if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value)):
                raise ReportError(f"{row.cell} {row.figure} {row.condition}: value {value!r}")
    cells = dict.fromkeys(row.cell for row in rows)
    if not cells:
        raise ReportError("no rows")
    for cell in cells:
        for figure, condition in REQUIRED + (SHIFTER_REQUIRED if is_shifter(cell) else []):
            found = [row for row in rows if (row.cell, row.figure, row.condition) == (cell, figure, condition)]
            if not found:
                raise ReportError(f"{cell}: no row {figure} {condition}")
            if found[0].ours is None or found[0].kit is None:
                raise ReportError(f"{cell}: row {figure} {condition} lacks a side")


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def table(headers, body):
    """A simple reStructuredText table; the first column holds no blank cell."""
    if not body:
        raise ReportError(f"an empty table under {headers}")
    texts = [[str(cell) for cell in line] for line in body]
    if any(len(line) != len(headers) for line in texts):
        raise ReportError(f"a table row does not have {len(headers)} columns")
    widths = [max(len(headers[k]), *(len(line[k]) for line in texts)) for k in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{headers[k]:<{widths[k]}}" for k in range(len(headers))).rstrip(), rule]
    for line in texts:
        if not line[0]:
            raise ReportError("a table row has an empty first column")
        lines.append("  ".join(f"{line[k]:<{widths[k]}}" for k in range(len(headers))).rstrip())
    lines.append(rule)
    return lines


def shown(value, digits=3):
    if value is None:
        return "n/a"
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    places = max(0, digits - 1 - magnitude)
    return f"{value:.{places}f}"


def ratio_text(row):
    return "n/a" if row.ratio is None else f"{row.ratio:.2f}"


def section(number_, title):
    heading = f"{number_}. {title}"
    return ["", heading, "-" * len(heading), ""]
