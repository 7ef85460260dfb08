import argparse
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

# Clock slew (ns) and Q load (pF) of the clock-to-Q and pulse-width rows, on the kit's index grids.
POINTS = ((0.0186, 0.001), (0.0966, 0.0234), (0.3294, 0.0648))
ENERGY_POINT = POINTS[1]
CONSTRAINTS = (("setup", "setup_rising"), ("hold", "hold_rising"))
EDGES = (("rising", "rise_constraint"), ("falling", "fall_constraint"))


class DatasheetError(Exception):
    pass


# ONE CORNER
def flip_flop(cell):
    groups = cell.all("ff")
    if len(groups) != 1 or not groups[0].get("clocked_on") or not groups[0].get("next_state"):
        raise DatasheetError(f"cell {cell.name} has no single ff group with clocked_on and next_state")
    if not groups[0].get("clocked_on").isidentifier():
        raise DatasheetError(f"cell {cell.name} is clocked on {groups[0].get('clocked_on')!r}, not on a rising pin")
    return groups[0]


def leakage(cell, scale):
    states = []
    for group in cell.all("leakage_power"):
        if not group.get("when"):
            raise DatasheetError(f"cell {cell.name}: a leakage_power group at line {group.line} has no when")
        states.append((group.number("value") * scale, group.get("when")))
    if len(states) < 2:
        raise DatasheetError(f"cell {cell.name} gives leakage in {len(states)} states, fewer than two")
    return min(states), max(states)


def internal_energy(cell, slew, load):
    found = [group for group in cell.first("pin", "Q").all("internal_power") if group.get("related_pin") == "CLK"]
    if len(found) != 1 or found[0].get("when"):
        raise DatasheetError(f"cell {cell.name} needs one internal_power of Q from CLK, without when; "
                             f"it has {len(found)} from CLK")
    return {edge: arcs.at_slew_and_load(found[0].first(f"{edge}_power"), slew, load) for edge in ("rise", "fall")}


def corner_figures(path, cell_name, corner):
    library = liberty.read(path)
    arcs.check_corner(library, corner)
    units = liberty.units(library)
    time, load = 1e-9 / units.time, 1e-12 / units.capacitance  # library units per ns and per pF
    cell = library.cell(cell_name)
    clock = flip_flop(cell).get("clocked_on")

    figures = {"area": cell.number("area"), "ff": flip_flop(cell).attributes, "pins": {},
               "slew": (library.number("slew_lower_threshold_pct_rise"), library.number("slew_upper_threshold_pct_rise")),
               "delay": (library.number("input_threshold_pct_rise"), library.number("output_threshold_pct_rise"))}
    if library.number("output_threshold_pct_fall") != figures["delay"][1]:
        raise DatasheetError(f"library {library.name} times rising and falling outputs at different thresholds")
    for pin in cell.all("pin"):
        capacitance = pin.number("capacitance") * units.capacitance * 1e15 if pin.get("direction") == "input" else None
        figures["pins"][pin.name] = (pin.get("direction"), pin.get("function"), pin.get("clock") == "true", capacitance)

    timing = arcs.arc(cell, "Q", clock, "rising_edge")
    figures["clock_to_q"] = [tuple(arcs.at_slew_and_load(timing.first(table), slew * time, capacitance * load)
                                   * units.time * 1e12 for table in ("cell_rise", "cell_fall"))
                             for slew, capacitance in POINTS]
    pulse = arcs.arc(cell, clock, clock, "min_pulse_width")
    figures["pulse"] = [tuple(arcs.at_slew(pulse.first(table), slew * time) * units.time * 1e12
                              for table in ("rise_constraint", "fall_constraint")) for slew, _ in POINTS]
    figures["constraints"] = {
        (name, edge): arcs.greatest(arcs.arc(cell, "D", clock, kind).first(table)) * units.time * 1e12
        for name, kind in CONSTRAINTS for edge, table in EDGES}
    figures["leakage"] = leakage(cell, units.power * 1e12)
    energy = internal_energy(cell, ENERGY_POINT[0] * time, ENERGY_POINT[1] * load)
    figures["energy"] = {edge: value * units.capacitance * units.voltage**2 * 1e15 for edge, value in energy.items()}
    return figures


