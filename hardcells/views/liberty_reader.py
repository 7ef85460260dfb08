"""A small reader of Liberty text: groups, simple and complex attributes, tables and units."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<line_comment>//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<open_string>")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?![/*]))+)
  | (?P<stray>.)
""", re.VERBOSE | re.DOTALL)


class LibertyError(Exception):
    def __init__(self, message, line=None, path=None):
        self.message, self.line, self.path = message, line, path
        where = ":".join(str(part) for part in (path, line) if part is not None)
        super().__init__(f"{where}: {message}" if where else message)


class Group:
    def __init__(self, kind, names, line, parent=None):
        self.kind = kind
        self.names = names
        self.line = line
        self.parent = parent
        self.attributes = {}
        self.complex = {}
        self.groups = []
        self.lines = {}  # attribute name: line of its (first) statement
        self.argument_lines = {}  # complex attribute name: [line of each argument, one list a statement]

    def __repr__(self):
        return f"<{self.kind} ({', '.join(self.names)}) at line {self.line}>"

    @property
    def name(self):
        return self.names[0] if self.names else ""

    @property
    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        if group.kind != "library":
            raise LibertyError(f"{self!r} lies in no library group", self.line)
        return group

    def line_of(self, name):
        return self.lines.get(name, self.line)

    def get(self, name, default=None):
        return self.attributes.get(name, default)

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no {name}", self.line)
        return _number(self.attributes[name], self.line_of(name), name)

    def first(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or name in group.names):
                return group
        what = f"{kind} ({name})" if name is not None else kind
        raise LibertyError(f"{self.kind} ({self.name}) has no {what} group", self.line)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def cell(self, name):
        if self.kind != "library":
            raise LibertyError(f"cell() asked of a {self.kind} group, not of the library", self.line)
        return self.first("cell", name)


class Table:
    def __init__(self, axes, values, group=None, template=None):
        self.axes = axes  # {variable: index}, in the template's order
        self.values = values
        self.group = group
        self.template = template  # None for a scalar table

    def __repr__(self):
        return f"<Table {list(self.axes)} {self.values.shape}>"

    def at(self, **point):
        if set(point) != set(self.axes):
            raise LibertyError(f"a table on {list(self.axes)} was asked at {sorted(point)}")
        values = self.values
        for variable, grid in self.axes.items():
            values = _along_first_axis(values, grid, float(point[variable]))
        return float(values)


class Units(NamedTuple):
    time: float  # seconds per time_unit
    capacitance: float  # farads per capacitive_load_unit
    power: float  # watts per leakage_power_unit
    voltage: float  # volts per voltage_unit


# TEXT TO TREE
def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError("no such file", path=path) from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read the file: {error}", path=path) from None
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(error.message, error.line, path) from None


def parse(text):
    tokens = _tokens(text)
    if not tokens:
        raise LibertyError("no library group", 1)
    position, library = _statement(tokens, 0, None)
    if not isinstance(library, Group) or library.kind != "library":
        raise LibertyError("the file must hold one library group", tokens[0][2])
    if position < len(tokens):
        kind, value, line = tokens[position]
        if (kind, value) == ("punctuation", "}"):
            raise LibertyError("unbalanced }: no group is open here", line)
        raise LibertyError(f"{value!r} after the end of the library group", line)
    return library


def _tokens(text):
    tokens, line = [], 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match[0]
        if kind == "open_comment":
            raise LibertyError("comment is never closed", line)
        if kind == "open_string":
            raise LibertyError("string is never closed on its line", line)
        if kind == "stray":
            raise LibertyError(f"unexpected character {value!r}", line)
        if kind == "string":
            body = re.sub(r"\\[ \t\r]*\n", "", value[1:-1]).replace('\\"', '"')
            tokens.append(("string", body, line))
        elif kind in ("word", "punctuation"):
            tokens.append((kind, value, line))
        line += value.count("\n")
    return tokens


