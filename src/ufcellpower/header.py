import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .errors import InputError

OWN_PREFIX = "ufc_"
SLEW_REFERENCE = "inv_1"
OWN_LEAST_LOAD_F = 0.5e-15
OWN_LOAD_POINTS = 7

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
WAVEFORM_GROUP = "normalized_driver_waveform"
KEPT_GROUPS = TEMPLATE_GROUPS + (WAVEFORM_GROUP,)
INPUT_POWER_VARIABLE = "input_transition_time"

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
VALUES_PATTERN = re.compile(r'\bvalues\s*\((?:[^()"]|"[^"]*")*\)\s*;?')
UNIT_PATTERN = re.compile(r"^\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumkM]?)(s|V|A|W|ohm)\s*$")


@dataclass(frozen=True)
class CellGrid:
    cell: str
    line: int
    output: str
    index_1: tuple
    index_2: tuple
    max_capacitance: float
    delay_template: str
    power_template: str


@dataclass(frozen=True)
class KitTemplate:
    group: str
    name: str
    variables: tuple


@dataclass(frozen=True)
class KitHeader:
    path: Path
    name: str
    technology: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate_from_library: float
    default_max_transition: float
    templates: dict
    waveform_template: str
    waveform_template_group: str
    driver_waveform_group: str
    grids: dict
    slew_reference: str
    input_templates: tuple = ()

    @property
    def time_s(self):
        return unit_scale(self.units["time_unit"], "s")

    @property
    def voltage_v(self):
        return unit_scale(self.units["voltage_unit"], "V")

    @property
    def leakage_w(self):
        return unit_scale(self.units["leakage_power_unit"], "W")

    @property
    def capacitance_f(self):
        value, unit = self.capacitive_load_unit
        return value * capacitance_scale(unit)

    @property
    def energy_j(self):
        return self.voltage_v * self.capacitance_f

    @property
    def delay_template(self):
        return self.templates[self.grids[self.slew_reference].delay_template]

    @property
    def power_template(self):
        return self.templates[self.grids[self.slew_reference].power_template]

    @property
    def input_power_template(self):
        # Asked only of a cell with steady toggles, so a header without the template fails that cell alone
        if len(self.input_templates) != 1:
            found = ", ".join(self.input_templates) or "none"
            raise InputError(self.path, None, f"expected one power_lut_template on {INPUT_POWER_VARIABLE} alone "
                             f"for input-pin internal power, found {found}")
        return self.templates[self.input_templates[0]]

    def grid(self, cell):
        name = self.slew_reference if is_own(cell) else cell
        if name not in self.grids:
            raise KeyError(f"cell {cell} was not read from {self.path}")
        return self.grids[name]

    def slews_s(self, cell):
        return tuple(value * self.time_s for value in self.grid(cell).index_1)

    def loads_f(self, cell):
        if is_own(cell):
            raise ValueError(f"own cell {cell} has no kit load index, its loads come from own_loads_f")
        return tuple(value * self.capacitance_f for value in self.grid(cell).index_2)

    def max_capacitance_f(self, cell):
        if is_own(cell):
            raise ValueError(f"own cell {cell} has no kit max_capacitance")
        return self.grid(cell).max_capacitance * self.capacitance_f


def is_own(cell):
    return cell.startswith(OWN_PREFIX)


def own_loads_f(max_capacitance_f):
    if not max_capacitance_f > OWN_LEAST_LOAD_F:
        raise ValueError(f"max_capacitance {max_capacitance_f!r} F is not above {OWN_LEAST_LOAD_F!r} F")
    ratio = (max_capacitance_f / OWN_LEAST_LOAD_F) ** (1.0 / (OWN_LOAD_POINTS - 1))
    loads = [OWN_LEAST_LOAD_F * ratio**step for step in range(OWN_LOAD_POINTS)]
    loads[-1] = max_capacitance_f
    return tuple(loads)


