import json
import os
import shutil
from pathlib import Path

import pytest

from hardcells.characterise import liberty_delay
from hardcells.characterise.liberty_delay import DelayCheckError
from hardcells.views import arcs
from hardcells.views import liberty_reader as liberty

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "clock_to_q" / "tt_1p20V_27C"
LIBERTY = CASES / "liberty" / "hardcells_tt_1p20V_27C.lib"
KIT = CASES / "liberty" / "kit_inv.lib"
KIT_TYPICAL = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

# The case's tables at the bench point (30 ps slew, 4 x 2.5 fF): rise 0.21 and 0.23 ns at
# 10 fF for 10 and 50 ps, so 220 ps at 30 ps; fall 0.25 ns the same way.
RISE_PS, FALL_PS = 220.0, 250.0


def write_report(folder, rise, fall, corner="tt_1p20V_27C"):
    rows = {"dut_rise_ps": (rise, 330.0), "dut_fall_ps": (fall, 390.0)}
    notes = [f"stretch row {row}, measured: {tt:.7g} ps (no limit) at {corner}; 2 values from {min(tt, ss):.5g} "
             f"to {max(tt, ss):.5g}" for row, (tt, ss) in rows.items()]
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{corner},{tt!r},ps,layout\n{row},ss_1p08V_125C,{ss!r},ps,layout\n" for row, (tt, ss) in rows.items()))
    report = {"figures": {f"spec.{row}": tt for row, (tt, _) in rows.items()},
              "checks": {"spec": {"items": [], "notes": notes}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder / "report.json"


def check(report, liberty_path=LIBERTY, run=RUN, kit=KIT):
    return liberty_delay.main(["--run", str(run), "--report", str(report), "--liberty", str(liberty_path),
                               "--kit-liberty", str(kit)])


# BENCH POINT
def test_bench_point_of_the_case():
    assert liberty_delay.bench_point(RUN) == (1.2, pytest.approx(50e-12), 4)


def test_clock_slew_from_a_50_ps_edge():
    # 20 to 80 % of a linear 50 ps ramp is 30 ps; at 10 to 90 % and a derate of 0.5 it would be 80 ps.
    library = liberty.read(LIBERTY)
    assert liberty_delay.liberty_slew(library, 50e-12) == pytest.approx(0.030)
    library.attributes.update(slew_lower_threshold_pct_rise="10", slew_upper_threshold_pct_rise="90",
                              slew_derate_from_library="0.5")
    assert liberty_delay.liberty_slew(library, 50e-12) == pytest.approx(0.080)


def test_kit_table_against_hand_interpolation():
    # sg13g2_dfrbp_1 cell_rise at 18.6 and 96.6 ps, 1 and 23.4 fF: 0.189861, 0.248624 / 0.227802, 0.286641 ns.
    # At 30 ps (share 0.14615) and 11.4698 fF (share 0.46740): 0.21733 and 0.25530, so 0.22288 ns.
    kit = liberty.read(KIT_TYPICAL)
    timing = arcs.arc(kit.cell("sg13g2_dfrbp_1"), "Q", "CLK", "rising_edge")
    load = 4 * liberty_delay.load_capacitance(kit) / liberty.units(kit).capacitance
    assert load == pytest.approx(0.0114698)
    assert arcs.at_slew_and_load(timing.first("cell_rise"), 0.030, load) == pytest.approx(0.22288, abs=2e-5)


# BAND
@pytest.mark.parametrize("ratio, inside", [(0.9705, True), (0.9695, False), (1.0395, True), (1.0405, False)])
def test_band_edges(ratio, inside):
    assert liberty_delay.within_band(ratio * 200e-12, 200e-12) is inside


@pytest.mark.parametrize("ratio, passes", [(0.9705, True), (0.9695, False), (1.0395, True), (1.0405, False)])
def test_case_just_inside_and_just_past_each_end(tmp_path, capsys, ratio, passes):
    # Liberty over bench: the bench figures are set so that both edges sit at the ratio.
    report = write_report(tmp_path, RISE_PS / ratio, FALL_PS / ratio)
    assert check(report) == (0 if passes else 1)
    printed = capsys.readouterr().out
    assert printed.count(f"ratio {ratio:.4f}") == 2
    assert f"Liberty {RISE_PS:.1f} ps" in printed and f"Liberty {FALL_PS:.1f} ps" in printed


@pytest.mark.parametrize("rise, fall", [(RISE_PS / 0.9695, FALL_PS), (RISE_PS, FALL_PS / 1.0405)])
def test_one_edge_outside_fails(tmp_path, rise, fall):
    assert check(write_report(tmp_path, rise, fall)) == 1


def test_matching_figures_pass(tmp_path, capsys):
    assert check(write_report(tmp_path, RISE_PS, FALL_PS)) == 0
    printed = capsys.readouterr().out
    assert "clock slew 30.0 ps" in printed and "load 10.000 fF: 4 x sg13g2_inv_1" in printed


def test_swapped_rise_and_fall_fail(tmp_path, capsys):
    assert check(write_report(tmp_path, FALL_PS, RISE_PS)) == 1
    assert "FAIL" in capsys.readouterr().out


def test_swapped_edges_only_6_percent_apart_fail(tmp_path):
    # The bench gave 212.7 and 226.5 ps once the master inverter was widened, and the
    # Liberty 217.0 and 228.7 ps: Liberty rise over bench fall is 0.958.
    rise, fall = 212.685, 226.533
    assert liberty_delay.within_band(217.0e-12, rise * 1e-12) and liberty_delay.within_band(228.7e-12, fall * 1e-12)
    assert not liberty_delay.within_band(217.0e-12, fall * 1e-12)
    assert not liberty_delay.within_band(228.7e-12, rise * 1e-12)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(tmp_path, factor):
    assert check(write_report(tmp_path, RISE_PS * factor, FALL_PS * factor)) == 1


# WHAT MUST NOT PASS
def test_missing_report_fails(tmp_path, capsys):
    assert check(tmp_path / "report.json") == 1
    assert "cannot compare" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    assert check(write_report(tmp_path, RISE_PS, FALL_PS), tmp_path / "none.lib") == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, words", [
    ("cell_fall (DELAY_2x2)", "cell_fall_unused (DELAY_2x2)", "no cell_fall group"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "0 rising_edge arcs"),
    ('values ("0.19, 0.23", "0.21, 0.25");', 'values ("0.19, 0.23", "0.21, O.25");', "not a number"),
    ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 90;", "not 50"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 10;", "do not rise"),
    ("  slew_lower_threshold_pct_rise : 20;\n", "", "no slew_lower_threshold_pct_rise"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "not at tt_1p20V_27C"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pounds);", "capacitive_load_unit"),
])
def test_garbled_or_incomplete_liberty_fails(tmp_path, capsys, old, new, words):
    path = tmp_path / "tt.lib"
    text = LIBERTY.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert check(write_report(tmp_path, RISE_PS, FALL_PS), path) == 1
    assert words in capsys.readouterr().err


