import math
from pathlib import Path

import jinja2

from .. import header as headers
from ..bench import completion, raw
from ..bench.raw import CELL_FILE, EDGES
from ..bench.session import input_digest
from ..bench.settings import read_transient
from ..errors import InputError
from .energy import point_energy, row_toggle_energy, short_circuit_energy
from .misses import read_misses
from .table_checks import check_library

TEMPLATE_DIR = Path(__file__).resolve().parents[3] / "templates"
TEMPLATE = "library.lib.j2"
SUPPLY_TOLERANCE = 1e-9


# PICKERS

def slowest_delay(tables):
    return pointwise_max(tables)


def largest_transition(tables):
    return pointwise_max(tables)


def pointwise_max(tables):
    tables = list(tables)
    if not tables:
        raise ValueError("no side state to pick from")
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables):
        raise ValueError("side state tables differ in shape")
    return [
        [max(table[row][column] for table in tables) for column in range(width)]
        for row, width in enumerate(shape)
    ]


# FORMATTING

def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"refusing to write {value!r}")
    text = format(value, ".10g")
    return "0" if text == "-0" else text


def number_list(values):
    return ", ".join(number(value) for value in values)


def library_name(library, corner):
    return f"ufcellpower_{library}_{corner}".replace("-", "_")


def table(template, index_1, index_2, values):
    return {
        "template": template,
        "index_1": number_list(index_1),
        "index_2": number_list(index_2),
        "rows": [number_list(row) for row in values],
    }


def line_table(template, index_1, values):
    return {
        "template": template,
        "index_1": number_list(index_1),
        "row": number_list(values),
    }


# CELL TABLES

def arc_grids(raw):
    slews = {slew: row for row, slew in enumerate(raw.slews_s)}
    loads = {load: column for column, load in enumerate(raw.loads_f)}
    grids = {}
    for point in raw.arcs:
        key = (point.output, point.related_pin, point.when, point.output_edge)
        grid = grids.setdefault(key, [[None] * len(loads) for _ in slews])
        grid[slews[point.slew_s]][loads[point.load_f]] = point
    return grids


def side_states(raw, output, pin):
    senses = {}
    for point in raw.arcs:
        if point.output == output and point.related_pin == pin:
            senses.setdefault(point.when, point.sense)
    return senses


def toggle_lines(raw):
    slews = {slew: row for row, slew in enumerate(raw.slews_s)}
    lines = {}
    for row in raw.toggles:
        line = lines.setdefault((row.pin, row.when, row.input_edge), [None] * len(slews))
        line[slews[row.slew_s]] = row
    return lines


def input_powers(raw, header, pin, lines, slews):
    states = sorted({when for toggle_pin, when, _ in lines if toggle_pin == pin})
    return [{
        "when": when,
        "tables": [
            (f"{edge}_power", line_table(header.input_power_template, slews,
                                         [row_toggle_energy(raw, row) / header.energy_j
                                          for row in lines[(pin, when, edge)]]))
            for edge in EDGES
        ],
    } for when in states]


def cell_context(raw, header):
    grids = arc_grids(raw)
    slews = [slew / header.time_s for slew in raw.slews_s]
    loads = [load / header.capacitance_f for load in raw.loads_f]

    def values(grid, measure):
        return [[measure(point) for point in row] for row in grid]

    outputs = []
    for output in raw.outputs:
        timings = []
        powers = []
        for pin in raw.inputs:
            states = side_states(raw, output, pin)
            # timing per sense
            for sense in sorted(set(states.values())):
                picked = {}
                for edge in EDGES:
                    chosen = [grids[(output, pin, when, edge)] for when in sorted(states) if states[when] == sense]
                    picked[f"cell_{edge}"] = slowest_delay(
                        values(grid, lambda point: point.delay_s / header.time_s) for grid in chosen)
                    picked[f"{edge}_transition"] = largest_transition(
                        values(grid, lambda point: point.transition_s / header.time_s) for grid in chosen)
                timings.append({
                    "related_pin": pin,
                    "sense": sense,
                    "tables": [
                        (name, table(header.delay_template, slews, loads, picked[name]))
                        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                    ],
                })
            # internal power per side state
            for when in sorted(states):
                powers.append({
                    "related_pin": pin,
                    "when": when,
                    "tables": [
                        (f"{edge}_power", table(
                            header.power_template, slews, loads,
                            values(grids[(output, pin, when, edge)],
                                   lambda point: point_energy(raw, point) / header.energy_j)))
                        for edge in EDGES
                    ],
                    "short_circuit": [
                        (f"{edge}_power", table(
                            header.power_template, slews, loads,
                            values(grids[(output, pin, when, edge)],
                                   lambda point: short_circuit_energy(raw.vdd, point.short_circuit_charge_c)
                                   / header.energy_j)))
                        for edge in EDGES
                    ],
                })
        outputs.append({
            "name": output,
            "function": raw.function[output].strip(),
            "max_capacitance": number(raw.max_capacitance_f / header.capacitance_f),
            "powers": powers,
            "timings": timings,
        })

    # leakage and input pins
    leakages = [(state.when, state.power_w / header.leakage_w) for state in raw.leakage.values()]
    lines = toggle_lines(raw)
    inputs = []
    for pin in raw.inputs:
        caps = raw.pin_caps[pin]
        rise = caps.rise_capacitance_f / header.capacitance_f
        fall = caps.fall_capacitance_f / header.capacitance_f
        inputs.append({
            "name": pin,
            "capacitance": number((rise + fall) / 2),
            "rise_capacitance": number(rise),
            "fall_capacitance": number(fall),
            "powers": input_powers(raw, header, pin, lines, slews),
        })
    return {
        "name": raw.cell,
        "area": None if raw.area_um2 is None else number(raw.area_um2),
        "leakages": [(when, number(value)) for when, value in leakages],
        "cell_leakage_power": number(sum(value for _, value in leakages) / len(leakages)),
        "inputs": inputs,
        "outputs": outputs,
    }


