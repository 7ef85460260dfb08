import concurrent.futures
import dataclasses
import json
import time
from pathlib import Path

from . import bisection, sweep
from .session import Session, SimulationError
from .states import LATE_STOPS, LOAD, STOP, STRIKE_AT, WRITTEN
from .strike import CEILING_FC, NMOS, PROTECTIVE_SHARE, SWEEP_STEP_FC, TAU_FALL, TAU_RISE, Outcome, amplitude
from .targets import SUPPLIES, every, holding_nets, level

OPTIONS = "method=gear reltol=1e-4"
# The trapezoid sum of ngspice's measure misses the integral of the strike by about (step / tau_rise)^2 / 12,
# 1.3 % at a 20 ps step, so the step is 10 ps.
STEP = 10e-12
UNDECIDED = 0.1  # share of the supply from a rail within which Q has settled
LOOKBACK = 100e-12
DRIFT = 0.02  # share of the supply that Q or a net of the holding latch may move in LOOKBACK once settled


def node(cell, net):
    return net.lower() if net in cell.ports else f"xdut.{net.lower()}"


def source(drain):
    return f"i{drain.kind[0]}_{drain.net.lower()}"


@dataclasses.dataclass
class Strikes:
    """One cell at one corner: its decks, the states they hold and the strike runs."""

    cell: object
    kind: object
    header: str  # file with the models, temperature and vdd
    netlist: str
    vdd: float
    corner: str
    tau_rise: float = TAU_RISE
    tau_fall: float = TAU_FALL
    step: float = STEP

    def __post_init__(self):
        missing = [pin for pin in (*self.kind.inputs, self.kind.output, *SUPPLIES) if pin not in self.cell.ports]
        if missing:
            raise SimulationError(f"{self.cell.name} has no port {', '.join(missing)}")
        self.outputs = [pin for pin in self.cell.ports if pin not in (*self.kind.inputs, *SUPPLIES)]
        self.nets = [net for net in self.cell.nets if net not in SUPPLIES and net not in self.kind.inputs]
        self.drains = [(net, kind) for net in self.nets for kind in sorted(self.cell.drain_kinds(net))]

    # DECKS
    def deck(self, state, nodesets=None):
        """The write sequence of the state, or with nodesets, its inputs standing still from time 0."""
        lines = [f"* critical-charge strikes, {self.cell.name} at {self.corner}, state {state.name}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 f"vvdd vdd 0 {self.vdd:g}",
                 "vvss vss 0 0",
                 f"xdut {' '.join(port.lower() for port in self.cell.ports)} {self.cell.name}"]
        for pin in self.kind.inputs:
            if nodesets is None:
                points = " ".join(f"{time:.6e} {value * self.vdd:g}" for time, value in state.levels(pin))
                lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({points})")
            else:
                lines.append(f"v{pin.lower()} {pin.lower()} 0 {state.final(pin) * self.vdd:g}")
        lines += [f"c{pin.lower()} {pin.lower()} 0 {LOAD:g}" for pin in self.outputs]

        # STRIKE SOURCES
        for net, kind in self.drains:
            name, sense, struck = f"i{kind[0]}_{net.lower()}", f"s{kind[0]}_{net.lower()}", node(self.cell, net)
            if kind == NMOS:
                lines += [f"{name} {struck} {sense} exp({self.waveform(0.0)})", f"v{name} {sense} vss 0"]
            else:
                lines += [f"{name} {sense} {struck} exp({self.waveform(0.0)})", f"v{name} vdd {sense} 0"]

        if nodesets is not None:
            lines += [f".nodeset v({node(self.cell, net)})={nodesets[net]:.6g}" for net in self.nets]
        lines += [f".option noinit {OPTIONS}", ".end", ""]
        return "\n".join(lines)

    def tran(self, reading):
        # ngspice finds no value at the very end of a run, so every run goes on a few steps past its reading.
        return f"tran {self.step:.6e} {reading + 5 * self.step:.6e}"

    def waveform(self, peak):
        return f"0 {peak:.6e} {STRIKE_AT:.6e} {self.tau_rise:.6e} {STRIKE_AT:.6e} {self.tau_fall:.6e}"

    def levels(self, session, at):
        """Every net's voltage at a time of the last run, with the supplies."""
        nets = [net for net in self.cell.nets if net not in SUPPLIES]
        printed = session.command([f"meas tran n{index} find v({node(self.cell, net)}) at={at:.6e}"
                                   for index, net in enumerate(nets)])
        return {net: read(printed, f"n{index}", session) for index, net in enumerate(nets)} | {"VDD": self.vdd, "VSS": 0.0}

    def holds(self, session, state, values, when):
        if level(values[self.kind.output], self.vdd) != state.stored:
            raise SimulationError(f"{self.cell.name} in state {state.name} has {self.kind.output} at "
                                  f"{values[self.kind.output]:.3f} V {when}, not {state.stored}; see {session.folder}")

    # STATE
    def written(self, folder, state):
        """Every net just after the write sequence, to seed the operating point of the strike runs."""
        session = Session(folder, self.deck(state))
        try:
            session.command([self.tran(WRITTEN)])
            values = self.levels(session, WRITTEN)
            self.holds(session, state, values, "after the write sequence")
        finally:
            session.close()
        return values

    def start(self, folder, state, written):
        """A session standing in the state, and every net's voltage at its operating point."""
        session = Session(folder, self.deck(state, written))
        session.command([self.tran(STOP)])
        values = self.levels(session, STRIKE_AT)
        self.holds(session, state, values, "at the operating point")
        railed = [net for net in holding_nets(self.cell, values, self.vdd, self.kind.inputs)
                  if min(written[net], self.vdd - written[net]) < UNDECIDED * self.vdd]
        moved = [net for net in railed if level(values[net], self.vdd) != level(written[net], self.vdd)]
        if moved:
            session.close()
            raise SimulationError(f"{self.cell.name} in state {state.name}: {', '.join(moved)} of the holding latch "
                                  f"left the level of the write sequence at the operating point; see {folder}")
        return session, values

    # STRIKE
    def strike(self, session, state, values, held, drains, charge_fc):
        """One strike, read a settling time later, or later still where Q or the holding latch had not settled."""
        commands = []
        for drain in drains:
            peak = amplitude(charge_fc * drain.share * 1e-15, self.tau_rise, self.tau_fall)
            commands.append(f"alter @{source(drain)}[exp] = [ {self.waveform(peak)} ]")
        session.command(commands)
        try:
            # A net that stood away from the rails, such as one passed by a single NMOS, moves slowly by leakage.
            watched = [net for net in held if min(values[net], self.vdd - values[net]) < UNDECIDED * self.vdd]
            output, ends, injected, still = self.reading(session, held, watched, drains, STOP)
            slow, simulations = not still, 1
            for late in LATE_STOPS:
                if still:
                    break
                output, ends, injected, still = self.reading(session, held, watched, drains, late)
                simulations += 1
        finally:
            session.command([f"alter @{source(drain)}[exp] = [ {self.waveform(0.0)} ]" for drain in drains])

        if not still:
            raise SimulationError(f"{self.cell.name}, {state.name}, {charge_fc:.4g} fC on {drains}: {self.kind.output} "
                                  f"or the holding latch has not settled {(LATE_STOPS[-1] - STRIKE_AT) * 1e9:g} ns after the strike "
                                  f"({self.kind.output} at {output:.3f} V)")
        upset = (output > self.vdd / 2) != bool(state.stored)
        flipped = [net for net, end in zip(held, ends)
                   if level(values[net], self.vdd) is not None and level(end, self.vdd) not in (None, level(values[net], self.vdd))]
        nominal = tuple(charge_fc * drain.share for drain in drains)
        return Outcome(charge_fc, upset, not upset and bool(flipped), injected, nominal, slow, simulations)

    def reading(self, session, held, watched, drains, at):
        """Q, the holding latch and the injected charges at a time, and whether Q and the watched nets stood still."""
        names = [self.kind.output.lower(), *(node(self.cell, net) for net in held)]
        commands = [self.tran(at)] + [f"meas tran w{index} find v({name}) at={at:.6e}" for index, name in enumerate(names)]
        still = [0] + [1 + held.index(net) for net in watched]
        commands += [f"meas tran e{index} find v({names[index]}) at={at - LOOKBACK:.6e}" for index in still]
        commands += [f"meas tran q{index} integ i(v{source(drain)}) from={STRIKE_AT:.6e} to={at:.6e}"
                     for index, drain in enumerate(drains)]
        printed = session.command(commands)
        ends = [read(printed, f"w{index}", session) for index in range(len(names))]
        drift = max(abs(ends[index] - read(printed, f"e{index}", session)) for index in still)
        injected = tuple(read(printed, f"q{index}", session) * 1e15 for index in range(len(drains)))
        near = min(ends[0], self.vdd - ends[0]) < UNDECIDED * self.vdd
        return ends[0], ends[1:], injected, near and drift < DRIFT * self.vdd


