import dataclasses
import itertools

import numpy as np

from . import measure
from .conditions import BISECTION_STEPS, CONSTRAINT_SLEWS, LOADS, OUTPUT_THRESHOLD, PUSH_OUT, QUICK_SLEW, SETTLED, SLEWS, ramp
from .measure import GAP, NS, BracketError, MeasureError, Sequence, Table, energy, output_edge, settle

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
    """A sequence that leaves the output at level, clock low, data at level, by 3 ns."""
    sequence = Sequence(shape, {shape.clock: 0, shape.data: level})
    sequence.move(shape.clock, 1, 1 * NS)
    sequence.move(shape.clock, 0, 2 * NS)
    return sequence


def delay_trial(shape, slew, load):
    sequence = stored(shape, 0)
    sequence.move(shape.data, 1, 2.5 * NS)
    rise = 3 * NS + ramp(slew) / 2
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


@dataclasses.dataclass(frozen=True)
class Race:
    """One search: a trial at each gap, the event from which the output is timed, and its final level."""
    kind: str
    edge: int
    slews: tuple
    low: float
    high: float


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


def outcome(waves, pin, vdd, event, target, stop):
    """Clock-to-output delay of the move to target, or None where the output ends wrong."""
    if abs(waves.at(pin, stop) - target * vdd) > 0.1 * vdd:
        return None
    found = [at for at in waves.crossings(pin, OUTPUT_THRESHOLD * vdd, target) if at >= event - 1e-9]
    return found[-1] - event if found else None


def races(bench, stage, all_races):
    """{race: least passing gap}, every search stepping in the same rounds."""
    vdd, pin = bench.corner.vdd, bench.shape.output
    bounds = {race: [race.low, race.high] for race in all_races}
    reference = {}

    def evaluate(name, gaps):
        built = [race_trial(bench.shape, race, gap) for race, gap in gaps.items()]
        waves = bench.run(stage, name, [trial for trial, _, _, _ in built])
        return {race: outcome(wave, pin, vdd, event, target, event + window)
                for race, (trial, event, target, window), wave in zip(gaps, built, waves)}

    highs = evaluate("bracket-high", {race: race.high for race in all_races})
    lows = evaluate("bracket-low", {race: race.low for race in all_races})
    for race in all_races:
        if highs[race] is None:
            raise BracketError(f"{race.kind} {race.edge} at slews {race.slews}: fails at the upper end {race.high:.4g} s")
        reference[race] = highs[race]
        if lows[race] is not None and lows[race] <= (1 + PUSH_OUT) * reference[race]:
            raise BracketError(f"{race.kind} {race.edge} at slews {race.slews}: passes at the lower end {race.low:.4g} s")
    for step in range(BISECTION_STEPS):
        middles = {race: sum(bounds[race]) / 2 for race in all_races}
        delays_found = evaluate(f"step{step}", middles)
        for race, delay in delays_found.items():
            passes = delay is not None and delay <= (1 + PUSH_OUT) * reference[race]
            bounds[race][1 if passes else 0] = middles[race]
    return {race: bounds[race][1] for race in all_races}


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
    """Pin capacitance at the quick slew, and internal energy of every standing-output edge."""
    vdd, shape = bench.corner.vdd, bench.shape
    slews = [QUICK_SLEW, *SLEWS]
    cases = [(state, slew) for state in input_states(shape) for slew in slews]
    built = [input_trial(shape, *state, slew) for state, slew in cases]
    waves = bench.run(stage, "inputs", [trial for trial, _, _ in built])
    charges, energies = {}, {}
    for ((pin, when, level), slew), (trial, edges, window), wave in zip(cases, built, waves):
        for edge, middle in edges.items():
            begin, stop = middle - ramp(slew) / 2, middle + window
            if abs(wave.at(shape.output, stop) - wave.at(shape.output, begin)) > 0.1 * vdd:
                raise MeasureError(f"{shape.output} moves when {pin} {'rises' if edge else 'falls'} with {when}")
            if abs(wave.at(pin, stop) - edge * vdd) > SETTLED * vdd:
                raise MeasureError(f"{pin} did not reach its level by {stop:.4g} s")
            if slew == QUICK_SLEW:
                charges.setdefault((pin, edge), []).append(abs(wave.charge(pin, begin, stop)) / vdd)
            else:
                energies.setdefault((pin, when, edge), []).append(energy(wave, vdd, begin, stop))
    capacitance = {pin: {"rise": float(np.mean(charges[pin, 1])), "fall": float(np.mean(charges[pin, 0]))}
                   for pin in (shape.clock, shape.data)}
    tables = {(pin, when): {word: Table([list(SLEWS)], np.array(energies[pin, when, edge])) for edge, word in ((1, "rise"), (0, "fall"))}
              for pin, when, _ in input_states(shape)}
    return capacitance, tables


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
