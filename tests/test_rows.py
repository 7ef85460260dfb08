import pytest

from hardcells import template as t
from hardcells.layout import Cell, frame
from hardcells.rows import Gate, Row, RowError, Slot, build_rows, place


def inverter(row, tracks, pins=None, rise=None):
    return Row(row=row, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y")],
               tracks=tracks, pins=pins or {}, rise=rise or {})


def build(lower, upper):
    cell = Cell("probe", 4 * t.SITE_WIDTH)
    frame(cell)
    return build_rows(cell, lower, upper)


def test_plain_inverters_build():
    build(inverter(0, {"a": 1, "y": 2}), inverter(1, {"a": 1, "y": 2}))


def test_pin_bar_at_the_least_span_builds():
    span = t.PIN_MIN_SPAN
    build(inverter(0, {"a": 1}, pins={"a": (0.3, 0.3 + span)}), inverter(1, {"a": 1}))


def test_pin_bar_just_short_fails():
    span = t.PIN_MIN_SPAN - 0.005
    with pytest.raises(RowError, match="pin a"):
        build(inverter(0, {"a": 1}, pins={"a": (0.3, 0.3 + span)}), inverter(1, {"a": 1}))


def test_two_nets_on_one_track_fail():
    lower = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y"),
                              Gate("b", "b"), Slot("VSS", "VDD")],
                tracks={"a": 1, "y": 1, "b": 1})
    with pytest.raises(RowError, match="runs into another net's track"):
        build(lower, inverter(1, {"a": 1}))


def test_split_gate_on_neighbouring_tracks_fails():
    lower = Row(row=0, items=[Slot("x", "x"), Gate("c", "cb"), Slot("y", "y")],
                tracks={"c": 0, "cb": 1})
    with pytest.raises(RowError, match="gate stubs"):
        build(lower, inverter(1, {"a": 1}))


def test_rise_in_one_row_only_fails():
    with pytest.raises(RowError, match="rises at"):
        build(inverter(0, {"a": 1, "y": 2}, rise={"y": 1.2}), inverter(1, {"a": 1}))


def test_slot_wanted_too_early_fails():
    row = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y", at=0.5)], tracks={})
    with pytest.raises(RowError, match="cannot come before"):
        place(row)


def test_row_starting_with_a_gate_fails():
    with pytest.raises(RowError, match="starts with a gate"):
        place(Row(row=0, items=[Gate("a", "a"), Slot("y", "y")], tracks={}))


def test_supply_side_gate_stands_closer_than_signal_side():
    xs, _ = place(inverter(0, {}))
    assert xs[1][0] - xs[0][0] < xs[2][0] - xs[1][0]
