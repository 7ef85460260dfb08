import re
from pathlib import Path

import pytest

from hardcells import block
from hardcells.block import BlockError

CASES = Path(__file__).resolve().parent / "cases" / "block"
GOOD = CASES / "good.def"
CASE_LEF = CASES / "lef"
ROOT = Path(__file__).resolve().parent.parent


def case(tmp_path, *edits):
    """good.def with each (old, new) replaced exactly once."""
    text = GOOD.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "case.def"
    path.write_text(text)
    return block.read(path)


def masters():
    return block.double_height_masters(CASE_LEF)


# READING
def test_good_case_reads_back():
    design = block.read(GOOD)
    assert design.units == 1000
    assert [row.site for row in design.rows].count("hc_dh") == 2
    assert {(rail.net, rail.y0) for rail in block.rails(design)} == {
        ("VSS", 10000), ("VDD", 13780), ("VSS", 17560), ("VDD", 21340), ("VSS", 25120)}
    assert [component.status for component in design.components] == ["FIXED", "PLACED", "PLACED",
                                                                      "PLACED", "PLACED", "UNPLACED"]
    assert block.rail_errors(design) == []
    assert block.placement_errors(design, masters()) == []


def test_via_on_metal1_is_no_rail():
    design = block.read(GOOD)
    assert all(rail.x0 != rail.x1 for rail in block.rails(design))


def test_missing_file_fails(tmp_path):
    with pytest.raises(BlockError, match="does not exist"):
        block.read(tmp_path / "none.def")


@pytest.mark.parametrize("old, new, message", [
    ("ROW ROW_1 CoreSite 2000 13780 FS", "ROW ROW_1 CoreSite 2000 13x80 FS", "not an integer"),
    ("DO 20 BY 1 STEP 480 0 ;\nROW ROW_2", "DO 20 BY 2 STEP 480 0 ;\nROW ROW_2", "not one horizontal row"),
    ("DO 20 BY 1 STEP 480 0 ;\nROW ROW_3", "DO 20 BY 1 STEP 0 0 ;\nROW ROW_3", "at a step of 0"),
    ("UNITS DISTANCE MICRONS 1000 ;\n", "", "no UNITS"),
    ("END DESIGN\n", "", "no END DESIGN"),
    ("END SPECIALNETS\n", "", "runs into|no END SPECIALNETS|does not start"),
    ("SPECIALNETS 2 ;", "SPECIALNETS 3 ;", "declares 3 items and holds 2"),
    ("+ ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1000 10000 )", "+ ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1000 10000 1 2 )",
     "point"),
    ("+ USE GROUND", "+ USE GROUND + POLYGON Metal1 ( 0 0 ) ( 1 1 ) ( 0 1 )", "cannot read"),
    ("( 12600 * )", "( 12600 * ) via1_2_2200_440_1_5_410_410 ( 13000 * )", "after a via"),
    ("+ PLACED ( 2960 17560 ) FS ;", "+ PLACED ( 2960 17560 ) ;", "placement"),
    ("+ SOURCE DIST", "+ SAUCE DIST", "unknown option"),
    ("DIEAREA", "DIEAREEA", "unknown statement"),
    ("( 12600 * )", "( 12600 * ) via1_2_2200_440_1_5_410_410 DO 2 BY 1 STEP 0 0 ( 13000 * )", "after a via"),
    ("( 12600 25120 ) ;\nEND SPECIALNETS", "( 12600 25120 )\nEND SPECIALNETS", "does not start with '-'"),
])
def test_garbled_def_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        case(tmp_path, (old, new))


def test_truncated_def_fails(tmp_path):
    path = tmp_path / "cut.def"
    path.write_text(GOOD.read_text()[:GOOD.read_text().index("NEW TopMetal1")])
    with pytest.raises(BlockError):
        block.read(path)


def test_unknown_site_fails(tmp_path):
    design = case(tmp_path, ("ROW ROW_3 CoreSite", "ROW ROW_3 OtherSite"))
    with pytest.raises(BlockError, match="OtherSite"):
        block.rail_errors(design)


