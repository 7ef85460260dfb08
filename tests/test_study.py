import json
import shutil
from pathlib import Path

import pytest

from hardcells import report as signoff_report
from hardcells import study
from hardcells.report import ReportError
from hardcells.study import StudyError
from hardcells.views.lef import LefError

CASE = Path(__file__).resolve().parent / "cases" / "study"
PROSE = f"# Study\n\nBefore the table.\n\n{study.BEGIN}\nold table\n{study.END}\n\nAfter the table.\n"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "study.md").write_text(PROSE)
    return tmp_path / "run"


def run(case, *extra):
    return study.main(["--report", str(case / "report.json"), "--extracted", str(case / "extracted"),
                       "--kit-lef", str(case / "kit.lef"), "--kit-cdl", str(case / "kit.cdl"),
                       "--study", str(case.parent / "study.md"), *extra])


def edit_values(case, old, new):
    path = case / "spec" / "values.csv"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))


def edit_report(case, change):
    path = case / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# KNOWN CASE
def test_known_case_by_cell_and_corner(case):
    _, figures = study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")
    assert figures == {
        "hc_dff_basic_1": {"design": "BASIC", "transistors": 3, "area": 40.5,
                           "tt_1p20V_27C": (200.5, 220.75, 2.5), "ss_1p08V_125C": (300.25, 330.5, 2.0)},
        "sg13g2_dfrbp_1": {"design": "kit reference", "transistors": 4, "area": pytest.approx(42.0),
                           "tt_1p20V_27C": (180.25, 170.5, 2.75), "ss_1p08V_125C": (280.5, 260.75, 2.25)},
    }


def test_table_replaces_only_the_block(case):
    assert run(case) == 0
    text = (case.parent / "study.md").read_text()
    assert text.startswith("# Study\n\nBefore the table.\n\n" + study.BEGIN)
    assert text.endswith(study.END + "\n\nAfter the table.\n")
    assert "old table" not in text
    assert "| hc_dff_basic_1 | BASIC | 3 | 40.50 | 200.5 / 220.8 | 2.500 | 300.2 / 330.5 | 2.000 |" in text
    assert "| sg13g2_dfrbp_1 | kit reference | 4 | 42.00 | 180.2 / 170.5 | 2.750 | 280.5 / 260.8 | 2.250 |" in text
    # over BASIC: (180.25 + 170.5) / (200.5 + 220.75) at tt, (280.5 + 260.75) / (300.25 + 330.5) and 2.25 / 2.0 at ss
    assert "| sg13g2_dfrbp_1 | 1.333 | 1.037 | 0.833 | 1.100 | 0.858 | 1.125 |" in text
    assert "| tt rise, fall and power | signoff run, bench clock_to_q, tt_1p20V_27C |" in text


def test_second_run_gives_the_same_file(case):
    assert run(case) == 0
    first = (case.parent / "study.md").read_text()
    assert run(case) == 0
    assert (case.parent / "study.md").read_text() == first


# WHAT MUST NOT PASS
def test_missing_report_fails(case, capsys):
    (case / "report.json").unlink()
    assert run(case) == 1
    assert "report.json does not exist" in capsys.readouterr().err
    assert "old table" in (case.parent / "study.md").read_text()


def test_cut_report_fails(case):
    (case / "report.json").write_text('{"figures": {"spec.dut_rise_ps": 2')
    with pytest.raises(ReportError, match="not JSON"):
        signoff_report.read(case / "report.json")


def test_missing_values_table_fails(case):
    (case / "spec" / "values.csv").unlink()
    with pytest.raises(ReportError, match="values.csv does not exist"):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


