import concurrent.futures
import json
import math
import sys
import threading
import time
from pathlib import Path

from .bench import Strikes
from .session import SimulationError
from .setting import parser, setting
from .states import KINDS, LATE_STOPS
from .strike import NMOS, PMOS, Drain, Outcome
from .targets import NetlistError, holding_nets, read_cell

LADDER_FC = (5.0, 10.0, 20.0, 40.0, 60.0, 80.0, 100.0, 150.0, 200.0)


class LadderError(Exception):
    pass


# ONE TARGET
def checked(outcome, charge_fc):
    if not isinstance(outcome, Outcome):
        raise LadderError(f"the strike at {charge_fc:g} fC returned {outcome!r}, not an Outcome")
    if not isinstance(outcome.charge_fc, (int, float)) or not math.isclose(outcome.charge_fc, charge_fc, rel_tol=1e-9):
        raise LadderError(f"the strike at {charge_fc:g} fC reports a charge of {outcome.charge_fc!r} fC")
    for name in ("upset", "latent"):
        if getattr(outcome, name) not in (True, False):
            raise LadderError(f"the strike at {charge_fc:g} fC has {name} {getattr(outcome, name)!r}")
    if len(outcome.injected_fc) != 1 or len(outcome.nominal_fc) != 1:
        raise LadderError(f"the strike at {charge_fc:g} fC has {len(outcome.injected_fc)} sources, not one")
    return outcome


def climb(strike):
    # Every rung is struck, even after an upset, because a DICE net can upset in a band of charge
    # and recover above it.
    return tuple(checked(strike(charge_fc), charge_fc) for charge_fc in LADDER_FC)


def entry(outcome):
    return {"charge_fc": outcome.charge_fc, "upset": outcome.upset, "latent": outcome.latent,
            "injected_fc": outcome.injected_fc[0], "nominal_fc": outcome.nominal_fc[0],
            "slow": outcome.slow, "simulations": outcome.simulations}


# EVERY TARGET
def run(strikes, folder, workers):
    """Every drain of every net but the supplies and inputs, in every state, up the ladder."""
    folder, states, count = Path(folder), strikes.kind.states, max(1, workers)
    with concurrent.futures.ThreadPoolExecutor(count) as pool:
        written = list(pool.map(lambda state: strikes.written(folder / f"write_{state.name}", state), states))

        def reference(index):
            session, values = strikes.start(folder / f"state_{states[index].name}", states[index], written[index])
            session.close()
            return values

        standing = list(pool.map(reference, range(len(states))))
        plan = []
        for index, values in enumerate(standing):
            held = holding_nets(strikes.cell, values, strikes.vdd, strikes.kind.inputs)
            plan += [(index, held, Drain(net, kind)) for net, kind in strikes.drains]

        # LADDERS, A SHARE OF THE TARGETS FOR EACH WORKER
        stop = threading.Event()

        def work(worker):
            done, session, current = [], None, None
            try:
                for index, held, drain in plan[worker::count]:
                    if stop.is_set():
                        break
                    if index != current:
                        if session:
                            session.close()
                            session = None
                        session, _ = strikes.start(folder / f"worker{worker}_{states[index].name}", states[index], written[index])
                        current = index

                    def strike(charge, index=index, held=held, drain=drain):
                        return strikes.strike(session, states[index], standing[index], held, (drain,), charge)
                    done.append((index, drain, climb(strike)))
            except BaseException:
                stop.set()
                raise
            finally:
                if session:
                    session.close()
            return done

        # A worker stopped by another's failure returns a short list, so the failure is raised first.
        futures = [pool.submit(work, worker) for worker in range(count)]
        concurrent.futures.wait(futures)
        failures = [future.exception() for future in futures if future.exception()]
        if failures:
            raise failures[0]
        results = [None] * len(plan)
        for worker, future in enumerate(futures):
            results[worker::count] = future.result()

    return {
        "cell": strikes.cell.name,
        "corner": strikes.corner,
        "ladder_fc": list(LADDER_FC),
        "targets": [{"state": states[index].name, "net": drain.net, "kind": drain.kind,
                     "strikes": [entry(outcome) for outcome in outcomes]}
                    for index, drain, outcomes in results],
    }


def write(output, path):
    Path(path).write_text(json.dumps(output, indent=1) + "\n")


