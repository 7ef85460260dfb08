import dataclasses
import json
import math
from pathlib import Path

from hardcells.seu.strike import CEILING_FC, NMOS, PMOS, PROTECTIVE_SHARE, SWEEP_STEP_FC

SINGLE = "single"
PAIR = "pair"
PROTECTIVE = "protective"
DRAINS = {SINGLE: 1, PAIR: 2, PROTECTIVE: 2}  # drains struck together
BENCHES = ("bisection", "sweep")


class SummaryError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Span:
    least: float | None  # None is censored, above CEILING_FC
    greatest: float | None
    targets: int


# READING
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SummaryError(f"{where}: {value!r} is not a number")
    return float(value)


def count(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SummaryError(f"{where}: {value!r} is not a whole number of at least {least}")
    return value


def word(value, where):
    if not isinstance(value, str) or not value:
        raise SummaryError(f"{where}: {value!r} is not a name")
    return value


def field(entry, key, where):
    if not isinstance(entry, dict):
        raise SummaryError(f"{where} is not an object")
    if key not in entry:
        raise SummaryError(f"{where} has no {key}")
    return entry[key]


def read_drains(target, where):
    drains = field(target, "drains", where)
    if not isinstance(drains, list) or not drains:
        raise SummaryError(f"{where}: drains is not a list of drains")
    for index, drain in enumerate(drains):
        place = f"{where}, drain {index}"
        word(field(drain, "net", place), f"{place}, net")
        if field(drain, "kind", place) not in (NMOS, PMOS):
            raise SummaryError(f"{place}: kind {drain['kind']!r} is neither {NMOS} nor {PMOS}")
        share = number(field(drain, "share", place), f"{place}, share")
        if not 0 < share <= 1:
            raise SummaryError(f"{place}: share {share:g} is not above 0 and at most 1")
    return drains


def read_search(target, bench, where):
    search = field(target, bench, where)
    where = f"{where}, {bench}"
    charge = field(search, "charge_fc", where)
    if charge is not None:
        charge = number(charge, f"{where}, charge_fc")
        if not 0 <= charge <= CEILING_FC:
            raise SummaryError(f"{where}: charge_fc {charge:g} lies outside 0 to {CEILING_FC:g} fC")
    runs = count(field(search, "runs", where), f"{where}, runs", 1)
    latent = count(field(search, "latent", where), f"{where}, latent", 0)
    if latent > runs:
        raise SummaryError(f"{where}: {latent} latent flips in {runs} runs")
    error = number(field(search, "integral_error_pct", where), f"{where}, integral_error_pct")
    if error < 0:
        raise SummaryError(f"{where}: integral_error_pct {error:g} is negative")


def read_target(target, where):
    word(field(target, "state", where), f"{where}, state")
    kind = field(target, "kind", where)
    if kind not in DRAINS:
        raise SummaryError(f"{where}: kind {kind!r} is not one of {', '.join(DRAINS)}")
    drains = read_drains(target, where)
    if len(drains) != DRAINS[kind]:
        raise SummaryError(f"{where}: a {kind} target strikes {DRAINS[kind]} drains, not {len(drains)}")

    found = sorted((drain["kind"], float(drain["share"])) for drain in drains)
    if kind == PROTECTIVE:
        fits = found == [(NMOS, 1.0), (PMOS, PROTECTIVE_SHARE)]
    else:
        fits = all(share == 1.0 for _, share in found)
    if not fits:
        raise SummaryError(f"{where}: drains and shares {found} do not fit a {kind} target")

    for bench in BENCHES:
        read_search(target, bench, where)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path} does not exist")
    try:
        strikes = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path} is not JSON: {error}") from None

    where = str(path)
    word(field(strikes, "cell", where), f"{where}, cell")
    word(field(strikes, "corner", where), f"{where}, corner")

    # A file from benches with other constants would be judged and printed against the wrong range.
    constants = {"ceiling_fc": CEILING_FC, "sweep_step_fc": SWEEP_STEP_FC, "share": PROTECTIVE_SHARE}
    for key, value in constants.items():
        if number(field(strikes, key, where), f"{where}, {key}") != value:
            raise SummaryError(f"{where}: {key} is {strikes[key]:g}, and the benches use {value:g}")

    targets = field(strikes, "targets", where)
    if not isinstance(targets, list) or not targets:
        raise SummaryError(f"{where}: targets is not a list of targets")
    for index, target in enumerate(targets):
        read_target(target, f"{where}, target {index}")
    strikes["path"] = path
    return strikes


# LEAST AND GREATEST
def charges(values):
    values = list(values)
    if not values:
        raise SummaryError("no charges to compare")
    for value in values:
        if value is not None:
            number(value, "charge")
    return values


def least(values):
    finite = [value for value in charges(values) if value is not None]
    return min(finite) if finite else None


def greatest(values):
    values = charges(values)
    return None if None in values else max(values)


def text(value):
    if value is None:
        return f"> {CEILING_FC:g} fC"
    return f"{number(value, 'charge'):.1f} fC"


# SUMMARY
def span(targets, bench):
    found = [target[bench]["charge_fc"] for target in targets]
    return Span(least(found), greatest(found), len(found))


def summary(strikes, bench="bisection"):
    if bench not in BENCHES:
        raise SummaryError(f"no bench {bench!r}; the benches are {', '.join(BENCHES)}")
    groups = {}
    for target in strikes["targets"]:
        groups.setdefault(target["kind"], {}).setdefault(target["state"], []).append(target)

    kinds = [kind for kind in DRAINS if kind in groups]
    return {
        "cell": strikes["cell"],
        "corner": strikes["corner"],
        "bench": bench,
        "all": span(strikes["targets"], bench),
        "kinds": {kind: span([target for state in groups[kind].values() for target in state], bench)
                  for kind in kinds},
        "states": {(kind, state): span(groups[kind][state], bench) for kind in kinds for state in sorted(groups[kind])},
    }


# FIGURES
def agreement_steps(strikes):
    ceiling, step = strikes["ceiling_fc"], strikes["sweep_step_fc"]
    worst = 0.0
    for target in strikes["targets"]:
        found = [target[bench]["charge_fc"] for bench in BENCHES]
        if found == [None, None]:
            continue
        # A censored charge against a finite one is taken as one sweep step past the ceiling,
        # so a finite charge at the ceiling lies one step from it.
        first, second = (ceiling + step if charge is None else charge for charge in found)
        worst = max(worst, abs(first - second) / step)
    return worst


def integral_error_pct(strikes):
    return max(target[bench]["integral_error_pct"] for target in strikes["targets"] for bench in BENCHES)


def figures(strikes):
    targets = strikes["targets"]
    found = {
        "targets": len(targets),
        "runs_bisection": sum(target["bisection"]["runs"] for target in targets),
        "runs_sweep": sum(target["sweep"]["runs"] for target in targets),
        "bench_agreement": agreement_steps(strikes),
        "charge_integral": integral_error_pct(strikes),
        # A target counts once, however many runs of its two searches left a latent flip.
        "latent_targets": sum(any(target[bench]["latent"] for bench in BENCHES) for target in targets),
    }
    for kind, span_of_kind in summary(strikes)["kinds"].items():
        if span_of_kind.least is not None:
            found[f"least_{kind}_fc"] = span_of_kind.least
    return found


# Figures are printed in full, because a rounded one could fall back inside its limit.
def lines(strikes):
    return [f"{name} = {value!r}" for name, value in figures(strikes).items()]
