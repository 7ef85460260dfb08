import pytest

from hardcells.seu.strike import CEILING_FC, SWEEP_STEP_FC, Outcome
from hardcells.seu.sweep import SweepError, find


def outcome(charge_fc, upset):
    return Outcome(charge_fc=charge_fc, upset=upset, latent=False, injected_fc=(charge_fc,), nominal_fc=(charge_fc,))


class Target:
    """Fake strike that upsets wherever upsets(charge) holds and logs every charge it was given."""

    def __init__(self, upsets):
        self.upsets = upsets
        self.charges = []

    def __call__(self, charge_fc):
        self.charges.append(charge_fc)
        return outcome(charge_fc, self.upsets(charge_fc))


def threshold(charge_fc):
    return Target(lambda charge: charge >= charge_fc)


# THRESHOLD TARGETS
@pytest.mark.parametrize("critical, expected", [
    (37.0, 38.0),
    (10.0, 10.0),
    (10.01, 12.0),
    (0.5, 2.0),
    (2.0, 2.0),
    (2.01, 4.0),
    (199.99, 200.0),
    (200.0, 200.0),
])
def test_threshold_gives_first_step_at_or_above(critical, expected):
    target = threshold(critical)
    found = find(target)
    assert found.charge_fc == expected
    assert len(found.runs) == 1 + expected / SWEEP_STEP_FC
    assert [run.charge_fc for run in found.runs] == target.charges
    assert target.charges == [CEILING_FC] + [count * SWEEP_STEP_FC for count in range(1, len(target.charges))]
    assert [run.upset for run in found.runs] == [True] + [False] * (len(found.runs) - 2) + [True]


def test_charges_are_exact_multiples_of_the_step():
    found = find(threshold(150.0))
    assert found.charge_fc == 150.0
    assert all(run.charge_fc == count * 2.0 for count, run in enumerate(found.runs[1:], start=1))


# CENSORED TARGETS
def test_target_above_ceiling_is_censored_after_one_run():
    target = threshold(200.01)
    found = find(target)
    assert found.charge_fc is None
    assert len(found.runs) == 1
    assert target.charges == [CEILING_FC]
    assert not found.runs[0].upset


def test_band_below_ceiling_is_missed():
    # The first strike at the ceiling misses the band, and this bench does not look below it.
    target = Target(lambda charge: 60.0 <= charge <= 80.0)
    found = find(target)
    assert found.charge_fc is None
    assert target.charges == [CEILING_FC]


def test_band_and_ceiling_stop_in_band():
    target = Target(lambda charge: 60.0 <= charge <= 80.0 or charge >= CEILING_FC)
    found = find(target)
    assert found.charge_fc == 60.0
    assert len(found.runs) == 31


# FAILURES
def test_upset_only_on_first_strike_is_not_repeatable():
    target = Target(lambda charge: len(target.charges) == 1)
    with pytest.raises(SweepError, match="not repeatable"):
        find(target)
    assert target.charges == [CEILING_FC] + [count * SWEEP_STEP_FC for count in range(1, 101)]


@pytest.mark.parametrize("fail_at", [1, 5])
def test_strike_exception_passes_through(fail_at):
    target = threshold(50.0)

    def strike(charge_fc):
        if len(target.charges) + 1 == fail_at:
            raise RuntimeError("ngspice did not converge")
        return target(charge_fc)

    with pytest.raises(RuntimeError, match="did not converge"):
        find(strike)
    assert len(target.charges) == fail_at - 1


@pytest.mark.parametrize("reply, message", [
    (lambda charge: None, "not an Outcome"),
    (lambda charge: {"charge_fc": charge, "upset": True}, "not an Outcome"),
    (lambda charge: outcome(charge, None), "upset is None"),
    (lambda charge: outcome(charge, "yes"), "upset is 'yes'"),
    (lambda charge: outcome(charge + 1.0, True), "reports a charge"),
    (lambda charge: outcome(None, True), "reports a charge"),
])
def test_garbled_outcome_fails(reply, message):
    with pytest.raises(SweepError, match=message):
        find(reply)


def test_garbled_outcome_inside_sweep_fails():
    with pytest.raises(SweepError, match="at 4 fC"):
        find(lambda charge: outcome(charge, None if charge == 4.0 else charge == CEILING_FC))


def test_missing_strike_fails():
    with pytest.raises(TypeError):
        find(None)
