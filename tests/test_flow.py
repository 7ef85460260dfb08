import os
import subprocess
from pathlib import Path

import pytest

from hardcells import block
from hardcells.views import liberty_reader

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "flow" / "hardcells.mk"
SHOWN = ("ADDITIONAL_LEFS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_SITES", "LIB_FILES", "CORNERS",
         "DONT_USE_CELLS", "TAPCELL_TCL", "PRE_FILLCELL_TCL", "FILL_CELLS", "POST_SYNTH_TCL", "OPENROAD_HIERARCHICAL")


def settings(tmp_path, before=(), after=()):
    """{variable: words} that a design's config.mk gets from the include, with the platform's typical Liberty after it."""
    config = tmp_path / "config.mk"
    config.write_text("\n".join([
        "export PLATFORM_DIR = /platform", "export DONT_USE_CELLS = sg13g2_lgcp_1", *before, f"include {INCLUDE}", *after,
        "export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/kit_typ.lib $(ADDITIONAL_TYP_LIBS)",
        *(f"$(info {name}=$({name}))" for name in SHOWN), "all: ;", ""]))
    result = subprocess.run(["make", "--no-print-directory", "-f", str(config)], capture_output=True, text=True, timeout=60)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return {line.split("=", 1)[0]: line.split("=", 1)[1].split() for line in result.stdout.splitlines() if "=" in line}


def test_site_lef_comes_first(tmp_path):
    lefs = settings(tmp_path)["ADDITIONAL_LEFS"]
    assert lefs[0] == str(ROOT / "lef" / "hc_site.lef")
    assert sorted(lefs[1:]) == sorted(str(path) for path in (ROOT / "lef").glob("*.lef") if path.name != "hc_site.lef")


def test_liberty_of_both_ci_corners_and_the_yosys_view(tmp_path):
    found = settings(tmp_path)
    assert found["ADDITIONAL_TYP_LIBS"] == [str(ROOT / "lib" / "hardcells_tt_1p20V_27C.lib")]
    assert found["ADDITIONAL_SLOW_LIBS"] == [str(ROOT / "lib" / "hardcells_ss_1p08V_125C.lib")]
    assert found["LIB_FILES"] == ["/platform/lib/kit_typ.lib", str(ROOT / "build" / "flow" / "hardcells_tt_1p20V_27C.lib")]
    assert found["CORNERS"] == ["typ", "slow"]


def test_rows_taps_and_fill(tmp_path):
    found = settings(tmp_path)
    assert found["ADDITIONAL_SITES"] == ["hc_dh"]
    assert found["TAPCELL_TCL"] == [str(ROOT / "flow" / "tapcell.tcl")]
    assert found["PRE_FILLCELL_TCL"] == [str(ROOT / "flow" / "fill.tcl")]
    assert found["FILL_CELLS"] == ["sg13g2_fill_1", "sg13g2_fill_2"]
    assert found["POST_SYNTH_TCL"] == [str(ROOT / "flow" / "kit_flops.tcl")]


def test_switch_keeps_its_flip_flop_usable(tmp_path):
    flops = sorted(path.stem for path in (ROOT / "lef").glob("hc_*dff*.lef"))
    found = settings(tmp_path, before=["HC_FLOP = hc_dff_basic_1"])["DONT_USE_CELLS"]
    assert found == ["sg13g2_lgcp_1", *[flop for flop in flops if flop != "hc_dff_basic_1"]]


def test_switch_that_names_no_flip_flop_of_ours_stops_make(tmp_path):
    with pytest.raises(RuntimeError, match="HC_FLOP = hc_dff_leap_2 is none of our flip-flops"):
        settings(tmp_path, before=["HC_FLOP = hc_dff_leap_2"])


@pytest.mark.parametrize("before, after, hierarchical", [
    ((), (), "0"),
    (("export SWAP_ARITH_OPERATORS = 1",), (), "1"),
    ((), ("export SWAP_ARITH_OPERATORS = 1",), "1"),
    (("export SYNTH_WRAPPED_OPERATORS = ALU_16",), (), "1"),
])
def test_arithmetic_swap_turns_the_hierarchical_flow_on(tmp_path, before, after, hierarchical):
    assert settings(tmp_path, before=before, after=after)["OPENROAD_HIERARCHICAL"] == [hierarchical]


def test_kit_has_no_plain_flip_flop():
    """Every flip-flop of the platform's Liberty has a set or reset, so the include has no kit cell to keep from yosys."""
    path = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    flops = {cell.name: cell.first("ff") for cell in liberty_reader.read(path).all("cell") if cell.all("ff")}
    assert sorted(flops) == sorted(block.KIT_FLOPS)
    assert [name for name, group in flops.items() if not group.get("clear") and not group.get("preset")] == []
