import math

import numpy as np

from .conditions import (INPUT_THRESHOLD, LOADS, OUTPUT_THRESHOLD, SLEW_DERATE, SLEW_LOWER, SLEW_UPPER, SLEWS,
                         CONSTRAINT_SLEWS, WAVEFORM, QUICK_SLEW, PUSH_OUT, HELD, BISECTION_STEPS)

TIME = 1e-9  # ns
CAPACITANCE = 1e-12  # pF
ENERGY = 1e-12  # pF V^2
LEAKAGE = 1e-12  # pW

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
INPUT_POWER_TEMPLATE = "energy_7"
CONSTRAINT_TEMPLATE = "constraint_4x4"
PULSE_TEMPLATE = "pulse_4"

DELAY_SCALES, ENERGY_SCALES = (TIME, CAPACITANCE, TIME), (TIME, CAPACITANCE, ENERGY)
CONSTRAINT_SCALES, PULSE_SCALES, INPUT_SCALES = (TIME, TIME, TIME), (TIME, TIME), (TIME, ENERGY)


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


def header(name, corner, latches=False):
    latch_rule = (f"For a latch, setup pushes out D to Q instead, and hold is the least value that keeps Q within "
                  f"{HELD * 100:g} % of the supply of its level. ") if latches else ""
    lines = [f"library ({name}) {{",
             f'  comment : "Characterised with ngspice on extracted netlists. Input edges: {WAVEFORM}, slew is {SLEW_LOWER * 100:g} to {SLEW_UPPER * 100:g} %. '
             f'Setup, hold and pulse width: least value with clock-to-Q grown by at most {PUSH_OUT * 100:g} %, by bisection in {BISECTION_STEPS} steps. '
             f'{latch_rule}Pin capacitance: charge over swing at a {QUICK_SLEW * 1e12:g} ps edge.";',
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


def cell_head(name, area, leakage):
    """Area, leakage in each state with the mean as the cell's, and the supply pins."""
    if not leakage:
        raise LibertyWriteError(f"{name} has no leakage state")
    mean = sum(leakage.values()) / len(leakage)
    lines = [f"cell ({name}) {{", f"  area : {area:.6g};", f"  cell_leakage_power : {number(mean, LEAKAGE)};"]
    for when, watts in leakage.items():
        lines += ["  leakage_power () {", f"    value : {number(watts, LEAKAGE)};", f'    when : "{when}";', "  }"]
    return lines + indent(supply_pins(), 1)


def flipflop_cell(name, area, shape, figures):
    clock, data, output = shape.pins
    needed = {"delay": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), "energy": ("rise", "fall"),
              "setup": ("rise", "fall"), "hold": ("rise", "fall"), "pulse": ("high", "low"), "capacitance": (clock, data)}
    require(name, figures, needed)
    lines = cell_head(name, area, figures.leakage)
    lines += ["  ff (IQ,IQN) {", f'    clocked_on : "{clock}";', f'    next_state : "{data}";', "  }"]

    # CLOCK
    body = pin_head(clock, "input") + ["  clock : true;"] + capacitance_lines(figures.capacitance[clock])
    body += ["  max_transition : " + number(SLEWS[-1], TIME) + ";"] + pulse_arc(clock, figures.pulse)
    body += input_power_lines(figures, clock, INPUT_SCALES) + ["}"]
    lines += indent(body, 1)

    # DATA
    body = pin_head(data, "input") + capacitance_lines(figures.capacitance[data])
    body += ["  max_transition : " + number(SLEWS[-1], TIME) + ";"]
    body += constraint_arc(clock, "setup_rising", figures.setup) + constraint_arc(clock, "hold_rising", figures.hold)
    body += input_power_lines(figures, data, INPUT_SCALES) + ["}"]
    lines += indent(body, 1)

    # OUTPUT
    body = output_head(output)
    body += delay_arc(name, clock, "non_unate", "rising_edge", figures.delay)
    body += output_power(clock, figures.energy) + ["}"]
    lines += indent(body, 1)
    return lines + ["}"]


def latch_cell(name, area, shape, figures):
    """A latch group: the output follows data while the enable is high and holds from its falling edge."""
    enable, data, output = shape.enable, shape.data, shape.output
    require(name, figures, {"delay": (data, enable), "energy": (data, enable), "setup": ("rise", "fall"), "hold": ("rise", "fall"),
                            "pulse": ("high",), "capacitance": (enable, data)})
    for pin in (data, enable):
        require(name, figures, {"energy": ("rise", "fall")}, pin)
    lines = cell_head(name, area, figures.leakage)
    lines += ["  latch (IQ,IQN) {", f'    enable : "{enable}";', f'    data_in : "{data}";', "  }"]

    # ENABLE
    body = pin_head(enable, "input") + ["  clock : true;"] + capacitance_lines(figures.capacitance[enable])
    body += ["  max_transition : " + number(SLEWS[-1], TIME) + ";"] + pulse_arc(enable, figures.pulse)
    body += input_power_lines(figures, enable, INPUT_SCALES) + ["}"]
    lines += indent(body, 1)

    # DATA
    body = pin_head(data, "input") + capacitance_lines(figures.capacitance[data])
    body += ["  max_transition : " + number(SLEWS[-1], TIME) + ";"]
    body += constraint_arc(enable, "setup_falling", figures.setup) + constraint_arc(enable, "hold_falling", figures.hold)
    body += input_power_lines(figures, data, INPUT_SCALES) + ["}"]
    lines += indent(body, 1)

    # OUTPUT
    body = output_head(output)
    body += delay_arc(name, data, "positive_unate", "combinational", figures.delay[data])
    body += delay_arc(name, enable, "non_unate", "rising_edge", figures.delay[enable])
    body += output_power(data, figures.energy[data]) + output_power(enable, figures.energy[enable]) + ["}"]
    lines += indent(body, 1)
    return lines + ["}"]


