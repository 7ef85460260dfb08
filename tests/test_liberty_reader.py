from pathlib import Path

import numpy as np
import pytest

from hardcells.views import liberty_reader as lr
from hardcells.views.liberty_reader import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
GOOD = CASES / "good.lib"


@pytest.fixture(scope="module")
def library():
    return lr.read(GOOD)


def flop(library):
    return library.cell("hc_dff_case_1")


def timing(library, pin, kind):
    return next(group for group in flop(library).first("pin", pin).all("timing") if group.get("timing_type") == kind)


# TREE
def test_groups_attributes_and_parents(library):
    assert (library.kind, library.names) == ("library", ["hardcells_case"])
    assert [cell.name for cell in library.all("cell")] == ["hc_tap_case", "hc_dff_case_1"]
    cell = flop(library)
    assert cell.parent is library
    assert cell.first("ff").names == ["IQ", "IQN"]
    assert cell.first("pin", "Q").get("function") == "IQ"
    assert cell.first("pin", "Q").parent is cell
    assert cell.number("area") == pytest.approx(39.9168)
    assert library.get("time_unit") == "1ns"
    assert library.get("no_such_attribute", "absent") == "absent"


def test_complex_attributes_may_repeat(library):
    assert library.complex["voltage_map"] == [("VDD", "1.2"), ("VSS", "0")]
    assert library.complex["capacitive_load_unit"] == [("1", "pf")]


def test_lookups_that_miss_raise(library):
    with pytest.raises(LibertyError, match="no cell \\(hc_none\\)"):
        library.cell("hc_none")
    with pytest.raises(LibertyError, match="no latch"):
        flop(library).first("latch")
    with pytest.raises(LibertyError, match="no max_transition"):
        flop(library).first("pin", "Q").number("max_transition")
    with pytest.raises(LibertyError, match="not a number"):
        library.number("delay_model")
    with pytest.raises(LibertyError, match="not of the library"):
        flop(library).cell("hc_tap_case")
    assert flop(library).all("latch") == []


def test_continuations_comments_and_quotes():
    library = lr.parse('/* a\n b */ library (x) {\n  // note\n  comment : "one \\\n two" ;\n'
                       '  define (a, "b c", d) ;\n  values ("1, 2", \\\n   "3, 4");\n}\n')
    assert library.get("comment") == "one  two"
    assert library.complex["define"] == [("a", "b c", "d")]
    assert library.complex["values"] == [("1, 2", "3, 4")]
    assert library.argument_lines["values"] == [[7, 8]]


# BROKEN TEXT
@pytest.mark.parametrize("text, message, line", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n}\n", "library \\(x\\) is never closed", 1),
    ("library (x) {\n  area : 1;\n}\n}\n", "unbalanced }", 4),
    ('library (x) {\n  comment : "open ;\n}\n', "string is never closed", 2),
    ("library (x) {\n  /* never closed\n}\n", "comment is never closed", 2),
    ("library (x) {\n  area : 1\n  cell (a) { }\n}\n", "cannot read the value of area", 3),
    ("library (x) {\n  area 1;\n}\n", "expected : or \\(", 2),
    ("library (x) {\n  index_1 (1 2);\n}\n", "expected , or \\)", 2),
    ("library (x) {\n  area : 1;\n  area : 2;\n}\n", "given twice", 3),
    ("library (x) {\n  area : a\\b;\n}\n", "unexpected character", 2),
    ("cell (x) {\n}\n", "one library group", 1),
    ("library (x) {\n}\nlibrary (y) {\n}\n", "after the end", 3),
    ("", "no library", 1),
])
def test_broken_text_fails_with_its_line(text, message, line):
    with pytest.raises(LibertyError, match=message) as caught:
        lr.parse(text)
    if line is not None:
        assert caught.value.line == line


def test_unclosed_group_fails_at_the_group():
    with pytest.raises(LibertyError, match="never closed") as caught:
        lr.parse("library (x) {\n  cell (a) {\n    area : 1;\n")
    assert caught.value.line == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such file"):
        lr.read(tmp_path / "none.lib")


@pytest.mark.parametrize("name, message, line", [
    ("unbalanced_brace.lib", "never closed", 3),
    ("extra_brace.lib", "unbalanced }", 154),
])
def test_garbled_files_fail_to_read(name, message, line):
    with pytest.raises(LibertyError, match=message) as caught:
        lr.read(CASES / name)
    assert caught.value.line == line and str(caught.value).startswith(str(CASES / name))


# TABLES
def test_table_takes_the_template_grid(library):
    found = lr.table(timing(library, "Q", "rising_edge").first("cell_rise"))
    assert list(found.axes) == ["input_net_transition", "total_output_net_capacitance"]
    assert found.axes["input_net_transition"].tolist() == [0.1, 0.5, 1.0]
    assert found.values.shape == (3, 3) and found.values[1, 2] == pytest.approx(0.43)


def test_table_takes_its_own_grid(library):
    found = lr.table(timing(library, "Q", "rising_edge").first("cell_fall"))
    assert found.axes["input_net_transition"].tolist() == [0.1, 0.4, 1.0]
    assert found.axes["total_output_net_capacitance"].tolist() == [0.01, 0.04, 0.1]
    assert found.at(input_net_transition=0.4, total_output_net_capacitance=0.04) == pytest.approx(0.21)


def test_interpolation_inside_the_grid(library):
    # slew 0.2 lies 1/4 of the way from 0.1 to 0.5, load 0.04 lies 3/4 of the way from 0.01 to 0.05:
    # 0.75*0.25*0.10 + 0.75*0.75*0.20 + 0.25*0.25*0.14 + 0.25*0.75*0.26 = 0.18875
    found = lr.table(timing(library, "Q", "rising_edge").first("cell_rise"))
    assert found.at(input_net_transition=0.2, total_output_net_capacitance=0.04) == pytest.approx(0.18875)