@pytest.mark.parametrize("old, new, words", [
    ("kit_fall_ps,ss_1p08V_125C,260.75,ps,layout\n", "", "no value of kit_fall_ps at ss_1p08V_125C"),
    ("dut_power_uw,ss_1p08V_125C,2.0,uW,layout", "dut_power_uw,ff_1p32V_m40C,2.0,uW,layout",
     "no value of dut_power_uw at ss_1p08V_125C"),
    ("dut_rise_ps,ss_1p08V_125C,300.25,", "dut_rise_ps,ss_1p08V_125C,3OO.25,", "is not a number"),
    ("dut_rise_ps,ss_1p08V_125C,300.25,", "dut_rise_ps,ss_1p08V_125C,nan,", "is not a number"),
    ("kit_rise_ps,ss_1p08V_125C,280.5,ps,layout", "kit_rise_ps,ss_1p08V_125C,280.5,ps", "not five columns"),
    ("dut_fall_ps,ss_1p08V_125C,330.5,ps,layout", "dut_fall_ps,ss_1p08V_125C,330.5,ps,schematic",
     "not of the extracted netlist"),
    ("dut_fall_ps,tt_1p20V_27C,220.75,ps", "dut_fall_ps,tt_1p20V_27C,0.22075,ns", "not in ps"),
    ("kit_power_uw,ss_1p08V_125C,2.25,uW,layout", "kit_power_uw,ss_1p08V_125C,2.25,uW,layout\n"
     "kit_power_uw,ss_1p08V_125C,2.26,uW,layout", "a second value"),
])
def test_garbled_or_missing_value_fails(case, old, new, words):
    edit_values(case, old, new)
    with pytest.raises(ReportError, match=words):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


# A table left by a later run must not pass for the report's, in either direction of each row.
@pytest.mark.parametrize("old, new", [
    ("dut_rise_ps,tt_1p20V_27C,200.5,", "dut_rise_ps,tt_1p20V_27C,200.6,"),
    ("dut_rise_ps,ss_1p08V_125C,300.25,", "dut_rise_ps,ss_1p08V_125C,300.5,"),
    ("dut_power_uw,ss_1p08V_125C,2.0,", "dut_power_uw,ss_1p08V_125C,1.9,"),
    ("dut_power_uw,tt_1p20V_27C,2.5,", "dut_power_uw,tt_1p20V_27C,2.6,"),
])
def test_values_table_of_another_run_fails(case, old, new):
    edit_values(case, old, new)
    with pytest.raises(ReportError, match="disagrees"):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


def test_least_and_greatest_swapped_in_the_report_fails(case):
    def swap(report):
        notes = report["checks"]["spec"]["notes"]
        notes[4] = notes[4].replace("from 2 to 2.5", "from 2.5 to 2")
    edit_report(case, swap)
    with pytest.raises(ReportError, match="disagrees"):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


@pytest.mark.parametrize("change, words", [
    (lambda report: report["figures"].pop("hc_dff_basic_1.area_um2"), "no figure hc_dff_basic_1.area_um2"),
    (lambda report: report["figures"].update({"hc_dff_basic_1.area_um2": "40.5"}), "is not a number"),
    (lambda report: report["figures"].update({"spec.dut_fall_ps": 221.0}), "disagrees"),
    (lambda report: report["checks"]["spec"]["notes"].pop(2), "0 summaries of the spec row kit_rise_ps"),
    (lambda report: report["checks"]["spec"]["notes"].__setitem__(
        0, "stretch row dut_rise_ps, measured: about two hundred"), "cannot read the spec row dut_rise_ps"),
    (lambda report: report["checks"].pop("spec"), "no spec check"),
    (lambda report: report["checks"]["lvs"]["items"][0].update({"status": "fail"}), "LVS of hc_dff_basic_1"),
])
def test_garbled_report_fails(case, change, words):
    edit_report(case, change)
    with pytest.raises((ReportError, StudyError), match=words):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


def test_count_unlike_the_schematic_fails(case):
    edit_report(case, lambda report: report["checks"]["lvs"]["items"][0].update({"text": "4 devices and 5 ports match"}))
    with pytest.raises(StudyError, match="differ from the schematics"):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


def test_kit_count_unlike_its_cdl_fails(case):
    (case / "kit.cdl").write_text((case / "kit.cdl").read_text().replace("+ m=2", "+ m=3"))
    with pytest.raises(StudyError, match="differ from the schematics"):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


def test_missing_netlist_fails(case):
    (case / "extracted" / "sg13g2_dfrbp_1.spice").unlink()
    with pytest.raises(StudyError, match="does not exist"):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


@pytest.mark.parametrize("old, new, words", [
    ("SIZE 12 BY 3.5 ;", "", "MACRO sg13g2_dfrbp_1 has no SIZE"),
    ("SIZE 12 BY 3.5 ;", "SIZE 12 BY 3,5 ;", "not a number pair"),
    ("END sg13g2_dfrbp_1", "END", "no complete MACRO sg13g2_dfrbp_1"),
])
def test_garbled_kit_lef_fails(case, old, new, words):
    (case / "kit.lef").write_text((case / "kit.lef").read_text().replace(old, new))
    with pytest.raises(LefError, match=words):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