def celement_cell(name, area, shape, figures):
    """A C-element as a statetable: the output follows the inputs where they agree and holds where they differ."""
    for pin in shape.inputs:
        if pin not in figures.delay or pin not in figures.energy or pin not in figures.capacitance:
            raise LibertyWriteError(f"{name} has no delay, energy or capacitance for {pin}")
    lines = cell_head(name, area, figures.leakage)
    agree = [" ".join([word] * len(shape.inputs)) + f" : - : {word}" for word in ("L", "H")]
    differ = [" ".join(words) + " : - : N" for words in (("L", "H"), ("H", "L"))]
    lines += [f'  statetable ("{" ".join(shape.inputs)}", "IQ") {{', f'    table : "{", ".join(agree + differ)}";', "  }"]
    for pin in shape.inputs:
        body = pin_head(pin, "input") + capacitance_lines(figures.capacitance[pin])
        body += ["  max_transition : " + number(SLEWS[-1], TIME) + ";"] + input_power_lines(figures, pin, INPUT_SCALES) + ["}"]
        lines += indent(body, 1)
    body = output_head(shape.output)
    for pin in shape.inputs:
        body += delay_arc(name, pin, "positive_unate", "combinational", figures.delay[pin])
    for pin in shape.inputs:
        body += output_power(pin, figures.energy[pin])
    lines += indent(body + ["}"], 1)
    return lines + ["}"]


# PIN PARTS

def require(name, figures, needed, pin=None):
    """Every key that needed names, under each part of the figures (under the pin's entry where one is given)."""
    for part, keys in needed.items():
        found = getattr(figures, part)
        if pin is not None:
            found = found.get(pin, {})
        if missing := [key for key in keys if key not in found]:
            raise LibertyWriteError(f"{name} has no {part} figure for {', '.join(missing)}" + f" from {pin}" * (pin is not None))


def output_head(output):
    return pin_head(output, "output") + ['  function : "IQ";', "  max_capacitance : " + number(LOADS[-1], CAPACITANCE) + ";",
                                         "  min_capacitance : " + number(LOADS[0], CAPACITANCE) + ";"]


def delay_arc(name, related, sense, kind, tables):
    lines = ["  timing () {", f'    related_pin : "{related}";', f"    timing_sense : {sense};", f"    timing_type : {kind};"]
    for table_kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if table_kind not in tables:
            raise LibertyWriteError(f"{name} has no {table_kind} from {related}")
        lines += indent(table_lines(table_kind, DELAY_TEMPLATE, tables[table_kind], DELAY_SCALES, [SLEWS, LOADS]), 2)
    return lines + ["  }"]


def constraint_arc(related, kind, tables):
    lines = ["  timing () {", f'    related_pin : "{related}";', f"    timing_type : {kind};"]
    for word in ("rise", "fall"):
        lines += indent(table_lines(f"{word}_constraint", CONSTRAINT_TEMPLATE, tables[word], CONSTRAINT_SCALES,
                                    [CONSTRAINT_SLEWS, CONSTRAINT_SLEWS]), 2)
    return lines + ["  }"]


def pulse_arc(pin, tables):
    """min_pulse_width, with a rise_constraint for the high pulse and a fall_constraint for the low one where given."""
    lines = ["  timing () {", f'    related_pin : "{pin}";', "    timing_type : min_pulse_width;"]
    for kind, word in (("high", "rise"), ("low", "fall")):
        if kind in tables:
            lines += indent(table_lines(f"{word}_constraint", PULSE_TEMPLATE, tables[kind], PULSE_SCALES, [CONSTRAINT_SLEWS]), 2)
    return lines + ["  }"]


def output_power(related, tables):
    lines = ["  internal_power () {", f'    related_pin : "{related}";']
    for word in ("rise", "fall"):
        lines += indent(table_lines(f"{word}_power", POWER_TEMPLATE, tables[word], ENERGY_SCALES, [SLEWS, LOADS]), 2)
    return lines + ["  }"]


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
    latches = any(line.strip().startswith("latch (") for cell in cells for line in cell)
    lines = [f"/* Generated by {generator}. Do not edit: rebuild it. */"] + header(name, corner, latches)
    for cell in cells:
        lines += indent(cell, 1)
    return "\n".join(lines + ["}", ""])
