import pytest

from hardcells.seu import bisection
from hardcells.seu.strike import BISECTION_STEPS, CEILING_FC, Outcome

RESOLUTION = CEILING_FC / 2 ** BISECTION_STEPS


def target(upsets):
    """A strike function and the charges that it was asked for."""
    asked = []

    def strike(charge):
        asked.append(charge)
        return Outcome(charge, upsets(charge), False, (charge,), (charge,))
    return strike, asked


def test_threshold_found_within_one_resolution_above():
    strike, asked = target(lambda charge: charge >= 37.3)
    found = bisection.find(strike)
    assert 37.3 <= found.charge_fc < 37.3 + RESOLUTION
    assert len(found.runs) == 1 + BISECTION_STEPS == len(asked)
    assert asked[0] == CEILING_FC


def test_threshold_on_a_midpoint_is_that_midpoint():
    strike, _ = target(lambda charge: charge >= 100.0)
    assert bisection.find(strike).charge_fc == 100.0


def test_threshold_just_past_a_midpoint_gives_the_next_point_up():
    strike, _ = target(lambda charge: charge >= 100.0 + 1e-9)
    assert bisection.find(strike).charge_fc == pytest.approx(100.0 + RESOLUTION)


def test_no_upset_at_the_ceiling_is_censored_in_one_run():
    strike, asked = target(lambda charge: charge > CEILING_FC)
    found = bisection.find(strike)
    assert found.charge_fc is None and len(found.runs) == 1 and asked == [CEILING_FC]


def test_threshold_just_under_the_ceiling():
    strike, _ = target(lambda charge: charge >= CEILING_FC - 0.01)
    assert bisection.find(strike).charge_fc == CEILING_FC


def test_tiny_threshold():
    strike, _ = target(lambda charge: charge >= 0.01)
    assert bisection.find(strike).charge_fc == pytest.approx(RESOLUTION)


def test_band_below_an_upset_at_the_ceiling_is_not_seen():
    # An upset between 60 and 80 fC, and again from 150 fC: halving goes from 100 fC upward and misses the band,
    # which is why the DICE cells are also struck at a fixed ladder of charges.
    strike, _ = target(lambda charge: 60 <= charge <= 80 or charge >= 150)
    assert bisection.find(strike).charge_fc == pytest.approx(150, abs=RESOLUTION)


def test_band_without_upset_at_the_ceiling_is_censored():
    strike, _ = target(lambda charge: 60 <= charge <= 80)
    assert bisection.find(strike).charge_fc is None


def test_failed_strike_is_not_a_result():
    def strike(charge):
        raise RuntimeError("ngspice stopped")
    with pytest.raises(RuntimeError):
        bisection.find(strike)