@pytest.mark.parametrize("prose", [
    "# Study\n\nno markers\n",
    f"# Study\n{study.END}\n{study.BEGIN}\n",
    f"# Study\n{study.BEGIN}\n{study.END}\n{study.BEGIN}\n{study.END}\n",
])
def test_study_without_one_pair_of_markers_fails(case, prose):
    (case.parent / "study.md").write_text(prose)
    assert run(case) == 1
    assert (case.parent / "study.md").read_text() == prose


def test_garbled_kit_cdl_fails(case):
    (case / "kit.cdl").write_text((case / "kit.cdl").read_text().replace("+ m=2", "+ m=two"))
    with pytest.raises(StudyError, match="not a number"):
        study.gather(case / "report.json", case / "extracted", case / "kit.lef", case / "kit.cdl")


def test_row_with_a_limit_reads_from_its_item(case):
    report = signoff_report.read(case / "report.json")
    values = signoff_report.spec_values(report, ["clock_to_q_ratio"], study.CORNERS, "")
    assert values == {"clock_to_q_ratio": {"tt_1p20V_27C": 1.21, "ss_1p08V_125C": 1.23}}


# CRITICAL CHARGE
SEU_RUNS = [(bench, corner) for bench in ("seu_hc_dff_basic_1", "seu_sg13g2_dfrbp_1", "seu_hc_celem_1",
                                         "seu_hc_latch_dice_1") for corner in study.CORNERS]


def strikes_file(case, bench, corner):
    return case / "spec" / bench / corner / "strikes.json"


def edit_strikes(case, bench, corner, change):
    path = strikes_file(case, bench, corner)
    strikes = json.loads(path.read_text())
    change(strikes)
    path.write_text(json.dumps(strikes))


def censor(kind):
    def change(strikes):
        for target in strikes["targets"]:
            if target["kind"] == kind:
                target["bisection"].update(charge_fc=None, runs=1)
    return change


def charge_tables(case):
    assert run(case) == 0
    text = (case.parent / "study.md").read_text()
    return text[text.index("Least critical charge"):text.index("| figure | run |")]


def test_known_critical_charges(case):
    charges = study.critical_charges(signoff_report.read(case / "report.json"))
    assert charges == {
        "hc_dff_basic_1": {"tt_1p20V_27C": {"single": 12.3046875, "pair": 150.0},
                           "ss_1p08V_125C": {"single": 9.765625, "pair": 121.09375}},
        "sg13g2_dfrbp_1": {"tt_1p20V_27C": {"single": 14.6484375, "pair": None},
                           "ss_1p08V_125C": {"single": 11.71875, "pair": 187.5}},
        "hc_celem_1": {"tt_1p20V_27C": {"single": 8.7890625, "pair": None},
                       "ss_1p08V_125C": {"single": 6.8359375, "pair": 162.109375}},
        "hc_latch_dice_1": {"tt_1p20V_27C": {"single": None, "pair": 12.6953125},
                            "ss_1p08V_125C": {"single": None, "pair": 10.7421875}},
    }


def test_charge_tables(case):
    tables = charge_tables(case)
    flip_flops, celement = tables.split("hc_celem_1 is not a flip-flop")
    assert "| hc_dff_basic_1 | 12.3 fC | 150.0 fC | 9.8 fC | 121.1 fC |" in flip_flops
    assert "| sg13g2_dfrbp_1 | 14.6 fC | > 200 fC | 11.7 fC | 187.5 fC |" in flip_flops
    # 14.6484375 / 12.3046875, 11.71875 / 9.765625 and 187.5 / 121.09375
    assert "| sg13g2_dfrbp_1 | 1.190 | none | 1.200 | 1.548 |" in flip_flops
    assert "hc_celem_1" not in flip_flops
    assert "| hc_celem_1 | 8.8 fC | > 200 fC | 6.8 fC | 162.1 fC |" in celement
    assert "| hc_celem_1 | 0.714 | none | 0.700 | 1.339 |" in celement
    text = (case.parent / "study.md").read_text()
    for bench, corner in SEU_RUNS:
        assert f"signoff run, bench {bench}, {corner} |" in text