def test_load_without_capacitance_fails(tmp_path, capsys):
    (tmp_path / "kit.lib").write_text(KIT.read_text().replace("capacitance : 0.0025;", ""))
    assert check(write_report(tmp_path, RISE_PS, FALL_PS), kit=tmp_path / "kit.lib") == 1
    assert "has no capacitance" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, words", [
    ("50p 50p 12.4n 25n)", "50p 12.4n 25n)", "one Vclk PULSE with seven values"),
    ("50p 50p 12.4n 25n)", "fifty 50p 12.4n 25n)", "not a number"),
    ("Xdut_load4 y_dut4 q_dut", "Xdut_load4 y_dut4 q_other", None),
])
def test_bench_deck_read_as_run(tmp_path, capsys, old, new, words):
    run = tmp_path / "tt_1p20V_27C"
    shutil.copytree(RUN, run)
    deck = run / "run.sp"
    deck.write_text(deck.read_text().replace(old, new))
    report = write_report(tmp_path, RISE_PS, FALL_PS)
    if words is None:
        # Three inverters make 7.5 fF, which the case's tables turn into 215 and 245 ps, within the band.
        assert liberty_delay.bench_point(run)[2] == 3
        assert check(report, run=run) == 0
    else:
        assert check(report, run=run) == 1
        assert words in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [("tt_1p20V_27C,220.0,", "tt_1p20V_27C,abc,"), ("dut_fall_ps,tt", "dut_fall_ps,ff")])
def test_garbled_or_missing_bench_figure_fails(tmp_path, capsys, old, new):
    report = write_report(tmp_path, RISE_PS, FALL_PS)
    table = tmp_path / "spec" / "values.csv"
    assert old in table.read_text()
    table.write_text(table.read_text().replace(old, new))
    assert check(report) == 1
    assert "cannot compare" in capsys.readouterr().err


def test_zero_delay_fails():
    with pytest.raises(DelayCheckError):
        liberty_delay.within_band(200e-12, 0.0)


# SECOND SIMULATION
def test_scratch_tables_against_the_bench(tmp_path, capsys):
    # Four grid points of the extracted cell from a scratch ngspice run, against the bench's
    # tt figures of the same cell (212.9 and 241.0 ps), before its master inverter was widened.
    report = write_report(tmp_path, 212.902, 240.978)
    assert check(report, CASES / "liberty" / "scratch_tt_1p20V_27C.lib", kit=KIT_TYPICAL) == 0
    printed = capsys.readouterr().out
    assert "rise: Liberty 217.1 ps, bench 212.9 ps (dut_rise_ps), ratio 1.0198" in printed
    assert "fall: Liberty 242.7 ps, bench 241.0 ps (dut_fall_ps), ratio 1.0070" in printed
    assert "load 11.470 fF" in printed