def test_no_rows_fails(tmp_path):
    text = re.sub(r"(?m)^ROW .*\n", "", GOOD.read_text())
    path = tmp_path / "norows.def"
    path.write_text(text)
    with pytest.raises(BlockError, match="no ROW"):
        block.rail_errors(block.read(path))


# CORE FROM THE ROWS
def test_core_is_the_same_in_both_row_orders(tmp_path):
    text = GOOD.read_text()
    rows = re.findall(r"(?m)^ROW .*\n", text)
    # a longer row that starts further left, so that least and greatest differ per row
    rows[2] = rows[2].replace("2000 17560 N DO 20", "1520 17560 N DO 22")
    forward = text.replace("".join(re.findall(r"(?m)^ROW .*\n", text)), "".join(rows))
    backward = text.replace("".join(re.findall(r"(?m)^ROW .*\n", text)), "".join(reversed(rows)))
    cores = []
    for name, body in (("forward.def", forward), ("backward.def", backward)):
        (tmp_path / name).write_text(body)
        cores.append(block.core(block.read(tmp_path / name)))
    assert cores[0] == cores[1] == (1520, 10000, 12080, 25120)


# RAILS
def test_swapped_rail_fails(tmp_path):
    design = case(tmp_path, ("FOLLOWPIN ( 1000 13780 ) ( 12600 13780 )", "FOLLOWPIN ( 1000 17560 ) ( 12600 17560 )"),
                  ("FOLLOWPIN ( 1000 17560 ) ( 12600 * )", "FOLLOWPIN ( 1000 13780 ) ( 12600 * )"))
    errors = block.rail_errors(design)
    assert any(error.startswith("VDD: a rail at y = 17.560") and "template has VSS" in error for error in errors)
    assert any(error.startswith("VSS: a rail at y = 13.780") and "template has VDD" in error for error in errors)


@pytest.mark.parametrize("y", [13779, 13781])
def test_rail_one_unit_off_fails(tmp_path, y):
    design = case(tmp_path, ("( 1000 13780 ) ( 12600 13780 )", f"( 1000 {y} ) ( 12600 {y} )"))
    errors = block.rail_errors(design)
    assert any("off the template's rail positions" in error for error in errors)
    assert any(error.startswith("VDD: no rail across the core at y = 13.780") for error in errors)


@pytest.mark.parametrize("width, passes", [(440, True), (441, False), (439, False)])
def test_rail_width(tmp_path, width, passes):
    design = case(tmp_path, ("Metal1 440 + SHAPE FOLLOWPIN ( 1000 21340 )", f"Metal1 {width} + SHAPE FOLLOWPIN ( 1000 21340 )"))
    assert (block.rail_errors(design) == []) == passes


@pytest.mark.parametrize("end, passes", [(11600, True), (11599, False)])
def test_rail_must_reach_the_core_edge(tmp_path, end, passes):
    design = case(tmp_path, ("( 1000 21340 ) ( 12600 21340 )", f"( 1000 21340 ) ( {end} 21340 )"))
    assert (block.rail_errors(design) == []) == passes


@pytest.mark.parametrize("start, passes", [(6000, True), (6001, False)])
@pytest.mark.parametrize("right_first", [False, True])
def test_rail_in_two_pieces(tmp_path, start, passes, right_first):
    left, right = "( 1000 21340 ) ( 6000 21340 )", f"( {start} 21340 ) ( 12600 21340 )"
    if right_first:
        left, right = right, left
    design = case(tmp_path, ("( 1000 21340 ) ( 12600 21340 )",
                             f"{left}\n      NEW Metal1 440 + SHAPE FOLLOWPIN {right}"))
    assert (block.rail_errors(design) == []) == passes


def test_missing_rail_fails(tmp_path):
    design = case(tmp_path, ("\n      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1000 25120 ) ( 12600 25120 )", ""))
    assert block.rail_errors(design) == [
        "VSS: no rail across the core at y = 25.120 um (15.120 above the core) "
        "(covered from 2.000 to 2.000 um of 11.600)"]


