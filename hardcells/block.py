import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hardcells import template as t

DEF = Path("build/block/6_final.def")
NETLIST = Path("build/block/6_final.v")
LEF_DIR = Path("lef")

RAIL_LAYER = "Metal1"
GROUND = "VSS"
POWER = "VDD"
KIT_SITE = "CoreSite"
SITE_HEIGHTS = {KIT_SITE: t.ROW_HEIGHT, t.SITE_NAME: t.HEIGHT}
PLACEMENTS = {"N": "R0", "FS": "MX"}  # DEF names of the template's two orientations
ORIENT_NAMES = {"N": "R0", "S": "R180", "E": "R90", "W": "R270",
                "FN": "MY", "FS": "MX", "FE": "MX90", "FW": "MY90"}

# Flip-flops of the platform's Liberty (every cell with an ff group); each has RESET_B.
KIT_FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1",
             "sg13g2_sdfrbp_1", "sg13g2_sdfrbp_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_2")
TOP = "hc_block"
VERILOG_DECLARATIONS = ("input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign")

# DEF sections that these checks read; every other section is passed over whole.
SECTIONS = ("COMPONENTS", "SPECIALNETS")
OTHER_SECTIONS = ("VIAS", "NONDEFAULTRULES", "PINS", "NETS", "BLOCKAGES", "REGIONS", "GROUPS",
                  "FILLS", "SCANCHAINS", "STYLES", "PINPROPERTIES", "SLOTS")
SKIPPED_STATEMENTS = ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "DIEAREA", "TRACKS",
                      "GCELLGRID", "TECHNOLOGY", "NAMESCASESENSITIVE", "HISTORY", "COMPONENTMASKSHIFT")


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    status: str
    x: int | None
    y: int | None
    orient: str | None


@dataclass(frozen=True)
class Wire:
    """One straight piece of a special net on one layer; a rectangle is kept as its centre line."""
    net: str
    layer: str
    width: int
    x0: int
    y0: int
    x1: int
    y1: int
    rect: bool = False


@dataclass(frozen=True)
class Registers:
    """Where each flip-flop of the block must end up after synthesis."""
    flop: str      # HC_FLOP, which takes every plain register
    named: tuple   # (instance pattern, cell, count) of the cells that the RTL instantiates by name
    plain: dict    # register: width, inferred from always blocks without set or reset
    reset: dict    # register: width, with an asynchronous set or reset, kept on kit flip-flops


CHAINS = (r"bit_\[[0-7]\]\.flop_[ab]", "hc_dff_basic_1", 16)
VOTERS = (r"bit_\[[0-7]\]\.voter", "hc_celem_1", 8)
LATCHES = (r"latch_[ms]", "hc_latch_dice_1", 2)
BLOCK_REGISTERS = {
    "cell": Registers("hc_dff_basic_1", (CHAINS, VOTERS, LATCHES), {"voted": 8, "total": 16}, {"mismatch": 1}),
    "kit": Registers("hc_dff_basic_1", (CHAINS, LATCHES), {"voted": 8, "total": 16}, {"mismatch": 1}),
}


@dataclass
class Design:
    path: Path
    units: int
    rows: list
    components: list
    wires: list

    def dbu(self, um):
        return round(um * self.units)

    def um(self, dbu):
        return dbu / self.units


# READING THE DEF
def _tokens(text):
    text = re.sub(r"(?m)^\s*#.*$", "", text)
    return re.findall(r'"(?:[^"\\]|\\.)*"|\S+', text)


def _statements(tokens, path):
    """Statements as lists of words; END lines carry no semicolon and stand alone."""
    statement = []
    tokens = iter(tokens)
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token == "END" and not statement:
            yield ["END", next(tokens, "")]
        else:
            statement.append(token)
    if statement:
        raise BlockError(f"{path}: the file ends inside a statement starting {' '.join(statement[:6])}")


def _int(token, path, what):
    try:
        return int(token)
    except ValueError:
        raise BlockError(f"{path}: {what} {token!r} is not an integer") from None


