import math
import re

from hardcells.views import liberty_reader as liberty
from hardcells.views.liberty_reader import LibertyError

# Delay tables name the input slew input_net_transition, power tables input_transition_time.
SLEWS = ("input_net_transition", "input_transition_time", "constrained_pin_transition", "related_pin_transition")
LOAD = "total_output_net_capacitance"


def arc(cell, pin, related_pin, timing_type):
    found = [timing for timing in cell.first("pin", pin).all("timing")
             if timing.get("related_pin") == related_pin and timing.get("timing_type") == timing_type]
    if len(found) != 1:
        raise LibertyError(f"cell {cell.name} has {len(found)} {timing_type} arcs from {related_pin} to {pin}, not one",
                           cell.line)
    return found[0]


def finite(value, group):
    if not math.isfinite(value):
        raise LibertyError(f"{group.kind} gives {value}", group.line)
    return value


def at_slew_and_load(group, slew, load):
    table = liberty.table(group)
    slews = [variable for variable in table.axes if variable in SLEWS]
    if len(table.axes) != 2 or len(slews) != 1 or LOAD not in table.axes:
        raise LibertyError(f"{group.kind} is a table on {list(table.axes)}, not on slew and load", group.line)
    return finite(table.at(**{slews[0]: slew, LOAD: load}), group)


def at_slew(group, slew):
    table = liberty.table(group)
    if len(table.axes) != 1 or next(iter(table.axes)) not in SLEWS:
        raise LibertyError(f"{group.kind} is a table on {list(table.axes)}, not on one slew", group.line)
    return finite(table.at(**{next(iter(table.axes)): slew}), group)


def greatest(group):
    return finite(float(liberty.table(group).values.max()), group)


# CORNER OF A LIBRARY
def conditions(corner):
    """Supply in volts and temperature in C of a corner named as the kit names them (tt_1p20V_27C)."""
    match = re.fullmatch(r"[a-z]+_(\d+)p(\d+)V_(m?)(\d+)C", corner)
    if not match:
        raise LibertyError(f"{corner} is not a corner name such as tt_1p20V_27C")
    return float(f"{match[1]}.{match[2]}"), float(match[4]) * (-1 if match[3] else 1)


def check_corner(library, corner):
    voltage, temperature = conditions(corner)
    given = library.number("nom_voltage") * liberty.units(library).voltage, library.number("nom_temperature")
    if abs(given[0] - voltage) > 1e-6 or abs(given[1] - temperature) > 1e-6:
        raise LibertyError(f"library {library.name} is at {given[0]:g} V and {given[1]:g} C, not at {corner}", library.line)
