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


# THE ROUTED BLOCK (make block)
ROUTED = ROOT / block.DEF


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
