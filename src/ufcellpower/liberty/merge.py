import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import inputs
from ..errors import InputError
from ..header import group_end, line_of
from .misses import read_misses
from .table_checks import NUMBER, Group, check_library, first_argument
from .writer import COMMAND, GENERATED, corner_conditions, template_order

CELL_PATTERN = re.compile(r'^[ \t]*cell\s*\(\s*"([^"]+)"\s*\)\s*\{', re.MULTILINE)
LIBRARY_PATTERN = re.compile(r'^library\s*\(\s*"([^"]+)"\s*\)\s*\{', re.MULTILINE)
TEMPLATE_PATTERN = re.compile(r'^[ \t]*(lu_table_template|power_lut_template)\s*\(\s*"([^"]+)"\s*\)\s*\{',
                              re.MULTILINE)
CORNER_OPTION = re.compile(r"--corner\s+(\S+)")


@dataclass(frozen=True)
class HeaderTemplate:
    kind: str
    name: str
    text: str
    line: int


@dataclass(frozen=True)
class CellFile:
    path: Path
    notes: tuple
    command: str
    command_line: int
    header: tuple
    templates: tuple
    templates_at: int
    library: Group
    cell: str
    text: str


# PER-CELL FILES

def read_cell_file(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, None, "missing per-cell library")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, None, f"cannot read: {error}")

    # header comment
    if not text.startswith("/*") or "*/" not in text:
        raise InputError(path, 1, "no generated header comment")
    comment_end = text.index("*/") + 2
    lines = [(number, line.strip().lstrip("*").strip())
             for number, line in enumerate(text[2:comment_end - 2].splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line]
    if not lines or not lines[0][1].startswith(GENERATED):
        raise InputError(path, 1, "not a library written by ufcellpower")
    commands = [(number, line) for number, line in lines[1:] if line.startswith(COMMAND)]
    if len(commands) != 1:
        raise InputError(path, 1, f"{len(commands)} {COMMAND} lines in the header comment where one is written")
    notes = tuple(line for _, line in lines[1:] if not line.startswith(COMMAND))

    # library and its one cell
    body_start = comment_end + 1 if text[comment_end:comment_end + 1] == "\n" else comment_end
    library = LIBRARY_PATTERN.search(text, body_start)
    if not library:
        raise InputError(path, line_of(text, body_start), "no library group")
    cells = list(CELL_PATTERN.finditer(text, body_start))
    if len(cells) != 1:
        raise InputError(path, None, f"{len(cells)} cell groups where a per-cell library has one")
    start = text.rfind("\n", 0, cells[0].start()) + 1
    end = group_end(text, cells[0].start(), path)
    if text[end:].strip() != "}":
        raise InputError(path, line_of(text, end), "text after the cell group other than the library's end")
    parsed = check_library(text, path)

    header, templates, templates_at = header_parts(text, body_start, start, path)
    return CellFile(
        path=path,
        notes=notes,
        command=commands[0][1],
        command_line=commands[0][0],
        header=header,
        templates=templates,
        templates_at=templates_at,
        library=parsed,
        cell=cells[0].group(1),
        text=text[start:end].rstrip() + "\n",
    )


# The library header without its templates, as (line number, text), and the templates apart, since the
# cells of one library differ in the sizes of their tables and so in their templates
def header_parts(text, start, end, path):
    header = []
    templates = []
    templates_at = None
    position = start
    for match in TEMPLATE_PATTERN.finditer(text, start, end):
        first = text.rfind("\n", 0, match.start()) + 1
        closing = group_end(text, match.start(), path)
        after = text.find("\n", closing) + 1 or len(text)
        if text[closing:after].strip():
            raise InputError(path, line_of(text, closing), f"text follows {match.group(1)} {match.group(2)}")
        header += header_lines(text, position, first)
        templates_at = len(header) if templates_at is None else templates_at
        templates.append(HeaderTemplate(match.group(1), match.group(2), text[first:after], line_of(text, first)))
        position = after
    header += header_lines(text, position, end)
    if templates_at is None:
        raise InputError(path, line_of(text, start), "no table template in the library header")
    return tuple(header), tuple(templates), templates_at


def header_lines(text, start, end):
    first = line_of(text, start)
    return [(first + number, line) for number, line in enumerate(text[start:end].splitlines(keepends=True))]


# CORNER
# Each item that states the corner is checked against the corner list, so that a file of another corner is
# named whatever its place in the folder's order

def check_corner(cell, library, corner):
    expected = corner_conditions(library, corner)
    found = cell.library
    path = cell.path

    def differs(item, value, wanted, line):
        return InputError(path, line, f"{item} {value} where corner {corner.name} has {wanted}")

    def single(group, name):
        if group.count(name) != 1:
            raise InputError(path, group.line, f"{group.count(name)} {name} attributes where one is written")
        return group.attribute(name)

    def check_number(item, value, wanted, line):
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise InputError(path, line, f"{item} '{value}' is not a number")
        if float(value) != float(wanted):
            raise differs(item, value, wanted, line)

    def check_attribute(group, name, wanted, item):
        attribute = single(group, name)
        check_number(item, attribute.values[0], wanted, attribute.line)

    # corner name
    if first_argument(found) != expected.library:
        raise differs("library", first_argument(found), expected.library, found.line)
    conditions = [group for group in found.groups if group.name == "operating_conditions"]
    if len(conditions) != 1:
        raise InputError(path, found.line, f"{len(conditions)} operating_conditions groups where one is written")
    conditions = conditions[0]
    if first_argument(conditions) != expected.operating_conditions:
        raise differs("operating_conditions", first_argument(conditions), expected.operating_conditions,
                      conditions.line)
    default = single(found, "default_operating_conditions")
    if default.values[0] != expected.operating_conditions:
        raise differs("default_operating_conditions", default.values[0], expected.operating_conditions, default.line)
    option = CORNER_OPTION.search(cell.command)
    if option is None:
        raise InputError(path, cell.command_line, "the command in the header comment has no --corner")
    if option.group(1) != corner.name:
        raise differs("command --corner", option.group(1), corner.name, cell.command_line)

    # process, temperature, voltage
    for name, wanted in (("process", expected.process), ("temperature", expected.temperature),
                         ("voltage", expected.voltage)):
        check_attribute(found, f"nom_{name}", wanted, f"nom_{name}")
        check_attribute(conditions, name, wanted, f"operating_conditions {name}")
    maps = {}
    for attribute in found.attributes:
        if attribute.name != "voltage_map":
            continue
        if len(attribute.values) != 2 or attribute.values[0] in maps:
            raise InputError(path, attribute.line, f"voltage_map ({', '.join(attribute.values)}) is not "
                             "a rail of its own and its voltage")
        maps[attribute.values[0]] = attribute
    for rail, wanted in expected.voltage_maps:
        if rail not in maps:
            raise InputError(path, found.line, f"no voltage_map {rail} where corner {corner.name} has {wanted}")
        attribute = maps.pop(rail)
        check_number(f"voltage_map {rail}", attribute.values[1], wanted, attribute.line)
    if maps:
        rail, attribute = next(iter(maps.items()))
        raise differs(f"voltage_map {rail}", attribute.values[1], "none", attribute.line)

    # notes of the corner in the header comment
    if cell.notes != expected.notes:
        written, wanted = (" ".join(notes) or "no note" for notes in (cell.notes, expected.notes))
        raise InputError(path, 1, f"header comment says '{written}' where corner {corner.name} has '{wanted}'")


# MERGE

def first_difference(one, other):
    for index, (number, text) in enumerate(one):
        if index >= len(other) or other[index][1] != text:
            return number
    return one[-1][0] + 1 if one else None


def template_union(cells):
    union = {}
    for cell in cells:
        for template in cell.templates:
            seen = union.setdefault(template.name, (cell, template))
            if seen[1].kind != template.kind or seen[1].text.strip() != template.text.strip():
                raise InputError(cell.path, template.line,
                                 f"{template.kind} {template.name} differs from its definition in {seen[0].path}")
    return [template for _, template in (union[name] for name in sorted(union, key=template_order))]


def merge(files, out_path, misses_csv, library, corner):
    misses = read_misses(misses_csv)
    cells = [read_cell_file(path) for path in files]
    if not cells:
        raise ValueError("no per-cell libraries to merge")

    for cell in cells:
        check_corner(cell, library, corner)
    reference = cells[0]
    lines = [text for _, text in reference.header]
    seen = {}
    for cell in cells:
        if [text for _, text in cell.header] != lines:
            line = first_difference(cell.header, reference.header)
            raise InputError(cell.path, line, f"library header differs from {reference.path}")
        if cell.cell in seen:
            raise InputError(cell.path, None, f"cell {cell.cell} is also in {seen[cell.cell]}")
        seen[cell.cell] = cell.path
    templates = template_union(cells)

    for miss in misses:
        if (miss.library, miss.corner) != (library.name, corner.name) or miss.cell not in seen:
            continue
        raise InputError(
            misses_csv, miss.line,
            f"cell {miss.cell} is a miss of {miss.library} at {miss.corner}, yet {seen[miss.cell]} still holds it",
        )

    comment = ["/*", " * Merged by ufcellpower from its per-cell libraries. Do not edit."]
    comment += [f" * {note}" for note in reference.notes]
    comment.append(" */")
    at = reference.templates_at
    header = "".join(lines[:at] + [template.text for template in templates] + lines[at:])
    ordered = sorted(cells, key=lambda cell: cell.cell)
    text = "\n".join(comment) + "\n" + header + "\n".join(cell.text for cell in ordered) + "}\n"

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def merged_path(out_root, corner_name, library):
    return Path(out_root) / corner_name / f"ufcellpower_{library}.lib"


def merge_library(library, corner_name, liberty_root, out_root, misses_csv, root):
    root = Path(root)
    cells = inputs.load_cells(root / "inputs" / "cells.toml", root)
    corner = inputs.load_corners(root / "inputs" / "corners.toml", cells).corner(corner_name)
    if library not in cells.libraries:
        raise InputError(cells.path, None, f"no library {library}")
    folder = Path(liberty_root) / corner_name / library
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise InputError(folder, None, "no per-cell library to merge")
    out = merged_path(out_root, corner_name, library)
    merge(files, out, Path(misses_csv), cells.libraries[library], corner)
    return out