def test_least_does_not_follow_the_order_of_targets(case):
    first = charge_tables(case)
    edit_strikes(case, "seu_hc_dff_basic_1", "tt_1p20V_27C", lambda strikes: strikes["targets"].reverse())
    edit_strikes(case, "seu_sg13g2_dfrbp_1", "ss_1p08V_125C", lambda strikes: strikes["targets"].reverse())
    assert charge_tables(case) == first


def test_censored_least_of_the_reference_gives_no_ratio(case):
    edit_strikes(case, "seu_hc_dff_basic_1", "tt_1p20V_27C", censor("single"))
    tables = charge_tables(case)
    assert "| hc_dff_basic_1 | > 200 fC | 150.0 fC | 9.8 fC | 121.1 fC |" in tables
    assert "| hc_dff_basic_1 | none | 1.000 | 1.000 | 1.000 |" in tables
    assert "| sg13g2_dfrbp_1 | none | none | 1.200 | 1.548 |" in tables
    assert "| hc_celem_1 | none | none | 0.700 | 1.339 |" in tables


def test_censored_single_least_of_another_cell(case):
    edit_strikes(case, "seu_sg13g2_dfrbp_1", "ss_1p08V_125C", censor("single"))
    tables = charge_tables(case)
    assert "| sg13g2_dfrbp_1 | 14.6 fC | > 200 fC | > 200 fC | 187.5 fC |" in tables
    assert "| sg13g2_dfrbp_1 | 1.190 | none | none | 1.548 |" in tables


@pytest.mark.parametrize("bench, corner", SEU_RUNS)
def test_missing_bench_output_fails(case, capsys, bench, corner):
    strikes_file(case, bench, corner).unlink()
    assert run(case) == 1
    error = capsys.readouterr().err
    assert str(strikes_file(case, bench, corner)) in error and "does not exist" in error
    assert "old table" in (case.parent / "study.md").read_text()


def test_garbled_bench_output_fails(case):
    path = strikes_file(case, "seu_hc_celem_1", "ss_1p08V_125C")
    path.write_text(path.read_text()[:300])
    with pytest.raises(StudyError, match="is not JSON"):
        study.critical_charges(signoff_report.read(case / "report.json"))


@pytest.mark.parametrize("change, words", [
    (lambda strikes: strikes.update(corner="tt_1p20V_27C"), "holds hc_dff_basic_1 at tt_1p20V_27C, not hc_dff_basic_1 at ss"),
    (lambda strikes: strikes.update(cell="hc_celem_1"), "holds hc_celem_1 at ss_1p08V_125C, not hc_dff_basic_1"),
    (lambda strikes: strikes.update(targets=[target for target in strikes["targets"] if target["kind"] != "pair"]),
     "has no pair targets"),
    (lambda strikes: strikes["targets"][0]["bisection"].update(charge_fc=200.5), "lies outside 0 to 200 fC"),
])
def test_bench_output_of_another_run_or_garbled_fails(case, change, words):
    edit_strikes(case, "seu_hc_dff_basic_1", "ss_1p08V_125C", change)
    with pytest.raises(StudyError, match=words):
        study.critical_charges(signoff_report.read(case / "report.json"))


def test_zero_least_of_the_reference_fails(case, capsys):
    edit_strikes(case, "seu_hc_dff_basic_1", "ss_1p08V_125C",
                 lambda strikes: strikes["targets"][0]["bisection"].update(charge_fc=0.0))
    assert run(case) == 1
    assert "cannot be a ratio's base" in capsys.readouterr().err
    assert "old table" in (case.parent / "study.md").read_text()


# DICE LATCH
LADDER_RUNS = [("ladder_hc_latch_dice_1", corner) for corner in study.CORNERS]


def ladder_file(case, corner):
    return case / "spec" / "ladder_hc_latch_dice_1" / corner / "ladder.json"


def edit_ladder(case, corner, change):
    path = ladder_file(case, corner)
    output = json.loads(path.read_text())
    change(output)
    path.write_text(json.dumps(output, indent=1))


def upset(target, rung):
    def change(output):
        output["targets"][target]["strikes"][rung]["upset"] = True
    return change


