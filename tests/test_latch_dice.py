import re
from pathlib import Path

import klayout.db as db
import pytest

from hardcells import keepout, latch_dice
from hardcells import template as t
from hardcells.cells import hc_latch_dice_1_alt
from hardcells.keeper import spice_netlist
from hardcells.latch_dice import CHAINS, FORMS, StudyError
from hardcells.layout import LAYERS
from hardcells.rows import Gate
from hardcells.seu.strike import NMOS, PMOS
from hardcells.seu.targets import holding_nets, read_cell

ROOT = Path(__file__).resolve().parents[1]
RING = (("na", "nd", "nb"), ("nb", "na", "nc"), ("nc", "nb", "nd"), ("nd", "nc", "na"))  # node, pull-up gate, pull-down gate
WRITTEN = ("na", "nc")
NODES = {"na", "nb", "nc", "nd", "Q", "D", "GATE"}


@pytest.fixture(params=sorted(FORMS))
def form(request, monkeypatch):
    monkeypatch.chdir(ROOT)
    return FORMS[request.param]


def transistors(form):
    """(name, drain, gate, source, model, width, length) of every device line."""
    found = []
    for line in form.schematic.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0][0] == "M":
            width = re.fullmatch(r"W=([\d.]+)u", words[6])
            length = re.fullmatch(r"L=([\d.]+)u", words[7])
            assert width and length, line
            found.append((words[0], words[1], words[2], words[3], words[5], float(width[1]), float(length[1])))
    return found


def paths(devices, node, model):
    """Gate nets of each series path of one model from node to its supply."""
    rail = "VDD" if model == "sg13_lv_pmos" else "VSS"
    found, waiting = [], [(node, ())]
    while waiting:
        net, gates = waiting.pop()
        for name, drain, gate, source, kind, _, _ in devices:
            if kind == model and net in (drain, source):
                other = source if drain == net else drain
                if other == rail:
                    found.append(gates + (gate,))
                elif other not in NODES and len(gates) < 3:
                    waiting.append((other, gates + (gate,)))
    return found


# SCHEMATICS
def test_counts_and_ports(form):
    devices = transistors(form)
    assert len(devices) == {"clocked": 32, "unclocked": 28}[form.name]
    header = re.search(r"(?m)^\.SUBCKT (\S+) (.*)$", form.schematic.read_text())
    assert header[1] == form.cell
    assert header[2].split() == ["D", "GATE", "Q", "VDD", "VSS"]
    assert len({device[0] for device in devices}) == len(devices)


def test_kit_devices_at_least_length(form):
    folded = []
    for name, _, _, _, model, width, length in transistors(form):
        assert model == ("sg13_lv_nmos" if name.startswith("MN_") else "sg13_lv_pmos"), name
        assert length == 0.13, name
        assert width >= 0.30, name
        if width > (0.96 if model == "sg13_lv_nmos" else 1.24):
            folded.append(name)
    assert folded == ([] if form.name == "clocked" else ["MP_WDA", "MP_WGA", "MP_WDC", "MP_WGC"])


def test_ring_pull_ups_gated_by_the_node_before_and_pull_downs_by_the_node_after(form):
    devices = transistors(form)
    for node, up, down in RING:
        ring_up = [path for path in paths(devices, node, "sg13_lv_pmos") if up in path]
        ring_down = [path for path in paths(devices, node, "sg13_lv_nmos") if down in path]
        assert len(ring_up) == 1 and len(ring_down) == 1, node
        if form.name == "clocked" and node in WRITTEN:
            assert len(ring_up[0]) == 2 and len(ring_down[0]) == 2, node
        else:
            assert ring_up[0] == (up,) and ring_down[0] == (down,), node


def test_each_chain_reaches_its_own_written_node_only(form):
    devices = transistors(form)
    for (chain, node), (other_chain, other_node) in (CHAINS, CHAINS[::-1]):
        gated = [device for device in devices if device[2] in chain]
        assert gated
        for name, drain, gate, source, *_ in gated:
            assert other_node not in (drain, source), name
            assert not {drain, source} & set(other_chain), name
        assert any(node in (drain, source) for _, drain, _, source, *_ in gated)