# LIBRARY

def check_raw(raw, corner, library, supply):
    path = raw.path(CELL_FILE)
    expected = {
        "library": library.name,
        "corner": corner.name,
        "process": corner.process,
    }
    for key, value in expected.items():
        if getattr(raw, key) != value:
            raise InputError(path, None, f"{key} is {getattr(raw, key)}, expected {value}")
    if not math.isclose(raw.vdd, supply, rel_tol=SUPPLY_TOLERANCE):
        raise InputError(path, None, f"vdd is {raw.vdd!r} V, corner {corner.name} gives {supply!r} V")
    if raw.temperature != float(corner.temperature):
        raise InputError(path, None, f"temperature is {raw.temperature!r}, corner {corner.name} gives {corner.temperature!r}")


def comment_lines(generator, corner):
    if not generator or "\n" in generator or "*/" in generator:
        raise ValueError(f"generator command cannot go into a comment: {generator!r}")
    lines = ["Generated by ufcellpower from its own ngspice results. Do not edit.", f"Command: {generator}"]
    note = getattr(corner, "outside_model_range", None)
    if note:
        lines.append(note.strip().rstrip(".") + ".")
    return lines


def render_library(raw, header, corner, library, generator):
    if header.name != corner.header:
        raise ValueError(f"kit header {header.name} is not the header {corner.header} of corner {corner.name}")
    if library.supply not in corner.supply:
        raise ValueError(f"corner {corner.name} has no {library.supply} supply for library {library.name}")
    supply = float(corner.supply[library.supply])
    check_raw(raw, corner, library, supply)
    condition = corner.name.replace("-", "_")
    context = {
        "comment": comment_lines(generator, corner),
        "name": library_name(library.name, corner.name),
        "technology": header.technology,
        "units": list(header.units.items()),
        "capacitive_load_unit": (number(header.capacitive_load_unit[0]), header.capacitive_load_unit[1]),
        "thresholds": [(name, number(value)) for name, value in header.thresholds.items()],
        "slew_derate_from_library": number(header.slew_derate_from_library),
        "default_max_transition": number(header.default_max_transition),
        "nom_process": number(1),
        "nom_voltage": number(supply),
        "nom_temperature": number(corner.temperature),
        "condition": condition,
        "voltage_maps": [("VPWR", number(supply)), ("VPB", number(supply)), ("VGND", number(0)), ("VNB", number(0))],
        "template_groups": list(header.template_groups),
        "driver_waveform": header.driver_waveform_group,
        "cell": cell_context(raw, header),
    }
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        autoescape=False,
    )
    return environment.get_template(TEMPLATE).render(context)


def write_library(raw, header, corner, library, out_path, generator):
    text = render_library(raw, header, corner, library, generator)
    out_path = Path(out_path)
    check_library(text, out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def write_cell(root, cell_name, library, corner_name, raw_root, out_root, misses_csv):
    target = headers.load_target(root, cell_name, library, corner_name)
    folder = Path(raw_root) / library / corner_name / cell_name
    record = completion.read_record(folder)
    results = raw.read_raw(folder)
    settings = read_transient(Path(root) / "inputs" / "transient.toml")
    completion.check_record(record, folder, results, input_digest(root, target, settings))
    out = Path(out_root) / corner_name / library / f"{cell_name}.lib"
    if record["verdict"] == completion.MISS:
        # A cell that missed is left out, and only a listed miss may be left out quietly
        listed = [miss for miss in read_misses(misses_csv)
                  if (miss.library, miss.corner, miss.cell) == (library, corner_name, cell_name)]
        if not listed:
            raise InputError(folder / completion.RECORD_FILE, None,
                             f"the characterisation missed, {record['misses'][0]}; list {cell_name} in "
                             f"{misses_csv} and signoff/pending, or it stays an error")
        if out.exists():
            out.unlink()
        return None, record["misses"]
    generator = f"ufcellpower write --library {library} --corner {corner_name} {cell_name}"
    write_library(results, target.header, target.corner, target.library, out, generator)
    return out, []
