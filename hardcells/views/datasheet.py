import argparse
import itertools
import sys
from pathlib import Path

from hardcells import template
from hardcells.views import arcs
from hardcells.views import lef
from hardcells.views import liberty_reader as liberty
from hardcells.views.lef import LefError
from hardcells.views.liberty_reader import LibertyError

CORNERS = ("tt_1p20V_27C", "ss_1p08V_125C")
LIBERTY = "lib/hardcells_{corner}.lib"
LEF = "lef/{cell}.lef"
OUTPUT = Path("doc/datasheets")
PICTURE = "../../build/doc/{cell}.png"

# Input slew (ns) and output load (pF) of the delay and pulse-width rows, on the kit's index grids.
POINTS = ((0.0186, 0.001), (0.0966, 0.0234), (0.3294, 0.0648))
ENERGY_POINT = POINTS[1]
CONSTRAINTS = (("setup", "setup_rising"), ("hold", "hold_rising"))
LATCH_CONSTRAINTS = (("setup", "setup_falling"), ("hold", "hold_falling"))
EDGES = (("rising", "rise_constraint"), ("falling", "fall_constraint"))
STORAGE = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
SIGNAL_PINS = ("pin", "bus", "bundle")
LEVELS = {"L": (0,), "H": (1,), "-": (0, 1)}


class DatasheetError(Exception):
    pass


# CELLS OF A LIBRARY
def logic_cells(path):
    return [cell.name for cell in liberty.read(path).all("cell") if any(cell.all(kind) for kind in SIGNAL_PINS)]


def every_logic_cell(liberty_pattern):
    found = {corner: logic_cells(Path(liberty_pattern.format(corner=corner))) for corner in CORNERS}
    first, second = (found[corner] for corner in CORNERS)
    if sorted(first) != sorted(second):
        raise DatasheetError(f"the Liberty files hold different cells with signal pins: {', '.join(first) or 'none'} "
                             f"at {CORNERS[0]}, {', '.join(second) or 'none'} at {CORNERS[1]}")
    if not first:
        raise DatasheetError(f"the Liberty files at {' and '.join(CORNERS)} hold no cell with signal pins")
    return first


# STORAGE
def storage(cell):
    found = [group for group in cell.groups if group.kind in STORAGE]
    if len(found) != 1:
        raise DatasheetError(f"cell {cell.name} has {len(found)} ff, latch and statetable groups, "
                             "and a datasheet is written for exactly one")
    if found[0].kind == "ff":
        return "ff", flip_flop(cell)
    if found[0].kind == "statetable":
        return "statetable", c_element(cell, found[0])
    if found[0].kind == "latch":
        return "latch", latch(cell, found[0])
    raise DatasheetError(f"cell {cell.name} holds its state in a {found[0].kind} group, for which no datasheet is written")


def flip_flop(cell):
    groups = cell.all("ff")
    if len(groups) != 1 or not groups[0].get("clocked_on") or not groups[0].get("next_state"):
        raise DatasheetError(f"cell {cell.name} has no single ff group with clocked_on and next_state")
    extra = sorted(set(groups[0].attributes) - {"clocked_on", "next_state"}) + sorted(groups[0].complex)
    if extra or groups[0].groups:
        raise DatasheetError(f"cell {cell.name} has an ff group with {', '.join(extra) or 'groups inside'}, "
                             "which the datasheet does not describe")
    if not groups[0].get("clocked_on").isidentifier():
        raise DatasheetError(f"cell {cell.name} is clocked on {groups[0].get('clocked_on')!r}, not on a rising pin")
    return groups[0]