def test_output_from_a_node_that_no_write_device_drives(form):
    devices = transistors(form)
    output = [device for device in devices if device[1] == "Q"]
    assert {device[2] for device in output} == {"nb"}
    assert not [device for device in devices if device[0].startswith(("MN_W", "MP_W")) and "nb" in (device[1], device[3])]


def test_write_devices_scale_alone(form):
    text = latch_dice.cell_netlist(form, 0.5)
    drawn = {device[0]: device[5] for device in transistors(form)}
    for line in text.splitlines():
        if line.startswith("X"):
            name = "M" + line.split()[0][1:]
            width = float(re.search(r"W=([\d.]+)u", line)[1])
            expected = drawn[name] * (0.5 if name.startswith(("MN_W", "MP_W")) else 1)
            assert width == pytest.approx(expected), name
    assert "xcell D GATE Q VDD VSS " + form.cell in latch_dice.latch_netlist(form)


def test_schematic_without_write_devices_is_refused(tmp_path):
    schematic = tmp_path / "odd.cdl"
    schematic.write_text(".SUBCKT odd D GATE Q VDD VSS\nMN_Q Q D VSS VSS sg13_lv_nmos W=0.30u L=0.13u\n.ENDS\n")
    with pytest.raises(StudyError, match="no write device"):
        latch_dice.cell_netlist(latch_dice.Form("odd", schematic, "odd"))


# STATES AND TARGETS
def standing(stored):
    """Node levels of a holding latch, D at the complement."""
    vdd = 1.08
    a = stored * vdd
    values = {"GATE": 0.0, "D": vdd - a, "dn": a, "gb1": vdd, "gb2": vdd, "gbb1": 0.0, "gbb2": 0.0,
              "na": a, "nc": a, "nb": vdd - a, "nd": vdd - a, "Q": a, "VDD": vdd, "VSS": 0.0}
    values |= {"hna": 0.0, "hnc": 0.0, "hpa": vdd, "hpc": vdd, "wpa": vdd, "wpc": vdd,
               "wna": 0.0, "wnc": 0.0}
    return values, vdd


def test_holding_ring_and_chain_pairs(form):
    cell = read_cell(latch_dice.cell_netlist(form), form.cell)
    values, vdd = standing(0)
    held = holding_nets(cell, values, vdd, ("GATE", "D"))
    assert {"na", "nb", "nc", "nd"} <= set(held)
    assert not {"gb1", "gbb1", "gb2", "gbb2", "Q"} & set(held)

    pairs = latch_dice.chain_pairs(cell, "g0_q0", values, vdd, ("GATE", "D"))
    struck = {tuple((drain.net, drain.kind) for drain in target.drains) for target in pairs}
    crossing = {(("gb1", NMOS), ("gb2", NMOS)), (("gb1", NMOS), ("gbb2", PMOS)),
                (("gbb1", PMOS), ("gb2", NMOS)), (("gbb1", PMOS), ("gbb2", PMOS))}
    writing = {(("gb1", NMOS), ("na", PMOS)), (("gbb1", PMOS), ("na", PMOS)),
               (("gb2", NMOS), ("nc", PMOS)), (("gbb2", PMOS), ("nc", PMOS))}
    assert struck == crossing | writing
    assert all(target.kind == "chain pair" for target in pairs)


# DECKS
def test_timing_deck_prints_every_result():
    deck = (ROOT / latch_dice.TIMING_DECK).read_text()
    assert sorted(re.findall(r'(?m)^echo "result (\w+) = ', deck)) == sorted(latch_dice.TIMING_RESULTS)


def test_write_deck_has_both_instances_and_a_gate_source():
    deck = (ROOT / latch_dice.WRITE_DECK).read_text()
    assert re.search(r"(?m)^vgate gate 0 pulse\(", deck)
    assert re.search(r"(?m)^xrise high gate qrise vdd 0 latch$", deck)
    assert re.search(r"(?m)^xfall 0 gate qfall vdd 0 latch$", deck)


def test_includes_of_present_files_become_full_paths(tmp_path):
    (tmp_path / "corner.inc").write_text("* corner\n")
    text = latch_dice.included(".include corner.inc\n.include latch.spice\n", tmp_path)
    assert text.splitlines() == [f'.include "{(tmp_path / "corner.inc").resolve()}"', ".include latch.spice"]