def latch_figures(case):
    return study.latch_figures(signoff_report.read(case / "report.json"), case / "extracted")


def latch_tables(case):
    assert run(case) == 0
    text = (case.parent / "study.md").read_text()
    return text[text.index("hc_latch_dice_1 is a DICE latch"):text.index("| figure | run |")]


def set_upsets(case, tt, ss):
    edit_values(case, "dice_single_node,tt_1p20V_27C,0.0,", f"dice_single_node,tt_1p20V_27C,{tt:.1f},")
    edit_values(case, "dice_single_node,ss_1p08V_125C,0.0,", f"dice_single_node,ss_1p08V_125C,{ss:.1f},")
    worst, where = (tt, "tt_1p20V_27C") if tt >= ss else (ss, "ss_1p08V_125C")
    outside = sum(value > 0 for value in (tt, ss))

    def change(report):
        report["figures"]["spec.dice_single_node"] = float(worst)
        item = next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == "dice_single_node")
        item.update(status="fail" if outside else "pass",
                    text=f"{worst} (at most 0) at {where}; 2 values from {min(tt, ss)} to {max(tt, ss)}"
                    + f", {outside} outside" * bool(outside))
    edit_report(case, change)


def test_known_latch_figures(case):
    assert latch_figures(case) == {
        "transistors": 32, "area": 72.576,
        "tt_1p20V_27C": {"upsets": 0, "strikes": 54}, "ss_1p08V_125C": {"upsets": 0, "strikes": 54},
    }
    charges = study.critical_charges(signoff_report.read(case / "report.json"))
    assert charges["hc_latch_dice_1"] == {"tt_1p20V_27C": {"single": None, "pair": 12.6953125},
                                          "ss_1p08V_125C": {"single": None, "pair": 10.7421875}}


def test_latch_tables(case):
    tables = latch_tables(case)
    assert "| hc_latch_dice_1 | 32 | 72.58 | 0 / 54 | 0 / 54 |" in tables
    assert "| hc_latch_dice_1 | > 200 fC | 12.7 fC | > 200 fC | 10.7 fC |" in tables
    # 12.6953125 / 150.0 and 10.7421875 / 121.09375, with no ratio for the censored singles
    assert "| hc_latch_dice_1 | none | 0.085 | none | 0.089 |" in tables
    text = (case.parent / "study.md").read_text()
    assert "hc_latch_dice_1" not in text[:text.index("hc_latch_dice_1 is a DICE latch")]
    assert "| area of hc_latch_dice_1 | signoff run, figure hc_latch_dice_1.area_um2 |" in text
    for bench, corner in LADDER_RUNS:
        assert f"signoff run, bench {bench}, {corner}, with the upsets of the spec row dice_single_node |" in text


@pytest.mark.parametrize("kind, first, second, least", [
    ("single", 30.0, 45.5, "30.0 fC"),
    ("single", 45.5, 30.0, "30.0 fC"),
    ("single", None, 45.5, "45.5 fC"),
    ("single", 45.5, None, "45.5 fC"),
    ("pair", 11.0, 11.5, "11.0 fC"),
    ("pair", 11.5, 11.0, "11.0 fC"),
])
def test_least_of_the_latch_in_either_order(case, kind, first, second, least):
    def change(strikes):
        targets = [target for target in strikes["targets"] if target["kind"] == kind]
        for target in targets:
            target["bisection"].update(charge_fc=None, runs=1)
        targets[0]["bisection"].update(charge_fc=first, runs=11)
        targets[-1]["bisection"].update(charge_fc=second, runs=11)
    edit_strikes(case, "seu_hc_latch_dice_1", "ss_1p08V_125C", change)
    ss = f"{least} | 10.7 fC" if kind == "single" else f"> 200 fC | {least}"
    assert f"| hc_latch_dice_1 | > 200 fC | 12.7 fC | {ss} |" in latch_tables(case)


@pytest.mark.parametrize("tt, ss", [(1, 0), (0, 1), (2, 3), (3, 2)])
def test_upsets_by_corner_in_either_order(case, tt, ss):
    for corner, count in (("tt_1p20V_27C", tt), ("ss_1p08V_125C", ss)):
        for target in range(count):
            edit_ladder(case, corner, upset(target, 8))
    set_upsets(case, tt, ss)
    figures = latch_figures(case)
    assert (figures["tt_1p20V_27C"]["upsets"], figures["ss_1p08V_125C"]["upsets"]) == (tt, ss)
    assert f"| hc_latch_dice_1 | 32 | 72.58 | {tt} / 54 | {ss} / 54 |" in latch_tables(case)


