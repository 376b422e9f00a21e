import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..errors import InputError, MeasurementError
from ..logic import power_group
from . import settings

FOLDER = Path("tests") / "cases" / "fixed_points"
COLUMNS = ["table", "output", "related_pin", "timing_sense", "when", "slew_ps", "load_ff", "direct", "unit", "found_by"]
TIME_TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
               "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}
POWER_TABLES = {"rise_power": "rise", "fall_power": "fall"}
UNITS = {"ps": 1e-12, "fJ": 1e-15}


@dataclass(frozen=True)
class FixedPoint:
    line: int
    table: str
    output: str
    related_pin: str
    timing_sense: str
    when: str
    slew_s: float
    load_f: float
    direct: float
    unit: str
    found_by: str

    @property
    def is_time(self):
        return self.table in TIME_TABLES

    @property
    def edge(self):
        return TIME_TABLES[self.table][0] if self.is_time else POWER_TABLES[self.table]

    @property
    def group(self):
        if self.is_time:
            return f"{self.output}/{self.related_pin}/{self.timing_sense}"
        return power_group(self.output, self.related_pin, self.when)


def path_of(root, corner_name, library, cell_name):
    return Path(root) / FOLDER / corner_name / library / f"{cell_name}.csv"


# READER

def read(path, cell):
    path = Path(path)
    if not path.exists():
        raise InputError(path, None, "missing fixed-point file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        rows = [(reader.line_num, row) for row in reader]
    if not rows:
        raise InputError(path, 1, "empty file, expected the header " + ",".join(COLUMNS))
    header = [text.strip() for text in rows[0][1]]
    if header != COLUMNS:
        raise InputError(path, 1, f"header is {','.join(header)}, expected {','.join(COLUMNS)}")
    if len(rows) == 1:
        raise InputError(path, 1, "no point below the header")
    points = []
    seen = {}
    for line, row in rows[1:]:
        point = read_row(path, line, row, cell)
        key = (point.table, point.output, point.related_pin, point.timing_sense, point.when,
               settings.number(point.slew_s), settings.number(point.load_f))
        if key in seen:
            raise InputError(path, line, f"the point of line {seen[key]} again")
        seen[key] = line
        points.append(point)
    return points


def read_row(path, line, row, cell):
    if len(row) != len(COLUMNS):
        raise InputError(path, line, f"{len(row)} columns, expected {len(COLUMNS)}")
    values = dict(zip(COLUMNS, (text.strip() for text in row)))
    table = values["table"]
    if table not in TIME_TABLES and table not in POWER_TABLES:
        raise InputError(path, line, f"unknown table {table!r}, expected one of {', '.join([*TIME_TABLES, *POWER_TABLES])}")
    unit = "ps" if table in TIME_TABLES else "fJ"
    if values["unit"] != unit:
        raise InputError(path, line, f"unit {values['unit']!r} does not fit {table}, which is in {unit}")
    slew = number(path, line, values, "slew_ps", positive=True) * 1e-12
    load = number(path, line, values, "load_ff", positive=True) * 1e-15
    direct = number(path, line, values, "direct", positive=table.endswith("_transition")) * UNITS[unit]
    if not values["found_by"]:
        raise InputError(path, line, "found_by is empty")

    # FIGURE OF THE CELL
    output, related = values["output"], values["related_pin"]
    if output not in cell.outputs:
        raise InputError(path, line, f"{cell.name} has no output {output!r}, its outputs are {', '.join(cell.outputs)}")
    if related not in cell.inputs:
        raise InputError(path, line, f"{cell.name} has no input {related!r}, its inputs are {', '.join(cell.inputs)}")
    states = logic.side_states(cell.expression(output), cell.inputs, related)
    if table in TIME_TABLES:
        senses = sorted({state.sense for state in states})
        if values["timing_sense"] not in senses:
            raise InputError(path, line, f"{output} from {related} has no timing sense {values['timing_sense']!r}, "
                             f"only {', '.join(senses)}")
        if values["when"]:
            raise InputError(path, line, f"{table} is a timing table, so when stays empty")
    else:
        whens = [state.when for state in states]
        if values["when"] not in whens:
            shown = ", ".join(repr(when) for when in whens)
            raise InputError(path, line, f"{output} from {related} has no side state when {values['when']!r}, only {shown}")
        if values["timing_sense"]:
            raise InputError(path, line, f"{table} is a power table, so timing_sense stays empty")
    return FixedPoint(line, table, output, related, values["timing_sense"], values["when"], slew, load, direct,
                      unit, values["found_by"])


def number(path, line, values, column, positive):
    try:
        value = float(values[column])
    except ValueError:
        raise InputError(path, line, f"{column} {values[column]!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(path, line, f"{column} {values[column]!r} is not finite")
    if positive and value <= 0:
        raise InputError(path, line, f"{column} {values[column]!r} is not positive")
    return value


# ARCS OF A POINT

def arcs_of(point, arcs):
    chosen = [arc for arc in arcs if arc.output == point.output and arc.related == point.related_pin
              and arc.output_edge == point.edge
              and (arc.sense == point.timing_sense if point.is_time else arc.when == point.when)]
    if not chosen:
        raise MeasurementError(f"line {point.line}: no arc gives {point.table} of {point.group}")
    return chosen
