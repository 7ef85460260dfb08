from .strike import BISECTION_STEPS, CEILING_FC, Found


def find(strike):
    """Least upsetting charge in fC by halving 0 to CEILING_FC, after one strike at the ceiling."""
    first = strike(CEILING_FC)
    runs = [first]
    if not first.upset:
        return Found(None, tuple(runs))

    low, high = 0.0, CEILING_FC
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        outcome = strike(middle)
        runs.append(outcome)
        if outcome.upset:
            high = middle
        else:
            low = middle
    return Found(high, tuple(runs))
