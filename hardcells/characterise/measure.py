import dataclasses
import itertools
import re
from pathlib import Path

import numpy as np

from . import spice
from .conditions import (BISECTION_STEPS, LEAKAGE_GMIN, LOADS, OUTPUT_THRESHOLD, PUSH_OUT, QUICK_SLEW, SETTLED, SHARP_BEND,
                         SLEW_DERATE, SLEW_LOWER, SLEW_UPPER, SLEWS, ramp)
from .spice import Edge, Trial

NS = 1e-9
GAP = 0.5 * NS  # quiet time between a measuring window and the next edge
WRITE = 1 * NS  # the edge with which a trial builder stores a level


class MeasureError(Exception):
    pass


class BracketError(MeasureError):
    pass


@dataclasses.dataclass
class Table:
    index: list  # one list of axis values per axis, in Liberty order
    values: np.ndarray


@dataclasses.dataclass
class Bench:
    cell: str
    netlist: Path
    corner: object
    folder: Path
    workers: int
    shape: object  # pins, with the output among them

    def run(self, stage, name, trials):
        stage.add(len(trials))
        return spice.run(self.cell, self.netlist, self.corner, self.shape.pins, (self.shape.output,), trials,
                         self.folder / name, self.workers)


# MEASURES ON ONE WAVE

def settle(slew, load):
    """Time from an edge's midpoint until the output must have settled."""
    return ramp(slew) / 2 + 2 * NS + 40 * NS * load / 1e-12


def written(load):
    """Time by which the output that the trial builders' write at WRITE drives into load has settled, by the window
    that settle() gives every event."""
    return WRITE + settle(QUICK_SLEW, load)


def output_edge(waves, pin, vdd, begin, event, stop, edge):
    """(delay, slew) of the output's move to edge, timed from event; it stands settled at the other level at begin
    and settles by stop."""
    start = waves.at(pin, begin)
    if abs(start - (1 - edge) * vdd) > SETTLED * vdd:
        raise MeasureError(f"{pin} stands at {start:.4g} V at {begin:.4g} s, not settled at {(1 - edge) * vdd:g} V "
                           f"when the event begins")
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


def delays(bench, stage, slews, loads, build):
    """{(slew, load): {key: (delay, slew, energy)}}; build gives (trial, {key: (event, edge)}, window)."""
    vdd, points = bench.corner.vdd, list(itertools.product(slews, loads))
    built = [build(bench.shape, slew, load) for slew, load in points]
    waves = bench.run(stage, "delay", [trial for trial, _, _ in built])
    found = {}
    for (slew, load), (trial, events, window), wave in zip(points, built, waves):
        found[slew, load] = {}
        for key, (event, edge) in events.items():
            begin = event - ramp(slew) / 2
            delay, out_slew = output_edge(wave, bench.shape.output, vdd, begin, event, event + window, edge)
            drawn = energy(wave, vdd, begin, event + window)
            found[slew, load][key] = (delay, out_slew, drawn - edge * load * vdd ** 2)
    return found


def delay_grids(bench, stage, build):
    """{key: (delay, slew, energy Tables)} on the kit's grids, with two more points about the sharpest bend."""
    slews, loads = list(SLEWS), list(LOADS)
    found = delays(bench, stage, slews, loads, build)
    keys = list(next(iter(found.values())))

    def grid(key, part):
        return np.array([[found[slew, load][key][part] for load in loads] for slew in slews])

    sharpest = max((bends(grid(key, part), [slews, loads], 0) for key in keys for part in (0, 1)), key=lambda bend: bend[0])
    if sharpest[0] > SHARP_BEND:
        _, axis, k = sharpest
        axes = [slews, loads]
        added = [(axes[axis][k - 1] + axes[axis][k]) / 2, (axes[axis][k] + axes[axis][k + 1]) / 2]
        more = [added, loads] if axis == 0 else [slews, added]
        found |= delays(bench, stage, *more, build)
        axes[axis] = sorted(axes[axis] + added)
        slews, loads = axes
    return {key: tuple(Table([slews, loads], grid(key, part)) for part in range(3)) for key in keys}


