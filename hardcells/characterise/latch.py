import dataclasses
import itertools

import numpy as np

from . import measure
from .conditions import CONSTRAINT_SLEWS, HELD, LOADS, ramp
from .measure import GAP, NS, WRITE, Race, Sequence, Table, outcome, settle, written


@dataclasses.dataclass(frozen=True)
class Latch:
    """A latch that is transparent while its enable is high."""
    enable: str
    data: str
    output: str

    @property
    def pins(self):
        return (self.data, self.enable, self.output)


@dataclasses.dataclass
class Figures:
    delay: dict  # data, enable: {cell_rise, rise_transition, cell_fall, fall_transition}: Table over (slew, load)
    energy: dict  # data, enable: {rise, fall}: Table over (slew, load)
    setup: dict  # rise, fall: Table over (data slew, enable slew)
    hold: dict
    pulse: dict  # high: Table over the enable slew
    capacitance: dict  # pin: {rise, fall}
    input_energy: dict  # (pin, when): {rise, fall}: Table over the pin's slew
    leakage: dict  # when: watts


# TRIAL BUILDERS

def stored(shape, level):
    """A sequence that writes level at WRITE, closes the latch 1 ns later and leaves data at level.

    A delay trial waits for written(load) before its first event; the other trials run at the least load."""
    sequence = Sequence(shape, {shape.enable: 0, shape.data: level})
    sequence.move(shape.enable, 1, WRITE)
    sequence.move(shape.enable, 0, WRITE + 1 * NS)
    return sequence


def delay_trial(shape, slew, load):
    """The rising enable moves the output up and then down, then data moves it up and down through the open latch."""
    sequence = stored(shape, 0)
    window, half = settle(slew, load), ramp(slew) / 2
    start = written(load)
    sequence.move(shape.data, 1, start - GAP)
    events = {}

    # ENABLE TO OUTPUT
    middle = start + half
    sequence.move(shape.enable, 1, middle, slew)
    events[shape.enable, 1] = (middle, 1)
    sequence.move(shape.enable, 0, middle + window + GAP)
    sequence.move(shape.data, 0, middle + window + 2 * GAP)
    middle += window + 3 * GAP + half
    sequence.move(shape.enable, 1, middle, slew)
    events[shape.enable, 0] = (middle, 0)

    # DATA TO OUTPUT
    for edge in (1, 0):
        middle += window + GAP + half
        sequence.move(shape.data, edge, middle, slew)
        events[shape.data, edge] = (middle, edge)
    return sequence.trial(load, middle + window), events, window


# STAGES

def delay_tables(bench, stage):
    grids = measure.delay_grids(bench, stage, delay_trial)
    tables, energies = {}, {}
    for pin in (bench.shape.data, bench.shape.enable):
        tables[pin], energies[pin] = {}, {}
        for edge, word in ((1, "rise"), (0, "fall")):
            tables[pin][f"cell_{word}"], tables[pin][f"{word}_transition"], energies[pin][word] = grids[pin, edge]
    return tables, energies


def race_trial(shape, race, gap):
    """(trial, the start of the judged window, the output's final level, window).

    Setup is timed from the data edge because the open latch passes it on. Hold watches the output stand.
    """
    load = LOADS[0]
    if race.kind in ("setup", "hold"):
        data_slew, enable_slew = race.slews
        data_ramp, enable_ramp = ramp(data_slew), ramp(enable_slew)
    if race.kind == "setup":
        sequence = stored(shape, 1 - race.edge)
        sequence.move(shape.enable, 1, 2.5 * NS)
        data_at = 3 * NS + max(data_ramp / 2, enable_ramp / 2 - gap)
        sequence.move(shape.data, race.edge, data_at, data_slew)
        sequence.move(shape.enable, 0, data_at + gap, enable_slew)
        window = settle(data_slew, load) + max(0.0, gap) + enable_ramp / 2
        return sequence.trial(load, data_at + window), data_at, race.edge, window
    if race.kind == "hold":
        sequence = stored(shape, race.edge)
        sequence.move(shape.data, 1 - race.edge, 2.5 * NS)
        sequence.move(shape.enable, 1, 3 * NS)
        close = 4 * NS + max(enable_ramp / 2, data_ramp / 2 - gap)
        sequence.move(shape.enable, 0, close, enable_slew)
        sequence.move(shape.data, race.edge, close + gap, data_slew)
        begin = min(close - enable_ramp / 2, close + gap - data_ramp / 2)
        stop = max(close, close + gap) + settle(max(race.slews), load)
        return sequence.trial(load, stop), begin, 1 - race.edge, stop - begin
    slew, = race.slews
    half = ramp(slew) / 2
    sequence = stored(shape, 0)
    sequence.move(shape.data, 1, 2.5 * NS)
    rise = 3 * NS + half
    sequence.move(shape.enable, 1, rise, slew)
    sequence.move(shape.enable, 0, rise + gap, slew)
    window = settle(slew, load) + max(gap, 0.0) + half
    return sequence.trial(load, rise + window), rise, 1, window