# PAGE
def page(cell, corners, size, pins):
    tt, ss = (corners[corner] for corner in CORNERS)
    width, height = size
    ff = tt["ff"]
    if abs(width * height - tt["area"]) > 1e-3 or abs(tt["area"] - ss["area"]) > 1e-9:
        raise DatasheetError(f"{cell}: LEF size {width} by {height} disagrees with the Liberty area "
                             f"{tt['area']} (tt) or {ss['area']} (ss)")
    sites = round(width / template.SITE_WIDTH)
    if abs(sites * template.SITE_WIDTH - width) > 1e-6 or abs(height - template.HEIGHT) > 1e-6:
        raise DatasheetError(f"{cell}: {width} by {height} um is not a whole number of {template.SITE_NAME} sites")
    asynchronous = "".join(f", is {word} while {ff[name]}" for name, word in (("clear", "cleared"), ("preset", "set"))
                           if ff.get(name))
    outputs = ", ".join(f"{name} = {values[1]}" for name, values in tt["pins"].items() if values[1])
    lines = [
        f"<!-- Generated by python -m hardcells.views.datasheet (make datasheet) from the Liberty files at "
        f"{' and '.join(CORNERS)} and the cell's LEF. Do not edit. -->",
        f"# {cell}",
        "",
        f"Positive-edge D flip-flop. The state IQ takes {ff['next_state']} at each rising edge of "
        f"{ff['clocked_on']}{asynchronous}, and {outputs}.",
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
        f"from the {tt['delay'][0]:g} % crossing of the input to the {tt['delay'][1]:g} % crossing of the output. "
        "Clock-to-Q from the rising clock edge, at three clock slews and Q loads:",
        "",
        "| CLK slew (ps) | Q load (fF) | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |",
        "|---|---|---|---|---|---|",
    ]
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

    lines += ["", "## Power", "",
              "Leakage over the states that the Liberty lists:", "",
              "| corner | least (pW) | in state | greatest (pW) | in state |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        (least, least_state), (greatest, greatest_state) = corners[corner]["leakage"]
        lines.append(f"| {corner} | {least:.1f} | `{least_state}` | {greatest:.1f} | `{greatest_state}` |")
    slew, load = ENERGY_POINT
    lines += ["", f"Internal energy per Q transition from CLK, at {slew * 1e3:.1f} ps clock slew and "
              f"{load * 1e3:.1f} fF on Q. It leaves out the energy that charges the load.", "",
              "| corner | Q rising (fJ) | Q falling (fJ) |", "|---|---|---|"]
    for corner in CORNERS:
        energy = corners[corner]["energy"]
        lines.append(f"| {corner} | {energy['rise']:.2f} | {energy['fall']:.2f} |")
    return "\n".join(lines) + "\n"


def write(cell, liberty_pattern=LIBERTY, lef_pattern=LEF, output=OUTPUT):
    corners = {corner: corner_figures(Path(liberty_pattern.format(corner=corner)), cell, corner) for corner in CORNERS}
    lef_path = Path(lef_pattern.format(cell=cell))
    text = page(cell, corners, lef.macro_size(lef_path, cell), lef.macro_pins(lef_path, cell))
    path = Path(output) / f"{cell}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's one-page datasheet from the CI-corner Liberty files")
    parser.add_argument("cells", nargs="*", default=["hc_dff_basic_1"])
    parser.add_argument("--liberty", default=LIBERTY, help="path with {corner}")
    parser.add_argument("--lef", default=LEF, help="path with {cell}")
    parser.add_argument("--to", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    try:
        for cell in args.cells:
            print(f"datasheet {write(cell, args.liberty, args.lef, args.to)}")
    except (DatasheetError, LibertyError, LefError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
