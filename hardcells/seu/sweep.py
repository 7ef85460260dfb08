import math

from hardcells.seu.strike import CEILING_FC, SWEEP_STEP_FC, Found, Outcome


class SweepError(Exception):
    pass


def _run(strike, charge_fc):
    outcome = strike(charge_fc)
    if not isinstance(outcome, Outcome):
        raise SweepError(f"the strike at {charge_fc:g} fC returned {outcome!r}, not an Outcome")
    if not isinstance(outcome.charge_fc, (int, float)) or not math.isclose(outcome.charge_fc, charge_fc, rel_tol=1e-9):
        raise SweepError(f"the strike at {charge_fc:g} fC reports a charge of {outcome.charge_fc!r} fC")
    if outcome.upset not in (True, False):
        raise SweepError(f"the strike at {charge_fc:g} fC neither upset the cell nor left it: upset is {outcome.upset!r}")
    return outcome


def find(strike) -> Found:
    first = _run(strike, CEILING_FC)
    if not first.upset:
        return Found(None, (first,))

    # LINEAR SWEEP
    # Each charge is the step count times the step, because a running sum of floats can miss the ceiling.
    # The small margin keeps the ceiling in the sweep when the division rounds down.
    steps = math.floor(CEILING_FC / SWEEP_STEP_FC + 1e-9)
    runs = [first]
    for count in range(1, steps + 1):
        charge_fc = count * SWEEP_STEP_FC
        outcome = _run(strike, charge_fc)
        runs.append(outcome)
        if outcome.upset:
            return Found(charge_fc, tuple(runs))

    raise SweepError(f"the first strike upset the cell at {CEILING_FC:g} fC, but no strike of the sweep "
                     f"from {SWEEP_STEP_FC:g} to {CEILING_FC:g} fC did, and the simulation is not repeatable")
