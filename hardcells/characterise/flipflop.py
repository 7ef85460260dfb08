import dataclasses
import itertools
import re
from pathlib import Path

import numpy as np

from . import spice
from .conditions import (BISECTION_STEPS, CONSTRAINT_SLEWS, LEAKAGE_GMIN, LOADS, OUTPUT_THRESHOLD, PUSH_OUT,
                         QUICK_SLEW, SETTLED, SHARP_BEND, SLEW_LOWER, SLEW_UPPER, SLEW_DERATE, SLEWS, ramp)
from .spice import Edge, SimulationError, Trial

NS = 1e-9
GAP = 0.5 * NS  # quiet time between a measuring window and the next edge


class MeasureError(Exception):
    pass


class BracketError(MeasureError):
    pass


@dataclasses.dataclass(frozen=True)
class FlipFlop:
    clock: str
    data: str
    output: str

    @property
    def pins(self):
        return (self.clock, self.data, self.output)


@dataclasses.dataclass
class Table:
    index: list  # one list of axis values per axis, in Liberty order
    values: np.ndarray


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


@dataclasses.dataclass
class Bench:
    cell: str
    netlist: Path
    corner: object
    folder: Path
    workers: int
    shape: FlipFlop

    def run(self, stage, name, trials):
        stage.add(len(trials))
        return spice.run(self.cell, self.netlist, self.corner, self.shape.pins, (self.shape.output,), trials,
                         self.folder / name, self.workers)


# MEASURES ON ONE WAVE

def settle(slew, load):
    """Time from an edge's midpoint until the output must have settled."""
    return ramp(slew) / 2 + 2 * NS + 40 * NS * load / 1e-12


def output_edge(waves, pin, vdd, begin, event, stop, edge):
    """(delay, slew) of the output's move to edge, timed from event; it starts after begin and settles by stop."""
    end = waves.at(pin, stop)
    if abs(end - edge * vdd) > SETTLED * vdd:
        raise MeasureError(f"{pin} ends at {end:.4g} V, not settled at {edge * vdd:g} V by {stop:.4g} s")
    times = {}
    for name, share in (("lower", SLEW_LOWER), ("middle", OUTPUT_THRESHOLD), ("upper", SLEW_UPPER)):
        level = (share if edge else 1 - share) * vdd
        found = [at for at in waves.crossings(pin, level, edge) if begin <= at <= stop]
        if not found:
            raise MeasureError(f"{pin} does not cross {level:.4g} V between {begin:.4g} and {stop:.4g} s")
        times[name] = found[-1]
    return times["middle"] - event, abs(times["upper"] - times["lower"]) / SLEW_DERATE


def energy(waves, vdd, begin, stop):
    return vdd * waves.charge(spice.SUPPLY, begin, stop)


def bends(values, index, slews_axis):
    """(the sharpest bend of a table along either axis, its axis, its position)."""
    sharpest = (0.0, None, None)
    values = np.asarray(values)
    for axis in range(values.ndim):
        positions = index[axis]
        for at in np.ndindex(values.shape):
            k = at[axis]
            if not 0 < k < len(positions) - 1:
                continue
            around = [at[:axis] + (k + step,) + at[axis + 1:] for step in (-1, 0, 1)]
            xs = [positions[k - 1], positions[k], positions[k + 1]]
            ys = [values[point] for point in around]
            chord = np.interp(xs[1], [xs[0], xs[2]], [ys[0], ys[2]])
            slew = index[slews_axis][at[slews_axis]]
            bend = abs(ys[1] - chord) / (abs(ys[1]) + slew / 4 + 2e-12)
            if bend > sharpest[0]:
                sharpest = (bend, axis, k)
    return sharpest


# TRIAL BUILDERS

class Sequence:
    def __init__(self, shape, start):
        self.shape, self.start, self.edges, self.levels = shape, dict(start), [], dict(start)

    def move(self, pin, level, time, slew=QUICK_SLEW):
        self.edges.append(Edge(pin, time, slew, level))
        self.levels[pin] = level

    def trial(self, load, stop, nodes=False):
        return Trial(tuple(sorted(self.start.items())), tuple(self.edges), load, stop, nodes)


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
    return sequence.trial(load, fall + window), {1: rise, 0: fall}, window


# STAGES

def delays(bench, stage, slews, loads):
    """{(slew, load): {edge: (delay, slew, energy)}} for the clock-to-output arc."""
    vdd, points = bench.corner.vdd, list(itertools.product(slews, loads))
    built = [delay_trial(bench.shape, slew, load) for slew, load in points]
    waves = bench.run(stage, "delay", [trial for trial, _, _ in built])
    found = {}
    for (slew, load), (trial, events, window), wave in zip(points, built, waves):
        found[slew, load] = {}
        for edge, event in events.items():
            begin = event - ramp(slew) / 2
            delay, out_slew = output_edge(wave, bench.shape.output, vdd, begin, event, event + window, edge)
            drawn = energy(wave, vdd, begin, event + window)
            found[slew, load][edge] = (delay, out_slew, drawn - edge * load * vdd ** 2)
    return found