def read(printed, name, session):
    if name not in printed:
        raise SimulationError(f"ngspice printed no {name}; see {session.folder / 'ngspice.log'}")
    return printed[name]


# THE TWO BENCHES
def record(found):
    errors = [outcome.integral_error for outcome in found.runs]
    latent = [outcome.charge_fc for outcome in found.runs if outcome.latent]
    return {"charge_fc": found.charge_fc, "runs": len(found.runs), "latent": len(latent), "latent_fc": min(latent, default=None),
            "slow": sum(outcome.slow for outcome in found.runs), "simulations": sum(outcome.simulations for outcome in found.runs),
            "integral_error_pct": round(100 * max(errors, default=0.0), 4)}


def run(strikes, folder, workers):
    """Both benches on every target of every state, as the bench output."""
    folder, states, count = Path(folder), strikes.kind.states, max(1, workers)
    with concurrent.futures.ThreadPoolExecutor(count) as pool:
        written = list(pool.map(lambda state: strikes.written(folder / f"write_{state.name}", state), states))

        # TARGETS FROM THE OPERATING POINT OF EACH STATE
        def reference(index):
            session, values = strikes.start(folder / f"state_{states[index].name}", states[index], written[index])
            session.close()
            return values

        standing = list(pool.map(reference, range(len(states))))
        plan = []
        for state, values in zip(states, standing):
            held = holding_nets(strikes.cell, values, strikes.vdd, strikes.kind.inputs)
            plan += [(index, held, target) for index in [states.index(state)]
                     for target in every(strikes.cell, state.name, values, strikes.vdd, strikes.kind.inputs)]

        # SEARCHES, A SHARE OF THE TARGETS FOR EACH WORKER
        def work(worker):
            done, session, current = [], None, None
            try:
                for index, held, target in plan[worker::count]:
                    if index != current:
                        if session:
                            session.close()
                        session, _ = strikes.start(folder / f"worker{worker}_{states[index].name}", states[index], written[index])
                        current = index

                    def strike(charge, index=index, held=held, target=target):
                        return strikes.strike(session, states[index], standing[index], held, target.drains, charge)
                    start = time.monotonic()
                    first = bisection.find(strike)
                    middle = time.monotonic()
                    second = sweep.find(strike)
                    done.append((target, first, second, middle - start, time.monotonic() - middle))
            finally:
                if session:
                    session.close()
            return done

        results = [None] * len(plan)
        for worker, done in enumerate(pool.map(work, range(count))):
            results[worker::count] = done

    return {
        "cell": strikes.cell.name,
        "corner": strikes.corner,
        "ceiling_fc": CEILING_FC,
        "sweep_step_fc": SWEEP_STEP_FC,
        "share": PROTECTIVE_SHARE,
        "targets": [{"state": target.state, "kind": target.kind,
                     "drains": [dataclasses.asdict(drain) for drain in target.drains],
                     "bisection": record(first), "sweep": record(second)}
                    for target, first, second, _, _ in results],
        "seconds": {"bisection": round(sum(result[3] for result in results), 1),
                    "sweep": round(sum(result[4] for result in results), 1)},
    }


def write(output, path):
    Path(path).write_text(json.dumps(output, indent=1) + "\n")
