import math

import numpy as np

from .conditions import (INPUT_THRESHOLD, LOADS, OUTPUT_THRESHOLD, SLEW_DERATE, SLEW_LOWER, SLEW_UPPER, SLEWS,
                         CONSTRAINT_SLEWS, WAVEFORM, QUICK_SLEW, PUSH_OUT, BISECTION_STEPS)

TIME = 1e-9  # ns
CAPACITANCE = 1e-12  # pF
ENERGY = 1e-12  # pF V^2
LEAKAGE = 1e-12  # pW

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
INPUT_POWER_TEMPLATE = "energy_7"
CONSTRAINT_TEMPLATE = "constraint_4x4"
PULSE_TEMPLATE = "pulse_4"


class LibertyWriteError(Exception):
    pass


def number(value, scale):
    value = float(value) / scale
    if not math.isfinite(value):
        raise LibertyWriteError(f"{value} is no figure")
    return f"{value:.6g}"


def row(values, scale):
    return ", ".join(number(value, scale) for value in values)


def index_line(name, values, scale):
    return f'{name} ("{row(values, scale)}");'


def table_lines(kind, template, table, scales, default_index):
    """A table group; it carries its own index where it differs from the template's."""
    values = np.asarray(table.values, float)
    if values.shape != tuple(len(axis) for axis in table.index):
        raise LibertyWriteError(f"{kind}: values of shape {values.shape} for an index of {[len(axis) for axis in table.index]}")
    lines = [f"{kind} ({template}) {{"]
    for number_of, (axis, default, scale) in enumerate(zip(table.index, default_index, scales[:-1]), 1):
        if list(axis) != list(default):
            lines.append("  " + index_line(f"index_{number_of}", axis, scale))
    rows = values.reshape(1, -1) if values.ndim == 1 else values
    lines.append("  values ( \\")
    for at, line in enumerate(rows):
        lines.append(f'    "{row(line, scales[-1])}"' + (", \\" if at < len(rows) - 1 else " \\"))
    lines += ["  );", "}"]
    return lines


def indent(lines, depth):
    return ["  " * depth + line for line in lines]