def _row(words, path):
    """ROW name site x y orient DO count BY 1 STEP step 0, the only form that the flow writes."""
    if len(words) != 13 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
        raise BlockError(f"{path}: a ROW that these checks cannot read: {' '.join(words)}")
    if words[9] != "1" or words[12] != "0":
        raise BlockError(f"{path}: ROW {words[1]} is not one horizontal row: {' '.join(words)}")
    if words[5] not in ORIENT_NAMES:
        raise BlockError(f"{path}: ROW {words[1]} has no orientation {words[5]!r}")
    row = Row(words[1], words[2], _int(words[3], path, "ROW x"), _int(words[4], path, "ROW y"), words[5],
              _int(words[7], path, "ROW count"), _int(words[11], path, "ROW step"))
    if row.count < 1 or row.step < 1:
        raise BlockError(f"{path}: ROW {row.name} has {row.count} sites at a step of {row.step}")
    return row


def read(path=DEF):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise BlockError(f"{path} is not text") from None

    units = None
    rows, components, wires = [], [], []
    ended = False
    statements = _statements(_tokens(text), path)
    for words in statements:
        if not words:
            raise BlockError(f"{path}: an empty statement")
        keyword = words[0]
        if ended:
            raise BlockError(f"{path}: {keyword} after END DESIGN")
        if keyword == "UNITS":
            if words[1:3] != ["DISTANCE", "MICRONS"] or len(words) != 4:
                raise BlockError(f"{path}: UNITS that these checks cannot read: {' '.join(words)}")
            units = _int(words[3], path, "UNITS")
        elif keyword == "ROW":
            rows.append(_row(words, path))
        elif keyword in SECTIONS:
            items = _section(keyword, words, statements, path)
            if keyword == "COMPONENTS":
                components = [_component(item, path) for item in items]
            else:
                for item in items:
                    wires.extend(_special_net(item, path))
        elif keyword in OTHER_SECTIONS:
            _section(keyword, words, statements, path)
        elif keyword == "PROPERTYDEFINITIONS":
            for inner in statements:
                if inner == ["END", keyword]:
                    break
            else:
                raise BlockError(f"{path}: {keyword} has no END {keyword}")
        elif keyword == "END" and words[1:] == ["DESIGN"]:
            ended = True
        elif keyword not in SKIPPED_STATEMENTS:
            raise BlockError(f"{path}: unknown statement {' '.join(words[:6])}")

    if not ended:
        raise BlockError(f"{path} has no END DESIGN")
    if not units:
        raise BlockError(f"{path} has no UNITS DISTANCE MICRONS")
    return Design(path, units, rows, components, wires)


def _section(keyword, words, statements, path):
    """The items of a section, each a list of words from its '-' to its ';'."""
    if len(words) != 2:
        raise BlockError(f"{path}: section {keyword} without its count: {' '.join(words)}")
    count = _int(words[1], path, f"{keyword} count")
    items = []
    for item in statements:
        if item[:2] == ["END", keyword]:
            if len(item) != 2:
                raise BlockError(f"{path}: END {keyword} runs into {' '.join(item[2:6])}")
            break
        if not item or item[0] != "-":
            raise BlockError(f"{path}: an item of {keyword} does not start with '-': {' '.join(item[:6])}")
        items.append(item[1:])
    else:
        raise BlockError(f"{path}: section {keyword} has no END {keyword}")
    if keyword in SECTIONS and len(items) != count:
        raise BlockError(f"{path}: {keyword} declares {count} items and holds {len(items)}")
    return items


def _component(item, path):
    if len(item) < 2:
        raise BlockError(f"{path}: a component without its master: {' '.join(item)}")
    name, master = item[:2]
    status, x, y, orient = "UNPLACED", None, None, None
    words = item[2:]
    index = 0
    while index < len(words):
        if words[index] != "+":
            raise BlockError(f"{path}: component {name}: unexpected {words[index]!r}")
        keyword = words[index + 1] if index + 1 < len(words) else ""
        if keyword in ("PLACED", "FIXED", "COVER"):
            point = words[index + 2:index + 7]
            if len(point) != 5 or point[0] != "(" or point[3] != ")" or point[4] not in ORIENT_NAMES:
                raise BlockError(f"{path}: component {name}: a placement that these checks cannot read")
            status, orient = keyword, point[4]
            x, y = _int(point[1], path, f"{name} x"), _int(point[2], path, f"{name} y")
            index += 7
        elif keyword == "UNPLACED":
            index += 2
        elif keyword in ("SOURCE", "WEIGHT", "EEQMASTER", "REGION", "MASKSHIFT"):
            index += 3
        elif keyword == "HALO":
            index += 2
            if index < len(words) and words[index] == "SOFT":
                index += 1
            index += 4
        elif keyword == "ROUTEHALO":
            index += 5
        elif keyword == "PROPERTY":
            index += 4
        else:
            raise BlockError(f"{path}: component {name}: unknown option + {keyword}")
    if index != len(words):
        raise BlockError(f"{path}: component {name} ends inside an option")
    return Component(name, master, status, x, y, orient)