def input_pins(bench, stage, states, build, passing=()):
    """Pin capacitance at the quick slew, and internal energy of every edge with the output standing.

    states: (pin, when, level) each; build(shape, pin, when, level, slew) gives (trial, {edge: midpoint}, window).
    passing: states of the same form in which the output follows the pin, which count towards its capacitance only.
    """
    vdd, shape = bench.corner.vdd, bench.shape
    slews = [QUICK_SLEW, *SLEWS]
    cases = [(state, slew, False) for state in states for slew in slews] + [(state, QUICK_SLEW, True) for state in passing]
    built = [build(shape, *state, slew) for state, slew, _ in cases]
    waves = bench.run(stage, "inputs", [trial for trial, _, _ in built])
    charges, energies = {}, {}
    for ((pin, when, level), slew, follows), (trial, edges, window), wave in zip(cases, built, waves):
        for edge, middle in edges.items():
            begin, stop = middle - ramp(slew) / 2, middle + window
            moved = f"{shape.output} {'does not follow' if follows else 'moves when'} {pin} {'rises' if edge else 'falls'} with {when}"
            if follows and abs(wave.at(shape.output, stop) - edge * vdd) > 0.1 * vdd:
                raise MeasureError(moved)
            if not follows and abs(wave.at(shape.output, stop) - wave.at(shape.output, begin)) > 0.1 * vdd:
                raise MeasureError(moved)
            if abs(wave.at(pin, stop) - edge * vdd) > SETTLED * vdd:
                raise MeasureError(f"{pin} did not reach its level by {stop:.4g} s")
            if slew == QUICK_SLEW:
                charges.setdefault((pin, edge), []).append(abs(wave.charge(pin, begin, stop)) / vdd)
            else:
                energies.setdefault((pin, when, edge), []).append(energy(wave, vdd, begin, stop))
    capacitance = {pin: {"rise": float(np.mean(charges[pin, 1])), "fall": float(np.mean(charges[pin, 0]))}
                   for pin in dict.fromkeys(pin for pin, _, _ in states)}
    tables = {(pin, when): {word: Table([list(SLEWS)], np.array(energies[pin, when, edge])) for edge, word in ((1, "rise"), (0, "fall"))}
              for pin, when, _ in states}
    return capacitance, tables


def stages(bench, steps):
    """({name: result}, run count, wall time) of the named steps, each printing its own count and time."""
    results, runs, seconds = {}, 0, 0.0
    for name, step in steps.items():
        stage = spice.Stage(f"{bench.cell} {name} at {bench.corner.name}")
        results[name] = step(bench, stage)
        seconds += stage.close()
        runs += stage.runs
    return results, runs, seconds


# SEARCHES

@dataclasses.dataclass(frozen=True)
class Race:
    """One search: a trial at each gap, the event from which the output is timed, and its final level."""
    kind: str
    edge: int
    slews: tuple
    low: float
    high: float


def outcome(waves, pin, vdd, event, target, stop):
    """Delay from event to the output's move to target, or None where the output ends wrong."""
    if abs(waves.at(pin, stop) - target * vdd) > 0.1 * vdd:
        return None
    found = [at for at in waves.crossings(pin, OUTPUT_THRESHOLD * vdd, target) if at >= event - 1e-9]
    return found[-1] - event if found else None


def races(bench, stage, all_races, build, judge):
    """{race: least passing gap}, every search stepping in the same rounds.

    build(shape, race, gap) gives a tuple that starts with the trial, and judge(wave, race, built) the output's
    delay, or None where the race fails.
    """
    bounds = {race: [race.low, race.high] for race in all_races}
    reference = {}

    def evaluate(name, gaps):
        built = [build(bench.shape, race, gap) for race, gap in gaps.items()]
        waves = bench.run(stage, name, [parts[0] for parts in built])
        return {race: judge(wave, race, parts) for race, parts, wave in zip(gaps, built, waves)}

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
        for race, delay in evaluate(f"step{step}", middles).items():
            passes = delay is not None and delay <= (1 + PUSH_OUT) * reference[race]
            bounds[race][1 if passes else 0] = middles[race]
    return {race: bounds[race][1] for race in all_races}


# TRIAL BUILDERS

class Sequence:
    def __init__(self, shape, start):
        self.shape, self.start, self.edges, self.levels = shape, dict(start), [], dict(start)

    def move(self, pin, level, time, slew=QUICK_SLEW):
        self.edges.append(Edge(pin, time, slew, level))
        self.levels[pin] = level

    def trial(self, load, stop, nodes=False):
        return Trial(tuple(sorted(self.start.items())), tuple(self.edges), load, stop, nodes)


def when_text(shape, *levels):
    return "&".join(("" if level else "!") + pin for pin, level in zip(shape.pins, levels))


def leakage(bench, stage, states, trial):
    """Supply power in each state (levels in the order of the shape's pins), from an operating point set by a transient."""
    shape, corner = bench.shape, bench.corner
    waves = bench.run(stage, "leakage-states", [trial(shape, *state) for state in states])
    order = spice.ports(bench.netlist, bench.cell)
    lines = [f"* {bench.cell} leakage at {corner.name}", *spice.corner_lines(corner), f'.include "{Path(bench.netlist).resolve()}"']
    for at, (state, wave) in enumerate(zip(states, waves)):
        levels = dict(zip(shape.pins, state))
        if abs(wave.at(shape.output, wave.time[-1]) - levels[shape.output] * corner.vdd) > SETTLED * corner.vdd:
            raise MeasureError(f"state {when_text(shape, *state)} was not reached")
        named = {port: f"{spice.node(port)}_{at}" for port in order}
        lines.append(f"x{at} {' '.join(named[port] for port in order)} {bench.cell}")
        lines.append(f"vsupply_{at} {named[spice.SUPPLY]} 0 {corner.vdd:g}")
        lines.append(f"vground_{at} {named[spice.GROUND]} 0 0")
        lines += [f"vin_{spice.node(pin)}_{at} {named[pin]} 0 {levels[pin] * corner.vdd:g}" for pin in shape.pins if pin != shape.output]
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
        if abs(output - state[shape.pins.index(shape.output)] * vdd) > 0.1 * vdd:
            raise MeasureError(f"the operating point lost state {when_text(shape, *state)}")
        found[when_text(shape, *state)] = watts
    return found