def unit_scale(text, base):
    match = UNIT_PATTERN.match(str(text))
    if not match or match.group(3) != base:
        raise ValueError(f"cannot read unit '{text}' as a multiple of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def capacitance_scale(unit):
    match = re.fullmatch(r"\s*([fpnu]?)f\s*", str(unit).lower())
    if not match:
        raise ValueError(f"cannot read capacitive load unit '{unit}'")
    return PREFIXES[match.group(1)]


# TEXT SCANNING

def group_end(text, start, path):
    # Braces inside strings and comments do not count.
    depth = 0
    position = text.index("{", start)
    size = len(text)
    while position < size:
        char = text[position]
        if char == '"':
            position = text.find('"', position + 1)
            if position < 0:
                break
        elif text.startswith("/*", position):
            position = text.find("*/", position + 2)
            if position < 0:
                break
            position += 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    raise InputError(path, line_of(text, start), "group is not closed")


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def cell_start(text, cell):
    # str.find first, because a line-anchored regex over the whole 12 MB file takes 0.1 s per cell.
    before = re.compile(r'(?:^|\n)[ \t]*cell\s*\(\s*"?$')
    after = re.compile(r'"?\s*\)\s*\{')
    position = text.find(cell)
    while position >= 0:
        opening = before.search(text, max(0, position - 40), position)
        if opening and after.match(text, position + len(cell)):
            return text.index("cell", opening.start(), position)
        position = text.find(cell, position + 1)
    return None


def without_values(block):
    # Table values are never read. Blanking them keeps their line breaks and makes parsing ten times faster.
    return VALUES_PATTERN.sub(lambda match: "\n" * match.group(0).count("\n"), block)


def kept_groups(text, path):
    pattern = re.compile(r'^[ \t]*(' + "|".join(KEPT_GROUPS) + r')\s*\(\s*"?([^")]*?)"?\s*\)', re.MULTILINE)
    groups = []
    for match in pattern.finditer(text):
        end = group_end(text, match.start(), path)
        groups.append((match.group(1), match.group(2), dedent(text[match.start():end])))
    return groups


def dedent(block):
    lines = block.splitlines()
    margin = min(len(line) - len(line.lstrip()) for line in lines if line.strip())
    return "\n".join(line[margin:].rstrip() for line in lines)


# READER

def read_header(kit, corner, cells):
    path = Path(kit.header_liberty(corner.header))
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read the kit header: {error.strerror}")

    # library header
    first_cell = re.search(r"^[ \t]*cell\s*\(", text, re.MULTILINE)
    head = text[:first_cell.start()] if first_cell else text
    if not re.match(r"\s*library\s*\(", head):
        raise InputError(path, 1, "no library group before the first cell")

    reference = f"{kit.header_prefix}__{SLEW_REFERENCE}"
    wanted = [reference] + [cell for cell in dict.fromkeys(cells) if not is_own(cell) and cell != reference]

    # reduced text with origin lines
    pieces = [head]
    origins = [(1, 1)]
    reduced_lines = head.count("\n")
    cell_lines = {}
    for cell in wanted:
        start = cell_start(text, cell)
        if start is None:
            raise InputError(path, None, f"cell {cell} is not in the kit header")
        end = group_end(text, start, path)
        cell_lines[cell] = line_of(text, start)
        origins.append((reduced_lines + 1, cell_lines[cell]))
        pieces.append(without_values(text[start:end]) + "\n")
        reduced_lines += pieces[-1].count("\n")
    pieces.append("}\n")

    try:
        library = parse_liberty("".join(pieces))
    except Exception as error:
        reduced_line = getattr(error, "line_num", 0) + 1
        start, origin = max(item for item in origins if item[0] <= reduced_line)
        raise InputError(path, origin + reduced_line - start, f"cannot parse the kit header: {error}")

    # header items
    def item(name, kind=None):
        values = library.get_attributes(name)
        if len(values) != 1:
            raise InputError(path, None, f"expected one '{name}' in the library header, found {len(values)}")
        value = values[0]
        if kind is float:
            if not isinstance(value, (int, float)):
                raise InputError(path, None, f"'{name}' is not a number: {value}")
            return float(value)
        return getattr(value, "value", value)

    technology = item("technology")
    if isinstance(technology, list) and len(technology) == 1:
        technology = getattr(technology[0], "value", technology[0])
    load_unit = item("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise InputError(path, None, f"capacitive_load_unit is not (value, unit): {load_unit}")
    load_unit = (float(load_unit[0]), str(getattr(load_unit[1], "value", load_unit[1])))

    # units
    units = {name: str(item(name)) for name in UNITS}
    try:
        for name, base in zip(UNITS, ("s", "V", "A", "W", "ohm")):
            unit_scale(units[name], base)
        capacitance_scale(load_unit[1])
    except ValueError as error:
        raise InputError(path, None, str(error))

    # driver waveform and the template it names
    groups = kept_groups(head, path)
    waveforms = [(name, block) for kind, name, block in groups if kind == WAVEFORM_GROUP]
    if len(waveforms) != 1:
        raise InputError(path, None, f"expected one {WAVEFORM_GROUP} group, found {len(waveforms)}")
    waveform_name, waveform = waveforms[0]
    waveform_templates = [block for kind, name, block in groups if kind in TEMPLATE_GROUPS and name == waveform_name]
    if len(waveform_templates) != 1:
        raise InputError(path, None, f"{WAVEFORM_GROUP} names template {waveform_name}, "
                         f"defined {len(waveform_templates)} times in the header")

    # template variables
    templates = {}
    for group in library.groups:
        if group.group_name in TEMPLATE_GROUPS:
            name = str(group.args[0]).strip('"')
            variables = tuple(
                str(getattr(group.get(key), "value", group.get(key))).strip('"')
                for key in ("variable_1", "variable_2", "variable_3") if group.get(key) is not None
            )
            templates[name] = KitTemplate(group.group_name, name, variables)

    # input-pin power template
    input_templates = tuple(
        template.name for template in templates.values()
        if template.group == "power_lut_template" and template.variables == (INPUT_POWER_VARIABLE,)
    )

    # cell grids
    grids = {}
    for cell in wanted:
        grids[cell] = read_grid(library, cell, cell_lines[cell], path)
        for template in (grids[cell].delay_template, grids[cell].power_template):
            if template not in templates:
                raise InputError(path, cell_lines[cell], f"cell {cell} uses template {template}, not in the header")
            if len(templates[template].variables) != 2:
                raise InputError(path, cell_lines[cell], f"template {template} of cell {cell} has "
                                 f"{len(templates[template].variables)} variables where its tables have two indexes")

    return KitHeader(
        path=path,
        name=str(library.args[0]).strip('"'),
        technology=str(technology),
        units=units,
        capacitive_load_unit=load_unit,
        thresholds={name: item(name, float) for name in THRESHOLDS},
        slew_derate_from_library=item("slew_derate_from_library", float),
        default_max_transition=item("default_max_transition", float),
        templates=templates,
        waveform_template=waveform_name,
        waveform_template_group=waveform_templates[0],
        driver_waveform_group=waveform,
        grids=grids,
        slew_reference=reference,
        input_templates=input_templates,
    )


def read_grid(library, cell, line, path):
    group = library.get_groups("cell", cell)[0]
    outputs = [pin for pin in group.get_groups("pin") if str(pin.get("direction", "")).strip('"') == "output"]
    if len(outputs) != 1:
        raise InputError(path, line, f"cell {cell} has {len(outputs)} output pins, expected one")
    pin = outputs[0]
    output = str(pin.args[0]).strip('"')

    capacitance = pin.get_attributes("max_capacitance")
    if len(capacitance) != 1 or not isinstance(capacitance[0], (int, float)):
        raise InputError(path, line, f"cell {cell} pin {output} has no single numeric max_capacitance")

    indexes = set()
    delay_templates = set()
    for timing in pin.get_groups("timing"):
        for table_name in TIMING_TABLES:
            for table in timing.get_groups(table_name):
                delay_templates.add(str(table.args[0]).strip('"'))
                if "index_1" not in table or "index_2" not in table:
                    raise InputError(path, line, f"cell {cell} {table_name} has no explicit index_1 and index_2")
                indexes.add((index(table, "index_1", path, line), index(table, "index_2", path, line)))
    if not indexes:
        raise InputError(path, line, f"cell {cell} pin {output} has no timing tables")
    if len(indexes) > 1:
        raise InputError(path, line, f"cell {cell} timing tables disagree on their index")
    if len(delay_templates) != 1:
        raise InputError(path, line, f"cell {cell} timing tables use templates {sorted(delay_templates)}")

    power_templates = {
        str(table.args[0]).strip('"')
        for power in pin.get_groups("internal_power")
        for table in power.get_groups("rise_power") + power.get_groups("fall_power")
    }
    if len(power_templates) != 1:
        raise InputError(path, line, f"cell {cell} power tables use templates {sorted(power_templates)}")

    index_1, index_2 = indexes.pop()
    return CellGrid(
        cell=cell,
        line=line,
        output=output,
        index_1=index_1,
        index_2=index_2,
        max_capacitance=float(capacitance[0]),
        delay_template=delay_templates.pop(),
        power_template=power_templates.pop(),
    )


def index(table, name, path, line):
    values = table.get_attributes(name)
    if len(values) != 1 or not isinstance(values[0], list) or len(values[0]) != 1:
        raise InputError(path, line, f"{table.group_name} {name} is not one quoted list")
    text = str(getattr(values[0][0], "value", values[0][0]))
    try:
        return tuple(float(value) for value in text.split(","))
    except ValueError:
        raise InputError(path, line, f"{table.group_name} {name} is not a list of numbers: {text}")


@dataclass(frozen=True)
class Target:
    cells: object
    cell: object
    corner: object
    kit: object
    header: KitHeader

    @property
    def library(self):
        return self.cells.libraries[self.cell.library]

    @property
    def vdd(self):
        return self.corner.supply[self.library.supply]


def load_target(root, cell_name, library, corner_name):
    from . import inputs
    from . import kit as kits
    root = Path(root)
    cells = inputs.load_cells(root / "inputs" / "cells.toml", root)
    corners = inputs.load_corners(root / "inputs" / "corners.toml", cells)
    cell = cells.get(cell_name, library)
    corner = corners.corner(corner_name)
    kit = kits.load_kit(cells.kit)
    return Target(cells, cell, corner, kit, read_header(kit, corner, [cell.name]))
