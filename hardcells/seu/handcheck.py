import argparse
import ast
import dataclasses
import os
import re
import sys
import time
from pathlib import Path

from hardcells.characterise.conditions import corners
from hardcells.characterise.power import HandCheckError, logical_lines, read_netlist
from hardcells.characterise.spice import corner_lines

from . import bisection
from .bench import Strikes
from .session import Session, SimulationError
from .states import KINDS
from .strike import BISECTION_STEPS, CEILING_FC, PMOS, Drain
from .targets import SUPPLIES, NetlistError, holding_nets, level, read_cell

CELL = "hc_dff_basic_1"
NETLIST = Path("build/extracted/hc_dff_basic_1.spice")
RUNS = Path("build/handcheck")
CORNER = "tt_1p20V_27C"

# STRUCK NODE
# The slave's s with the clock low and 0 stored, struck on its PMOS drains. The feedback inverter
# X7/X21 holds it through the transmission gate X5/X13, the weakest hold in the latch, and X6/X23
# reads it. sb, the output of X6/X23, is the obvious pick but a poor one, because X23 pulls it back
# at full gate drive before the small feedback stage can answer. A 1 ps strike there needs about
# 55 fC, nearly six times its C x VDD, so sb would check the latch's race and not the injection.
STATE = "clk0_q0"
NET = "s"
KIND = PMOS

# STRIKE
TAU_RISE = 0.25e-12
TAU_FALL = 1e-12
STEP = 0.1e-12
INTEGRAL_LIMIT = 0.01  # share by which the charge that the deck measured may miss the nominal one

# HAND FIGURE
# A 1 ps strike leaves the node at Q / C before any transistor moves. In a latch whose halves are
# about equally strong, the state flips once the struck node passes the node that it drives, which
# stands at the other rail, and not already at the reader's VM, so the hand figure is C x VDD.
# C x VM is printed beside it as the charge that just brings the node to VM. The first runs at
# tt_1p20V_27C and ss_1p08V_125C gave 0.92 of C x VDD and 1.83 of C x VM, and the band is set
# about that 0.92 so that half or twice the charge fails.
BAND = (0.7, 1.3)  # simulated over hand critical charge

# KIT MODEL CARDS
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
CORNER_FILE = "cornerMOSlv.lib"
CARD_FILE = "sg13g2_moslv_parm.lib"
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
SWITCHES = {"swgeo": 1, "swjuncap": 3, "swjunasym": 0}  # the geometry that the formulas below follow
SIZES = ("lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw", "lap", "wot", "dlq", "dwq")
GATE = ("epsroxo", "toxo", "toxovo", "lov", "cfrw")
JUNCTION = ("cjorbot", "cjorsti", "cjorgat")
EPSILON0 = 8.8541878128e-12
MICRON = 1e-6


@dataclasses.dataclass(frozen=True)
class Part:
    kind: str  # wiring, gate, overlap or junction
    source: str  # capacitor or transistor
    farads: float


def corner_parameters(path, process):
    """The .param values of the section mos_PROCESS of the corner file."""
    section, found, inside = f"mos_{process}".lower(), None, False
    for number, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == section
            if inside:
                found = {}
        elif words[0].lower() == ".endl":
            inside = False
        elif inside and words[0].lower() == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
            if not match:
                raise HandCheckError(f"{path}:{number}: cannot read {line!r}")
            found[match[1].lower()] = evaluate(match[2], {}, f"{path}:{number}")
    if found is None:
        raise HandCheckError(f"{path} has no section {section}")
    return found


def model_card(path, name):
    """{parameter: expression} of one .model card."""
    pair = r"(\w+)\s*=\s*('[^']*'|[^\s=']+)"
    for number, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower() == name.lower():
            body = line.split(None, 3)[3] if len(words) > 3 else ""
            left = re.sub(pair, "", body).strip()
            if left:
                raise HandCheckError(f"{path}:{number}: cannot read {left[:40]!r} in the card {name}")
            return {key.lower(): value.strip("'") for key, value in re.findall(pair, body)}
    raise HandCheckError(f"{path} has no .model {name}")