def _point(words, index, last, path, net):
    """A DEF point at words[index] == '(' and the index after its ')'."""
    end = words.index(")", index) if ")" in words[index:] else -1
    values = words[index + 1:end]
    if end < 0 or len(values) not in (2, 3):
        raise BlockError(f"{path}: net {net}: a point that these checks cannot read")
    x, y = values[:2]
    if "*" in (x, y) and last is None:
        raise BlockError(f"{path}: net {net}: a path starts with '*'")
    x = last[0] if x == "*" else _int(x, path, f"net {net} x")
    y = last[1] if y == "*" else _int(y, path, f"net {net} y")
    return (x, y), end + 1


def _special_net(item, path):
    """The wires of one SPECIALNETS item."""
    net = item[0]
    words = item[1:]
    index = 0
    while index < len(words) and words[index] == "(":
        if ")" not in words[index:]:
            raise BlockError(f"{path}: net {net}: an unclosed connection")
        index = words.index(")", index) + 1

    wires = []
    while index < len(words):
        if words[index] != "+":
            raise BlockError(f"{path}: net {net}: unexpected {words[index]!r}")
        keyword = words[index + 1] if index + 1 < len(words) else ""
        index += 2
        if keyword in ("ROUTED", "FIXED", "COVER", "SHIELD"):
            if keyword == "SHIELD":
                index += 1
            index = _routes(words, index, net, wires, path)
        elif keyword in ("USE", "SOURCE", "PATTERN", "WEIGHT", "VOLTAGE", "ORIGINAL", "ESTCAP",
                         "FIXEDBUMP"):
            index += 0 if keyword == "FIXEDBUMP" else 1
        elif keyword == "PROPERTY":
            index += 2
        elif keyword == "RECT":
            layer = words[index]
            index += 1
            if words[index:index + 2] == ["+", "MASK"]:
                index += 3
            low, index = _point(words, index, None, path, net)
            high, index = _point(words, index, None, path, net)
            wires.append(_rect(net, layer, low, high))
        else:
            raise BlockError(f"{path}: net {net}: option + {keyword} that these checks cannot read")
    return wires


def _middle(low, high):
    total = low + high
    return total // 2 if total % 2 == 0 else total / 2


def _rect(net, layer, low, high):
    """A rectangle as the centre line along its longer side."""
    left, right = sorted((low[0], high[0]))
    bottom, top = sorted((low[1], high[1]))
    if right - left >= top - bottom:
        y = _middle(bottom, top)
        return Wire(net, layer, top - bottom, left, y, right, y, rect=True)
    x = _middle(left, right)
    return Wire(net, layer, right - left, x, bottom, x, top, rect=True)


def _routes(words, index, net, wires, path):
    """Reads routes joined by NEW from words[index] and returns the index after them."""
    while True:
        if index + 1 >= len(words):
            raise BlockError(f"{path}: net {net}: a route without layer and width")
        layer, width = words[index], _int(words[index + 1], path, f"net {net} width")
        index += 2
        points, after_via = [], False
        while index < len(words) and words[index] != "NEW":
            word = words[index]
            if word == "+":
                option = words[index + 1] if index + 1 < len(words) else ""
                if option in ("SHAPE", "STYLE", "MASK"):
                    index += 3
                    continue
                break
            if word == "(":
                if after_via:
                    raise BlockError(f"{path}: net {net}: a route goes on after a via on {layer}")
                point, index = _point(words, index, points[-1] if points else None, path, net)
                points.append(point)
            elif word == "DO":
                index += 7
            elif points and re.fullmatch(r"[A-Za-z_][\w.\-\[\]]*", word):
                after_via = True
                index += 1
                if index < len(words) and words[index] in ORIENT_NAMES:
                    index += 1
            else:
                raise BlockError(f"{path}: net {net}: unexpected {word!r} in a route on {layer}")
        if not points:
            raise BlockError(f"{path}: net {net}: a route on {layer} without a point")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            wires.append(Wire(net, layer, width, x0, y0, x1, y1))
        if index < len(words) and words[index] == "NEW":
            index += 1
            continue
        return index