def latch(cell, group):
    """(enable, data, node, output) of a latch group that opens while one pin is high and takes another pin's level."""
    where = f"cell {cell.name}"
    extra = sorted(set(group.attributes) - {"enable", "data_in"}) + sorted(group.complex)
    if extra or group.groups or not group.get("enable") or not group.get("data_in"):
        raise DatasheetError(f"{where}: a latch group with {', '.join(extra) or 'groups inside, or without enable or data_in'}, "
                             "which the datasheet does not describe")
    enable, data = group.get("enable"), group.get("data_in")
    pins = [pin.name for pin in cell.all("pin") if pin.get("direction") == "input"]
    if not enable.isidentifier() or enable not in pins:
        raise DatasheetError(f"{where}: the latch is enabled by {enable!r}, not by a pin that opens it while high")
    if not data.isidentifier() or data not in pins or data == enable:
        raise DatasheetError(f"{where}: the latch takes {data!r}, not a data pin of its own")
    outputs = [pin for pin in cell.all("pin") if pin.get("direction") != "input"]
    if len(outputs) != 1 or outputs[0].get("direction") != "output" or outputs[0].get("function") != group.names[0]:
        raise DatasheetError(f"{where}: the datasheet describes one output pin whose function is {group.names[0]}, "
                             f"and the cell has {', '.join(pin.name for pin in outputs) or 'none'}")
    return enable, data, group.names[0], outputs[0].name


def c_element(cell, group):
    """(inputs, node, output) of a statetable that sets its one node where every input agrees and holds it otherwise."""
    where = f"cell {cell.name}"
    if len(group.names) != 2 or len(group.names[1].split()) != 1 or set(group.attributes) != {"table"} \
            or group.complex or group.groups:
        raise DatasheetError(f"{where}: a statetable on other than one node, or with more than its table")
    inputs, node = tuple(group.names[0].split()), group.names[1]
    pins = [pin.name for pin in cell.all("pin") if pin.get("direction") == "input"]
    if len(inputs) < 2:
        raise DatasheetError(f"{where}: a statetable on {len(inputs)} input, and a C-element has two or more")
    if len(set(inputs)) != len(inputs) or sorted(inputs) != sorted(pins):
        raise DatasheetError(f"{where}: statetable inputs {' '.join(inputs)} are not the input pins {' '.join(pins)}")

    following = {}
    for row in group.get("table").split(","):
        words = row.replace(":", " : ").split()
        if len(words) != len(inputs) + 4 or words[len(inputs)] != ":" or words[-2] != ":":
            raise DatasheetError(f"{where}: cannot read the statetable row {row.strip()!r}")
        levels, state, level = words[:len(inputs)], words[-3], words[-1]
        if any(word not in LEVELS for word in levels) or state != "-" or level not in ("L", "H", "N"):
            raise DatasheetError(f"{where}: the statetable row {row.strip()!r} holds an edge or the present state, "
                                 "and the datasheet reads rows of input levels only")
        for combination in itertools.product(*(LEVELS[word] for word in levels)):
            if combination in following:
                raise DatasheetError(f"{where}: the statetable gives {' '.join(inputs)} = {combination} twice")
            following[combination] = level
    agreeing = {combination: "N" if len(set(combination)) > 1 else "LH"[combination[0]]
                for combination in itertools.product((0, 1), repeat=len(inputs))}
    if following != agreeing:
        raise DatasheetError(f"{where}: the statetable is not a C-element of {' and '.join(inputs)}")

    outputs = [pin for pin in cell.all("pin") if pin.get("direction") != "input"]
    if len(outputs) != 1 or outputs[0].get("direction") != "output" or outputs[0].get("function") != node:
        raise DatasheetError(f"{where}: the datasheet describes one output pin whose function is {node}, "
                             f"and the cell has {', '.join(pin.name for pin in outputs) or 'none'}")
    return inputs, node, outputs[0].name


# ONE CORNER
def leakage(cell, scale):
    states = []
    for group in cell.all("leakage_power"):
        if not group.get("when"):
            raise DatasheetError(f"cell {cell.name}: a leakage_power group at line {group.line} has no when")
        states.append((group.number("value") * scale, group.get("when")))
    if len(states) < 2:
        raise DatasheetError(f"cell {cell.name} gives leakage in {len(states)} states, fewer than two")
    return min(states), max(states)


def internal_energy(cell, output, related, slew, load):
    found = [group for group in cell.first("pin", output).all("internal_power") if group.get("related_pin") == related]
    if len(found) != 1 or found[0].get("when"):
        raise DatasheetError(f"cell {cell.name} needs one internal_power of {output} from {related}, without when; "
                             f"it has {len(found)} from {related}")
    return {edge: arcs.at_slew_and_load(found[0].first(f"{edge}_power"), slew, load) for edge in ("rise", "fall")}


