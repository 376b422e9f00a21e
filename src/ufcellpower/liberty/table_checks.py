import math
import re
from dataclasses import dataclass, field

from ..errors import InputError

LOAD = "total_output_net_capacitance"
SLEW = "input_net_transition"
TRANSITION_TABLES = ("rise_transition", "fall_transition")
TIMING_TABLES = ("cell_rise", "cell_fall") + TRANSITION_TABLES
POWER_TABLES = ("rise_power", "fall_power")
INDEXES = ("index_1", "index_2", "index_3")
TABLE_ATTRIBUTES = INDEXES + ("values",)
PLACE_KEYS = ("cell", "pin", "related_pin", "when")
TEMPLATE_KINDS = {"lu_table_template": "an lu_table_template", "power_lut_template": "a power_lut_template"}

NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\[ \t]*\r?\n)
  | (?P<string>"[^"\n]*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)


# LIBERTY TEXT

@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Attribute:
    name: str
    values: tuple
    line: int


@dataclass
class Group:
    name: str
    args: tuple
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        found = [attribute for attribute in self.attributes if attribute.name == name]
        return found[0] if len(found) == 1 else None

    def count(self, name):
        return sum(attribute.name == name for attribute in self.attributes)


def tokens(text, path):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise InputError(path, line, f"cannot read the library at {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "string":
            yield Token(kind, match.group()[1:-1], line)
        elif kind in ("punctuation", "word"):
            yield Token(kind, match.group(), line)
        line += match.group().count("\n")
        position = match.end()


# Every attribute needs its semicolon, as render_library writes them, and every group must close. A file cut
# short or edited by hand is refused rather than read in part.
class Reader:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(tokens(text, path))
        self.position = 0
        self.end_line = text.count("\n") + 1

    def peek(self, text):
        if self.position >= len(self.tokens):
            return False
        token = self.tokens[self.position]
        return token.kind == "punctuation" and token.text == text

    def take(self, *kinds):
        expected = " or ".join(f"'{kind}'" if len(kind) == 1 else f"a {kind}" for kind in kinds)
        if self.position >= len(self.tokens):
            raise InputError(self.path, self.end_line, f"cannot read the library: it ends where {expected} is due")
        token = self.tokens[self.position]
        if token.kind not in kinds and not (token.kind == "punctuation" and token.text in kinds):
            shown = token.text if token.kind != "string" else f'"{token.text}"'
            raise InputError(self.path, token.line, f"cannot read the library: expected {expected}, found {shown}")
        self.position += 1
        return token

    def statements(self):
        items = []
        while self.position < len(self.tokens):
            items.append(self.statement())
        return items

    def statement(self):
        name = self.take("word")
        if self.take("(", ":").text == ":":
            value = self.take("string", "word")
            self.take(";")
            return Attribute(name.text, (value.text,), name.line)
        args = self.arguments()
        if not self.peek("{"):
            self.take(";")
            return Attribute(name.text, args, name.line)
        self.take("{")
        group = Group(name.text, args, name.line)
        while not self.peek("}"):
            if self.position >= len(self.tokens):
                raise InputError(self.path, name.line, f"cannot read the library: group {name.text} is not closed")
            item = self.statement()
            (group.groups if isinstance(item, Group) else group.attributes).append(item)
        self.take("}")
        return group

    def arguments(self):
        if self.peek(")"):
            self.take(")")
            return ()
        args = []
        while True:
            args.append(self.take("string", "word").text)
            if self.take(",", ")").text == ")":
                return tuple(args)


# TABLES

# The parsed library group is returned, so that merge reads the header's conditions without parsing again
def check_library(text, path):
    if not text or not text.strip():
        raise InputError(path, None, "no library text")
    statements = Reader(text, path).statements()
    if len(statements) != 1 or not isinstance(statements[0], Group) or statements[0].name != "library":
        names = ", ".join(statement.name for statement in statements) or "nothing"
        raise InputError(path, None, f"expected one library group, found {names}")
    library = statements[0]
    templates = {kind: templates_of(library, path, kind) for kind in TEMPLATE_KINDS}
    cells = [group for group in library.groups if group.name == "cell"]
    if not cells:
        raise InputError(path, library.line, "the library has no cell")
    for cell in cells:
        name = first_argument(cell)
        tables = list(lookup_tables(cell, {"cell": name}))
        if not tables:
            raise InputError(path, cell.line, f"cell {name} has no lookup table")
        for table, place in tables:
            template = table_template(table, place, templates, path)
            # Timing tables always pair slew and load, so only other tables may have one index
            if table.name not in TIMING_TABLES and variable_count(template) == template.count("variable_1") == 1:
                check_line(table, place, path)
            else:
                check_table(table, place, template, path)
            check_template_size(table, place, template, path)
    return library


def first_argument(group):
    return group.args[0] if group.args else ""


def templates_of(library, path, kind):
    templates = {}
    for group in library.groups:
        if group.name != kind:
            continue
        name = first_argument(group)
        if name in templates:
            raise InputError(path, group.line, f"{kind} {name} is defined twice")
        templates[name] = group
    return templates


def lookup_tables(group, place):
    for child in group.groups:
        if any(child.count(name) for name in TABLE_ATTRIBUTES):
            yield child, place
            continue
        inner = {"cell": place["cell"], "pin": first_argument(child)} if child.name == "pin" else dict(place)
        for key in ("related_pin", "when"):
            attribute = child.attribute(key)
            if attribute is not None:
                inner[key] = attribute.values[0]
        yield from lookup_tables(child, inner)


def table_fault(table, place, path):
    where = " ".join(f"{key} {place[key]}" for key in PLACE_KEYS if key in place)

    def fault(message):
        return InputError(path, table.line, f"{where}: {table.name} {message}")
    return fault


def variable_count(template):
    return sum(template.count(f"variable_{number}") for number in (1, 2, 3))


def table_template(table, place, templates, path):
    kind = "power_lut_template" if table.name in POWER_TABLES else "lu_table_template"
    name = first_argument(table)
    template = templates[kind].get(name)
    if template is None:
        fault = table_fault(table, place, path)
        raise fault(f"uses template '{name}', which is not {TEMPLATE_KINDS[kind]} of the library")
    return template


# ABC's Liberty reader in Yosys aborts on a table whose index length differs from its template's
def check_template_size(table, place, template, path):
    fault = table_fault(table, place, path)
    name = first_argument(table)
    for key in INDEXES:
        own = len(index(table, key, fault)) if table.count(key) else 0
        declared = template_points(template, key, fault)
        if own != declared:
            has = f"has {own} points on {key}" if own else f"has no {key}"
            declared = f"{declared} points" if declared else f"no {key}"
            raise fault(f"{has} where its template {name} has {declared}")


def template_points(template, key, fault):
    if not template.count(key):
        return 0
    return len(quoted_numbers(template, key, fault, f"uses template {first_argument(template)}, which has",
                              f"uses template {first_argument(template)}, whose "))


# A table on a template of one variable has one index and one row of values
def check_line(table, place, path):
    fault = table_fault(table, place, path)
    for name in ("index_2", "index_3"):
        if table.count(name):
            raise fault(f"has an {name}, and its template {first_argument(table)} has one variable")
    index_1 = index(table, "index_1", fault)
    if table.count("values") != 1:
        raise fault(f"has {table.count('values')} values attributes")
    rows = table.attribute("values").values
    if len(rows) != 1:
        raise fault(f"has {len(rows)} rows of values where a table of one index has one")
    fields = [item.strip() for item in rows[0].split(",")]
    if len(fields) != len(index_1):
        raise fault(f"has {len(fields)} values where index_1 has {len(index_1)}")
    for column, item in enumerate(fields):
        if not finite(item):
            raise fault(f"value '{item}' at index_1 {index_1[column]} is not a finite number")


def check_table(table, place, template, path):
    fault = table_fault(table, place, path)

    if table.count("index_3"):
        raise fault("has an index_3, and only tables of two indexes are checked")
    index_1 = index(table, "index_1", fault)
    index_2 = index(table, "index_2", fault)
    load_first = load_on_index_1(table, template, fault) if table.name in TIMING_TABLES else None

    def slew_and_load(row, column):
        return (index_2[column], index_1[row]) if load_first else (index_1[row], index_2[column])

    def point(row, column):
        if load_first is None:
            return f"index_1 {index_1[row]}, index_2 {index_2[column]}"
        return "slew {}, load {}".format(*slew_and_load(row, column))

    # values fill the index
    if table.count("values") != 1:
        raise fault(f"has {table.count('values')} values attributes")
    rows = table.attribute("values").values
    if len(rows) != len(index_1):
        raise fault(f"has {len(rows)} rows of values where index_1 has {len(index_1)}")
    written = []
    for row, text in enumerate(rows):
        fields = [item.strip() for item in text.split(",")]
        if len(fields) != len(index_2):
            raise fault(f"has {len(fields)} values in row {row + 1} where index_2 has {len(index_2)}")
        for column, item in enumerate(fields):
            if not finite(item):
                raise fault(f"value '{item}' at {point(row, column)} is not a finite number")
        written.append(fields)
    if load_first is None:
        return

    # transitions positive
    if table.name in TRANSITION_TABLES:
        for row, fields in enumerate(written):
            for column, item in enumerate(fields):
                if float(item) <= 0:
                    raise fault(f"is {item} at {point(row, column)}, and a transition must be positive")

    # no fall with load
    if load_first:
        curves = [(slew, list(zip(index_1, [fields[column] for fields in written])))
                  for column, slew in enumerate(index_2)]
    else:
        curves = [(slew, list(zip(index_2, fields))) for slew, fields in zip(index_1, written)]
    for slew, curve in curves:
        for (lighter, before), (load, value) in zip(curve, curve[1:]):
            if float(value) < float(before):
                raise fault(f"falls as the load rises at slew {slew}, from {before} at load {lighter} "
                            f"to {value} at load {load}")


def finite(text):
    return bool(NUMBER.fullmatch(text)) and math.isfinite(float(text))


def quoted_numbers(group, name, fault, lacking="has", owner=""):
    attribute = group.attribute(name)
    if attribute is None or len(attribute.values) != 1:
        raise fault(f"{lacking} no single quoted {name}")
    fields = [item.strip() for item in attribute.values[0].split(",")]
    for item in fields:
        if not finite(item):
            raise fault(f"{owner}{name} value '{item}' is not a finite number")
    return fields


def index(table, name, fault):
    fields = quoted_numbers(table, name, fault)
    for low, high in zip(fields, fields[1:]):
        if not float(high) > float(low):
            raise fault(f"{name} does not rise strictly from {low} to {high}")
    return fields


def load_on_index_1(table, template, fault):
    # The load axis comes from the template alone
    name = first_argument(table)
    if template.count("variable_3"):
        raise fault(f"uses template {name}, which has a variable_3")
    variables = tuple(
        template.attribute(key).values[0] if template.attribute(key) else None
        for key in ("variable_1", "variable_2")
    )
    if variables == (LOAD, SLEW):
        return True
    if variables == (SLEW, LOAD):
        return False
    if LOAD not in variables:
        raise fault(f"uses template {name}, which has no {LOAD} variable")
    other = variables[1] if variables[0] == LOAD else variables[0]
    raise fault(f"uses template {name}, which pairs {LOAD} with {other or 'nothing'}, not with {SLEW}")