def _statement(tokens, position, parent):
    """Parse one statement at position; returns the next position and the group, or None for an attribute."""
    kind, name, line = tokens[position]
    if kind != "word":
        raise LibertyError(f"expected a name, found {name!r}", line)
    position += 1
    if position >= len(tokens):
        raise LibertyError(f"{name} ends the file with no value", line)
    marker = tokens[position][1] if tokens[position][0] == "punctuation" else None

    if marker == ":":
        position, words = position + 1, []
        while position < len(tokens) and tokens[position][:2] != ("punctuation", ";"):
            kind_, value, line_ = tokens[position]
            if kind_ == "punctuation" or (words and kind_ == "string") or (words and words[-1][0] == "string"):
                raise LibertyError(f"cannot read the value of {name}: {value!r}", line_)
            words.append((kind_, value))
            position += 1
        if position >= len(tokens):
            raise LibertyError(f"attribute {name} has no closing ;", line)
        if not words:
            raise LibertyError(f"attribute {name} has no value", line)
        if parent is None:
            raise LibertyError(f"attribute {name} outside the library group", line)
        if name in parent.attributes:
            raise LibertyError(f"attribute {name} given twice in {parent.kind} ({parent.name})", line)
        parent.attributes[name] = " ".join(value for _, value in words)
        parent.lines[name] = line
        return position + 1, None

    if marker == "(":
        position, arguments = _arguments(tokens, position + 1, name, line)
        if position >= len(tokens):
            raise LibertyError(f"{name} (...) ends the file", line)
        follow = tokens[position]
        if follow[:2] == ("punctuation", ";"):
            if parent is None:
                raise LibertyError(f"attribute {name} outside the library group", line)
            parent.complex.setdefault(name, []).append(tuple(value for value, _ in arguments))
            parent.argument_lines.setdefault(name, []).append([line_ for _, line_ in arguments])
            parent.lines.setdefault(name, line)
            return position + 1, None
        if follow[:2] == ("punctuation", "{"):
            names = [value for value, _ in arguments]
            group = Group(name, names, line, parent)
            position += 1
            while True:
                if position >= len(tokens):
                    raise LibertyError(f"group {name} ({', '.join(names)}) is never closed: unbalanced braces", line)
                if tokens[position][:2] == ("punctuation", "}"):
                    break
                position, child = _statement(tokens, position, group)
                if child is not None:
                    group.groups.append(child)
            return position + 1, group
        raise LibertyError(f"expected ; or {{ after {name} (...), found {follow[1]!r}", follow[2])

    found = tokens[position]
    raise LibertyError(f"expected : or ( after {name}, found {found[1]!r}", found[2])


def _arguments(tokens, position, name, line):
    arguments = []
    while True:
        if position >= len(tokens):
            raise LibertyError(f"{name} ( is never closed", line)
        kind, value, line_ = tokens[position]
        if (kind, value) == ("punctuation", ")") and not arguments:
            return position + 1, arguments
        if kind == "punctuation":
            raise LibertyError(f"cannot read the arguments of {name}: {value!r}", line_)
        arguments.append((value, line_))
        position += 1
        if position >= len(tokens):
            raise LibertyError(f"{name} ( is never closed", line)
        kind, value, line_ = tokens[position]
        if (kind, value) == ("punctuation", ")"):
            return position + 1, arguments
        if (kind, value) != ("punctuation", ","):
            raise LibertyError(f"expected , or ) in the arguments of {name}, found {value!r}", line_)
        position += 1


# NUMBERS AND TABLES
def _number(text, line, what):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise LibertyError(f"{what}: {text!r} is not a number", line)
    return float(text)


def _numbers(arguments, lines, what):
    return [_number(word, line, what) for argument, line in zip(arguments, lines)
            for word in re.split(r"[,\s]+", argument.strip()) if word]


def _complex_once(group, name):
    """(arguments, the line of each) of a complex attribute that may be given once, or None."""
    found = group.complex.get(name, [])
    if len(found) > 1:
        raise LibertyError(f"{name} given {len(found)} times in {group.kind} ({group.name})", group.line_of(name))
    return (found[0], group.argument_lines[name][0]) if found else None


def index(group, number):
    """index_NUMBER of a table or template group as an array; raises when absent or garbled."""
    found = _complex_once(group, f"index_{number}")
    if found is None:
        raise LibertyError(f"{group.kind} ({group.name}) has no index_{number}", group.line)
    return _checked_index(found, f"index_{number}", group.line_of(f"index_{number}"))


def _checked_index(found, name, line):
    values = np.array(_numbers(*found, name))
    if values.size == 0:
        raise LibertyError(f"{name} is empty", line)
    if np.any(np.diff(values) <= 0):
        raise LibertyError(f"{name} does not rise strictly", line)
    return values


def _index(group, template, number):
    name = f"index_{number}"
    for source in (group, template):
        found = _complex_once(source, name)
        if found is not None:
            return _checked_index(found, name, source.line_of(name))
    raise LibertyError(f"{group.kind} ({group.name}) has no {name}, nor has its template", group.line)