def delays(timing, time, load, units):
    return [tuple(arcs.at_slew_and_load(timing.first(table), slew * time, capacitance * load) * units.time * 1e12
                  for table in ("cell_rise", "cell_fall")) for slew, capacitance in POINTS]


def flip_flop_figures(cell, ff, figures, time, load, units):
    clock = ff.get("clocked_on")
    figures["ff"] = ff.attributes
    figures["function"] = ("ff", ff.names[0], tuple(sorted(ff.attributes.items())))
    figures["clock_to_q"] = delays(arcs.arc(cell, "Q", clock, "rising_edge"), time, load, units)
    pulse = arcs.arc(cell, clock, clock, "min_pulse_width")
    figures["pulse"] = [tuple(arcs.at_slew(pulse.first(table), slew * time) * units.time * 1e12
                              for table in ("rise_constraint", "fall_constraint")) for slew, _ in POINTS]
    figures["constraints"] = {
        (name, edge): arcs.greatest(arcs.arc(cell, "D", clock, kind).first(table)) * units.time * 1e12
        for name, kind in CONSTRAINTS for edge, table in EDGES}
    energy = internal_energy(cell, "Q", clock, ENERGY_POINT[0] * time, ENERGY_POINT[1] * load)
    figures["energy"] = {edge: value * units.capacitance * units.voltage**2 * 1e15 for edge, value in energy.items()}


def latch_figures(cell, shape, figures, time, load, units):
    enable, data, node, output = shape
    figures["function"] = ("latch", enable, data, node, output)
    sense = arcs.arc(cell, output, data, "combinational").get("timing_sense")
    if sense != "positive_unate":
        raise DatasheetError(f"cell {cell.name}: the arc from {data} to {output} is {sense or 'without timing_sense'}, not positive_unate")
    figures["delay"] = {data: delays(arcs.arc(cell, output, data, "combinational"), time, load, units),
                        enable: delays(arcs.arc(cell, output, enable, "rising_edge"), time, load, units)}
    pulse = arcs.arc(cell, enable, enable, "min_pulse_width")
    figures["pulse"] = [arcs.at_slew(pulse.first("rise_constraint"), slew * time) * units.time * 1e12 for slew, _ in POINTS]
    figures["constraints"] = {
        (name, edge): arcs.greatest(arcs.arc(cell, data, enable, kind).first(table)) * units.time * 1e12
        for name, kind in LATCH_CONSTRAINTS for edge, table in EDGES}
    figures["energy"] = {}
    for pin in (data, enable):
        energy = internal_energy(cell, output, pin, ENERGY_POINT[0] * time, ENERGY_POINT[1] * load)
        figures["energy"][pin] = {edge: value * units.capacitance * units.voltage**2 * 1e15 for edge, value in energy.items()}


def c_element_figures(cell, shape, figures, time, load, units):
    inputs, node, output = shape
    figures["function"] = ("statetable", inputs, node, output)
    figures["delay"], figures["energy"] = {}, {}
    for pin in inputs:
        timing = arcs.arc(cell, output, pin, "combinational")
        if timing.get("timing_sense") != "positive_unate":
            raise DatasheetError(f"cell {cell.name}: the arc from {pin} to {output} is "
                                 f"{timing.get('timing_sense') or 'without timing_sense'}, not positive_unate")
        figures["delay"][pin] = delays(timing, time, load, units)
        energy = internal_energy(cell, output, pin, ENERGY_POINT[0] * time, ENERGY_POINT[1] * load)
        figures["energy"][pin] = {edge: value * units.capacitance * units.voltage**2 * 1e15
                                  for edge, value in energy.items()}


def corner_figures(path, cell_name, corner):
    library = liberty.read(path)
    arcs.check_corner(library, corner)
    units = liberty.units(library)
    time, load = 1e-9 / units.time, 1e-12 / units.capacitance  # library units per ns and per pF
    cell = library.cell(cell_name)
    kind, shape = storage(cell)

    figures = {"kind": kind, "area": cell.number("area"), "pins": {},
               "slew": (library.number("slew_lower_threshold_pct_rise"), library.number("slew_upper_threshold_pct_rise")),
               "delay_thresholds": (library.number("input_threshold_pct_rise"), library.number("output_threshold_pct_rise"))}
    if library.number("output_threshold_pct_fall") != figures["delay_thresholds"][1]:
        raise DatasheetError(f"library {library.name} times rising and falling outputs at different thresholds")
    for pin in cell.all("pin"):
        capacitance = pin.number("capacitance") * units.capacitance * 1e15 if pin.get("direction") == "input" else None
        figures["pins"][pin.name] = (pin.get("direction"), pin.get("function"), pin.get("clock") == "true", capacitance)

    if kind == "ff":
        flip_flop_figures(cell, shape, figures, time, load, units)
    elif kind == "latch":
        latch_figures(cell, shape, figures, time, load, units)
    else:
        c_element_figures(cell, shape, figures, time, load, units)
    figures["leakage"] = leakage(cell, units.power * 1e12)
    return figures


