import json
from pathlib import Path

import pytest

from hardcells.characterise import power
from hardcells.characterise.power import HandCheckError

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "clock_to_q" / "tt_1p20V_27C"

# Expected nets of the known case: ckb 2 + 1 + 0.5, ckbb 1 + 3 at activity 1; m 4, dn 0.25
# and Q 1 + 4 * (0.5 + 0.25) at activity 1/2. That is 11.625 fF at 1.2 V and 40 MHz.
KNOWN_UW = 11.625e-15 * 1.2**2 * 40e6 * 1e6


def write_report(folder, power_uw=None, corner="tt_1p20V_27C"):
    notes = [f"stretch row dut_rise_ps, measured: 289.49 ps (no limit) at {corner}; 2 values from 289.49 to 473.27"]
    figures = {"spec.clock_to_q_ratio": 1.72626, "spec.dut_rise_ps": 289.49}
    if power_uw is not None:
        notes.append(f"stretch row dut_power_uw, measured: {power_uw:.7g} uW (no limit) at {corner}; "
                     f"2 values from 0.2 to {power_uw:.5g}")
        figures["spec.dut_power_uw"] = power_uw
    path = folder / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": figures, "checks": {"spec": {"notes": notes}}}))
    return path


# HAND SUM
def test_known_capacitors_sum_by_hand():
    nets, vdd, frequency, loads = power.hand_power(RUN)
    totals = {net.name: net.total for net in nets}
    assert (vdd, frequency, loads) == (1.2, pytest.approx(40e6), 4)
    assert totals == pytest.approx({"ckb": 3.5, "ckbb": 4.0, "dn": 0.25, "m": 4.0, "Q": 4.0})
    assert power.switching_power_uw(nets, vdd, frequency) == pytest.approx(KNOWN_UW, rel=1e-9)


def test_device_terms_land_on_their_nets():
    cell = power.read_netlist(CASES / "one_device.spice")["hc_dff_basic_1"]
    nmos, pmos = power.DEVICES["sg13_lv_nmos"], power.DEVICES["sg13_lv_pmos"]
    nets = {net.name: net for net in power.net_capacitance(cell, {})}
    assert nets["ckb"].gate == pytest.approx(nmos.gate_area * 0.13 + nmos.gate_width
                                             + pmos.gate_area * 0.5 * 0.26 + pmos.gate_width * 0.5)
    assert nets["m"].junction == pytest.approx(nmos.junction_area * 0.2 + nmos.junction_perimeter * 2)
    assert nets["dn"].junction == pytest.approx(nmos.junction_area * 0.1 + nmos.junction_perimeter * 1)
    assert nets["ckbb"].junction == pytest.approx(pmos.junction_area * 0.4 + pmos.junction_perimeter * 3)
    assert nets["m"].edge == pytest.approx(nmos.diffusion_width)
    assert nets["ckbb"].edge == pytest.approx(pmos.diffusion_width * 0.5)
    assert nets["Q"].wiring == pytest.approx(1.0)
    assert {net.name for net in nets.values()} == {"ckb", "ckbb", "dn", "m", "Q"}


def test_spice_numbers():
    for text, value in (("57f", 57e-15), ("0.1425p", 0.1425e-12), ("1.6821e-16", 1.6821e-16),
                        ("60.89999f", 60.89999e-15), ("2Meg", 2e6), ("0.68u", 0.68e-6)):
        assert power.spice_number(text, "case") == pytest.approx(value)


# COMPARISON BAND
@pytest.mark.parametrize("ratio, inside", [
    (0.7005, True), (0.6995, False), (1.3995, True), (1.4005, False),
])
def test_band_edges(ratio, inside):
    assert power.within_band(ratio * 2.5, 2.5) is inside


@pytest.mark.parametrize("simulated, factor", [(KNOWN_UW, 1.0), (KNOWN_UW * 2, 0.5), (KNOWN_UW / 2, 2.0)])
def test_hand_against_simulated_in_both_orders(tmp_path, capsys, simulated, factor):
    report = write_report(tmp_path, simulated)
    status = power.main(["--run", str(RUN), "--report", str(report)])
    printed = capsys.readouterr().out
    assert f"ratio {factor:.3f}" in printed
    assert status == (0 if factor == 1.0 else 1)
    assert ("PASS" in printed) is (factor == 1.0)


def test_zero_simulated_power_fails():
    with pytest.raises(HandCheckError):
        power.within_band(1.0, 0.0)


# WHAT MUST NOT PASS
def test_missing_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text((RUN / "run.sp").read_text())
    with pytest.raises(HandCheckError, match="does not exist"):
        power.hand_power(tmp_path)


def test_missing_deck_fails(tmp_path):
    (tmp_path / "cells.spice").write_text((RUN / "cells.spice").read_text())
    with pytest.raises(HandCheckError, match="does not exist"):
        power.hand_power(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(HandCheckError, match="does not exist"):
        power.simulated_power_uw(tmp_path / "report.json", "tt_1p20V_27C")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(HandCheckError, match="dut_power_uw"):
        power.simulated_power_uw(write_report(tmp_path), "tt_1p20V_27C")


def test_cut_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"spec": {"notes": [')
    with pytest.raises(HandCheckError):
        power.simulated_power_uw(path, "tt_1p20V_27C")


def test_figure_of_another_corner_fails(tmp_path):
    with pytest.raises(HandCheckError, match="not at tt_1p20V_27C"):
        power.simulated_power_uw(write_report(tmp_path, KNOWN_UW, "ss_1p08V_125C"), "tt_1p20V_27C")


def test_missing_report_fails_the_command(tmp_path, capsys):
    assert power.main(["--run", str(RUN), "--report", str(tmp_path / "report.json")]) == 1
    assert "cannot compare" in capsys.readouterr().err


@pytest.mark.parametrize("case, words", [
    ("bad_value.spice", "not a number"),
    ("cut_device.spice", "four nodes"),
    ("stray_line.spice", "neither a transistor nor a capacitor"),
    ("no_ends.spice", "no .ends"),
])
def test_garbled_netlist_fails(case, words):
    with pytest.raises(HandCheckError, match=words):
        power.read_netlist(CASES / case)


def test_device_without_its_sizes_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt hc_dff_basic_1 CLK D Q VDD VSS\n"
                    "X0 VSS CLK ckb VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    with pytest.raises(HandCheckError, match="has no ad, as, pd, ps"):
        power.read_netlist(path)


def test_renamed_clock_net_fails():
    cell = power.read_netlist(CASES / "one_device.spice")["hc_dff_basic_1"]
    cell.capacitors = [(name, first.replace("ckbb", "clkbb"), second, value) for name, first, second, value in cell.capacitors]
    cell.devices = [device for device in cell.devices if "ckbb" not in (device.drain, device.source)]
    with pytest.raises(HandCheckError, match="no net ckbb"):
        power.net_capacitance(cell, {})