def delay_tables(bench, stage):
    """Delay, slew and energy tables, with two more points about the sharpest bend."""
    slews, loads = list(SLEWS), list(LOADS)
    found = delays(bench, stage, slews, loads)

    def grid(edge, part):
        return np.array([[found[slew, load][edge][part] for load in loads] for slew in slews])

    sharpest = max((bends(grid(edge, part), [slews, loads], 0) for edge in (0, 1) for part in (0, 1)), key=lambda bend: bend[0])
    if sharpest[0] > SHARP_BEND:
        _, axis, k = sharpest
        axes = [slews, loads]
        added = [(axes[axis][k - 1] + axes[axis][k]) / 2, (axes[axis][k] + axes[axis][k + 1]) / 2]
        new_points = [(x, load) for x in added for load in loads] if axis == 0 else [(slew, x) for slew in slews for x in added]
        found |= delays(bench, stage, sorted({slew for slew, _ in new_points}), sorted({load for _, load in new_points}))
        axes[axis] = sorted(axes[axis] + added)
        slews, loads = axes
    tables = {}
    for edge, word in ((1, "rise"), (0, "fall")):
        tables[f"cell_{word}"] = Table([slews, loads], grid(edge, 0))
        tables[f"{word}_transition"] = Table([slews, loads], grid(edge, 1))
        tables[f"energy_{word}"] = Table([slews, loads], grid(edge, 2))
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


def when_text(shape, clock, data, output):
    return "&".join(("" if level else "!") + pin for pin, level in zip(shape.pins, (clock, data, output)))


def leakage_trial(shape, clock, data, output):
    sequence = stored(shape, output)
    if clock:
        sequence.move(shape.clock, 1, 3 * NS)
    if data != output:
        sequence.move(shape.data, data, 4 * NS)
    return sequence.trial(LOADS[0], 10 * NS, nodes=True)


def leakage(bench, stage):
    """Supply power in each of the eight states, from an operating point set by a transient."""
    shape, corner = bench.shape, bench.corner
    states = leakage_states(shape)
    waves = bench.run(stage, "leakage-states", [leakage_trial(shape, *state) for state in states])
    order = spice.ports(bench.netlist, bench.cell)
    lines = [f"* {bench.cell} leakage at {corner.name}", f".lib cornerMOSlv.lib mos_{corner.process}",
             f'.include "{Path(bench.netlist).resolve()}"', f".temp {corner.temp:g}"]
    for at, (state, wave) in enumerate(zip(states, waves)):
        levels = dict(zip(shape.pins, state))
        if abs(wave.at(shape.output, wave.time[-1]) - levels[shape.output] * corner.vdd) > SETTLED * corner.vdd:
            raise MeasureError(f"state {when_text(shape, *state)} was not reached")
        named = {port: f"{spice.node(port)}_{at}" for port in order}
        lines.append(f"x{at} {' '.join(named[port] for port in order)} {bench.cell}")
        lines.append(f"vsupply_{at} {named[spice.SUPPLY]} 0 {corner.vdd:g}")
        lines.append(f"vground_{at} {named[spice.GROUND]} 0 0")
        lines += [f"vin_{spice.node(pin)}_{at} {named[pin]} 0 {levels[pin] * corner.vdd:g}" for pin in shape.pins[:2]]
        if not wave.nodes:
            raise MeasureError(f"no node voltages were written for state {when_text(shape, *state)}")
        for name, volts in wave.nodes.items():
            if name.startswith("xdut."):
                lines.append(f".nodeset v(x{at}.{name[5:]})={volts:.6g}")
        lines.append(f".nodeset v({named[shape.output]})={levels[shape.output] * corner.vdd:g}")
    lines += [f".option gmin={LEAKAGE_GMIN:g}", ".control", "set num_threads=1", "op"]
    for at in range(len(states)):
        lines += [f"let power_{at} = -i(vsupply_{at}) * {corner.vdd:g}", f"print power_{at}", f"print v({spice.node(shape.output)}_{at})"]
    lines += ["quit", ".endc", ".end", ""]
    stage.add(1)
    text = spice.ngspice(bench.folder / "leakage-op", "\n".join(lines))
    return read_leakage(text, shape, states, corner.vdd)


def read_leakage(text, shape, states, vdd):
    """{when: watts} from the printed operating point; every state must still hold its output."""
    values = {name.lower(): value for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text)}
    found = {}
    for at, state in enumerate(states):
        try:
            watts = float(values[f"power_{at}"])
            output = float(values[f"v({spice.node(shape.output)}_{at})"])
        except (KeyError, ValueError):
            raise MeasureError(f"the operating point gave no figure for state {when_text(shape, *state)}") from None
        if not (np.isfinite(watts) and np.isfinite(output)):
            raise MeasureError(f"the operating point gave no finite figure for state {when_text(shape, *state)}")
        if abs(output - state[2] * vdd) > 0.1 * vdd:
            raise MeasureError(f"the operating point lost state {when_text(shape, *state)}")
        found[when_text(shape, *state)] = watts
    return found


def characterise(bench):
    """(Figures, run count, wall time); each stage prints its own count and time."""
    stages, results = [], {}
    for name, step in (("delay", delay_tables), ("constraints", constraint_tables), ("inputs", input_pins), ("leakage", leakage)):
        stage = spice.Stage(f"{bench.cell} {name} at {bench.corner.name}")
        results[name] = step(bench, stage)
        stage.seconds = stage.close()
        stages.append(stage)
    timing, limits, (capacitance, input_energy) = results["delay"], results["constraints"], results["inputs"]
    figures = Figures(
        delay={name: table for name, table in timing.items() if not name.startswith("energy")},
        energy={"rise": timing["energy_rise"], "fall": timing["energy_fall"]},
        setup={word: limits["setup", word] for word in ("rise", "fall")},
        hold={word: limits["hold", word] for word in ("rise", "fall")},
        pulse={kind: limits["pulse", kind] for kind in ("high", "low")},
        capacitance=capacitance, input_energy=input_energy, leakage=results["leakage"])
    return figures, sum(stage.runs for stage in stages), sum(stage.seconds for stage in stages)