def header(name, corner):
    lines = [f"library ({name}) {{",
             f'  comment : "Characterised with ngspice on extracted netlists. Input edges: {WAVEFORM}, slew is {SLEW_LOWER * 100:g} to {SLEW_UPPER * 100:g} %. '
             f'Setup, hold and pulse width: least value with clock-to-Q grown by at most {PUSH_OUT * 100:g} %, by bisection in {BISECTION_STEPS} steps. '
             f'Pin capacitance: charge over swing at a {QUICK_SLEW * 1e12:g} ps edge.";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             f"  input_threshold_pct_rise : {INPUT_THRESHOLD * 100:g};",
             f"  input_threshold_pct_fall : {INPUT_THRESHOLD * 100:g};",
             f"  output_threshold_pct_rise : {OUTPUT_THRESHOLD * 100:g};",
             f"  output_threshold_pct_fall : {OUTPUT_THRESHOLD * 100:g};",
             f"  slew_lower_threshold_pct_rise : {SLEW_LOWER * 100:g};",
             f"  slew_lower_threshold_pct_fall : {SLEW_LOWER * 100:g};",
             f"  slew_upper_threshold_pct_rise : {SLEW_UPPER * 100:g};",
             f"  slew_upper_threshold_pct_fall : {SLEW_UPPER * 100:g};",
             f"  slew_derate_from_library : {SLEW_DERATE:g};",
             "  default_max_transition : " + number(SLEWS[-1], TIME) + ";",
             "  default_max_capacitance : " + number(LOADS[-1], CAPACITANCE) + ";",
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             f"  voltage_map (VDD, {corner.vdd:g});",
             "  voltage_map (VSS, 0);",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {corner.name};"]
    lines += template("lu_table_template", DELAY_TEMPLATE, [("input_net_transition", SLEWS, TIME), ("total_output_net_capacitance", LOADS, CAPACITANCE)])
    lines += template("power_lut_template", POWER_TEMPLATE, [("input_transition_time", SLEWS, TIME), ("total_output_net_capacitance", LOADS, CAPACITANCE)])
    lines += template("power_lut_template", INPUT_POWER_TEMPLATE, [("input_transition_time", SLEWS, TIME)])
    lines += template("lu_table_template", CONSTRAINT_TEMPLATE, [("constrained_pin_transition", CONSTRAINT_SLEWS, TIME), ("related_pin_transition", CONSTRAINT_SLEWS, TIME)])
    lines += template("lu_table_template", PULSE_TEMPLATE, [("constrained_pin_transition", CONSTRAINT_SLEWS, TIME)])
    return lines


def template(kind, name, axes):
    lines = [f"  {kind} ({name}) {{"]
    lines += [f"    variable_{number_of} : {variable};" for number_of, (variable, _, _) in enumerate(axes, 1)]
    lines += ["    " + index_line(f"index_{number_of}", values, scale) for number_of, (_, values, scale) in enumerate(axes, 1)]
    return lines + ["  }"]


def supply_pins():
    return ["pg_pin (VDD) {", "  pg_type : primary_power;", "  voltage_name : VDD;", "}",
            "pg_pin (VSS) {", "  pg_type : primary_ground;", "  voltage_name : VSS;", "}"]


def physical_cell(name, area, filler):
    lines = [f"cell ({name}) {{", f"  area : {area:.6g};", "  cell_leakage_power : 0;", "  dont_touch : true;", "  dont_use : true;"]
    if filler:
        lines.append("  is_filler_cell : true;")
    return lines + indent(supply_pins(), 1) + ["}"]


def pin_head(name, direction):
    return [f"pin ({name}) {{", f"  direction : {direction};", "  related_power_pin : VDD;", "  related_ground_pin : VSS;"]


def flipflop_cell(name, area, shape, figures):
    clock, data, output = shape.pins
    delay_scales, energy_scales = (TIME, CAPACITANCE, TIME), (TIME, CAPACITANCE, ENERGY)
    constraint_scales, pulse_scales, input_scales = (TIME, TIME, TIME), (TIME, TIME), (TIME, ENERGY)
    grid, constraint_grid = [SLEWS, LOADS], [CONSTRAINT_SLEWS, CONSTRAINT_SLEWS]
    needed = {"delay": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), "energy": ("rise", "fall"),
              "setup": ("rise", "fall"), "hold": ("rise", "fall"), "pulse": ("high", "low"), "capacitance": (clock, data)}
    for part, keys in needed.items():
        if missing := [key for key in keys if key not in getattr(figures, part)]:
            raise LibertyWriteError(f"{name} has no {part} figure for {', '.join(missing)}")
    if not figures.leakage:
        raise LibertyWriteError(f"{name} has no leakage state")
    mean = sum(figures.leakage.values()) / len(figures.leakage)
    lines = [f"cell ({name}) {{", f"  area : {area:.6g};", f"  cell_leakage_power : {number(mean, LEAKAGE)};"]
    for when, watts in figures.leakage.items():
        lines += ["  leakage_power () {", f"    value : {number(watts, LEAKAGE)};", f'    when : "{when}";', "  }"]
    lines += indent(supply_pins(), 1)
    lines += ["  ff (IQ,IQN) {", f'    clocked_on : "{clock}";', f'    next_state : "{data}";', "  }"]

    # CLOCK
    body = pin_head(clock, "input") + ["  clock : true;"] + capacitance_lines(figures.capacitance[clock])
    body += ["  max_transition : " + number(SLEWS[-1], TIME) + ";"]
    body += ["  timing () {", f'    related_pin : "{clock}";', "    timing_type : min_pulse_width;"]
    body += indent(table_lines("rise_constraint", PULSE_TEMPLATE, figures.pulse["high"], pulse_scales, [CONSTRAINT_SLEWS]), 2)
    body += indent(table_lines("fall_constraint", PULSE_TEMPLATE, figures.pulse["low"], pulse_scales, [CONSTRAINT_SLEWS]), 2)
    body += ["  }"] + input_power_lines(figures, clock, input_scales) + ["}"]
    lines += indent(body, 1)

    # DATA
    body = pin_head(data, "input") + capacitance_lines(figures.capacitance[data])
    body += ["  max_transition : " + number(SLEWS[-1], TIME) + ";"]
    for kind, tables in (("setup_rising", figures.setup), ("hold_rising", figures.hold)):
        body += ["  timing () {", f'    related_pin : "{clock}";', f"    timing_type : {kind};"]
        for word in ("rise", "fall"):
            body += indent(table_lines(f"{word}_constraint", CONSTRAINT_TEMPLATE, tables[word], constraint_scales, constraint_grid), 2)
        body += ["  }"]
    body += input_power_lines(figures, data, input_scales) + ["}"]
    lines += indent(body, 1)

    # OUTPUT
    body = pin_head(output, "output") + ['  function : "IQ";', "  max_capacitance : " + number(LOADS[-1], CAPACITANCE) + ";",
                                          "  min_capacitance : " + number(LOADS[0], CAPACITANCE) + ";"]
    body += ["  timing () {", f'    related_pin : "{clock}";', "    timing_sense : non_unate;", "    timing_type : rising_edge;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        body += indent(table_lines(kind, DELAY_TEMPLATE, figures.delay[kind], delay_scales, grid), 2)
    body += ["  }", "  internal_power () {", f'    related_pin : "{clock}";']
    for word in ("rise", "fall"):
        body += indent(table_lines(f"{word}_power", POWER_TEMPLATE, figures.energy[word], energy_scales, grid), 2)
    body += ["  }", "}"]
    lines += indent(body, 1)
    return lines + ["}"]


def celement_cell(name, area, shape, figures):
    """A C-element as a statetable: the output follows the inputs where they agree and holds where they differ."""
    delay_scales, energy_scales, input_scales, grid = (TIME, CAPACITANCE, TIME), (TIME, CAPACITANCE, ENERGY), (TIME, ENERGY), [SLEWS, LOADS]
    for pin in shape.inputs:
        if pin not in figures.delay or pin not in figures.energy or pin not in figures.capacitance:
            raise LibertyWriteError(f"{name} has no delay, energy or capacitance for {pin}")
    if not figures.leakage:
        raise LibertyWriteError(f"{name} has no leakage state")
    mean = sum(figures.leakage.values()) / len(figures.leakage)
    lines = [f"cell ({name}) {{", f"  area : {area:.6g};", f"  cell_leakage_power : {number(mean, LEAKAGE)};"]
    for when, watts in figures.leakage.items():
        lines += ["  leakage_power () {", f"    value : {number(watts, LEAKAGE)};", f'    when : "{when}";', "  }"]
    lines += indent(supply_pins(), 1)
    agree = [" ".join([word] * len(shape.inputs)) + f" : - : {word}" for word in ("L", "H")]
    differ = [" ".join(words) + " : - : N" for words in (("L", "H"), ("H", "L"))]
    lines += [f'  statetable ("{" ".join(shape.inputs)}", "IQ") {{', f'    table : "{", ".join(agree + differ)}";', "  }"]
    for pin in shape.inputs:
        body = pin_head(pin, "input") + capacitance_lines(figures.capacitance[pin])
        body += ["  max_transition : " + number(SLEWS[-1], TIME) + ";"] + input_power_lines(figures, pin, input_scales) + ["}"]
        lines += indent(body, 1)
    body = pin_head(shape.output, "output") + ['  function : "IQ";', "  max_capacitance : " + number(LOADS[-1], CAPACITANCE) + ";",
                                                "  min_capacitance : " + number(LOADS[0], CAPACITANCE) + ";"]
    for pin in shape.inputs:
        body += ["  timing () {", f'    related_pin : "{pin}";', "    timing_sense : positive_unate;", "    timing_type : combinational;"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if kind not in figures.delay[pin]:
                raise LibertyWriteError(f"{name} has no {kind} from {pin}")
            body += indent(table_lines(kind, DELAY_TEMPLATE, figures.delay[pin][kind], delay_scales, grid), 2)
        body += ["  }"]
    for pin in shape.inputs:
        body += ["  internal_power () {", f'    related_pin : "{pin}";']
        for word in ("rise", "fall"):
            body += indent(table_lines(f"{word}_power", POWER_TEMPLATE, figures.energy[pin][word], energy_scales, grid), 2)
        body += ["  }"]
    lines += indent(body + ["}"], 1)
    return lines + ["}"]


def capacitance_lines(capacitance):
    rise, fall = capacitance["rise"], capacitance["fall"]
    return [f"  capacitance : {number((rise + fall) / 2, CAPACITANCE)};", f"  rise_capacitance : {number(rise, CAPACITANCE)};",
            f"  fall_capacitance : {number(fall, CAPACITANCE)};"]


def input_power_lines(figures, pin, scales):
    lines = []
    for (owner, when), tables in figures.input_energy.items():
        if owner != pin:
            continue
        lines += ["  internal_power () {", f'    when : "{when}";']
        for word in ("rise", "fall"):
            lines += indent(table_lines(f"{word}_power", INPUT_POWER_TEMPLATE, tables[word], scales, [SLEWS]), 2)
        lines.append("  }")
    return lines


def library(name, corner, cells, generator):
    """cells: [(lines of one cell)]; generator: the command that wrote the file."""
    lines = [f"/* Generated by {generator}. Do not edit: rebuild it. */"] + header(name, corner)
    for cell in cells:
        lines += indent(cell, 1)
    return "\n".join(lines + ["}", ""])