def held(waves, pin, vdd, begin, stop, level):
    """0 where the output stays within HELD of level from begin to stop, so that the search takes it as a delay that
    never grows, and None where it strays further."""
    inside = (waves.time > begin) & (waves.time < stop)
    volts = np.concatenate([[waves.at(pin, begin), waves.at(pin, stop)], waves.volts[pin][inside]])
    return 0.0 if np.abs(volts - level * vdd).max() <= HELD * vdd else None


def judge(bench):
    vdd, pin = bench.corner.vdd, bench.shape.output

    def one(wave, race, built):
        _, event, target, window = built
        if race.kind == "hold":
            return held(wave, pin, vdd, event, event + window, target)
        return outcome(wave, pin, vdd, event, target, event + window)

    return one


def constraint_races():
    found = []
    for edge, data_slew, enable_slew in itertools.product((1, 0), CONSTRAINT_SLEWS, CONSTRAINT_SLEWS):
        span = (ramp(data_slew) + ramp(enable_slew)) / 2
        found.append(Race("setup", edge, (data_slew, enable_slew), -span - 0.5 * NS, span + 1.0 * NS))
        found.append(Race("hold", edge, (data_slew, enable_slew), -span - 1.0 * NS, span + 0.5 * NS))
    for slew in CONSTRAINT_SLEWS:
        found.append(Race("high", 1, (slew,), 0.0, ramp(slew) + 1.5 * NS))
    return found


def constraint_tables(bench, stage):
    found = measure.races(bench, stage, constraint_races(), race_trial, judge(bench))
    limits = {(race.kind, race.edge, race.slews): gap for race, gap in found.items()}
    tables = {}
    for kind in ("setup", "hold"):
        for edge, word in ((1, "rise"), (0, "fall")):
            values = np.array([[limits[kind, edge, (data_slew, enable_slew)] for enable_slew in CONSTRAINT_SLEWS]
                               for data_slew in CONSTRAINT_SLEWS])
            tables[kind, word] = Table([list(CONSTRAINT_SLEWS), list(CONSTRAINT_SLEWS)], values)
    tables["pulse", "high"] = Table([list(CONSTRAINT_SLEWS)], np.array([limits["high", 1, (slew,)] for slew in CONSTRAINT_SLEWS]))
    return tables


# INPUT PINS

def input_states(shape):
    """(pin, when, the output's level) with no output move: data while the latch is closed, the enable with data equal to the output."""
    data, enable, output = shape.data, shape.enable, shape.output
    return [(data, f"!{enable}&!{output}", 0), (data, f"!{enable}&{output}", 1),
            (enable, f"!{data}&!{output}", 0), (enable, f"{data}&{output}", 1)]


def open_states(shape):
    """Data through the open latch, with the output following, for the data pin's capacitance."""
    return [(shape.data, shape.enable, 0), (shape.data, shape.enable, 1)]


def input_trial(shape, pin, when, level, slew):
    """The pin moves and comes back, from the output at level; (trial, {edge: midpoint}, window)."""
    sequence = stored(shape, level)
    if when == shape.enable:
        sequence.move(shape.enable, 1, 2.5 * NS)
    window = ramp(slew) / 2 + 2 * NS
    first = 3.5 * NS + ramp(slew) / 2
    second = first + window + GAP + ramp(slew) / 2
    sequence.move(pin, 1 - sequence.levels[pin], first, slew)
    sequence.move(pin, 1 - sequence.levels[pin], second, slew)
    edges = {sequence.edges[-2].level: first, sequence.edges[-1].level: second}
    return sequence.trial(LOADS[0], second + window), edges, window


def input_pins(bench, stage):
    return measure.input_pins(bench, stage, input_states(bench.shape), input_trial, open_states(bench.shape))


# LEAKAGE

def leakage_states(shape):
    """(data, enable, output) of every state that the latch can hold: while open, the output shows data."""
    return [(data, enable, output) for data, enable, output in itertools.product((0, 1), repeat=3) if not enable or data == output]


def leakage_trial(shape, data, enable, output):
    sequence = stored(shape, output)
    if enable:
        sequence.move(shape.enable, 1, 3 * NS)
    if data != output:
        sequence.move(shape.data, data, 4 * NS)
    return sequence.trial(LOADS[0], 10 * NS, nodes=True)


def characterise(bench):
    """(Figures, run count, wall time); each stage prints its own count and time."""
    results, runs, seconds = measure.stages(bench, {
        "delay": delay_tables, "constraints": constraint_tables, "inputs": input_pins,
        "leakage": lambda bench, stage: measure.leakage(bench, stage, leakage_states(bench.shape), leakage_trial)})
    (delay, energy), limits, (capacitance, input_energy) = results["delay"], results["constraints"], results["inputs"]
    figures = Figures(
        delay=delay, energy=energy,
        setup={word: limits["setup", word] for word in ("rise", "fall")},
        hold={word: limits["hold", word] for word in ("rise", "fall")},
        pulse={"high": limits["pulse", "high"]},
        capacitance=capacitance, input_energy=input_energy, leakage=results["leakage"])
    return figures, runs, seconds