# DOUBLE-HEIGHT MASTERS FROM LEF
def double_height_masters(folder=LEF_DIR):
    """{macro: (width, height)} in um of every macro on the hc_dh site in the LEF files of a folder."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.lef"))
    if not paths:
        raise BlockError(f"{folder} holds no LEF")
    masters = {}
    for path in paths:
        text = path.read_text()
        macros = re.findall(r"(?ms)^\s*MACRO (\S+)\s*$(.*?)^\s*END \1\s*$", text)
        if len(macros) != len(re.findall(r"(?m)^\s*MACRO\b", text)):
            raise BlockError(f"{path}: a MACRO without its END")
        for name, body in macros:
            site = re.search(r"(?m)^\s*SITE (\S+) ;", body)
            size = re.search(r"(?m)^\s*SIZE (\S+) BY (\S+) ;", body)
            if not site or not size:
                raise BlockError(f"{path}: MACRO {name} lacks SITE or SIZE")
            try:
                width, height = float(size[1]), float(size[2])
            except ValueError:
                raise BlockError(f"{path}: SIZE {size[1]} BY {size[2]} of {name} is not a number pair") from None
            if site[1] != t.SITE_NAME:
                continue
            if abs(height - t.HEIGHT) > 1e-9:
                raise BlockError(f"{path}: {name} is on {t.SITE_NAME} and {height} um high, not {t.HEIGHT}")
            masters[name] = (width, height)
    return masters


# NETLIST
def _verilog_tokens(text):
    text = re.sub(r"(?s)/\*.*?\*/|\(\*.*?\*\)", " ", text)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.findall(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bdhoBDHO][0-9a-fA-FxXzZ_]+|\d+|\S", text)


def _instance(words):
    """Whether a statement is CELL NAME ( connections ) with the parenthesis closed by its last word."""
    name = r"\\\S+|[A-Za-z_][\w$]*"
    if len(words) < 4 or not re.fullmatch(name, words[0]) or not re.fullmatch(name, words[1]) or words[2] != "(":
        return False
    depth = 0
    for index, word in enumerate(words[2:], 2):
        depth += (word == "(") - (word == ")")
        if depth == 0:
            return index == len(words) - 1
    return False


def read_netlist(path=NETLIST, top=TOP):
    """{instance: cell} of a structural netlist, flattened from the top module; names lose their escape."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    try:
        tokens = _verilog_tokens(path.read_text())
    except UnicodeDecodeError:
        raise BlockError(f"{path} is not text") from None

    modules, index = {}, 0

    def statement():
        nonlocal index
        start = index
        while index < len(tokens) and tokens[index] != ";":
            if tokens[index] in ("module", "endmodule") and index > start:
                raise BlockError(f"{path}: a statement runs into {tokens[index]}: {' '.join(tokens[start:start + 6])}")
            index += 1
        if index == len(tokens):
            raise BlockError(f"{path}: the file ends inside a statement starting {' '.join(tokens[start:start + 6])}")
        index += 1
        return tokens[start:index - 1]

    while index < len(tokens):
        words = statement()
        if not words or words[0] != "module" or len(words) < 2:
            raise BlockError(f"{path}: {' '.join(words[:6])} stands outside a module")
        name = words[1].lstrip("\\")
        if name in modules:
            raise BlockError(f"{path}: module {name} is given twice")
        instances = modules[name] = []
        while True:
            if index == len(tokens):
                raise BlockError(f"{path}: module {name} has no endmodule")
            if tokens[index] == "endmodule":
                index += 1
                break
            words = statement()
            if words and words[0] == "module":
                raise BlockError(f"{path}: module {name} has no endmodule before module {' '.join(words[1:2])}")
            if not words or words[0] in VERILOG_DECLARATIONS:
                continue
            if not _instance(words):
                raise BlockError(f"{path}: module {name}: a statement that these checks cannot read: {' '.join(words[:6])}")
            instances.append((words[1].lstrip("\\"), words[0].lstrip("\\")))

    if top not in modules:
        raise BlockError(f"{path} has no module {top}")
    found = {}

    def flatten(module, prefix, seen):
        for instance, cell in modules[module]:
            if cell in seen:
                raise BlockError(f"{path}: module {cell} instantiates itself")
            if cell in modules:
                flatten(cell, f"{prefix}{instance}/", seen | {cell})
            elif prefix + instance in found:
                raise BlockError(f"{path}: instance {prefix + instance} is given twice")
            else:
                found[prefix + instance] = cell

    flatten(top, "", {top})
    return found