@pytest.mark.parametrize("y, passes", [(25120, True), (28900, False)])
def test_rail_above_the_core_fails(tmp_path, y, passes):
    design = case(tmp_path, ("( 12600 25120 ) ;\nEND SPECIALNETS",
                             f"( 12600 25120 )\n      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1000 {y} ) ( 12600 {y} ) ;\nEND SPECIALNETS"))
    assert (block.rail_errors(design) == []) == passes


def test_vertical_metal1_fails(tmp_path):
    design = case(tmp_path, ("NEW TopMetal1 2200 + SHAPE STRIPE ( 6000 9000 ) ( 6000 26000 )",
                             "NEW Metal1 440 + SHAPE STRIPE ( 6000 9000 ) ( 6000 26000 )"))
    assert any("not horizontal" in error for error in block.rail_errors(design))


def test_no_rails_fails(tmp_path):
    text = GOOD.read_text()
    section = text[text.index("SPECIALNETS 2 ;"):text.index("END SPECIALNETS")]
    path = tmp_path / "norails.def"
    path.write_text(text.replace(section, "SPECIALNETS 2 ;\n"
                                 "    - VDD ( * VDD ) + USE POWER\n"
                                 "      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 6000 9000 ) ( 6000 26000 )\n"
                                 "      NEW Metal1 0 + SHAPE STRIPE ( 6000 13780 ) via1_2_2200_440_1_5_410_410 ;\n"
                                 "    - VSS ( * VSS ) + USE GROUND ;\n"))
    assert block.rail_errors(block.read(path)) == [f"{path}: no Metal1 wire in any special net"]


def test_rect_rail_counts(tmp_path):
    design = case(tmp_path, ("\n      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1000 25120 ) ( 12600 25120 )",
                             "\n      + RECT Metal1 ( 1000 24900 ) ( 12600 25340 )"))
    assert block.rail_errors(design) == []


# DOUBLE-HEIGHT PLACEMENT
@pytest.mark.parametrize("orient, passes", [("N", True), ("FS", True), ("FN", False), ("S", False)])
def test_orientation(tmp_path, orient, passes):
    design = case(tmp_path, ("+ PLACED ( 2960 10000 ) N", f"+ PLACED ( 2960 10000 ) {orient}"))
    errors = block.placement_errors(design, masters())
    assert (errors == []) == passes
    if not passes:
        assert errors == [f"flop_a (hc_dff_basic_1) is placed {block.ORIENT_NAMES[orient]}, not R0 or MX"]


@pytest.mark.parametrize("x, y, passes", [
    (6320, 10000, True),    # last site from which the cell still fits
    (6800, 10000, False),   # one site further
    (2961, 10000, False),   # off the site grid
    (2960, 10001, False),   # off the row
    (2960, 13780, False),   # on a kit row that no hc_dh row starts on
    (2960, 17560, True),
])
def test_position(tmp_path, x, y, passes):
    design = case(tmp_path, ("+ PLACED ( 2960 10000 ) N", f"+ PLACED ( {x} {y} ) N"))
    assert (block.placement_errors(design, masters()) == []) == passes


def test_unplaced_double_height_cell_fails(tmp_path):
    design = case(tmp_path, ("- fill_a hc_fill_dh + SOURCE DIST + PLACED ( 8240 10000 ) N", "- fill_a hc_fill_dh + SOURCE DIST"))
    assert block.placement_errors(design, masters()) == ["fill_a (hc_fill_dh) is UNPLACED"]


def test_hc_cell_without_lef_fails(tmp_path):
    design = case(tmp_path, ("- buffer sg13g2_buf_1", "- buffer hc_celem_1"))
    assert block.placement_errors(design, masters()) == ["buffer: hc_celem_1 has no LEF macro on hc_dh"]


