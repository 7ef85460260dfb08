"""Verilog models with specify blocks, written from a typical-corner Liberty.

    python -m hardcells.views.verilog LIBERTY OUTDIR

Each figure of a specify block is one entry of the cell's tables, by this rule.

- A path delay is cell_rise and cell_fall read at the second input slew and the second load of the
  table's template (0.0966 ns and 0.0234 pF on the kit's grid). A table with its own grid is read at
  the same point, so an extra point where a table bends does not move the delay. A template point
  outside the table's own grid fails.
- A setup or hold limit is the greatest entry over the rise_constraint and fall_constraint tables of
  every setup (or hold) group from that pin to that clock edge.
- A $width is the greatest entry of the min_pulse_width rise_constraint (high pulse) or
  fall_constraint (low pulse).

$setup and $hold take no negative limit, so a pin with a negative setup or hold gets one $setuphold.
Figures are in ns with DECIMALS decimals.
"""

import re
import sys
from pathlib import Path

from hardcells.views.liberty_reader import LibertyError, index, read, table, units

DECIMALS = 3
DELAY_POINT = 1
SLEW, LOAD = "input_net_transition", "total_output_net_capacitance"
REPOSITORY = Path(__file__).resolve().parents[2]
COMMAND = "python -m hardcells.views.verilog"

CELL_GROUPS_IGNORED = {"leakage_power", "pg_pin", "internal_power", "dynamic_current", "leakage_current", "intrinsic_parasitic"}
PIN_ATTRIBUTES_REFUSED = {"three_state", "x_function", "state_function", "internal_node"}
STORAGE_ATTRIBUTES = {
    "ff": {"clocked_on", "next_state"},
    "latch": {"enable", "data_in"},
}
EDGES = {"rising": "posedge", "falling": "negedge"}


class VerilogError(Exception):
    pass