def test_extrapolation_outside_the_grid(library):
    # From the last cell (0.5..1.0, 0.05..0.1) at slew 1.5 and load 0.2: along the slew, 0.26 + 2 * 0.08 = 0.42
    # at load 0.05 and 0.43 + 2 * 0.09 = 0.61 at load 0.1; along the load, 0.42 + 3 * (0.61 - 0.42) = 0.99
    found = lr.table(timing(library, "Q", "rising_edge").first("cell_rise"))
    assert found.at(input_net_transition=1.5, total_output_net_capacitance=0.2) == pytest.approx(0.99)
    # below the first point too: slew 0.0 and load 0.01, along the slew, 0.10 - 0.25 * 0.04 = 0.09
    assert found.at(input_net_transition=0.0, total_output_net_capacitance=0.01) == pytest.approx(0.09)


def test_one_axis_table(library):
    found = lr.table(timing(library, "CLK", "min_pulse_width").first("rise_constraint"))
    assert list(found.axes) == ["related_pin_transition"]
    assert found.values.tolist() == [0.12, 0.30]
    assert found.at(related_pin_transition=0.55) == pytest.approx(0.21)


def test_table_asked_at_the_wrong_variables_fails(library):
    found = lr.table(timing(library, "Q", "rising_edge").first("cell_rise"))
    with pytest.raises(LibertyError, match="was asked at"):
        found.at(input_net_transition=0.2)


@pytest.mark.parametrize("name, message, line", [
    ("bad_number.lib", "'0.2.6' is not a number", 73),
    ("missing_template.lib", "template delay_4x4, which the library does not define", 81),
])
def test_garbled_tables_fail(name, message, line):
    library = lr.read(CASES / name)
    found = timing(library, "Q", "rising_edge")
    group = found.first("cell_rise" if name == "bad_number.lib" else "cell_fall")
    with pytest.raises(LibertyError, match=message) as caught:
        lr.table(group)
    assert caught.value.line == line


def test_values_count_mismatch_fails():
    library = lr.read(CASES / "count_mismatch.lib")
    with pytest.raises(LibertyError, match="holds 3 numbers, and index_2 has 2") as caught:
        lr.table(timing(library, "D", "setup_rising").first("rise_constraint"))
    assert caught.value.line == 132


def small(body, template='variable_1 : input_net_transition;\n    index_1 ("0.1, 1.0");'):
    return lr.parse(f"library (x) {{\n  lu_table_template (t) {{\n    {template}\n  }}\n"
                    f"  cell (c) {{\n    {body}\n  }}\n}}\n").cell("c").groups[0]


@pytest.mark.parametrize("body, message", [
    ('cell_rise (t) { values ("1, 2, 3"); }', "holds 3 numbers, and index_1 has 2"),
    ('cell_rise (t) { values ("1, 2"); index_2 ("1, 2"); }', "index_2 beyond the 1 variables"),
    ('cell_rise (t) { index_1 ("1, 0.5"); values ("1, 2"); }', "does not rise strictly"),
    ('cell_rise (t) { }', "has no values"),
    ('cell_rise (t, u) { values ("1, 2"); }', "not one"),
    ('cell_rise (scalar) { values ("1, 2"); }', "holds 2 values, not one"),
    ('cell_rise (scalar) { index_1 ("1"); values ("1"); }', "scalar cell_rise carries index_1"),
])
def test_table_misuse_fails(body, message):
    with pytest.raises(LibertyError, match=message):
        lr.table(small(body))


def test_two_axis_row_count_mismatch_fails():
    group = small('cell_rise (t) { values ("1, 2", "3, 4", "5, 6"); }',
                  'variable_1 : input_net_transition;\n variable_2 : total_output_net_capacitance;\n'
                  ' index_1 ("0.1, 1.0");\n index_2 ("0.1, 1.0");')
    with pytest.raises(LibertyError, match="3 rows, and index_1 has 2"):
        lr.table(group)


def test_scalar_table():
    found = lr.table(small('cell_rise (scalar) { values ("0.25"); }'))
    assert found.axes == {} and found.at() == 0.25
    assert np.ndim(found.values) == 0


# UNITS
def test_units(library):
    assert lr.units(library) == pytest.approx((1e-9, 1e-12, 1e-9, 1.0))
    seconds, farads, watts, volts = lr.units(library)
    assert lr.units(library).time == seconds


def test_other_units():
    library = lr.parse('library (x) {\n time_unit : "100ps";\n capacitive_load_unit (1, ff);\n'
                       ' leakage_power_unit : "1pW";\n voltage_unit : "1mV";\n}\n')
    assert lr.units(library) == pytest.approx((1e-10, 1e-15, 1e-12, 1e-3))


def test_missing_units_fail():
    with pytest.raises(LibertyError, match="no time_unit"):
        lr.units(lr.read(CASES / "missing_units.lib"))


@pytest.mark.parametrize("time, load", [
    ('"1 parsec"', "1, pf"),
    ('"ns"', "1, pf"),
    ('"1ns"', "1"),
    ('"1ns"', "x, pf"),
])
def test_unreadable_units_fail(time, load):
    library = lr.parse(f"library (x) {{\n time_unit : {time};\n capacitive_load_unit ({load});\n"
                       ' leakage_power_unit : "1pW";\n voltage_unit : "1V";\n}\n')
    with pytest.raises(LibertyError, match="time_unit" if load == "1, pf" else "capacitive_load_unit"):
        lr.units(library)
