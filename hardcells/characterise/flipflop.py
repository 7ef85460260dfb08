import dataclasses
import itertools

import numpy as np

from . import measure
from .conditions import CONSTRAINT_SLEWS, LOADS, ramp
from .measure import GAP, NS, WRITE, Race, Sequence, Table, outcome, settle, written


@dataclasses.dataclass(frozen=True)
class FlipFlop:
    clock: str
    data: str
    output: str

    @property
    def pins(self):
        return (self.clock, self.data, self.output)


@dataclasses.dataclass
class Figures:
    delay: dict  # cell_rise, rise_transition, cell_fall, fall_transition: Table over (slew, load)
    energy: dict  # rise, fall: Table over (slew, load)
    setup: dict  # rise, fall: Table over (data slew, clock slew)
    hold: dict
    pulse: dict  # high, low: Table over the clock slew
    capacitance: dict  # pin: {rise, fall}
    input_energy: dict  # (pin, when): {rise, fall}: Table over the pin's slew
    leakage: dict  # when: watts


# TRIAL BUILDERS

def stored(shape, level):
    """A sequence that clocks level in at WRITE, takes the clock low 1 ns later and leaves data at level.

    A delay trial waits for written(load) before its first event; the other trials run at the least load."""
    sequence = Sequence(shape, {shape.clock: 0, shape.data: level})
    sequence.move(shape.clock, 1, WRITE)
    sequence.move(shape.clock, 0, WRITE + 1 * NS)
    return sequence


def delay_trial(shape, slew, load):
    sequence = stored(shape, 0)
    start = written(load)
    sequence.move(shape.data, 1, start - GAP)
    rise = start + ramp(slew) / 2
    window = settle(slew, load)
    sequence.move(shape.clock, 1, rise, slew)
    sequence.move(shape.clock, 0, rise + window + GAP)
    sequence.move(shape.data, 0, rise + window + 2 * GAP)
    fall = rise + window + 3 * GAP + ramp(slew) / 2
    sequence.move(shape.clock, 1, fall, slew)
    return sequence.trial(load, fall + window), {1: (rise, 1), 0: (fall, 0)}, window


# STAGES

def delay_tables(bench, stage):
    grids = measure.delay_grids(bench, stage, delay_trial)
    tables = {}
    for edge, word in ((1, "rise"), (0, "fall")):
        tables[f"cell_{word}"], tables[f"{word}_transition"], tables[f"energy_{word}"] = grids[edge]
    return tables


def race_trial(shape, race, gap):
    """(trial, the event that times the output, the level it must end at, window)."""
    load = LOADS[0]
    if race.kind in ("setup", "hold"):
        data_slew, clock_slew = race.slews
        data_ramp, clock_ramp = ramp(data_slew), ramp(clock_slew)
        if race.kind == "setup":
            sequence = stored(shape, 1 - race.edge)
            target = race.edge
            data_at = 2.5 * NS + max(data_ramp / 2, clock_ramp / 2 - gap)
            clock_at = data_at + gap
        else:
            sequence = stored(shape, race.edge)
            sequence.move(shape.data, 1 - race.edge, 2.5 * NS)
            target = 1 - race.edge
            clock_at = 3 * NS + max(clock_ramp / 2, data_ramp / 2 - gap)
            data_at = clock_at + gap
        sequence.move(shape.data, race.edge, data_at, data_slew)
        sequence.move(shape.clock, 1, clock_at, clock_slew)
        window = settle(clock_slew, load) + max(0.0, data_at - clock_at) + data_ramp / 2
        return sequence.trial(load, clock_at + window), clock_at, target, window
    slew, = race.slews
    half = ramp(slew) / 2
    if race.kind == "high":
        sequence = stored(shape, 0)
        sequence.move(shape.data, 1, 2.5 * NS)
        rise = 3 * NS + half
        sequence.move(shape.clock, 1, rise, slew)
        sequence.move(shape.clock, 0, rise + gap, slew)
        window = settle(slew, load) + max(gap, 0.0) + half
        return sequence.trial(load, rise + window), rise, 1, window
    sequence = stored(shape, 0)
    sequence.move(shape.clock, 1, 2.5 * NS)
    sequence.move(shape.data, 1, 3 * NS)
    fall = 3.5 * NS + half
    sequence.move(shape.clock, 0, fall, slew)
    sequence.move(shape.clock, 1, fall + gap, slew)
    window = settle(slew, load) + half
    return sequence.trial(load, fall + gap + window), fall + gap, 1, window


