import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

RUN = Path("build/signoff/hardcells/spec/clock_to_q/tt_1p20V_27C")
REPORT = Path("build/signoff/hardcells/report.json")
BAND = (0.7, 1.4)  # hand-calculated over simulated power

DUT = "hc_dff_basic_1"
LOAD = "sg13g2_inv_1"
LOAD_PIN = "A"
POWER_ROW = "dut_power_uw"
SUPPLIES = ("VDD", "VSS")
INPUTS = ("CLK", "D")  # charged by the bench's sources, not by the cell's supply
CLOCK_NETS = ("ckb", "ckbb")
CLOCK_ACTIVITY = 1.0
DATA_ACTIVITY = 0.5


@dataclasses.dataclass(frozen=True)
class DeviceCapacitance:
    gate_area: float  # fF/um2
    gate_width: float  # fF/um
    junction_area: float  # fF/um2
    junction_perimeter: float  # fF/um
    diffusion_width: float  # fF/um


# Switched charge over a 1.2 V swing at tt and 27 C, from a one-off ngspice run of
# hardcells/characterise/device_capacitance.sp (the kit's .spiceinit beside it and
# PDK=ihp-sg13g2), with pre_layout=0 as in extracted netlists. The gate is fitted as area
# times W*L plus width times W at L = 0.13 and 0.26 um. The PMOS width term is negative
# because its charge length is shorter than drawn.
# The width term of a drain or source is the gate overlap, fringe and gate-edge junction
# with the gate off. It is counted on the drain and source nets as well as in the gate
# figure, as any coupling capacitor counts on both of its nets.
DEVICES = {
    "sg13_lv_nmos": DeviceCapacitance(8.92256, 0.113883, 0.827591, 0.0221621, 0.457987),
    "sg13_lv_pmos": DeviceCapacitance(9.24239, -0.282187, 0.722241, 0.0298504, 0.310045),
}
DEVICE_KEYS = {"w", "l", "ad", "as", "pd", "ps", "m", "ng", "pre_layout"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class HandCheckError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    parameters: dict


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    devices: list = dataclasses.field(default_factory=list)
    capacitors: list = dataclasses.field(default_factory=list)  # (name, net, net, fF)


@dataclasses.dataclass
class Net:
    name: str
    activity: float
    wiring: float = 0.0
    gate: float = 0.0
    junction: float = 0.0
    edge: float = 0.0
    load: float = 0.0

    @property
    def total(self):
        return self.wiring + self.gate + self.junction + self.edge + self.load


def spice_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise HandCheckError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def logical_lines(path):
    path = Path(path)
    if not path.is_file():
        raise HandCheckError(f"{path} does not exist")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise HandCheckError(f"{path}:{number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


# NETLIST
def read_netlist(path):
    cells, cell = {}, None
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell or len(words) < 2:
                raise HandCheckError(f"{where}: a .subckt inside another, or with no name")
            cell = Cell(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if not cell:
                raise HandCheckError(f"{where}: .ends with no .subckt")
            cells[cell.name] = cell
            cell = None
        elif not cell:
            raise HandCheckError(f"{where}: {line!r} stands outside every .subckt")
        elif keyword[0] == "c":
            if len(words) != 4:
                raise HandCheckError(f"{where}: a capacitor takes two nets and a value: {line!r}")
            cell.capacitors.append((words[0], words[1], words[2], spice_number(words[3], where) * 1e15))
        elif keyword[0] == "x":
            cell.devices.append(read_device(words, where))
        else:
            raise HandCheckError(f"{where}: {line!r} is neither a transistor nor a capacitor")
    if cell:
        raise HandCheckError(f"{path}: .subckt {cell.name} has no .ends")
    if not cells:
        raise HandCheckError(f"{path} holds no .subckt")
    return cells


def read_device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[4] not in DEVICES:
        raise HandCheckError(f"{where}: {' '.join(words)!r} is no sg13_lv_nmos or sg13_lv_pmos with four nodes")
    parameters = {}
    for word in words[1 + len(nodes):]:
        key, equals, value = word.partition("=")
        if not equals or key.lower() not in DEVICE_KEYS:
            raise HandCheckError(f"{where}: {word!r} is not a device parameter that the hand check knows")
        parameters[key.lower()] = spice_number(value, where)
    if missing := {"w", "l", "ad", "as", "pd", "ps"} - parameters.keys():
        raise HandCheckError(f"{where}: {words[0]} has no {', '.join(sorted(missing))}")
    return Device(words[0], nodes[4], *nodes[:4], parameters)


# CAPACITANCE PER NET
def gate_capacitance(device):
    constants, width, length = DEVICES[device.model], device.parameters["w"] * 1e6, device.parameters["l"] * 1e6
    return device.parameters.get("m", 1.0) * (constants.gate_area * width * length + constants.gate_width * width)


def junction_capacitance(device, side):
    constants = DEVICES[device.model]
    area = device.parameters["a" + side] * 1e12
    perimeter = device.parameters["p" + side] * 1e6
    return device.parameters.get("m", 1.0) * (constants.junction_area * area + constants.junction_perimeter * perimeter)


def edge_capacitance(device):
    return device.parameters.get("m", 1.0) * DEVICES[device.model].diffusion_width * device.parameters["w"] * 1e6


def input_capacitance(cell, pin):
    if pin not in cell.ports:
        raise HandCheckError(f"{cell.name} has no pin {pin}")
    wiring = sum(value for _, first, second, value in cell.capacitors if pin in (first, second) and first != second)
    gates = sum(gate_capacitance(device) for device in cell.devices if device.gate == pin)
    return wiring + gates


def net_capacitance(cell, loads):
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = Net(name, CLOCK_ACTIVITY if name in CLOCK_NETS else DATA_ACTIVITY)
        return nets[name]

    for _, first, second, value in cell.capacitors:
        if first != second:
            net(first).wiring += value
            net(second).wiring += value
    for device in cell.devices:
        net(device.gate).gate += gate_capacitance(device)
        net(device.drain).junction += junction_capacitance(device, "d")
        net(device.source).junction += junction_capacitance(device, "s")
        net(device.drain).edge += edge_capacitance(device)
        net(device.source).edge += edge_capacitance(device)
    for name, value in loads.items():
        net(name).load += value

    if missing := [name for name in (*CLOCK_NETS, *SUPPLIES, *INPUTS) if name not in nets]:
        raise HandCheckError(f"{cell.name} has no net {', '.join(missing)}")
    return [nets[name] for name in sorted(nets, key=str.lower) if name not in SUPPLIES + INPUTS]


def switching_power_uw(nets, vdd, frequency):
    return sum(net.activity * net.total * 1e-15 * vdd**2 * frequency for net in nets) * 1e6


# BENCH DECK AS SIGNOFF RAN IT
def read_deck(path):
    lines = logical_lines(path)
    supplies = {spice_number(match[1], f"{path}:{number}") for number, line in lines
                for match in [re.fullmatch(r"\.param\s+vdd\s*=\s*(\S+)", line, re.I)] if match}
    if len(supplies) != 1:
        raise HandCheckError(f"{path}: expected one value of .param vdd, found {sorted(supplies)}")
    clocks = [(number, match[1].split()) for number, line in lines
              for match in [re.fullmatch(r"vclk\s+\S+\s+\S+\s+pulse\s*\((.*)\)", line, re.I)] if match]
    if len(clocks) != 1 or len(clocks[0][1]) != 7:
        raise HandCheckError(f"{path}: expected one Vclk PULSE with seven values")
    number, values = clocks[0]
    period = spice_number(values[6], f"{path}:{number}")
    instances = [line.split() for _, line in lines if line[0].lower() == "x"]
    return supplies.pop(), 1 / period, instances


def load_count(instances, dut, load):
    duts = [words for words in instances if words[-1] == dut.name]
    if len(duts) != 1:
        raise HandCheckError(f"the deck holds {len(duts)} instances of {dut.name}, not one")
    output = duts[0][1 + dut.ports.index("Q")]
    pin = 1 + load.ports.index(LOAD_PIN)
    return sum(words[-1] == load.name and words[pin] == output for words in instances)


# SIMULATED FIGURE
def simulated_power_uw(report_path, corner):
    report_path = Path(report_path)
    if not report_path.is_file():
        raise HandCheckError(f"{report_path} does not exist")
    try:
        report = json.loads(report_path.read_text())
        notes = report["checks"]["spec"]["notes"]
        figure = report["figures"][f"spec.{POWER_ROW}"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise HandCheckError(f"{report_path} has no spec figure {POWER_ROW}: {error!r}") from None

    # A row with no limit reports its first corner's value, so the note is read for the corner.
    pattern = rf"stretch row {POWER_ROW}, \w+: ([-+]?[\d.]+(?:e[-+]?\d+)?) uW \(no limit\) at ([\w.+-]+)"
    found = [match for note in notes for match in [re.match(pattern, note, re.I)] if match]
    if len(found) != 1:
        raise HandCheckError(f"{report_path} has no single note for the stretch row {POWER_ROW}")
    if found[0][2] != corner:
        raise HandCheckError(f"{report_path} gives {POWER_ROW} at {found[0][2]}, not at {corner}")
    if not isinstance(figure, (int, float)) or abs(figure - float(found[0][1])) > 1e-5 * abs(figure):
        raise HandCheckError(f"{report_path}: figure spec.{POWER_ROW} = {figure!r} disagrees with its note")
    return float(figure)


def within_band(hand, simulated, band=BAND):
    if simulated <= 0 or hand <= 0:
        raise HandCheckError(f"power must be positive: hand {hand}, simulated {simulated}")
    return band[0] <= hand / simulated <= band[1]


def hand_power(run):
    run = Path(run)
    cells = read_netlist(run / "cells.spice")
    for name in (DUT, LOAD):
        if name not in cells:
            raise HandCheckError(f"{run / 'cells.spice'} has no .subckt {name}")
    dut, load = cells[DUT], cells[LOAD]
    vdd, frequency, instances = read_deck(run / "run.sp")
    loads = load_count(instances, dut, load)
    if loads == 0:
        raise HandCheckError(f"{run / 'run.sp'} puts no {LOAD} on Q of {DUT}")
    nets = net_capacitance(dut, {"Q": loads * input_capacitance(load, LOAD_PIN)})
    return nets, vdd, frequency, loads


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Hand check of the supply power of {DUT} against the bench clock_to_q")
    parser.add_argument("--run", type=Path, default=RUN, help="folder of signoff's run of the bench at one corner")
    parser.add_argument("--report", type=Path, default=REPORT, help="report.json of the same signoff run")
    args = parser.parse_args(argv)

    try:
        nets, vdd, frequency, loads = hand_power(args.run)
        simulated = simulated_power_uw(args.report, args.run.name)
    except HandCheckError as error:
        print(f"hand check: cannot compare: {error}", file=sys.stderr)
        return 1
    hand = switching_power_uw(nets, vdd, frequency)

    print(f"hand check of {DUT} at {args.run.name}: {vdd:g} V, {frequency / 1e6:g} MHz, {loads} x {LOAD} on Q")
    print(f"netlist {args.run / 'cells.spice'}, device constants from hardcells/characterise/device_capacitance.sp")
    print(f"{'net':<8} {'activity':>8} {'wiring':>8} {'gate':>8} {'junction':>8} {'edge':>8} {'load':>8} {'total fF':>9} {'uW':>7}")
    for net in nets:
        power = switching_power_uw([net], vdd, frequency)
        print(f"{net.name:<8} {net.activity:>8g} {net.wiring:>8.3f} {net.gate:>8.3f} {net.junction:>8.3f} "
              f"{net.edge:>8.3f} {net.load:>8.3f} {net.total:>9.3f} {power:>7.4f}")
    ratio = hand / simulated
    passed = within_band(hand, simulated)
    print(f"hand-calculated {hand:.4f} uW, simulated {simulated:.4f} uW ({args.report}, row {POWER_ROW})")
    print(f"ratio {ratio:.3f}, band {BAND[0]} to {BAND[1]}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