def test_no_double_height_instance_fails(tmp_path):
    design = case(tmp_path, ("hc_tap_dh +", "sg13g2_fill_2 +"), ("hc_dff_basic_1 + PLACED ( 2960 10000 )", "sg13g2_buf_1 + PLACED ( 2960 10000 )"),
                  ("hc_dff_basic_1 + PLACED ( 2960 17560 )", "sg13g2_buf_1 + PLACED ( 2960 17560 )"),
                  ("hc_fill_dh +", "sg13g2_fill_1 +"))
    assert block.placement_errors(design, masters()) == [f"{design.path}: no instance of a double-height cell"]


# LEF
def test_masters_of_the_case_lef():
    assert masters() == {"hc_tap_dh": (0.96, 7.56), "hc_fill_dh": (0.48, 7.56), "hc_dff_basic_1": (5.28, 7.56)}


def test_masters_of_the_library_are_on_the_site():
    found = block.double_height_masters(ROOT / "lef")
    assert {"hc_tap_dh", "hc_fill_dh", "hc_dff_basic_1"} <= set(found)


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 5.28 BY 7.56", "SIZE 5.28 BY 3.78", "not 7.56"),
    ("SIZE 5.28 BY 7.56", "SIZE 5,28 BY 7.56", "not a number pair"),
    ("  SITE hc_dh ;\nEND hc_dff_basic_1", "END hc_dff_basic_1", "lacks SITE or SIZE"),
    ("END hc_dff_basic_1", "", "without its END"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    text = (CASE_LEF / "cells.lef").read_text()
    assert text.count(old) == 1
    (tmp_path / "cells.lef").write_text(text.replace(old, new))
    with pytest.raises(BlockError, match=message):
        block.double_height_masters(tmp_path)


def test_no_lef_fails(tmp_path):
    with pytest.raises(BlockError, match="holds no LEF"):
        block.double_height_masters(tmp_path)


# FLIP-FLOPS IN THE NETLIST
NETLIST = CASES / "netlist.v"
CASE_REGISTERS = block.Registers("hc_dff_basic_1",
                                 ((r"bit_\[0\]\.flop_[ab]", "hc_dff_basic_1", 2), (r"bit_\[0\]\.voter", "hc_celem_1", 1)),
                                 {"voted": 2}, {"mismatch": 1})


def netlist(tmp_path, *edits):
    """netlist.v with each (old, new) replaced exactly once, read back from the top module small."""
    text = NETLIST.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "case.v"
    path.write_text(text)
    return block.read_netlist(path, top="small")


def register_errors(instances, registers=CASE_REGISTERS):
    return block.register_errors(instances, registers, masters())


def test_good_netlist_reads_back_flat():
    instances = block.read_netlist(NETLIST, top="small")
    assert instances == {
        "bit_[0].flop_a": "hc_dff_basic_1", "bit_[0].flop_b": "hc_dff_basic_1", "bit_[0].voter": "hc_celem_1",
        "voted[0]$_DFF_P_": "hc_dff_basic_1", "voted[1]$_DFF_P_": "hc_dff_basic_1",
        "mismatch$_DFFE_PN0P_": "sg13g2_dfrbpq_1", "_1_": "sg13g2_xor2_1",
        "u_add/_1_": "sg13g2_inv_1", "u_add/_2_": "sg13g2_xor2_1"}
    assert register_errors(instances) == []


def test_register_bit_from_the_name():
    assert block.register_bit("total[15]$_DFF_P_") == ("total", 15)
    assert block.register_bit("mismatch$_DFFE_PN0P_") == ("mismatch", None)
    assert block.register_bit("u_add/count[2]$_SDFF_PP0_") == ("count", 2)
    assert block.register_bit("bit_[0].flop_a") is None
    assert block.register_bit("_1_") is None


def test_plain_register_on_a_kit_flip_flop_fails(tmp_path):
    instances = netlist(tmp_path, ("hc_dff_basic_1 \\voted[1]$_DFF_P_", "sg13g2_dfrbpq_1 \\voted[1]$_DFF_P_"))
    assert register_errors(instances) == ["voted[1] (voted[1]$_DFF_P_) is sg13g2_dfrbpq_1, not hc_dff_basic_1"]


def test_plain_register_on_another_flip_flop_of_ours_fails(tmp_path):
    instances = netlist(tmp_path, ("hc_dff_basic_1 \\voted[0]$_DFF_P_", "hc_dff_leap_1 \\voted[0]$_DFF_P_"))
    found = masters() | {"hc_dff_leap_1": (10.56, 7.56)}
    assert block.register_errors(instances, CASE_REGISTERS, found) == [
        "voted[0] (voted[0]$_DFF_P_) is hc_dff_leap_1, not hc_dff_basic_1"]


def test_reset_register_on_our_flip_flop_fails(tmp_path):
    instances = netlist(tmp_path, ("sg13g2_dfrbpq_1 \\mismatch$_DFFE_PN0P_", "hc_dff_basic_1 \\mismatch$_DFFE_PN0P_"))
    assert register_errors(instances) == [
        "mismatch (mismatch$_DFFE_PN0P_) has an asynchronous set or reset and is hc_dff_basic_1, not a kit flip-flop"]


def test_named_voter_on_another_cell_fails(tmp_path):
    instances = netlist(tmp_path, ("hc_celem_1 \\bit_[0].voter", "sg13g2_a21o_1 \\bit_[0].voter"))
    assert register_errors(instances) == ["bit_[0].voter is sg13g2_a21o_1, not hc_celem_1"]


def test_named_chain_flip_flop_missing_fails(tmp_path):
    instances = netlist(tmp_path, ("\\bit_[0].flop_b ", "\\bit_[0].flop_c "))
    assert register_errors(instances) == ["1 instances match bit_\\[0\\]\\.flop_[ab], not 2",
                                          "bit_[0].flop_c (hc_dff_basic_1) is a flip-flop that the block does not expect"]


def test_missing_register_bit_fails(tmp_path):
    instances = netlist(tmp_path, ("\\voted[1]$_DFF_P_", "\\other[1]$_DFF_P_"))
    assert register_errors(instances) == ["voted[1]: 0 flip-flops in the netlist, not 1",
                                          "other[1]$_DFF_P_ (hc_dff_basic_1) is a flip-flop that the block does not expect"]


def test_register_bit_twice_fails(tmp_path):
    instances = netlist(tmp_path, ("\\voted[0]$_DFF_P_", "\\voted[1]$_DFFE_PP_"))
    assert register_errors(instances) == ["voted[0]: 0 flip-flops in the netlist, not 1",
                                          "voted[1]: 2 flip-flops in the netlist, not 1"]


def test_register_bit_past_its_width_fails(tmp_path):
    instances = netlist(tmp_path, ("\\voted[1]$_DFF_P_", "\\voted[2]$_DFF_P_"))
    assert register_errors(instances) == ["voted[1]: 0 flip-flops in the netlist, not 1",
                                          "voted[2]$_DFF_P_ (hc_dff_basic_1) is a bit that voted does not have"]


def test_unexpected_kit_flip_flop_fails(tmp_path):
    instances = netlist(tmp_path, ("sg13g2_xor2_1 _1_", "sg13g2_dfrbp_1 _1_"))
    assert register_errors(instances) == ["_1_ (sg13g2_dfrbp_1) is a flip-flop that the block does not expect"]


def test_switch_that_names_no_flip_flop_of_ours_fails():
    registers = block.Registers("hc_dff_leap_1", (), {}, {})
    with pytest.raises(BlockError, match="hc_dff_leap_1 is none of our flip-flops"):
        register_errors({}, registers)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="does not exist"):
        block.read_netlist(tmp_path / "none.v")


