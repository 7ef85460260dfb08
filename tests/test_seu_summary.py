import json
from pathlib import Path

import pytest

from hardcells.seu import summary
from hardcells.seu.summary import Span, SummaryError

CASES = Path(__file__).resolve().parent / "cases" / "seu"
KNOWN = CASES / "hc_dff_basic_1_tt.json"


def edited(tmp_path, change):
    strikes = json.loads(KNOWN.read_text())
    change(strikes)
    path = tmp_path / "strikes.json"
    path.write_text(json.dumps(strikes))
    return path


def set_search(index, bench, **values):
    return lambda strikes: strikes["targets"][index][bench].update(values)


def set_target(index, **values):
    return lambda strikes: strikes["targets"][index].update(values)


def set_drain(index, drain, **values):
    return lambda strikes: strikes["targets"][index]["drains"][drain].update(values)


def charges(tmp_path, *found):
    """A case whose targets are copies of the first, with these bisection and sweep charges."""
    def change(strikes):
        first = strikes["targets"][0]
        strikes["targets"] = [json.loads(json.dumps(first)) for _ in found]
        for target, (bisection, sweep) in zip(strikes["targets"], found):
            target["bisection"]["charge_fc"] = bisection
            target["sweep"]["charge_fc"] = sweep
    return summary.read(edited(tmp_path, change))


# LEAST AND GREATEST
@pytest.mark.parametrize("values", [[3.5, 7.25], [7.25, 3.5]])
def test_least_and_greatest_in_both_orders(values):
    assert summary.least(values) == 3.5
    assert summary.greatest(values) == 7.25


@pytest.mark.parametrize("values", [[None, 7.25, 3.5], [3.5, 7.25, None]])
def test_censored_first_or_last_is_greatest_and_never_least(values):
    assert summary.least(values) == 3.5
    assert summary.greatest(values) is None


def test_zero_is_a_charge_not_a_censored_one():
    assert summary.least([None, 0.0]) == 0.0
    assert summary.greatest([0.0]) == 0.0


def test_every_value_censored():
    assert summary.least([None, None]) is None
    assert summary.greatest([None, None]) is None


@pytest.mark.parametrize("pick", [summary.least, summary.greatest])
@pytest.mark.parametrize("values, words", [
    ([], "no charges"),
    ([3.5, "7.25"], "not a number"),
    ([3.5, float("nan")], "not a number"),
    ([True, 3.5], "not a number"),
])
def test_empty_or_garbled_values_fail(pick, values, words):
    with pytest.raises(SummaryError, match=words):
        pick(values)


@pytest.mark.parametrize("value, shown", [(12.3046875, "12.3 fC"), (200.0, "200.0 fC"), (None, "> 200 fC")])
def test_text(value, shown):
    assert summary.text(value) == shown


# READING
def test_known_case_reads():
    strikes = summary.read(KNOWN)
    assert (strikes["cell"], strikes["corner"], len(strikes["targets"])) == ("hc_dff_basic_1", "tt_1p20V_27C", 7)
    assert strikes["path"] == KNOWN


def test_missing_bench_output_fails(tmp_path):
    path = tmp_path / "spec" / "strikes.json"
    with pytest.raises(SummaryError, match="does not exist") as error:
        summary.read(path)
    assert str(path) in str(error.value)


def test_garbled_bench_output_fails():
    with pytest.raises(SummaryError, match="is not JSON") as error:
        summary.read(CASES / "garbled.json")
    assert str(CASES / "garbled.json") in str(error.value)