# LIBERTY EXPRESSIONS
def expression(text, names):
    """A Liberty boolean expression as Verilog; names maps each Liberty name to its Verilog form."""
    tokens = re.findall(r"\w+|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise VerilogError(f"the expression {text!r} ends too early")
        position += 1
        return tokens[position - 1]

    def negate(found):
        body, atom = found
        if re.fullmatch(r"~[A-Za-z_]\w*", body):
            return body[1:], True
        return (f"~{body}" if atom else f"~({body})"), True

    def joined(parts, operator):
        if len(parts) == 1:
            return parts[0]
        return f" {operator} ".join(body if atom else f"({body})" for body, atom in parts), False

    def primary():
        token = take()
        if token == "!":
            found = negate(primary())
        elif token == "(":
            found = either()
            if take() != ")":
                raise VerilogError(f"unbalanced parentheses in {text!r}")
        elif token in ("0", "1"):
            found = f"1'b{token}", True
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in names:
                raise VerilogError(f"{token} in {text!r} is no pin or state of the cell")
            found = names[token], True
        else:
            raise VerilogError(f"unexpected {token!r} in {text!r}")
        while peek() == "'":
            take()
            found = negate(found)
        return found

    def exclusive():
        parts = [primary()]
        while peek() == "^":
            take()
            parts.append(primary())
        return joined(parts, "^")

    def starts_operand(token):
        return token is not None and (token in ("!", "(") or re.fullmatch(r"\w+", token) is not None)

    # A space between two operands is an AND in Liberty.
    def both():
        parts = [exclusive()]
        while peek() in ("*", "&") or starts_operand(peek()):
            if peek() in ("*", "&"):
                take()
            parts.append(exclusive())
        return joined(parts, "&")

    def either():
        parts = [both()]
        while peek() in ("+", "|"):
            take()
            parts.append(both())
        return joined(parts, "|")

    found = either()
    if position != len(tokens):
        raise VerilogError(f"cannot read the expression {text!r} past {tokens[position]!r}")
    return found[0]


# FIGURES
def _ns(seconds):
    text = f"{seconds * 1e9:.{DECIMALS}f}"
    return "0." + "0" * DECIMALS if float(text) == 0 else text


def _tables(timing, kinds, what):
    found = {}
    for kind in kinds:
        groups = timing.all(kind)
        if len(groups) > 1:
            raise VerilogError(f"{what}: {len(groups)} {kind} tables")
        if not groups:
            raise VerilogError(f"{what}: no {kind} table")
        found[kind] = table(groups[0])
    return found


def _delay(found, what):
    if set(found.axes) != {SLEW, LOAD}:
        raise VerilogError(f"{what}: a delay table on {list(found.axes)}, not on {SLEW} and {LOAD}")
    point = {}
    for number, variable in enumerate(found.axes, 1):
        grid = index(found.template, number)
        if grid.size <= DELAY_POINT:
            raise VerilogError(f"{what}: template {found.template.name} has no point {DELAY_POINT} in index_{number}")
        point[variable] = grid[DELAY_POINT]
        own = found.axes[variable]
        if not own[0] <= point[variable] <= own[-1]:
            raise VerilogError(f"{what}: {variable} {point[variable]:g} of the template lies outside the table's own grid")
    return found.at(**point)


def _greatest(tables):
    return max(float(found.values.max()) for found in tables)


# CELL
class Cell:
    def __init__(self, group, seconds):
        self.group, self.name, self.seconds = group, group.name, seconds
        self.where = f"cell {self.name} (line {group.line})"
        self.pins = {}  # name: (direction, pin group)
        for pin in group.all("pin"):
            direction = pin.get("direction")
            if direction not in ("input", "output"):
                raise VerilogError(f"{self.where}: pin {pin.name} has direction {direction}, which the writer does not handle")
            refused = sorted(PIN_ATTRIBUTES_REFUSED & set(pin.attributes))
            if refused:
                raise VerilogError(f"{self.where}: pin {pin.name} has {', '.join(refused)}, which the writer does not handle")
            for name in pin.names:
                if name in self.pins:
                    raise VerilogError(f"{self.where}: pin {name} given twice")
                self.pins[name] = (direction, pin)
        others = sorted({child.kind for child in group.groups} - {"pin", "ff", "latch", "statetable"} - CELL_GROUPS_IGNORED)
        if others:
            raise VerilogError(f"{self.where}: {', '.join(others)} groups, which the writer does not handle")
        self.outputs = sorted(name for name, (direction, _) in self.pins.items() if direction == "output")
        self.inputs = sorted(name for name, (direction, _) in self.pins.items() if direction == "input")
        self.storage = self._storage()
        self.names = {name: name for name in self.inputs}
        if self.storage:
            self.names.update(self._state_names())
        for name in self.outputs:
            if not self.pins[name][1].get("function"):
                raise VerilogError(f"{self.where}: output {name} has no function")
        if self.pins and not self.outputs:
            raise VerilogError(f"{self.where}: signal pins and no output, which the writer does not handle")

        # every table of the cell must read, so a garbled one fails here and not in a tool
        def tables(group):
            for child in group.groups:
                if "values" in child.complex:
                    table(child)
                tables(child)
        tables(group)

    def _storage(self):
        found = self.group.all("ff") + self.group.all("latch") + self.group.all("statetable")
        if len(found) > 1:
            raise VerilogError(f"{self.where}: {len(found)} ff, latch and statetable groups, and the writer handles one")
        if not found:
            return None
        storage = found[0]
        if storage.kind == "statetable":
            self.rows = self._rows(storage)
            return storage
        extra = sorted(set(storage.attributes) - STORAGE_ATTRIBUTES[storage.kind])
        missing = sorted(STORAGE_ATTRIBUTES[storage.kind] - set(storage.attributes))
        if extra or missing or storage.complex or storage.groups:
            told = ", ".join(extra + [f"no {name}" for name in missing]) or "more than its two attributes"
            raise VerilogError(f"{self.where}: {storage.kind} with {told}, which the writer does not handle")
        if not 1 <= len(storage.names) <= 2:
            raise VerilogError(f"{self.where}: {storage.kind} names {len(storage.names)} states")
        return storage

    def _rows(self, storage):
        """[(input pattern, next level)] of a statetable on one node whose rows depend on levels only."""
        if len(storage.names) != 2 or len(storage.names[1].split()) != 1 or set(storage.attributes) != {"table"} or storage.groups:
            raise VerilogError(f"{self.where}: a statetable on other than one node, or with more than its table")
        inputs = storage.names[0].split()
        unknown = sorted(set(inputs) - {name for name, (direction, _) in self.pins.items() if direction == "input"})
        if unknown:
            raise VerilogError(f"{self.where}: statetable input {unknown[0]} is no input pin")
        rows = []
        for row in storage.get("table").split(","):
            words = row.replace(":", " : ").split()
            if len(words) != len(inputs) + 4 or words[len(inputs)] != ":" or words[-2] != ":" or words[-3] != "-":
                raise VerilogError(f"{self.where}: cannot read the statetable row {row.strip()!r}")
            levels, following = words[:len(inputs)], words[-1]
            if any(level not in ("L", "H", "-") for level in levels) or following not in ("L", "H", "N"):
                raise VerilogError(f"{self.where}: the statetable row {row.strip()!r} is not one of levels, which the writer handles")
            if following != "N":
                pattern = "".join({"L": "0", "H": "1", "-": "?"}[level] for level in levels)
                rows.append((inputs, pattern, following))
        if not rows:
            raise VerilogError(f"{self.where}: a statetable that never changes its node")
        return rows

    def _state_names(self):
        if self.storage.kind == "statetable":
            node = self.storage.names[1]
            if node in self.pins:
                raise VerilogError(f"{self.where}: state {node} has the name of a pin")
            return {node: node}
        state = self.storage.names
        clash = sorted(set(state) & set(self.pins))
        if clash:
            raise VerilogError(f"{self.where}: state {clash[0]} has the name of a pin")
        names = {state[0]: state[0]}
        if len(state) == 2:
            names[state[1]] = f"~{state[0]}"
        return names

    @property
    def state(self):
        return self.storage.names[1] if self.storage.kind == "statetable" else self.storage.names[0]

    def data(self):
        key = "next_state" if self.storage.kind == "ff" else "data_in"
        text = self.storage.get(key)
        return expression(text, {name: name for name in self.inputs})

    # BEHAVIOUR
    def body(self):
        lines = []
        if self.storage is not None:
            lines += [f"  reg {self.state};", ""]
            if self.storage.kind == "ff":
                clock = expression(self.storage.get("clocked_on"), {name: name for name in self.inputs})
                if re.fullmatch(r"\w+", clock):
                    edge = f"posedge {clock}"
                elif re.fullmatch(r"~\w+", clock):
                    edge = f"negedge {clock[1:]}"
                else:
                    raise VerilogError(f"{self.where}: clocked_on {self.storage.get('clocked_on')!r} is no single clock pin")
                lines += [f"  always @({edge})", f"    {self.state} <= {self.data()};", ""]
            elif self.storage.kind == "statetable":
                inputs = self.rows[0][0]
                lines += ["  always @*", f"    casez ({{{', '.join(inputs)}}})"]
                lines += [f"      {len(inputs)}'b{pattern}: {self.state} <= 1'b{int(level == 'H')};" for _, pattern, level in self.rows]
                lines += ["    endcase", ""]
            else:
                enable = expression(self.storage.get("enable"), {name: name for name in self.inputs})
                lines += ["  always @*", f"    if ({enable})", f"      {self.state} <= {self.data()};", ""]
        for name in self.outputs:
            driven = expression(self.pins[name][1].get("function"), self.names)
            if re.fullmatch(r"\w+", driven):
                lines.append(f"  buf ({name}, {driven});")
            elif re.fullmatch(r"~\w+", driven):
                lines.append(f"  not ({name}, {driven[1:]});")
            else:
                lines.append(f"  assign {name} = {driven};")
        return lines + [""] if self.outputs else lines

    # SPECIFY
    def timings(self, pin):
        for timing in self.pins[pin][1].all("timing"):
            related = (timing.get("related_pin") or "").split()
            if not related:
                raise VerilogError(f"{self.where}: a timing group of {pin} without related_pin")
            for other in related:
                if other not in self.pins:
                    raise VerilogError(f"{self.where}: timing of {pin} related to {other}, which is no pin")
                yield other, timing.get("timing_type", "combinational"), timing

    def paths(self):
        lines, seen = [], set()
        for output in self.outputs:
            for related, kind, timing in self.timings(output):
                what = f"{self.where}: {kind} arc {related} to {output}"
                if kind not in ("combinational", "rising_edge", "falling_edge"):
                    raise VerilogError(f"{what}: the writer does not handle this timing_type")
                if "when" in timing.attributes or "sdf_cond" in timing.attributes:
                    raise VerilogError(f"{what}: a conditional delay, which the writer does not handle")
                if (output, related, kind) in seen:
                    raise VerilogError(f"{what}: given twice")
                seen.add((output, related, kind))
                found = _tables(timing, ("cell_rise", "cell_fall"), what)
                rise, fall = (_delay(found[kind_], what) * self.seconds for kind_ in ("cell_rise", "cell_fall"))
                if min(rise, fall) <= 0 or float(_ns(min(rise, fall))) <= 0:
                    raise VerilogError(f"{what}: a delay of zero or less")
                if kind == "combinational":
                    sense = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}.get(timing.get("timing_sense", "non_unate"))
                    if sense is None:
                        raise VerilogError(f"{what}: timing_sense {timing.get('timing_sense')}")
                    path = f"({related} {sense}=> {output})"
                else:
                    path = f"({EDGES[kind.split('_')[0]]} {related} => ({output} {self.polarity(output, what)}: {self.data()}))"
                lines.append(f"    {path} = ({_ns(rise)}, {_ns(fall)});")
        bare = [output for output in self.outputs if output not in {found[0] for found in seen}]
        if bare and self.inputs:
            raise VerilogError(f"{self.where}: no delay arc to {', '.join(bare)}")
        return lines

    def polarity(self, output, what):
        if self.storage is None or self.storage.kind == "statetable":
            raise VerilogError(f"{what}: an edge arc in a cell without ff or latch")
        driven = expression(self.pins[output][1].get("function"), self.names)
        if driven == self.state:
            return "+"
        if driven == f"~{self.state}":
            return "-"
        raise VerilogError(f"{what}: the function of {output} is neither the state nor its complement")

    def checks(self):
        limits, widths = {}, {}
        for pin in self.inputs:
            for related, kind, timing in self.timings(pin):
                what = f"{self.where}: {kind} of {pin} to {related}"
                match = re.fullmatch(r"(setup|hold)_(rising|falling)", kind)
                if match:
                    found = _tables(timing, ("rise_constraint", "fall_constraint"), what)
                    limits.setdefault((pin, EDGES[match[2]], related), {}).setdefault(match[1], []).extend(found.values())
                elif kind == "min_pulse_width":
                    if related != pin:
                        raise VerilogError(f"{what}: a pulse width related to another pin")
                    tables = {kind_: table(group) for kind_ in ("rise_constraint", "fall_constraint") for group in timing.all(kind_)}
                    if not tables or any(len(timing.all(kind_)) > 1 for kind_ in tables):
                        raise VerilogError(f"{what}: needs one rise_constraint, one fall_constraint, or one of each")
                    for kind_, found in tables.items():
                        widths.setdefault((pin, "posedge" if kind_ == "rise_constraint" else "negedge"), []).append(found)
                else:
                    raise VerilogError(f"{what}: the writer does not handle this timing_type")

        if self.storage is not None and self.storage.kind != "statetable":
            data = {name for name in re.findall(r"\b[A-Za-z_]\w*", self.data()) if name in self.inputs}
            unchecked = sorted(data - {pin for pin, _, _ in limits})
            if unchecked:
                raise VerilogError(f"{self.where}: no setup and hold on {', '.join(unchecked)}")

        lines = []
        for (pin, edge, clock), found in limits.items():
            what = f"{self.where}: {pin} to {edge} {clock}"
            if set(found) != {"setup", "hold"}:
                raise VerilogError(f"{what}: a {next(iter(found))} without a {'hold' if 'setup' in found else 'setup'}")
            setup, hold = (_greatest(found[kind]) * self.seconds for kind in ("setup", "hold"))
            if setup + hold <= 0:
                raise VerilogError(f"{what}: setup and hold leave no window")
            if setup >= 0 and hold >= 0:
                lines += [f"    $setup({pin}, {edge} {clock}, {_ns(setup)});", f"    $hold({edge} {clock}, {pin}, {_ns(hold)});"]
            else:
                lines.append(f"    $setuphold({edge} {clock}, {pin}, {_ns(setup)}, {_ns(hold)});")
        for (pin, edge), found in widths.items():
            width = _greatest(found) * self.seconds
            if width <= 0:
                raise VerilogError(f"{self.where}: a pulse width of zero or less on {pin}")
            lines.append(f"    $width({edge} {pin}, {_ns(width)});")
        return lines

    def text(self, source):
        if self.storage is None and not self.pins:
            body = []
        elif not self.outputs:
            raise VerilogError(f"{self.where}: no output")
        else:
            body = self.body()
        specify = self.paths() + self.checks() if self.pins else []
        declarations = []
        if self.outputs:
            declarations.append(f"  output {', '.join(self.outputs)};")
        if self.inputs:
            declarations.append(f"  input {', '.join(self.inputs)};")
        return "\n".join([
            f"// Generated by {COMMAND} from {source}.",
            "// Do not edit by hand: change the Liberty or hardcells/views/verilog.py and write it again.",
            "`timescale 1ns/10ps",
            "`celldefine",
            f"module {self.name} ({', '.join(self.outputs + self.inputs)});",
            "",
            *(declarations + [""] if declarations else []),
            *body,
            "  specify",
            *specify,
            "  endspecify",
            "",
            "endmodule",
            "`endcelldefine",
            "",
        ])


# FILES
def source_name(liberty):
    path = Path(liberty).resolve()
    return str(path.relative_to(REPOSITORY)) if path.is_relative_to(REPOSITORY) else str(path)


def models(liberty):
    """{cell: Verilog text} for every cell of the Liberty; raises before anything is written."""
    library = read(liberty)
    try:
        seconds = units(library).time
        cells = library.all("cell")
        if not cells:
            raise VerilogError(f"{liberty}: no cell")
        texts = {}
        for group in cells:
            if group.name in texts or len(group.names) != 1:
                raise VerilogError(f"{liberty}: cell ({', '.join(group.names)}) is given twice or has not one name")
            texts[group.name] = Cell(group, seconds).text(source_name(liberty))
    except LibertyError as error:
        raise LibertyError(error.message, error.line, liberty) from None
    except VerilogError as error:
        raise VerilogError(f"{liberty}: {error}") from None
    return texts


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    liberty, folder = argv
    try:
        texts = models(liberty)
    except (LibertyError, VerilogError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.v").write_text(text)
        print(f"verilog {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