@pytest.mark.parametrize("old, new, message", [
    ("endmodule\nmodule adder", "module adder", "small has no endmodule before module adder"),
    ("    .Y(y[0]));\n", "    .Y(y[0]))\n", "cannot read"),
    ("1'b0;\nendmodule", "1'b0\nendmodule", "runs into endmodule"),
    ("module adder (a,", "module small (a,", "module small is given twice"),
    ("hc_celem_1 \\bit_[0].voter  (", "hc_celem_1 #(1) \\bit_[0].voter  (", "cannot read"),
    ("\n    .Q(voted[1]));", "\n    .Q(voted[1])", "cannot read"),
    ("adder u_add", "small u_add", "instantiates itself"),
    ("sg13g2_xor2_1 _1_ (.A(a0)", "sg13g2_xor2_1 \\bit_[0].voter  (.A(a0)", "given twice"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        netlist(tmp_path, (old, new))


def test_netlist_without_its_top_module_fails(tmp_path):
    path = tmp_path / "case.v"
    path.write_text(NETLIST.read_text())
    with pytest.raises(BlockError, match="has no module hc_block"):
        block.read_netlist(path)


def test_truncated_netlist_fails(tmp_path):
    path = tmp_path / "cut.v"
    text = NETLIST.read_text()
    path.write_text(text[:text.index("endmodule\nmodule adder")])
    with pytest.raises(BlockError, match="ends inside a statement|no endmodule"):
        block.read_netlist(path, top="small")


# THE ROUTED BLOCK (make block)
ROUTED = ROOT / block.DEF
ROUTED_NETLIST = ROOT / block.NETLIST


def test_routed_block_rails_follow_the_template():
    design = block.read(ROUTED)
    nets = {rail.net for rail in block.rails(design)}
    assert nets == {"VDD", "VSS"}
    assert block.rail_errors(design) == []


def test_routed_block_with_a_swapped_rail_fails(tmp_path):
    text = ROUTED.read_text()
    followpin = re.compile(r"(FOLLOWPIN \( -?\d+ )(\d+)( \) \( -?\d+ )(\d+)( \))")
    section = text[text.index("\nSPECIALNETS"):text.index("\nEND SPECIALNETS")]
    nets = {name: section[section.index(f"- {name} "):] for name in ("VDD", "VSS")}
    nets = {name: body[:body.index(" ;")] for name, body in nets.items()}
    power_y = followpin.search(nets["VDD"])[2]
    ground_y = followpin.search(nets["VSS"])[2]
    swapped = section
    for name, y in (("VDD", ground_y), ("VSS", power_y)):
        swapped = swapped.replace(nets[name], followpin.sub(rf"\g<1>{y}\g<3>{y}\g<5>", nets[name], count=1))
    copy = tmp_path / "swapped.def"
    copy.write_text(text.replace(section, swapped))

    design = block.read(copy)
    errors = block.rail_errors(design)
    assert any(error.startswith(f"VDD: a rail at y = {design.um(int(ground_y)):.3f}") for error in errors)
    assert any(error.startswith(f"VSS: a rail at y = {design.um(int(power_y)):.3f}") for error in errors)


def test_routed_block_double_height_cells_on_hc_dh_rows():
    design = block.read(ROUTED)
    found = block.double_height_masters(ROOT / "lef")
    assert block.placement_errors(design, found) == []


def routed_registers():
    form = (ROOT / "build" / "block" / "celem_form.txt").read_text().strip()
    return block.BLOCK_REGISTERS[form]


def test_routed_block_flip_flops_are_mapped_as_the_switch_says():
    instances = block.read_netlist(ROUTED_NETLIST)
    assert block.register_errors(instances, routed_registers(), block.double_height_masters(ROOT / "lef")) == []


def test_routed_block_with_a_plain_register_on_a_kit_flip_flop_fails(tmp_path):
    text = ROUTED_NETLIST.read_text()
    moved = re.search(r"(?m)^ hc_dff_basic_1 (\\total\[3\]\$_DFF_P_ )", text)
    assert moved, "no total[3] on hc_dff_basic_1 in the routed netlist"
    copy = tmp_path / "moved.v"
    copy.write_text(text.replace(moved[0], f" sg13g2_dfrbpq_1 {moved[1]}"))
    errors = block.register_errors(block.read_netlist(copy), routed_registers(), block.double_height_masters(ROOT / "lef"))
    assert errors == ["total[3] (total[3]$_DFF_P_) is sg13g2_dfrbpq_1, not hc_dff_basic_1"]