def evaluate(expression, names, where):
    """A card's arithmetic: numbers, names, + - * / and brackets."""
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise HandCheckError(f"{where}: cannot read the expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise HandCheckError(f"{where}: {expression!r} names {node.id}, which has no value")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise HandCheckError(f"{where}: {expression!r} divides by zero")
            return left / right
        raise HandCheckError(f"{where}: {expression!r} is more than plain arithmetic")

    return value(tree)


@dataclasses.dataclass
class Models:
    """The kit's low-voltage MOS cards at one process corner, evaluated for one transistor at a time."""

    folder: Path
    process: str

    def __post_init__(self):
        self.folder = Path(self.folder)
        self.corner = corner_parameters(self.folder / CORNER_FILE, self.process)
        self.cards = {model: model_card(self.folder / CARD_FILE, card) for model, card in CARDS.items()}

    def values(self, device, names):
        if device.model not in self.cards:
            raise HandCheckError(f"{device.name} is a {device.model}, which has no card here")
        card, found = self.cards[device.model], {}
        sizes = {"w": device.parameters["w"], "l": device.parameters["l"], "ng": device.parameters.get("ng", 1.0),
                 "pre_layout": device.parameters.get("pre_layout", 1.0)}
        for name in (*SWITCHES, *names):
            if name not in card:
                raise HandCheckError(f"the card {CARDS[device.model]} in {self.folder / CARD_FILE} has no {name}")
            found[name] = evaluate(card[name], self.corner | sizes, f"{CARDS[device.model]} {name} for {device.name}")
        for name, wanted in SWITCHES.items():
            if found[name] != wanted:
                raise HandCheckError(f"the card {CARDS[device.model]} has {name} = {found[name]:g}, "
                                     f"and the hand formulas hold for {wanted} only")
        return found

    def sizes(self, device):
        """Width and length that carry gate charge, the width of the fringe and the gate edge of the junctions."""
        value = self.values(device, SIZES)
        width, length = device.parameters["w"], device.parameters["l"]
        shift_length = value["lvaro"] * (1 + value["lvarl"] * MICRON / length) * (1 + value["lvarw"] * MICRON / width)
        shift_width = value["wvaro"] * (1 + value["wvarl"] * MICRON / length) * (1 + value["wvarw"] * MICRON / width)
        effective_width = width + shift_width - 2 * value["wot"]

        # The cards shorten the length that carries gate charge by LAP on each side and by DLQ, to a fifth
        # of the drawn 0.13 um on the PMOS, so the drawn length would overstate the channel term.
        charge_length = max(length + shift_length - 2 * value["lap"] + value["dlq"], 0.0)
        charge_width = max(effective_width + value["dwq"], 0.0)
        fringe_width = max(width + shift_width + value["dwq"], 0.0)
        return charge_width, charge_length, fringe_width, max(effective_width, 0.0)

    def gate(self, device):
        """Channel capacitance, and overlap with fringe on one side, in F."""
        value = self.values(device, GATE)
        charge_width, charge_length, fringe_width, _ = self.sizes(device)
        permittivity = value["epsroxo"] * EPSILON0
        channel = permittivity * charge_width * charge_length / value["toxo"]
        side = permittivity * charge_width * value["lov"] / value["toxovo"] + value["cfrw"] * fringe_width / MICRON
        return channel, side

    def junction(self, device, side):
        """Capacitance of the drain (side d) or source (side s) to the body at zero bias, in F."""
        value = self.values(device, JUNCTION)
        bottom, isolation, gate_edge = (value[name] for name in JUNCTION)
        edge = self.sizes(device)[3]

        # With swjuncap 3 the perimeter PD or PS includes the gate edge, which is taken off the isolation edge.
        area, perimeter = device.parameters["a" + side], device.parameters["p" + side]
        return bottom * area + isolation * max(perimeter - edge, 0.0) + gate_edge * edge


# NODE CAPACITANCE
# Simplifications of the hand sum:
# - A coupling capacitor counts in full, because the far net stands still while the charge arrives.
# - The channel counts at the full oxide capacitance over the card's charge length, as in inversion or
#   accumulation, with no dip in depletion. The overlap counts at CGOV, its accumulation value.
# - A gate on the net brings its channel and both overlaps with their fringe. A drain or source on the
#   net brings its junction and the overlap and fringe of its own side, but no share of the channel.
# - Junctions count at zero bias and at the cards' reference temperature.
def node_capacitance(cell, net, models):
    """The parts of a net's capacitance in closed form: wiring, gates on the net, and drains and sources on it."""
    known = {name for _, first, second, _ in cell.capacitors for name in (first, second)}
    known |= {terminal for device in cell.devices for terminal in (device.drain, device.gate, device.source)}
    if net in SUPPLIES or net not in known:
        raise HandCheckError(f"{cell.name} has no net {net}")

    parts = [Part("wiring", name, farads * 1e-15) for name, first, second, farads in cell.capacitors
             if net in (first, second) and first != second]
    for device in cell.devices:
        multiplier = device.parameters.get("m", 1.0)
        if device.gate == net:
            channel, side = models.gate(device)
            parts += [Part("gate", device.name, multiplier * channel), Part("overlap", device.name, multiplier * 2 * side)]
        for side, terminal in (("d", device.drain), ("s", device.source)):
            if terminal == net:
                parts += [Part("junction", device.name, multiplier * models.junction(device, side)),
                          Part("overlap", device.name, multiplier * models.gate(device)[1])]
    return parts


# SWITCHING THRESHOLD
def readers(cell, net):
    """The inverters whose input is the net, as {output: (nmos, pmos)}."""
    found = {}
    for device in cell.devices:
        if device.gate != net:
            continue
        supply = "VSS" if device.model == "sg13_lv_nmos" else "VDD"
        ends = {device.drain, device.source}
        if supply not in ends or len(ends - {supply}) != 1 or device.bulk != supply:
            raise HandCheckError(f"{device.name} on {net} is no half of an inverter between {supply} and one output")
        found.setdefault((ends - {supply}).pop(), []).append(device)
    inverters = {}
    for output, devices in found.items():
        models = sorted(device.model for device in devices)
        if models != ["sg13_lv_nmos", "sg13_lv_pmos"]:
            names = ", ".join(device.name for device in devices)
            raise HandCheckError(f"the gates on {net} that drive {output} are {names}, not one inverter")
        inverters[output] = tuple(sorted(devices, key=lambda device: device.model))
    return inverters


def device_line(device, nets):
    terminals = " ".join(nets.get(terminal, terminal).lower() for terminal in
                         (device.drain, device.gate, device.source, device.bulk))
    sizes = " ".join(f"{key}={value:.6g}" for key, value in device.parameters.items())
    return f"{device.name} {terminals} {device.model} {sizes}"


def switching_threshold(inverter, corner, folder):
    """VM of one inverter from a DC sweep of its two extracted transistors, where the output equals the input."""
    output = inverter[0].drain if inverter[0].drain != "VSS" else inverter[0].source
    nets = {inverter[0].gate: "in", output: "out"}
    deck = [f"* switching threshold of {' and '.join(device.name for device in inverter)} at {corner.name}",
            *corner_lines(corner),
            f"vvdd vdd 0 {corner.vdd:g}",
            "vvss vss 0 0",
            "vin in 0 0",
            *(device_line(device, nets) for device in inverter),
            ".option noinit method=gear reltol=1e-4",
            ".end", ""]
    session = Session(folder, "\n".join(deck))
    try:
        printed = session.command([f"dc vin 0 {corner.vdd:g} {corner.vdd / 1200:.6g}",
                                   "meas dc vm find v(in) when v(out)=v(in)"])
    finally:
        session.close()
    if "vm" not in printed:
        raise HandCheckError(f"the DC sweep in {folder} printed no vm")
    return printed["vm"]


# COMPARISON
def hand_charge(capacitance, vdd):
    return capacitance * vdd


def threshold_charge(capacitance, volts, threshold):
    return capacitance * abs(threshold - volts)


def within_band(simulated, hand, band=BAND):
    if not simulated > 0 or not hand > 0:
        raise HandCheckError(f"critical charges must be positive: simulated {simulated}, hand {hand}")
    return band[0] <= simulated / hand <= band[1]


# SIMULATED FIGURE
def simulated_charge(strikes, state, folder):
    """The bench's bisection of the strike on NET, and every net's voltage in the state."""
    written = strikes.written(folder / "write", state)
    session, values = strikes.start(folder / "strike", state, written)
    try:
        held = holding_nets(strikes.cell, values, strikes.vdd, strikes.kind.inputs)
        if NET not in held:
            raise HandCheckError(f"{NET} is not in the holding latch ({', '.join(held)}) in state {state.name}")
        if level(values[NET], strikes.vdd) != (0 if KIND == PMOS else 1):
            raise HandCheckError(f"{NET} stands at {values[NET]:.3f} V in state {state.name}, "
                                 f"where a {KIND} strike would not move it away from its level")
        found = bisection.find(lambda charge: strikes.strike(session, state, values, held, (Drain(NET, KIND),), charge))
    finally:
        session.close()
    return found, values


def accepted(found, limit=INTEGRAL_LIMIT):
    """The least upsetting charge of a bisection, and the worst error of its strikes' measured charge."""
    if found.charge_fc is None:
        raise HandCheckError(f"no strike on {NET} upset {CELL}, up to {CEILING_FC:g} fC")
    error = max(outcome.integral_error for outcome in found.runs)
    if error > limit:
        raise HandCheckError(f"a strike's charge, as the deck measured it, lies {100 * error:.2f} % from nominal, "
                             f"more than the {100 * limit:g} % allowed")
    return found.charge_fc, error


def main(argv=None):
    known = corners()
    parser = argparse.ArgumentParser(prog="python -m hardcells.seu.handcheck",
                                     description=f"Critical charge of a 1 ps strike on {NET} of {CELL} against C x VDD from the extracted capacitance")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corner", choices=sorted(known), default=CORNER)
    parser.add_argument("--to", type=Path, help="run folder, default build/handcheck/CORNER")
    arguments = parser.parse_args(argv)
    corner = known[arguments.corner]
    folder = (arguments.to or RUNS / corner.name).resolve()
    netlist = arguments.netlist.resolve()
    start = time.monotonic()

    try:
        cells = read_netlist(netlist)
        if CELL not in cells:
            raise HandCheckError(f"{netlist} has no .subckt {CELL}")
        cell = cells[CELL]

        # HAND FIGURES
        models = Models(MODELS, corner.process)
        parts = node_capacitance(cell, NET, models)
        capacitance = sum(part.farads for part in parts)
        inverters = readers(cell, NET)
        if len(inverters) != 1:
            raise HandCheckError(f"{NET} is read by {len(inverters)} inverters, and the hand figure wants one")
        (output, inverter), = inverters.items()
        threshold = switching_threshold(inverter, corner, folder / "threshold")

        # BENCH
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text("\n".join([*corner_lines(corner), f".param vdd={corner.vdd:g}"]) + "\n")
        strikes = Strikes(read_cell(netlist.read_text(), CELL), KINDS[CELL], str(header), str(netlist), corner.vdd,
                          corner.name, tau_rise=TAU_RISE, tau_fall=TAU_FALL, step=STEP)
        state = next((state for state in strikes.kind.states if state.name == STATE), None)
        if state is None:
            raise HandCheckError(f"{CELL} has no state {STATE}")
        found, values = simulated_charge(strikes, state, folder)
        simulated, error = accepted(found)
    except (OSError, NetlistError, SimulationError, HandCheckError) as problem:
        print(f"hand check of critical charge: cannot compare: {problem}", file=sys.stderr)
        return 1

    hand = hand_charge(capacitance, corner.vdd) * 1e15
    lower = threshold_charge(capacitance, values[NET], threshold) * 1e15
    passed = within_band(simulated, hand)
    print(f"hand check of critical charge: {CELL} at {corner.name}, state {STATE}, {KIND} strike on {NET} at {values[NET]:.3f} V")
    print(f"netlist {netlist}, cards {models.folder / CARD_FILE} at mos_{corner.process}")
    print(f"{'part':<9} {'from':<6} {'fF':>7}")
    for part in parts:
        print(f"{part.kind:<9} {part.source:<6} {part.farads * 1e15:>7.4f}")
    totals = {name: sum(part.farads for part in parts if part.kind == name) * 1e15
              for name in ("wiring", "gate", "overlap", "junction")}
    print(f"C of {NET}: " + ", ".join(f"{name} {value:.3f}" for name, value in totals.items())
          + f", total {capacitance * 1e15:.3f} fF")
    print(f"VM of {' and '.join(device.name for device in inverter)} (output {output}) by DC sweep: {threshold:.4f} V")
    print(f"hand: C x VDD {hand:.3f} fC, C x |VM - V({NET})| {lower:.3f} fC (the charge that just brings {NET} to VM)")
    print(f"simulated: {simulated:.3f} fC for a strike of {TAU_RISE * 1e12:g} ps rise and {TAU_FALL * 1e12:g} ps fall, "
          f"bisection of {len(found.runs)} strikes to {CEILING_FC / 2 ** BISECTION_STEPS:.3f} fC, "
          f"step {STEP * 1e12:g} ps, charge measured within {100 * error:.2f} % of nominal")
    print(f"ratio {simulated / hand:.3f} (to C x VM {simulated / lower:.3f}), band {BAND[0]} to {BAND[1]}: "
          f"{'PASS' if passed else 'FAIL'}")
    print(f"run time {time.monotonic() - start:.0f} s, runs in {folder}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
