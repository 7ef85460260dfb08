import dataclasses

import numpy as np

from . import measure
from .conditions import LOADS, QUICK_SLEW, SETTLED, SLEWS, ramp
from .measure import GAP, NS, MeasureError, Sequence, Table, energy, settle


@dataclasses.dataclass(frozen=True)
class CElement:
    inputs: tuple
    output: str

    @property
    def pins(self):
        return (*self.inputs, self.output)


@dataclasses.dataclass
class Figures:
    delay: dict  # input: {cell_rise, rise_transition, cell_fall, fall_transition}: Table over (slew, load)
    energy: dict  # input: {rise, fall}: Table over (slew, load)
    capacitance: dict  # pin: {rise, fall}
    input_energy: dict  # (pin, when): {rise, fall}: Table over the pin's slew
    leakage: dict  # when: watts


def other(shape, pin):
    first, second = shape.inputs
    return second if pin == first else first


def delay_trial(shape, slew, load):
    """Each input in turn moves the output up and down while the other input waits at the new level."""
    sequence = Sequence(shape, {pin: 0 for pin in shape.inputs})
    window, half = settle(slew, load), ramp(slew) / 2
    events, at = {}, 1 * NS
    for pin in shape.inputs:
        for edge in (1, 0):
            sequence.move(other(shape, pin), edge, at)
            middle = at + GAP + half
            sequence.move(pin, edge, middle, slew)
            events[pin, edge] = (middle, edge)
            at = middle + window + GAP
    return sequence.trial(load, at), events, window


def delay_tables(bench, stage):
    grids = measure.delay_grids(bench, stage, delay_trial)
    tables, energies = {}, {}
    for pin in bench.shape.inputs:
        tables[pin], energies[pin] = {}, {}
        for edge, word in ((1, "rise"), (0, "fall")):
            tables[pin][f"cell_{word}"], tables[pin][f"{word}_transition"], energies[pin][word] = grids[pin, edge]
    return tables, energies


# INPUT PINS

def input_states(shape):
    """(pin, when, level of the other input and of the output): the pin moves and comes back with the output standing."""
    return [(pin, f"{'' if level else '!'}{other(shape, pin)}&{'' if level else '!'}{shape.output}", level)
            for pin in shape.inputs for level in (0, 1)]


def input_trial(shape, pin, when, level, slew):
    sequence = Sequence(shape, {name: level for name in shape.inputs})
    window, half = ramp(slew) / 2 + 2 * NS, ramp(slew) / 2
    first = 2 * NS + half
    second = first + window + GAP + half
    sequence.move(pin, 1 - level, first, slew)
    sequence.move(pin, level, second, slew)
    return sequence.trial(LOADS[0], second + window), {1 - level: first, level: second}, window


def input_pins(bench, stage):
    """Pin capacitance at the quick slew, and internal energy of every edge with the output standing."""
    vdd, shape = bench.corner.vdd, bench.shape
    slews = [QUICK_SLEW, *SLEWS]
    cases = [(state, slew) for state in input_states(shape) for slew in slews]
    built = [input_trial(shape, *state, slew) for state, slew in cases]
    waves = bench.run(stage, "inputs", [trial for trial, _, _ in built])
    charges, energies = {}, {}
    for ((pin, when, level), slew), (trial, edges, window), wave in zip(cases, built, waves):
        for edge, middle in edges.items():
            begin, stop = middle - ramp(slew) / 2, middle + window
            if abs(wave.at(shape.output, stop) - level * vdd) > 0.1 * vdd or abs(wave.at(shape.output, begin) - level * vdd) > 0.1 * vdd:
                raise MeasureError(f"{shape.output} moves when {pin} {'rises' if edge else 'falls'} with {when}")
            if abs(wave.at(pin, stop) - edge * vdd) > SETTLED * vdd:
                raise MeasureError(f"{pin} did not reach its level by {stop:.4g} s")
            if slew == QUICK_SLEW:
                charges.setdefault((pin, edge), []).append(abs(wave.charge(pin, begin, stop)) / vdd)
            else:
                energies.setdefault((pin, when, edge), []).append(energy(wave, vdd, begin, stop))
    capacitance = {pin: {"rise": float(np.mean(charges[pin, 1])), "fall": float(np.mean(charges[pin, 0]))} for pin in shape.inputs}
    tables = {(pin, when): {word: Table([list(SLEWS)], np.array(energies[pin, when, edge])) for edge, word in ((1, "rise"), (0, "fall"))}
              for pin, when, _ in input_states(shape)}
    return capacitance, tables


# LEAKAGE

def leakage_states(shape):
    """Every input pair with each output level that it can hold."""
    return [(first, second, output) for first in (0, 1) for second in (0, 1) for output in (0, 1)
            if first != second or output == first]


def leakage_trial(shape, first, second, output):
    sequence = Sequence(shape, {pin: output for pin in shape.inputs})
    for at, (pin, level) in enumerate(zip(shape.inputs, (first, second)), 2):
        if level != output:
            sequence.move(pin, level, at * NS)
    return sequence.trial(LOADS[0], 10 * NS, nodes=True)


def characterise(bench):
    results, runs, seconds = measure.stages(bench, {
        "delay": delay_tables, "inputs": input_pins,
        "leakage": lambda bench, stage: measure.leakage(bench, stage, leakage_states(bench.shape), leakage_trial)})
    (delay, energies), (capacitance, input_energy) = results["delay"], results["inputs"]
    figures = Figures(delay=delay, energy=energies, capacitance=capacitance, input_energy=input_energy, leakage=results["leakage"])
    return figures, runs, seconds