# PAGE
def joined(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def flip_flop_function(tt):
    ff = tt["ff"]
    outputs = ", ".join(f"{name} = {values[1]}" for name, values in tt["pins"].items() if values[1])
    return [f"Positive-edge D flip-flop. The state IQ takes {ff['next_state']} at each rising edge of "
            f"{ff['clocked_on']}, and {outputs}."]


def c_element_function(tt):
    _, inputs, node, output = tt["function"]
    lines = [f"C-element. The state {node} follows {joined(inputs)} where they agree and holds where they differ, "
             f"and {output} = {node}.", "",
             "| " + " | ".join(inputs) + f" | {output} |", "|" + "---|" * (len(inputs) + 1)]
    for combination in itertools.product((0, 1), repeat=len(inputs)):
        level = str(combination[0]) if len(set(combination)) == 1 else "holds"
        lines.append("| " + " | ".join(str(value) for value in combination) + f" | {level} |")
    return lines


def flip_flop_timing(tt, ss):
    lines = ["Clock-to-Q from the rising clock edge, at three clock slews and Q loads:", "",
             "| CLK slew (ps) | Q load (fF) | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |",
             "|---|---|---|---|---|---|"]
    for (slew, load), typical, slow in zip(POINTS, tt["clock_to_q"], ss["clock_to_q"]):
        lines.append(f"| {slew * 1e3:.1f} | {load * 1e3:.1f} | {typical[0]:.1f} | {typical[1]:.1f} "
                     f"| {slow[0]:.1f} | {slow[1]:.1f} |")

    lines += ["", "Setup and hold of D against the rising clock edge. Each figure is the greatest value of its "
              "table over every D and CLK slew of the table, so it holds at any slew inside the grid.", "",
              "| constraint | tt (ps) | ss (ps) |", "|---|---|---|"]
    for name, _ in CONSTRAINTS:
        for edge, _ in EDGES:
            lines.append(f"| {name}, D {edge} | {tt['constraints'][(name, edge)]:.1f} "
                         f"| {ss['constraints'][(name, edge)]:.1f} |")

    lines += ["", "Minimum pulse width of CLK:", "",
              "| CLK slew (ps) | tt high (ps) | tt low (ps) | ss high (ps) | ss low (ps) |", "|---|---|---|---|---|"]
    for (slew, _), typical, slow in zip(POINTS, tt["pulse"], ss["pulse"]):
        lines.append(f"| {slew * 1e3:.1f} | {typical[0]:.1f} | {typical[1]:.1f} | {slow[0]:.1f} | {slow[1]:.1f} |")
    return lines


def delay_rows(tt, ss, inputs, output):
    lines = [f"| from | input slew (ps) | {output} load (fF) | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |",
             "|---|---|---|---|---|---|---|"]
    for pin in inputs:
        for (slew, load), typical, slow in zip(POINTS, tt["delay"][pin], ss["delay"][pin]):
            lines.append(f"| {pin} | {slew * 1e3:.1f} | {load * 1e3:.1f} | {typical[0]:.1f} | {typical[1]:.1f} "
                         f"| {slow[0]:.1f} | {slow[1]:.1f} |")
    return lines


def energy_rows(corners, inputs, output):
    lines = [f"| corner | from | {output} rising (fJ) | {output} falling (fJ) |", "|---|---|---|---|"]
    for corner in CORNERS:
        for pin in inputs:
            energy = corners[corner]["energy"][pin]
            lines.append(f"| {corner} | {pin} | {energy['rise']:.2f} | {energy['fall']:.2f} |")
    return lines


def c_element_timing(tt, ss):
    _, inputs, _, output = tt["function"]
    return [f"Propagation delay from each input to {output}, at three input slews and {output} loads:", "",
            *delay_rows(tt, ss, inputs, output)]


def latch_function(tt):
    _, enable, data, node, output = tt["function"]
    return [f"Transparent-high D latch. While {enable} is high the state {node} follows {data}, and from the falling edge "
            f"of {enable} it holds the level that {data} had. {output} = {node}."]


def latch_timing(tt, ss):
    _, enable, data, _, output = tt["function"]
    lines = [f"Propagation delay to {output} from {data} while {enable} is high, and from the rising edge of {enable}, "
             f"at three input slews and {output} loads:", "", *delay_rows(tt, ss, (data, enable), output)]

    lines += ["", f"Setup and hold of {data} against the falling edge of {enable}. Each figure is the greatest value of its "
              f"table over every {data} and {enable} slew of the table, so it holds at any slew inside the grid.", "",
              "| constraint | tt (ps) | ss (ps) |", "|---|---|---|"]
    for name, _ in LATCH_CONSTRAINTS:
        for edge, _ in EDGES:
            lines.append(f"| {name}, {data} {edge} | {tt['constraints'][(name, edge)]:.1f} "
                         f"| {ss['constraints'][(name, edge)]:.1f} |")

    lines += ["", f"Minimum high pulse width of {enable}:", "",
              f"| {enable} slew (ps) | tt (ps) | ss (ps) |", "|---|---|---|"]
    for (slew, _), typical, slow in zip(POINTS, tt["pulse"], ss["pulse"]):
        lines.append(f"| {slew * 1e3:.1f} | {typical:.1f} | {slow:.1f} |")
    return lines


def flip_flop_energy(corners):
    slew, load = ENERGY_POINT
    lines = [f"Internal energy per Q transition from CLK, at {slew * 1e3:.1f} ps clock slew and "
             f"{load * 1e3:.1f} fF on Q. It leaves out the energy that charges the load.", "",
             "| corner | Q rising (fJ) | Q falling (fJ) |", "|---|---|---|"]
    for corner in CORNERS:
        energy = corners[corner]["energy"]
        lines.append(f"| {corner} | {energy['rise']:.2f} | {energy['fall']:.2f} |")
    return lines


def c_element_energy(corners):
    _, inputs, _, output = corners[CORNERS[0]]["function"]
    slew, load = ENERGY_POINT
    return [f"Internal energy per {output} transition from each input, at {slew * 1e3:.1f} ps input slew and "
            f"{load * 1e3:.1f} fF on {output}. It leaves out the energy that charges the load.", "",
            *energy_rows(corners, inputs, output)]


def latch_energy(corners):
    _, enable, data, _, output = corners[CORNERS[0]]["function"]
    slew, load = ENERGY_POINT
    return [f"Internal energy per {output} transition, from {data} while {enable} is high and from the rising edge of "
            f"{enable}, at {slew * 1e3:.1f} ps input slew and {load * 1e3:.1f} fF on {output}. It leaves out the energy "
            "that charges the load.", "", *energy_rows(corners, (data, enable), output)]


SECTIONS = {"ff": (flip_flop_function, flip_flop_timing, flip_flop_energy),
            "latch": (latch_function, latch_timing, latch_energy),
            "statetable": (c_element_function, c_element_timing, c_element_energy)}


def page(cell, corners, size, pins):
    tt, ss = (corners[corner] for corner in CORNERS)
    width, height = size
    if abs(width * height - tt["area"]) > 1e-3 or abs(tt["area"] - ss["area"]) > 1e-9:
        raise DatasheetError(f"{cell}: LEF size {width} by {height} disagrees with the Liberty area "
                             f"{tt['area']} (tt) or {ss['area']} (ss)")
    sites = round(width / template.SITE_WIDTH)
    if abs(sites * template.SITE_WIDTH - width) > 1e-6 or abs(height - template.HEIGHT) > 1e-6:
        raise DatasheetError(f"{cell}: {width} by {height} um is not a whole number of {template.SITE_NAME} sites")
    if tt["function"] != ss["function"]:
        raise DatasheetError(f"{cell}: the Liberty files at {' and '.join(CORNERS)} give the cell different functions")
    for name in sorted(tt["pins"].keys() | ss["pins"].keys()):
        if name not in tt["pins"] or name not in ss["pins"] or tt["pins"][name][:3] != ss["pins"][name][:3]:
            raise DatasheetError(f"{cell}: pin {name} differs between the Liberty files at {' and '.join(CORNERS)}")
    function, timing, energy = SECTIONS[tt["kind"]]
    delay_lines = timing(tt, ss)

    lines = [
        f"<!-- Generated by python -m hardcells.views.datasheet (make datasheet) from the Liberty files at "
        f"{' and '.join(CORNERS)} and the cell's LEF. Do not edit. -->",
        f"# {cell}",
        "",
        *function(tt),
        "",
        "## Pins",
        "",
        "| pin | direction | use | tt capacitance (fF) | ss capacitance (fF) |",
        "|---|---|---|---|---|",
    ]
    for name, direction, use in pins:
        if use in ("POWER", "GROUND"):
            lines.append(f"| {name} | {direction.lower()} | {use.lower()} |  |  |")
            continue
        if name not in tt["pins"] or name not in ss["pins"]:
            raise DatasheetError(f"{cell}: LEF pin {name} is not in both Liberty files")
        if tt["pins"][name][0] != direction.lower():
            raise DatasheetError(f"{cell}: pin {name} is {direction} in the LEF and {tt['pins'][name][0]} in the Liberty")
        capacitance = [corner["pins"][name][3] for corner in (tt, ss)]
        lines.append(f"| {name} | {direction.lower()} | {'clock' if tt['pins'][name][2] else 'signal'} | "
                     + " | ".join("" if value is None else f"{value:.2f}" for value in capacitance) + " |")

    lines += [
        "",
        "## Size",
        "",
        f"The cell is {width:g} by {height:g} um ({tt['area']:.2f} um²), {sites} sites of {template.SITE_NAME}.",
        "",
        f"![{cell} layout]({PICTURE.format(cell=cell)})",
        "",
        "The picture is drawn from the built GDS by `make pictures` and is not committed, so it shows only "
        "in a work tree where that target has run.",
        "",
        "## Timing",
        "",
        f"Slews are transition times between {tt['slew'][0]:g} and {tt['slew'][1]:g} % of the supply. Delays run "
        f"from the {tt['delay_thresholds'][0]:g} % crossing of the input to the {tt['delay_thresholds'][1]:g} % "
        "crossing of the output. " + delay_lines[0],
        *delay_lines[1:],
    ]

    lines += ["", "## Power", "",
              "Leakage over the states that the Liberty lists:", "",
              "| corner | least (pW) | in state | greatest (pW) | in state |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        (least, least_state), (greatest, greatest_state) = corners[corner]["leakage"]
        lines.append(f"| {corner} | {least:.1f} | `{least_state}` | {greatest:.1f} | `{greatest_state}` |")
    lines += ["", *energy(corners)]
    return "\n".join(lines) + "\n"


def render(cell, liberty_pattern=LIBERTY, lef_pattern=LEF):
    corners = {corner: corner_figures(Path(liberty_pattern.format(corner=corner)), cell, corner) for corner in CORNERS}
    lef_path = Path(lef_pattern.format(cell=cell))
    return page(cell, corners, lef.macro_size(lef_path, cell), lef.macro_pins(lef_path, cell))


def save(cell, text, output):
    path = Path(output) / f"{cell}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write(cell, liberty_pattern=LIBERTY, lef_pattern=LEF, output=OUTPUT):
    return save(cell, render(cell, liberty_pattern, lef_pattern), output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's one-page datasheet from the CI-corner Liberty files")
    parser.add_argument("cells", nargs="*", help="every cell with signal pins in the Liberty files when none is named")
    parser.add_argument("--liberty", default=LIBERTY, help="path with {corner}")
    parser.add_argument("--lef", default=LEF, help="path with {cell}")
    parser.add_argument("--to", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    # Every page is rendered before any is written, so a cell that fails leaves no page of this run behind.
    try:
        pages = {cell: render(cell, args.liberty, args.lef) for cell in args.cells or every_logic_cell(args.liberty)}
        for cell, text in pages.items():
            print(f"datasheet {save(cell, text, args.to)}")
    except (DatasheetError, LibertyError, LefError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