def test_timing_results_are_judged():
    values = {name: 1e-10 for name in latch_dice.TIMING_RESULTS}
    values |= {"supply": 1.2, "low_transparent": 0.0, "held": 0.0, "high_transparent": 1.2}
    log = "".join(f"result {name} = {value}\n" for name, value in values.items())
    assert latch_dice.read_results(log, latch_dice.TIMING_RESULTS) == values
    with pytest.raises(StudyError, match="no result for held"):
        latch_dice.read_results(log.replace("result held", "result kept"), latch_dice.TIMING_RESULTS)
    with pytest.raises(StudyError, match="not a number"):
        latch_dice.read_results(log.replace("result held = 0.0", "result held = x"), latch_dice.TIMING_RESULTS)


def test_kit_latch_is_counted_from_the_kit_schematic():
    if not latch_dice.KIT_CDL.exists():
        pytest.skip("the kit is not installed")
    count, width = latch_dice.kit_area()
    assert count == 18 and width == pytest.approx(13.43)
    with pytest.raises(StudyError, match="no .SUBCKT"):
        latch_dice.kit_area("sg13g2_nothing_1")


# EXTRACTED NETLISTS
CASES = ROOT / "tests" / "cases" / "latch_dice"


def test_extracted_netlist_stands_in_for_the_schematic(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    form = FORMS["clocked"]
    (tmp_path / f"{form.cell}.spice").write_text(spice_netlist(form.schematic.read_text(), form.cell))
    found = latch_dice.extracted(form, tmp_path)
    assert found.netlist == tmp_path / f"{form.cell}.spice"
    assert latch_dice.cell_netlist(found).startswith(f".SUBCKT {form.cell} ")
    with pytest.raises(StudyError, match="schematic only"):
        latch_dice.cell_netlist(found, 0.8)


@pytest.mark.parametrize("folder, message", [
    ("missing", "no extracted netlist"),
    ("garbled", "neither a transistor nor a capacitor"),
    ("cut", "sg13_lv_nmos, the schematic has"),
])
def test_bad_extracted_netlist_fails(folder, message, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(StudyError, match=message):
        latch_dice.extracted(FORMS["clocked"], CASES / folder)


def test_extracted_with_write_is_refused(capsys):
    with pytest.raises(SystemExit):
        latch_dice.main(["write", "--extracted", str(CASES / "cut")])
    assert "timing and strikes only" in capsys.readouterr().err


# LAYOUT OF THE UNCLOCKED FORM
def drawn_devices(module):
    """(name, width) of every finger that the rows of a generator name."""
    found = []
    for row in (module.LOWER, module.UPPER):
        for item in row.items:
            if isinstance(item, Gate):
                for name, net, width in zip(item.names, (item.n, item.p), (item.wn, item.wp)):
                    if net is not None:
                        found.append((name, width, item.length))
    return found


def test_alt_layout_names_every_transistor_at_its_schematic_size(monkeypatch):
    monkeypatch.chdir(ROOT)
    drawn = {}
    for name, width, length in drawn_devices(hc_latch_dice_1_alt):
        assert length == pytest.approx(0.13), name
        assert width <= (t.NMOS_MAX_FINGER if name.startswith("MN") else t.PMOS_MAX_FINGER) + 1e-9, name
        drawn[name] = drawn.get(name, 0.0) + width
    schematic = {device[0]: device[5] for device in transistors(FORMS["unclocked"])}
    assert drawn.keys() == schematic.keys()
    for name, width in schematic.items():
        assert drawn[name] == pytest.approx(width), name


def test_alt_layout_draws_its_fingers_and_keeps_out_of_the_rails(tmp_path):
    gds = tmp_path / "hc_latch_dice_1_alt.gds"
    hc_latch_dice_1_alt.build().write(gds)
    assert keepout.gds_violations(gds) == []
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    channels = sorted(round(box.bbox().height() * layout.dbu, 3) for box in (activ & poly).merged().each())
    assert channels == sorted(round(width, 3) for _, width, _ in drawn_devices(hc_latch_dice_1_alt))