# READING
def field(item, key, where):
    if not isinstance(item, dict):
        raise LadderError(f"{where} is not an object")
    if key not in item:
        raise LadderError(f"{where} has no {key}")
    return item[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LadderError(f"{where}: {value!r} is not a number")
    return float(value)


def flag(value, where):
    if value is not True and value is not False:
        raise LadderError(f"{where}: {value!r} is neither true nor false")
    return value


def word(value, where):
    if not isinstance(value, str) or not value:
        raise LadderError(f"{where}: {value!r} is not a name")
    return value


def read_strike(strike, charge_fc, where):
    found = number(field(strike, "charge_fc", where), f"{where}, charge_fc")
    if found != charge_fc:
        raise LadderError(f"{where}: charge_fc {found:g} is not the ladder's {charge_fc:g} fC")
    upset = flag(field(strike, "upset", where), f"{where}, upset")
    if flag(field(strike, "latent", where), f"{where}, latent") and upset:
        raise LadderError(f"{where}: a strike that upset the cell cannot also leave a latent flip")
    number(field(strike, "injected_fc", where), f"{where}, injected_fc")
    nominal = number(field(strike, "nominal_fc", where), f"{where}, nominal_fc")
    if nominal != charge_fc:
        raise LadderError(f"{where}: nominal_fc {nominal:g} differs from charge_fc {charge_fc:g}")
    slow = flag(field(strike, "slow", where), f"{where}, slow")
    simulations = field(strike, "simulations", where)
    if isinstance(simulations, bool) or not isinstance(simulations, int) or not 1 <= simulations <= 1 + len(LATE_STOPS):
        raise LadderError(f"{where}: simulations {simulations!r} is not a whole number from 1 to {1 + len(LATE_STOPS)}")
    if slow != (simulations > 1):
        raise LadderError(f"{where}: slow is {slow} after {simulations} simulations")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LadderError(f"{path} does not exist")
    try:
        ladder = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LadderError(f"{path} is not JSON: {error}") from None

    where = str(path)
    word(field(ladder, "cell", where), f"{where}, cell")
    word(field(ladder, "corner", where), f"{where}, corner")
    # A file from another ladder would be counted against the wrong charges.
    if field(ladder, "ladder_fc", where) != list(LADDER_FC):
        raise LadderError(f"{where}: ladder_fc is {ladder['ladder_fc']!r}, and the bench strikes {list(LADDER_FC)}")

    targets = field(ladder, "targets", where)
    if not isinstance(targets, list) or not targets:
        raise LadderError(f"{where}: targets is not a list of targets")
    seen = set()
    for index, target in enumerate(targets):
        place = f"{where}, target {index}"
        name = (word(field(target, "state", place), f"{place}, state"), word(field(target, "net", place), f"{place}, net"),
                field(target, "kind", place))
        if name[2] not in (NMOS, PMOS):
            raise LadderError(f"{place}: kind {name[2]!r} is neither {NMOS} nor {PMOS}")
        if name in seen:
            raise LadderError(f"{place}: {' '.join(name)} is listed twice")
        seen.add(name)
        strikes = field(target, "strikes", place)
        if not isinstance(strikes, list) or len(strikes) != len(LADDER_FC):
            raise LadderError(f"{place}: strikes is not a list of {len(LADDER_FC)} strikes, one a rung")
        for strike, charge_fc in zip(strikes, LADDER_FC):
            read_strike(strike, charge_fc, f"{place}, {charge_fc:g} fC")
    return ladder


# FIGURES
def error_pct(strike):
    return 100 * abs(strike["injected_fc"] - strike["nominal_fc"]) / strike["nominal_fc"]


def figures(ladder):
    strikes = [strike for target in ladder["targets"] for strike in target["strikes"]]
    return {
        "upsets": sum(strike["upset"] for strike in strikes),
        "strikes": len(strikes),
        # A target counts once, however many of its strikes left a latent flip.
        "latent_flips": sum(any(strike["latent"] for strike in target["strikes"]) for target in ladder["targets"]),
        "charge_integral": max(error_pct(strike) for strike in strikes),
    }


def lines(ladder):
    return [f"{name} = {value!r}" for name, value in figures(ladder).items()]


# COMMAND
def main(argv=None, kinds=KINDS):
    arguments = parser("python -m hardcells.seu.ladder", "Upsets of every single drain of a cell at a fixed ladder of charges.",
                       kinds).parse_args(argv)
    place = setting(arguments)

    try:
        cell = read_cell(place.netlist.read_text(), arguments.cell)
        strikes = Strikes(cell, kinds[arguments.cell], str(place.header), str(place.netlist), place.vdd, place.corner)
        start = time.monotonic()
        write(run(strikes, place.folder / "ladder", arguments.workers), place.folder / "ladder.json")
        seconds = time.monotonic() - start
        ladder = read(place.folder / "ladder.json")
        printed = lines(ladder)
    except (OSError, NetlistError, SimulationError, LadderError) as problem:
        print(f"ladder {arguments.cell} at {place.corner} stopped: {problem}", file=sys.stderr)
        return 1

    done = [strike for target in ladder["targets"] for strike in target["strikes"]]
    print(f"ladder {arguments.cell} at {place.corner}: {len(done)} strikes on {len(ladder['targets'])} targets "
          f"in {sum(strike['simulations'] for strike in done)} ngspice runs ({sum(strike['slow'] for strike in done)} read late), "
          f"{seconds:.1f} s on {arguments.workers} workers")
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