def races(bench, stage, all_races):
    """{race: least passing gap}, every search stepping in the same rounds."""
    vdd, pin = bench.corner.vdd, bench.shape.output

    def judge(wave, race, built):
        _, event, target, window = built
        return outcome(wave, pin, vdd, event, target, event + window)

    return measure.races(bench, stage, all_races, race_trial, judge)


def constraint_races():
    found = []
    for edge, data_slew, clock_slew in itertools.product((1, 0), CONSTRAINT_SLEWS, CONSTRAINT_SLEWS):
        span = (ramp(data_slew) + ramp(clock_slew)) / 2
        found.append(Race("setup", edge, (data_slew, clock_slew), -span - 0.5 * NS, span + 1.0 * NS))
        found.append(Race("hold", edge, (data_slew, clock_slew), -span - 1.0 * NS, span + 0.5 * NS))
    for kind, slew in itertools.product(("high", "low"), CONSTRAINT_SLEWS):
        found.append(Race(kind, 1, (slew,), 0.0, ramp(slew) + 1.5 * NS))
    return found


def constraint_tables(bench, stage):
    limits = {(race.kind, race.edge, race.slews): gap for race, gap in races(bench, stage, constraint_races()).items()}
    tables = {}
    for kind in ("setup", "hold"):
        for edge, word in ((1, "rise"), (0, "fall")):
            values = np.array([[limits[kind, edge, (data_slew, clock_slew)] for clock_slew in CONSTRAINT_SLEWS]
                               for data_slew in CONSTRAINT_SLEWS])
            tables[kind, word] = Table([list(CONSTRAINT_SLEWS), list(CONSTRAINT_SLEWS)], values)
    for kind in ("high", "low"):
        values = np.array([limits[kind, 1, (slew,)] for slew in CONSTRAINT_SLEWS])
        tables["pulse", kind] = Table([list(CONSTRAINT_SLEWS)], values)
    return tables


# INPUT PINS

def input_states(shape):
    """(pin, when, the levels of the other input and of the output) with no output move."""
    return [(shape.data, shape.clock, 1), (shape.data, f"!{shape.clock}", 0),
            (shape.clock, f"!{shape.data}&!{shape.output}", 0), (shape.clock, f"{shape.data}&{shape.output}", 1)]


def input_trial(shape, pin, when, level, slew):
    """The pin rises and falls with the output standing; (trial, {edge: midpoint}, window)."""
    if pin == shape.data:
        sequence = stored(shape, 0)
        if level:
            sequence.move(shape.clock, 1, 2.5 * NS)
    else:
        sequence = stored(shape, level)
    window = ramp(slew) / 2 + 2 * NS
    rise = 3.5 * NS + ramp(slew) / 2
    fall = rise + window + GAP + ramp(slew) / 2
    sequence.move(pin, 1 - sequence.levels[pin], rise, slew)
    sequence.move(pin, 1 - sequence.levels[pin], fall, slew)
    edges = {sequence.edges[-2].level: rise, sequence.edges[-1].level: fall}
    return sequence.trial(LOADS[0], fall + window), edges, window


def input_pins(bench, stage):
    return measure.input_pins(bench, stage, input_states(bench.shape), input_trial)


# LEAKAGE

def leakage_states(shape):
    return list(itertools.product((0, 1), (0, 1), (0, 1)))


def leakage_trial(shape, clock, data, output):
    sequence = stored(shape, output)
    if clock:
        sequence.move(shape.clock, 1, 3 * NS)
    if data != output:
        sequence.move(shape.data, data, 4 * NS)
    return sequence.trial(LOADS[0], 10 * NS, nodes=True)


def characterise(bench):
    """(Figures, run count, wall time); each stage prints its own count and time."""
    results, runs, seconds = measure.stages(bench, {
        "delay": delay_tables, "constraints": constraint_tables, "inputs": input_pins,
        "leakage": lambda bench, stage: measure.leakage(bench, stage, leakage_states(bench.shape), leakage_trial)})
    timing, limits, (capacitance, input_energy) = results["delay"], results["constraints"], results["inputs"]
    figures = Figures(
        delay={name: table for name, table in timing.items() if not name.startswith("energy")},
        energy={"rise": timing["energy_rise"], "fall": timing["energy_fall"]},
        setup={word: limits["setup", word] for word in ("rise", "fall")},
        hold={word: limits["hold", word] for word in ("rise", "fall")},
        pulse={kind: limits["pulse", kind] for kind in ("high", "low")},
        capacitance=capacitance, input_energy=input_energy, leakage=results["leakage"])
    return figures, runs, seconds