@pytest.mark.parametrize("change, words", [
    (lambda strikes: strikes.pop("cell"), "has no cell"),
    (lambda strikes: strikes.update(corner=27), "is not a name"),
    (lambda strikes: strikes.update(ceiling_fc="200"), "is not a number"),
    (lambda strikes: strikes.update(ceiling_fc=150.0), "ceiling_fc is 150, and the benches use 200"),
    (lambda strikes: strikes.update(sweep_step_fc=1.0), "sweep_step_fc is 1"),
    (lambda strikes: strikes.update(share=0.25), "share is 0.25"),
    (lambda strikes: strikes.update(targets=[]), "targets is not a list"),
    (lambda strikes: strikes.update(targets={"clk1_q0": []}), "targets is not a list"),
    (lambda strikes: strikes.update(targets=[[]]), "target 0 is not an object"),
    (set_target(2, kind="triple"), "target 2: kind 'triple' is not one of single, pair, protective"),
    (lambda strikes: strikes["targets"][3].pop("kind"), "target 3 has no kind"),
    (set_target(1, state=""), "is not a name"),
    (set_target(0, drains=[]), "drains is not a list"),
    (set_target(0, drains={"net": "m"}), "drains is not a list"),
    (set_drain(0, 0, kind="npn"), "neither nmos nor pmos"),
    (set_drain(0, 0, net=None), "net: None is not a name"),
    (set_drain(6, 1, share=0.0), "share 0 is not above 0"),
    (set_drain(6, 1, share=1.01), "share 1.01 is not above 0 and at most 1"),
    (lambda strikes: strikes["targets"][0]["drains"].append({"net": "mb", "kind": "pmos", "share": 1.0}),
     "a single target strikes 1 drains, not 2"),
    (set_drain(5, 1, share=0.5), "do not fit a pair target"),
    (set_drain(6, 1, share=1.0), "do not fit a protective target"),
    (set_drain(6, 1, share=0.49), "do not fit a protective target"),
    (set_drain(6, 1, kind="nmos"), "do not fit a protective target"),
    (set_search(0, "bisection", charge_fc=-0.1), "charge_fc -0.1 lies outside 0 to 200 fC"),
    (set_search(0, "sweep", charge_fc=200.1), "sweep: charge_fc 200.1 lies outside"),
    (set_search(0, "bisection", charge_fc=float("nan")), "is not a number"),
    (set_search(0, "bisection", charge_fc=float("inf")), "is not a number"),
    (set_search(0, "bisection", charge_fc="12.3"), "is not a number"),
    (lambda strikes: strikes["targets"][0]["sweep"].pop("charge_fc"), "sweep has no charge_fc"),
    (lambda strikes: strikes["targets"][4].pop("sweep"), "target 4 has no sweep"),
    (set_search(1, "bisection", runs=0), "runs: 0 is not a whole number of at least 1"),
    (set_search(1, "bisection", runs=11.0), "is not a whole number"),
    (set_search(1, "sweep", runs=True), "is not a whole number"),
    (set_search(1, "sweep", latent=-1), "latent: -1 is not a whole number of at least 0"),
    (set_search(1, "sweep", latent=12), "12 latent flips in 11 runs"),
    (set_search(1, "sweep", integral_error_pct=-0.01), "integral_error_pct -0.01 is negative"),
    (set_search(1, "sweep", integral_error_pct=None), "is not a number"),
])
def test_garbled_bench_output_names_the_file(tmp_path, change, words):
    path = edited(tmp_path, change)
    with pytest.raises(SummaryError, match=words) as error:
        summary.read(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("change", [
    set_search(0, "bisection", charge_fc=0.0),
    set_search(0, "sweep", charge_fc=200.0),
    set_search(1, "sweep", runs=1, latent=1),
    set_search(1, "sweep", integral_error_pct=0.0),
    set_drain(6, 1, share=0.5),
])
def test_values_at_a_limit_read(tmp_path, change):
    summary.read(edited(tmp_path, change))


# SUMMARY
def test_summary_of_the_bisection_bench():
    found = summary.summary(summary.read(KNOWN))
    assert (found["cell"], found["corner"], found["bench"]) == ("hc_dff_basic_1", "tt_1p20V_27C", "bisection")
    assert found["all"] == Span(12.3046875, None, 7)
    assert found["kinds"] == {
        "single": Span(12.3046875, 31.25, 4),
        "pair": Span(150.0, None, 2),
        "protective": Span(60.546875, 60.546875, 1),
    }
    assert found["states"] == {
        ("single", "clk0_q1"): Span(25.9765625, 31.25, 2),
        ("single", "clk1_q0"): Span(12.3046875, 18.5546875, 2),
        ("pair", "clk0_q1"): Span(None, None, 1),
        ("pair", "clk1_q0"): Span(150.0, 150.0, 1),
        ("protective", "clk1_q0"): Span(60.546875, 60.546875, 1),
    }


def test_summary_of_the_sweep_bench():
    found = summary.summary(summary.read(KNOWN), "sweep")
    assert found["kinds"]["single"] == Span(14.0, 32.0, 4)
    assert found["states"][("protective", "clk1_q0")] == Span(62.0, 62.0, 1)


def test_unknown_bench_fails():
    with pytest.raises(SummaryError, match="no bench 'ladder'"):
        summary.summary(summary.read(KNOWN), "ladder")


# AGREEMENT OF THE BENCHES
def test_just_over_one_sweep_step():
    assert summary.agreement_steps(summary.read(CASES / "agreement_over.json")) == pytest.approx(1.04296875)


def test_just_under_one_sweep_step():
    assert summary.agreement_steps(summary.read(CASES / "agreement_under.json")) == pytest.approx(0.9453125)


@pytest.mark.parametrize("bisection, sweep, steps", [
    (None, None, 0.0),
    (None, 200.0, 1.0),
    (200.0, None, 1.0),
    (None, 196.0, 3.0),
    (198.0, None, 2.0),
])
def test_censored_against_finite(tmp_path, bisection, sweep, steps):
    assert summary.agreement_steps(charges(tmp_path, (bisection, sweep))) == pytest.approx(steps)


@pytest.mark.parametrize("found", [
    ((12.0, 14.0), (30.0, 33.0)),
    ((30.0, 33.0), (12.0, 14.0)),
    ((14.0, 12.0), (33.0, 30.0)),
])
def test_agreement_takes_the_worst_target(tmp_path, found):
    assert summary.agreement_steps(charges(tmp_path, *found)) == pytest.approx(1.5)


@pytest.mark.parametrize("change", [
    lambda strikes: strikes["targets"][0]["bisection"].update(integral_error_pct=0.9),
    lambda strikes: strikes["targets"][0]["sweep"].update(integral_error_pct=0.9),
    lambda strikes: strikes["targets"][6]["bisection"].update(integral_error_pct=0.9),
    lambda strikes: strikes["targets"][6]["sweep"].update(integral_error_pct=0.9),
])
def test_integral_error_is_the_worst_of_both_benches(tmp_path, change):
    assert summary.integral_error_pct(summary.read(KNOWN)) == 0.41
    assert summary.integral_error_pct(summary.read(edited(tmp_path, change))) == 0.9


# FIGURES
def test_figures_of_the_known_case():
    assert summary.figures(summary.read(KNOWN)) == {
        "targets": 7,
        "runs_bisection": 67,
        "runs_sweep": 159,
        "bench_agreement": pytest.approx(0.84765625),
        "charge_integral": 0.41,
        "latent_targets": 2,
        "least_single_fc": 12.3046875,
        "least_pair_fc": 150.0,
        "least_protective_fc": 60.546875,
    }


def test_lines_of_the_known_case():
    assert summary.lines(summary.read(KNOWN)) == [
        "targets = 7",
        "runs_bisection = 67",
        "runs_sweep = 159",
        "bench_agreement = 0.84765625",
        "charge_integral = 0.41",
        "latent_targets = 2",
        "least_single_fc = 12.3046875",
        "least_pair_fc = 150.0",
        "least_protective_fc = 60.546875",
    ]


def test_censored_least_is_left_out(tmp_path):
    strikes = summary.read(edited(tmp_path, set_search(5, "bisection", charge_fc=None)))
    assert "least_pair_fc" not in summary.figures(strikes)
    assert not [line for line in summary.lines(strikes) if line.startswith("least_pair_fc")]
    assert summary.figures(strikes)["least_single_fc"] == 12.3046875


def test_least_of_a_kind_with_no_targets_is_left_out(tmp_path):
    strikes = summary.read(edited(tmp_path, lambda strikes: strikes["targets"].pop(6)))
    assert "least_protective_fc" not in summary.figures(strikes)


def test_figure_just_past_a_limit_is_printed_in_full():
    assert "bench_agreement = 1.04296875" in summary.lines(summary.read(CASES / "agreement_over.json"))