def register_bit(instance):
    """(register, bit) of a flip-flop that yosys inferred, from its name (total[3]$_DFF_P_), or None."""
    match = re.fullmatch(r"(?:.*/)?([A-Za-z_]\w*)(?:\[(\d+)\])?\$_\w+", instance)
    if not match:
        return None
    return match[1], int(match[2]) if match[2] is not None else None


def register_errors(instances, registers, masters):
    """Every named cell, plain register and reset register on the cell that the flow must give it."""
    ours = {name for name in masters if "dff" in name}
    if registers.flop not in ours:
        raise BlockError(f"{registers.flop} is none of our flip-flops ({', '.join(sorted(ours)) or 'none'})")
    flops = ours | set(KIT_FLOPS)
    errors, placed = [], set()

    # cells named in the RTL
    for pattern, cell, count in registers.named:
        found = {name: master for name, master in instances.items() if re.fullmatch(pattern, name)}
        placed |= set(found)
        errors += [f"{name} is {master}, not {cell}" for name, master in sorted(found.items()) if master != cell]
        if len(found) != count:
            errors.append(f"{len(found)} instances match {pattern}, not {count}")

    # inferred registers, bit by bit
    bits = {}
    for name, master in instances.items():
        found = register_bit(name)
        if found and found[0] in {**registers.plain, **registers.reset}:
            bits.setdefault(found, []).append((name, master))
            placed.add(name)
    for kind, widths in (("plain", registers.plain), ("reset", registers.reset)):
        for register, width in widths.items():
            for bit in [None] if width == 1 else range(width):
                where = register if bit is None else f"{register}[{bit}]"
                cells = bits.pop((register, bit), [])
                if len(cells) != 1:
                    errors.append(f"{where}: {len(cells)} flip-flops in the netlist, not 1")
                    continue
                name, master = cells[0]
                if kind == "plain" and master != registers.flop:
                    errors.append(f"{where} ({name}) is {master}, not {registers.flop}")
                if kind == "reset" and master not in KIT_FLOPS:
                    errors.append(f"{where} ({name}) has an asynchronous set or reset and is {master}, not a kit flip-flop")
    for (register, bit), cells in sorted(bits.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
        errors += [f"{name} ({master}) is a bit that {register} does not have" for name, master in cells]

    # nothing else
    errors += [f"{name} ({master}) is a flip-flop that the block does not expect" for name, master in sorted(instances.items())
               if master in flops and name not in placed]
    return errors


# CORE
def core(design):
    """(left, bottom, right, top) of the core in dbu, from the rows."""
    if not design.rows:
        raise BlockError(f"{design.path} has no ROW")
    bottoms, tops, lefts, rights = [], [], [], []
    for row in design.rows:
        if row.site not in SITE_HEIGHTS:
            raise BlockError(f"{design.path}: ROW {row.name} is on site {row.site}, of unknown height")
        bottoms.append(row.y)
        tops.append(row.y + design.dbu(SITE_HEIGHTS[row.site]))
        lefts.append(row.x)
        rights.append(row.x + row.count * row.step)
    return min(lefts), min(bottoms), max(rights), max(tops)


# RAILS
def rails(design):
    return [wire for wire in design.wires if wire.layer == RAIL_LAYER]


def template_net(design, y, bottom):
    """The net that the template puts at y, or None where no rail belongs."""
    pitch = design.dbu(t.ROW_HEIGHT)
    offset = y - bottom
    if offset % pitch:
        return None
    return POWER if (offset // pitch) % 2 else GROUND


def rail_errors(design):
    left, bottom, right, top = core(design)
    pitch = design.dbu(t.ROW_HEIGHT)
    width = design.dbu(t.RAIL_WIDTH)

    def where(y):
        return f"y = {design.um(y):.3f} um ({design.um(y - bottom):.3f} above the core)"

    errors = []
    found = {}
    metal = rails(design)
    if not metal:
        return [f"{design.path}: no {RAIL_LAYER} wire in any special net"]
    for wire in metal:
        if wire.y0 != wire.y1:
            errors.append(f"{wire.net}: a {RAIL_LAYER} wire that is not horizontal at x = "
                          f"{design.um(wire.x0):.3f} um, {where(wire.y0)} to {design.um(wire.y1):.3f}")
            continue
        if wire.width != width:
            errors.append(f"{wire.net}: a rail {design.um(wire.width):.3f} um wide at {where(wire.y0)}, "
                          f"not {t.RAIL_WIDTH}")
        expected = template_net(design, wire.y0, bottom)
        if expected is None or not bottom <= wire.y0 <= top:
            errors.append(f"{wire.net}: a rail at {where(wire.y0)}, off the template's rail positions")
            continue
        if wire.net != expected:
            errors.append(f"{wire.net}: a rail at {where(wire.y0)}, where the template has {expected}")
            continue
        found.setdefault(wire.y0, []).append((min(wire.x0, wire.x1), max(wire.x0, wire.x1)))

    # every rail position across the whole core
    for y in range(bottom, top + 1, pitch):
        spans = sorted(found.get(y, []))
        reach = left
        for start, end in spans:
            if start > reach:
                break
            reach = max(reach, end)
        if reach < right:
            net = template_net(design, y, bottom)
            errors.append(f"{net}: no rail across the core at {where(y)} "
                          f"(covered from {design.um(left):.3f} to {design.um(reach):.3f} um of "
                          f"{design.um(right):.3f})")
    return errors


# DOUBLE-HEIGHT PLACEMENT
def placement_errors(design, masters):
    """Every instance of a double-height master must sit on an hc_dh row site, in R0 or MX."""
    rows = [row for row in design.rows if row.site == t.SITE_NAME]
    errors = []
    placed = 0
    for component in design.components:
        if component.master not in masters:
            if component.master.startswith("hc_"):
                errors.append(f"{component.name}: {component.master} has no LEF macro on {t.SITE_NAME}")
            continue
        placed += 1
        if component.status not in ("PLACED", "FIXED"):
            errors.append(f"{component.name} ({component.master}) is {component.status}")
            continue
        if component.orient not in PLACEMENTS:
            errors.append(f"{component.name} ({component.master}) is placed "
                          f"{ORIENT_NAMES[component.orient]}, not R0 or MX")
        width = design.dbu(masters[component.master][0])
        if not any(row.y == component.y and row.x <= component.x
                   and (component.x - row.x) % row.step == 0
                   and component.x + width <= row.x + row.count * row.step for row in rows):
            errors.append(f"{component.name} ({component.master}) at ({design.um(component.x):.3f}, "
                          f"{design.um(component.y):.3f}) um is not on a site of an {t.SITE_NAME} row")
    if not placed:
        errors.append(f"{design.path}: no instance of a double-height cell")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the rails, double-height placement and flip-flops of the routed block")
    parser.add_argument("--def", dest="def_path", type=Path, default=DEF)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--lef", type=Path, default=LEF_DIR, help="folder of the library's LEF")
    parser.add_argument("--form", choices=sorted(BLOCK_REGISTERS), default="cell", help="the C-element form of the block")
    args = parser.parse_args(argv)
    registers = BLOCK_REGISTERS[args.form]
    try:
        design = read(args.def_path)
        masters = double_height_masters(args.lef)
        instances = read_netlist(args.netlist)
        errors = rail_errors(design) + placement_errors(design, masters) + register_errors(instances, registers, masters)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    left, bottom, right, top = core(design)
    dh = sum(component.master in masters for component in design.components)
    print(f"block: {len(rails(design))} {RAIL_LAYER} rails over a core from y = {design.um(bottom):.3f} "
          f"to {design.um(top):.3f} um, {dh} double-height instances")
    flops = {}
    for name, master in instances.items():
        if master in KIT_FLOPS or master in masters and "dff" in master:
            flops[master] = flops.get(master, 0) + 1
    print(f"block: flip-flops in the netlist: {', '.join(f'{count} {master}' for master, count in sorted(flops.items()))}")
    for error in errors:
        print(f"block: {error}", file=sys.stderr)
    print(f"block: {len(errors)} errors")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