def _template(group):
    if len(group.names) != 1:
        raise LibertyError(f"{group.kind} names {len(group.names)} templates, not one", group.line)
    name = group.names[0]
    found = [template for kind in TEMPLATE_KINDS for template in group.library.all(kind) if template.names == [name]]
    if not found:
        raise LibertyError(f"{group.kind} uses template {name}, which the library does not define", group.line)
    if len(found) > 1:
        raise LibertyError(f"template {name} is defined {len(found)} times", found[1].line)
    return found[0]


def table(group):
    found = _complex_once(group, "values")
    if found is None:
        raise LibertyError(f"{group.kind} ({group.name}) has no values", group.line)
    rows, lines = found
    line = group.line_of("values")

    if group.names == ["scalar"]:
        stray = sorted(name for name in group.complex if name.startswith("index_"))
        values = _numbers(rows, lines, "values")
        if stray:
            raise LibertyError(f"scalar {group.kind} carries {', '.join(stray)}", group.line_of(stray[0]))
        if len(values) != 1:
            raise LibertyError(f"scalar {group.kind} holds {len(values)} values, not one", line)
        return Table({}, np.array(values[0]), group)

    template = _template(group)
    variables = []
    for number in (1, 2, 3):
        variable = template.get(f"variable_{number}")
        if variable is None:
            break
        if number == 3:
            raise LibertyError(f"template {template.name} has a variable_3, which this reader does not handle",
                               template.line_of("variable_3"))
        variables.append(variable)
    if not variables:
        raise LibertyError(f"template {template.name} has no variable_1", template.line)
    for source in (group, template):
        for name in source.complex:
            if name.startswith("index_") and name[6:].isdigit() and int(name[6:]) > len(variables):
                raise LibertyError(f"{name} beyond the {len(variables)} variables of template {template.name}",
                                   source.line_of(name))
    if len(set(variables)) != len(variables):
        raise LibertyError(f"template {template.name} names one variable twice", template.line)
    axes = {variable: _index(group, template, number) for number, variable in enumerate(variables, 1)}

    shape = tuple(grid.size for grid in axes.values())
    if len(shape) == 1:
        values = _numbers(rows, lines, "values")
        if len(values) != shape[0]:
            raise LibertyError(f"values holds {len(values)} numbers, and index_1 has {shape[0]}", line)
    else:
        if len(rows) != shape[0]:
            raise LibertyError(f"values holds {len(rows)} rows, and index_1 has {shape[0]}", line)
        values = []
        for row, row_line in zip(rows, lines):
            numbers = _numbers([row], [row_line], "values")
            if len(numbers) != shape[1]:
                raise LibertyError(f"a row of values holds {len(numbers)} numbers, and index_2 has {shape[1]}", row_line)
            values.append(numbers)
    return Table(axes, np.array(values, dtype=float).reshape(shape), group, template)


def _along_first_axis(values, grid, x):
    if grid.size == 1:
        return values[0]
    # The end segments carry on straight past the grid, which extrapolates linearly.
    segment = int(np.clip(np.searchsorted(grid, x, side="right") - 1, 0, grid.size - 2))
    low, high = grid[segment], grid[segment + 1]
    share = (x - low) / (high - low)
    return values[segment] * (1 - share) + values[segment + 1] * share


# UNITS
def _scaled(text, unit, line, what):
    match = re.fullmatch(rf"\s*({NUMBER.pattern})\s*([kmunpf]?){unit}\s*", text)
    if not match:
        raise LibertyError(f"{what} {text!r} is not a number and a unit in {unit}", line)
    return float(match[1]) * PREFIXES[match[2]]


def units(library):
    def simple(name, unit):
        if name not in library.attributes:
            raise LibertyError(f"the library has no {name}", library.line)
        return _scaled(library.attributes[name], unit, library.line_of(name), name)

    load = library.complex.get("capacitive_load_unit")
    if not load:
        raise LibertyError("the library has no capacitive_load_unit", library.line)
    line = library.line_of("capacitive_load_unit")
    if len(load) > 1 or len(load[0]) != 2:
        raise LibertyError("capacitive_load_unit must be given once, as (number, ff or pf)", line)
    farads = _number(load[0][0], line, "capacitive_load_unit") * _scaled("1" + load[0][1].lower(), "f", line, "capacitive_load_unit")
    return Units(simple("time_unit", "s"), farads, simple("leakage_power_unit", "W"), simple("voltage_unit", "V"))
