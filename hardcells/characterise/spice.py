import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from .conditions import OPTIONS, ramp

SUPPLY = "VDD"
GROUND = "VSS"


class SimulationError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Edge:
    pin: str
    time: float  # when the pin crosses half its swing
    slew: float
    level: int  # the level it goes to


@dataclasses.dataclass(frozen=True)
class Trial:
    start: tuple  # ((pin, level), ...)
    edges: tuple
    load: float
    stop: float
    nodes: bool = False  # write the node voltages at the end


@dataclasses.dataclass
class Waves:
    time: np.ndarray
    volts: dict
    amperes: dict  # current delivered by each source, positive out of its + terminal
    nodes: dict

    def crossings(self, name, volts, edge):
        over = (self.volts[name] - volts) * (1 if edge else -1)
        at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
        return list(self.time[at] + (self.time[at + 1] - self.time[at]) * over[at] / (over[at] - over[at + 1]))

    def at(self, name, when):
        return float(np.interp(when, self.time, self.volts[name]))

    def charge(self, source, start, stop):
        """Charge that the source delivered between start and stop, less its current at stop."""
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate([[start], self.time[inside], [stop]])
        amperes = np.interp(times, self.time, self.amperes[source])
        amperes = amperes - amperes[-1]
        return float(np.sum((amperes[1:] + amperes[:-1]) / 2 * np.diff(times)))


def ports(netlist, cell):
    """The port order of the cell's .subckt line."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SimulationError(f"{netlist}: {error.strerror}") from None
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise SimulationError(f"{netlist} has no .subckt {cell}")
    return match[1].split()


def node(port):
    return port.lower()


def pwl(start, edges, vdd):
    """PWL points of one input: straight ramps added to the start level and clipped to the rails."""
    shapes = []
    level = start
    for edge in sorted(edges, key=lambda edge: edge.time):
        if edge.level == level:
            raise SimulationError(f"{edge.pin} is already at {level} at {edge.time:.4g} s")
        half = ramp(edge.slew) / 2
        shapes.append((edge.time - half, edge.time + half, 1 if edge.level else -1))
        level = edge.level
    times = np.unique(np.concatenate([[0.0], *([begin, end] for begin, end, _ in shapes)]))
    times = times[times >= 0]
    shares = np.full(times.shape, float(start))
    for begin, end, sign in shapes:
        shares += sign * np.clip((times - begin) / (end - begin), 0, 1)
    return [(float(at), float(np.clip(share, 0, 1)) * vdd) for at, share in zip(times, shares)]


def pwl_text(points):
    return " ".join(f"{at:.6e} {volts:.6g}" for at, volts in points)


def corner_lines(corner):
    """The kit's MOS models and the temperature of a corner."""
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


def deck(cell, netlist, corner, pins, outputs, trials):
    """One ngspice session that runs every trial with alter, each writing trialN.txt."""
    order = ports(netlist, cell)
    inputs = [pin for pin in pins if pin not in outputs]
    missing = [pin for pin in [*pins, SUPPLY, GROUND] if pin not in order]
    if missing:
        raise SimulationError(f"{cell} has no port {', '.join(missing)}")
    lines = [f"* {cell} at {corner.name}", *corner_lines(corner),
             f'.include "{Path(netlist).resolve()}"',
             f"v{node(SUPPLY)} {node(SUPPLY)} 0 {corner.vdd:g}",
             f"v{node(GROUND)} {node(GROUND)} 0 0",
             f"xdut {' '.join(node(port) for port in order)} {cell}"]
    first = trials[0]
    for pin in inputs:
        points = pwl(dict(first.start)[pin], [edge for edge in first.edges if edge.pin == pin], corner.vdd)
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl_text(points)})")
    lines += [f"cload_{node(pin)} {node(pin)} 0 {first.load:.6e}" for pin in outputs]
    lines += [f".option noinit {OPTIONS}", ".control", "set num_threads=1"]

    probes = [f"v({node(pin)})" for pin in pins] + [f"i(v{node(pin)})" for pin in [SUPPLY, *inputs]]
    for number, trial in enumerate(trials):
        for pin in inputs:
            points = pwl(dict(trial.start)[pin], [edge for edge in trial.edges if edge.pin == pin], corner.vdd)
            lines.append(f"alter @v{node(pin)}[pwl] = [ {pwl_text(points)} ]")
        lines += [f"alter cload_{node(pin)} = {trial.load:.6e}" for pin in outputs]
        lines.append(f"tran {trial.stop / 50:.6e} {trial.stop:.6e}")
        lines.append(f"wrdata trial{number}.txt {' '.join(probes)}")
        if trial.nodes:
            lines.append(f"wrnodev trial{number}.nodes")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), probes


def read_waves(path, probes, pins, inputs, stop):
    try:
        numbers = np.array(Path(path).read_text().split(), float)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    columns = 2 * len(probes)
    if numbers.size == 0 or numbers.size % columns:
        raise SimulationError(f"{path}: {numbers.size} numbers do not make rows of {columns}")
    data = numbers.reshape(-1, columns).T
    if not np.isfinite(data).all() or data[0, -1] < stop * 0.9999 or (np.diff(data[0]) < 0).any():
        raise SimulationError(f"{path}: the run did not reach {stop:.4g} s")
    time = data[0]
    values = data[1::2]
    volts = {pin: values[at] for at, pin in enumerate(pins)}
    amperes = {source: -values[len(pins) + at] for at, source in enumerate([SUPPLY, *inputs])}
    nodes = {}
    node_file = Path(path).with_suffix(".nodes")
    if node_file.exists():
        for name, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", node_file.read_text()):
            nodes[name] = float(value)
    return Waves(time, volts, amperes, nodes)


SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def ngspice(folder, text):
    """Run one deck in its own folder; the log is kept beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.exists():
        raise SimulationError(f"the kit's ngspice settings are missing: {SPICEINIT}")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    # ngspice only warns of a malformed line and runs on without it, so any warning fails the run.
    trouble = re.findall(r"(?im)^.*(?:error|warning|timestep too small|aborted|singular matrix).*$", text)
    if result.returncode or trouble:
        raise SimulationError(f"ngspice failed in {folder}: {(trouble or [f'exit {result.returncode}'])[0].strip()}")
    return text


def run(cell, netlist, corner, pins, outputs, trials, folder, workers):
    """[Waves] in the order of trials, from one session per worker, each in its own folder."""
    if not trials:
        return []
    inputs = [pin for pin in pins if pin not in outputs]
    count = max(1, min(workers, len(trials)))
    shares = [list(range(worker, len(trials), count)) for worker in range(count)]

    def one(worker):
        text, probes = deck(cell, netlist, corner, pins, outputs, [trials[at] for at in shares[worker]])
        place = Path(folder) / f"worker{worker}"
        if place.exists():
            shutil.rmtree(place)
        ngspice(place, text)
        return [read_waves(place / f"trial{number}.txt", probes, pins, inputs, trials[at].stop)
                for number, at in enumerate(shares[worker])]

    found = [None] * len(trials)
    with concurrent.futures.ThreadPoolExecutor(count) as pool:
        for worker, waves in enumerate(pool.map(one, range(count))):
            for at, wave in zip(shares[worker], waves):
                found[at] = wave
    return found


class Stage:
    """Counts the runs of one stage and prints them with the wall time."""

    def __init__(self, name):
        self.name, self.runs, self.start = name, 0, time.monotonic()

    def add(self, count):
        self.runs += count

    def close(self):
        seconds = time.monotonic() - self.start
        print(f"characterise {self.name}: {self.runs} runs in {seconds:.1f} s", flush=True)
        return seconds