def test_every_strike_of_the_ladder_counts(case):
    for rung in (4, 5, 8):
        edit_ladder(case, "ss_1p08V_125C", upset(2, rung))
    set_upsets(case, 0, 3)
    assert latch_figures(case)["ss_1p08V_125C"] == {"upsets": 3, "strikes": 54}


def test_ladder_unlike_the_report_fails(case):
    edit_ladder(case, "tt_1p20V_27C", upset(0, 8))
    with pytest.raises(StudyError, match="counts 1 upsets, and .* gives dice_single_node 0 at tt_1p20V_27C"):
        latch_figures(case)


@pytest.mark.parametrize("bench, corner", LADDER_RUNS)
def test_missing_ladder_output_fails(case, capsys, bench, corner):
    ladder_file(case, corner).unlink()
    assert run(case) == 1
    error = capsys.readouterr().err
    assert str(ladder_file(case, corner)) in error and "does not exist" in error
    assert "old table" in (case.parent / "study.md").read_text()


def test_cut_ladder_output_fails(case):
    path = ladder_file(case, "ss_1p08V_125C")
    path.write_text(path.read_text()[:500])
    with pytest.raises(StudyError, match="is not JSON"):
        latch_figures(case)


@pytest.mark.parametrize("change, words", [
    (lambda output: output.update(corner="tt_1p20V_27C"),
     "holds hc_latch_dice_1 at tt_1p20V_27C, not hc_latch_dice_1 at ss_1p08V_125C"),
    (lambda output: output.update(cell="hc_celem_1"), "holds hc_celem_1 at ss_1p08V_125C, not hc_latch_dice_1"),
    (lambda output: output.update(ladder_fc=output["ladder_fc"][:-1]), "ladder_fc is"),
    (lambda output: output.update(targets=[]), "targets is not a list of targets"),
    (lambda output: output["targets"][1]["strikes"].pop(), "not a list of 9 strikes"),
    (lambda output: output["targets"][1]["strikes"][3].update(upset="no"), "is neither true nor false"),
    (lambda output: output["targets"][1]["strikes"][3].update(charge_fc=45.0), "is not the ladder's 40 fC"),
    (lambda output: output["targets"][1]["strikes"][3].pop("injected_fc"), "has no injected_fc"),
    (lambda output: output["targets"].append(output["targets"][0]), "is listed twice"),
])
def test_garbled_ladder_output_fails(case, change, words):
    edit_ladder(case, "ss_1p08V_125C", change)
    with pytest.raises(StudyError, match=words):
        latch_figures(case)


@pytest.mark.parametrize("change, words", [
    (lambda report: report["figures"].pop("hc_latch_dice_1.area_um2"), "no figure hc_latch_dice_1.area_um2"),
    (lambda report: report["figures"].update({"hc_latch_dice_1.area_um2": None}), "is not a number"),
    (lambda report: report["checks"]["spec"]["items"].pop(1), "0 summaries of the spec row dice_single_node"),
    (lambda report: report["checks"]["lvs"]["items"].pop(2), "0 items lvs/hc_latch_dice_1"),
    (lambda report: report["checks"]["lvs"]["items"][2].update({"text": "31 devices and 5 ports match"}),
     "count 32 of hc_latch_dice_1 differs from the schematic's 31"),
])
def test_garbled_latch_report_fails(case, change, words):
    edit_report(case, change)
    with pytest.raises((ReportError, StudyError), match=words):
        latch_figures(case)


def test_missing_latch_upsets_fail(case):
    edit_values(case, "dice_single_node,ss_1p08V_125C,0.0,,layout\n", "")
    with pytest.raises(ReportError, match="no value of dice_single_node at ss_1p08V_125C"):
        latch_figures(case)


def test_missing_latch_netlist_fails(case, capsys):
    (case / "extracted" / "hc_latch_dice_1.spice").unlink()
    assert run(case) == 1
    assert "hc_latch_dice_1.spice does not exist" in capsys.readouterr().err
