import pytest

from hardcells import template as t
from hardcells import rows
from hardcells.layout import Cell, frame
from hardcells.rows import Break, Gate, Row, RowBuilder, RowError, Slot, build_rows, place, row_cell, well_tie_openings


def inverter(row, tracks, pins=None, rise=None):
    return Row(row=row, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y")],
               tracks=tracks, pins=pins or {}, rise=rise or {})


def build(lower, upper, sites=4):
    return row_cell("probe", sites * t.SITE_WIDTH, lower, upper)


def metal_boxes(cell, layer, x):
    """(y0, y1) of the merged shapes of a layer that cross the vertical line at x."""
    cell.merge()
    found = []
    for polygon in cell.region(layer).each():
        for box in polygon.decompose_trapezoids():
            b = box.bbox()
            if b.left <= x * 1000 <= b.right:
                found.append((b.bottom / 1000, b.top / 1000))
    return sorted(found)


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
    with pytest.raises(RowError, match="track of a .* runs into y"):
        build(lower, inverter(1, {"a": 1}))


def test_split_gate_on_neighbouring_tracks_fails():
    lower = Row(row=0, items=[Slot("x", "x"), Gate("c", "cb"), Slot("y", "y")],
                tracks={"c": 0, "cb": 1})
    with pytest.raises(RowError, match="gate stubs"):
        build(lower, inverter(1, {"a": 1}))


@pytest.mark.parametrize("gap, apart", [(rows.POLY_SPACE, True), (rows.POLY_SPACE - 0.005, False)])
def test_gate_stubs_at_the_poly_space_and_just_inside(gap, apart):
    low, high = (0.30, 1.21), (1.21 + gap, 3.48)
    assert rows.stubs_apart(low, high) is apart
    assert rows.stubs_apart(high, low) is apart


def test_rise_in_one_row_only_fails():
    with pytest.raises(RowError, match="rise at different places"):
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


# PLACEMENT RULES

def test_gate_at_the_contact_rule_builds():
    place(Row(row=0, items=[Slot("y", "y"), Gate("a", "a", space=rows.SLOT_GATE - rows.SIGNAL_GATE),
                            Slot("VSS", "VDD")], tracks={}))


def test_gate_inside_the_contact_rule_fails_with_the_rule():
    short = rows.SLOT_GATE - rows.SIGNAL_GATE - 0.005
    row = Row(row=0, items=[Slot("y", "y"), Gate("a", "a", space=short), Slot("VSS", "VDD")], tracks={})
    with pytest.raises(RowError, match=r"slot at 0\.255 and gate at 0\.505 are 0\.250 apart, under the 0\.255 of Cnt\.f"):
        place(row)


def test_break_inside_the_diffusion_space_fails_with_the_rule():
    row = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y"), Break(space=-0.005),
                            Slot("VSS", "VDD"), Gate("b", "b"), Slot("z", "z")], tracks={})
    with pytest.raises(RowError, match="Act.b"):
        place(row)


def test_row_wider_than_the_cell_fails():
    wide = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y", space=1.5)], tracks={"a": 1})
    with pytest.raises(RowError, match="wider than the cell"):
        build(wide, inverter(1, {"a": 1}))


# CONTACTS OUT OF THE CHANNEL

@pytest.mark.parametrize("row", [0, 1])
def test_wide_device_keeps_its_contacts_out_of_the_channel(row):
    spec = Row(row=row, items=[Slot("VSS", "VDD"), Gate("a", "a", wn=0.96, wp=1.24), Slot("y", "y")],
               tracks={"a": 2, "y": 1})
    builder = RowBuilder(Cell("probe", 4 * t.SITE_WIDTH), spec)
    builder.diffusion()
    for (index, kind), y in builder.pads.items():
        local = y if row == 0 else t.mirror(y)
        if kind == "n":
            assert local + rows.LANDING / 2 + rows.M1_SPACE <= rows.track_y(0, 0) - rows.TRACK_W / 2 + 1e-9
        else:
            assert local - rows.LANDING / 2 - rows.M1_SPACE >= rows.track_y(0, rows.TRACKS - 1) + rows.TRACK_W / 2 - 1e-9


def test_first_track_passes_over_the_slots_of_a_wide_device():
    lower = Row(row=0, items=[Slot("y", "y"), Gate("a", "a", wn=0.96, wp=1.24), Slot("VSS", "VDD"),
                              Gate("b", "b", space=0.1), Slot("z", "z")],
                tracks={"z": 0, "y": 1, "a": 2, "b": 1}, pins={"z": (0.1, 1.9)})
    build(lower, inverter(1, {"a": 1}), sites=5)


def test_device_too_narrow_for_a_contact_fails():
    lower = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a", wp=0.20), Slot("y", "y")], tracks={"a": 1, "y": 2})
    with pytest.raises(RowError, match="no room for a contact"):
        build(lower, inverter(1, {"a": 1}))


# PIN BARS

def test_track_is_narrow_but_its_pin_bar_is_full_width():
    lower = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y"), Gate("b", "b"),
                              Slot("VSS", "VDD")],
                tracks={"a": 1, "y": 2, "b": 1}, pins={"y": (1.0, 1.0 + t.PIN_MIN_SPAN)})
    cell = build(lower, inverter(1, {"a": 1}))
    y = rows.track_y(0, 2)
    assert (round(y - rows.TRACK_W / 2, 3), round(y + rows.TRACK_W / 2, 3)) in metal_boxes(cell, "Metal1.pin", 1.3)


# METAL2 AND POLY COLUMNS

def column_rows(net_x, lower_items, upper_items, **extra):
    lower = Row(row=0, items=lower_items, tracks={"a": 1}, rise={"y": net_x}, **extra)
    upper = Row(row=1, items=upper_items, tracks={"a": 1}, rise={"y": net_x}, **extra)
    return lower, upper


def test_column_through_two_slots_spans_the_rail_between_their_pmos_contacts():
    items = [Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y")]
    lower, upper = column_rows(0.9, items, items)
    cell = build(lower, upper)
    spans = metal_boxes(cell, "Metal2", 0.9)
    assert len(spans) == 1
    low, high = spans[0]
    assert t.PMOS_DIFF[0] < low < t.VDD_RAIL[0] and t.VDD_RAIL[1] < high < t.band("p", 1, "diff")[1]


def test_column_with_neither_slot_nor_track_fails():
    items = [Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y")]
    lower = Row(row=0, items=items, tracks={"a": 1}, rise={"z": 0.9})
    upper = Row(row=1, items=items, tracks={"a": 1}, rise={"z": 0.9})
    with pytest.raises(RowError, match="neither a slot nor a track"):
        build(lower, upper)


def poly_rows(space):
    def row(number):
        return Row(row=number, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y"), Break(space=space),
                                      Slot("VSS", "VDD"), Gate("c", "c"), Slot("z", "z")],
                   tracks={"a": 1, "c": 1, "y": 2, "z": 2, "b": 3}, poly={"b": 1.155 + space / 2})
    return row(0), row(1)


def test_poly_column_through_a_widened_break_opens_the_well_tie():
    lower, upper = poly_rows(0.06)
    cell = build(lower, upper, sites=6)
    x = lower.poly["b"]
    tie = [span for span in metal_boxes(cell, "Activ", x) if span[0] < t.ROW_HEIGHT < span[1]]
    assert tie == []
    assert any(y0 < t.VDD_RAIL[0] and y1 > t.VDD_RAIL[1] for y0, y1 in metal_boxes(cell, "GatPoly", x))


def test_poly_column_through_a_plain_break_fails_with_the_rule():
    lower, upper = poly_rows(0.0)
    with pytest.raises(RowError, match="Gat.d"):
        build(lower, upper, sites=6)


def shared_gate_rows(upper_gate="a", upper_tracks=None):
    lower = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y")],
                tracks={"a": 1, "y": 2}, poly={"a": 0.51})
    upper = Row(row=1, items=[Slot("VSS", "VDD"), Gate(upper_gate, upper_gate), Slot("z", "z")],
                tracks=upper_tracks if upper_tracks is not None else {"z": 2}, poly={"a": 0.51})
    return lower, upper


def test_gate_shared_by_both_rows_crosses_the_rail_without_a_break():
    lower, upper = shared_gate_rows()
    cell = build(lower, upper)
    poly = metal_boxes(cell, "GatPoly", 0.51)
    assert all(a[1] == b[0] for a, b in zip(poly, poly[1:]))
    assert poly[0][0] < t.NMOS_CHANNEL[1] and poly[-1][1] > t.band("n", 1)[0]
    assert [span for span in metal_boxes(cell, "Activ", 0.51) if span[0] < t.ROW_HEIGHT < span[1]] == []


def test_gate_fed_by_its_column_alone_has_no_contact():
    lower, upper = shared_gate_rows()
    cell = build(lower, upper)
    upper_half = [box for box in cell.region("Cont").each()
                  if box.bbox().left <= 510 <= box.bbox().right and box.bbox().bottom > t.ROW_HEIGHT * 1000]
    lower_half = [box for box in cell.region("Cont").each()
                  if box.bbox().left <= 510 <= box.bbox().right and box.bbox().top < t.ROW_HEIGHT * 1000]
    assert upper_half == [] and len(lower_half) == 1


def test_gate_of_the_column_on_a_track_keeps_its_contact():
    lower, upper = shared_gate_rows(upper_tracks={"z": 2, "a": 1})
    cell = build(lower, upper)
    upper_half = [box for box in cell.region("Cont").each()
                  if box.bbox().left <= 510 <= box.bbox().right and box.bbox().bottom > t.ROW_HEIGHT * 1000]
    assert len(upper_half) == 1


@pytest.mark.parametrize("track, apart", [(2, True), (3, False)])
def test_split_gate_fed_above_keeps_its_nmos_stub_clear_of_the_pmos_poly(track, apart):
    lower = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "b"), Slot("y", "y")],
                tracks={"a": track, "y": 1}, poly={"b": 0.51})
    upper = Row(row=1, items=[Slot("VSS", "VDD"), Gate("b", "b"), Slot("z", "z")],
                tracks={"b": 1, "z": 2}, poly={"b": 0.51})
    if apart:
        build(lower, upper)
    else:
        with pytest.raises(RowError, match="two gate stubs at x 0.51"):
            build(lower, upper)


def test_column_into_another_nets_gate_fails():
    lower, upper = shared_gate_rows(upper_gate="b", upper_tracks={"z": 2, "b": 1})
    with pytest.raises(RowError, match="runs into the PMOS gate of b"):
        build(lower, upper)


def twice_shared_rows(second="a"):
    lower = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "y"), Gate("a", "a"), Slot("VSS", "VDD")],
                tracks={"a": 1, "y": 2}, poly={"a": (0.51, 1.29)})
    upper = Row(row=1, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("z", "z"), Gate(second, second),
                              Slot("VSS", "VDD")],
                tracks={"z": 2}, poly={"a": (0.51, 1.29)})
    return lower, upper


def test_net_with_two_columns_crosses_at_both():
    cell = build(*twice_shared_rows())
    for x in (0.51, 1.29):
        poly = metal_boxes(cell, "GatPoly", x)
        assert all(a[1] == b[0] for a, b in zip(poly, poly[1:]))
        assert poly[0][0] < t.NMOS_CHANNEL[1] and poly[-1][1] > t.band("n", 1)[0]
        assert [span for span in metal_boxes(cell, "Activ", x) if span[0] < t.ROW_HEIGHT < span[1]] == []
    upper_contacts = [box for box in cell.region("Cont").each()
                      if box.bbox().bottom > t.ROW_HEIGHT * 1000 and box.bbox().left <= 1290 <= box.bbox().right]
    assert upper_contacts == []


def test_second_column_into_another_nets_gate_fails():
    with pytest.raises(RowError, match="column of a at x 1.29 runs into the PMOS gate of b"):
        build(*twice_shared_rows(second="b"))


@pytest.mark.parametrize("x, passes", [(EDGE := rows.EDGE_POLY + rows.GATE_L / 2, True), (EDGE - 0.005, False)])
def test_column_at_the_cell_side_and_just_past_it(x, passes):
    def row(number):
        return Row(row=number, items=[Slot("y", "y", space=0.185), Gate("a", "a"), Slot("VSS", "VDD")],
                   tracks={"y": 2, "a": 1, "b": 3}, poly={"b": x})
    if passes:
        cell = build(row(0), row(1))
        assert [span for span in metal_boxes(cell, "Activ", 0.01) if span[0] < t.ROW_HEIGHT < span[1]] == []
    else:
        with pytest.raises(RowError, match="within 0.09 of a cell side"):
            build(row(0), row(1))


# GATE LENGTH

def test_gate_of_the_least_length_keeps_the_old_pitch():
    assert rows.slot_to_gate(Slot("y", "y"), Gate("a", "a")) == rows.SIGNAL_GATE
    assert rows.slot_to_gate(Slot("VSS", "VDD"), Gate("a", "a")) == rows.SLOT_GATE


def test_long_gate_moves_its_neighbours_by_its_overhang():
    row = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a", length=0.93), Slot("y", "y")], tracks={})
    xs, _ = place(row)
    assert xs[1][0] - xs[0][0] == pytest.approx(rows.SLOT_GATE + 0.4)
    assert xs[2][0] - xs[1][0] == pytest.approx(rows.SLOT_GATE + 0.4)


def test_gate_a_little_longer_stays_at_the_signal_pitch():
    row = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a", length=0.23), Slot("y", "y")], tracks={})
    xs, _ = place(row)
    assert xs[1][0] - xs[0][0] == pytest.approx(rows.SLOT_GATE + 0.05)
    assert xs[2][0] - xs[1][0] == pytest.approx(rows.SIGNAL_GATE)


@pytest.mark.parametrize("short, passes", [(0.0, True), (0.005, False)])
def test_long_gate_at_the_contact_rule_and_just_inside(short, passes):
    space = -short      # a long gate already stands at the least distance beside a signal slot
    row = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a", length=0.53), Slot("y", "y", space=space)],
              tracks={})
    if passes:
        place(row)
    else:
        with pytest.raises(RowError, match=r"under the 0\.455 of Cnt\.f"):
            place(row)


@pytest.mark.parametrize("length, passes", [(0.13, True), (0.14, True), (0.12, False), (0.135, False)])
def test_gate_length_under_the_least_or_off_grid_fails(length, passes):
    row = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a", length=length, names=("MN", "MP")), Slot("y", "y")],
              tracks={})
    if passes:
        place(row)
    else:
        with pytest.raises(RowError, match="gate MN/MP has length"):
            place(row)


def test_long_gate_is_drawn_at_its_length():
    lower = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a", length=0.93), Slot("y", "y")],
                tracks={"a": 1, "y": 2})
    cell = build(lower, inverter(1, {"a": 1, "y": 2}))
    x = place(lower)[0][1][0]
    cell.merge()
    channel = cell.region("GatPoly") & cell.region("Activ")
    widths = sorted(round(box.bbox().width() / 1000, 3) for box in channel.each()
                    if box.bbox().left <= x * 1000 <= box.bbox().right)
    assert widths == [0.93, 0.93]


# BARE SERIES NODES

def stack(row, **tracks):
    return Row(row=row, items=[Slot("y", "y"), Gate("a", "a"), Slot("ns", "ps", space=-0.135),
                               Gate("b", "b", space=-0.135), Slot("VSS", "VDD")],
               tracks={"y": 0, "a": 1, "b": 2, **tracks})


def contacts_at(cell, x):
    return [box for box in cell.region("Cont").each() if box.bbox().left <= x * 1000 <= box.bbox().right
            and t.NMOS_DIFF[0] * 1000 <= box.bbox().bottom and box.bbox().top <= t.PMOS_DIFF[1] * 1000]


def test_inner_node_of_a_stack_is_bare_diffusion():
    lower = stack(0)
    cell = build(lower, inverter(1, {"a": 1, "y": 2}))
    x = place(lower)[0][2][0]
    assert contacts_at(cell, x) == []
    assert RowBuilder(Cell("probe", 4 * t.SITE_WIDTH), lower).bare == {"ns", "ps"}


def test_inner_node_given_a_track_keeps_its_contacts():
    lower = stack(0, ns=3, ps=3)
    builder = RowBuilder(Cell("probe", 4 * t.SITE_WIDTH), lower)
    assert builder.bare == set()


def test_lone_net_at_the_row_end_still_needs_a_track():
    lower = Row(row=0, items=[Slot("VSS", "VDD"), Gate("a", "a"), Slot("y", "z")], tracks={"a": 1})
    with pytest.raises(RowError, match="net y has no track"):
        build(lower, inverter(1, {"a": 1}))


# P+ BRIDGES

def bridge_rows(bridges, left=None, right_slot=None, sites=9):
    """Two inverter pairs in each row whose outputs y and z are bridged across the rail."""
    def row(number):
        items = [Slot("y", "y", at=left), Gate("a", "a"), Slot("VSS", "VDD"), Gate("b", "b"),
                 Slot("z", "z", at=right_slot)]
        return Row(row=number, items=items, tracks={"a": 1, "b": 1, "y": 2, "z": 2}, bridge=bridges)
    return row(0), row(1), sites


def build_bridges(bridges, left=None, right_slot=None, sites=9):
    lower, upper, sites = bridge_rows(bridges, left, right_slot, sites)
    return build(lower, upper, sites=sites)


def test_bridged_inner_node_needs_no_contact():
    def row(number):
        items = [Slot("VSS", "VDD"), Gate("a", "a"), Slot("k", "m"), Gate("b", "b"), Slot("y", "y")]
        return Row(row=number, items=items, tracks={"a": 1, "b": 2, "y": 3}, bridge={"m": (0.825, 0.975)})
    lower, upper = row(0), row(1)
    builders = build_rows(Cell("t", 9 * t.SITE_WIDTH), lower, upper)
    assert all(builder.bare == {"k", "m"} for builder in builders)
    assert all((2, "p") not in builder.pads for builder in builders)


def test_template_bridge_limits():
    assert t.TIE_GAP == pytest.approx(0.36)
    assert t.BRIDGE_PSD_APART == pytest.approx(0.695)
    assert t.BRIDGE_SIDE == pytest.approx(0.53)
    assert t.BRIDGE_APART == pytest.approx(1.055)


def test_bridge_joins_both_pmos_bands_through_the_tie():
    cell = build_bridges({"y": (0.53, 0.68)}, left=0.53)
    active = metal_boxes(cell, "Activ", 0.6)
    assert any(y0 <= t.PMOS_CHANNEL[1] and y1 >= t.mirror(t.PMOS_CHANNEL[1]) for y0, y1 in active)
    tie = [box for box in metal_boxes(cell, "Activ", 0.6) if box[0] > t.PMOS_CHANNEL[1] and box[1] < t.mirror(t.PMOS_CHANNEL[1])]
    assert tie == []
    assert well_tie_openings(bridge_rows({"y": (0.53, 0.68)})[0]) == [(0.32, 0.89)]


@pytest.mark.parametrize("x0, passes", [(0.53, True), (0.525, False)])
def test_bridge_at_the_left_limit_and_just_inside(x0, passes):
    if passes:
        build_bridges({"y": (x0, x0 + 0.15)}, left=0.53)
    else:
        with pytest.raises(RowError, match="within 0.53 of a cell side"):
            build_bridges({"y": (x0, x0 + 0.15)}, left=0.53)


@pytest.mark.parametrize("x1, passes", [(3.79, True), (3.795, False)])
def test_bridge_at_the_right_limit_and_just_inside(x1, passes):
    # nine sites end at 4.32, and the bridge is the right half of z's slot
    bridges = {"z": (round(x1 - 0.15, 3), round(x1, 3))}
    if passes:
        build_bridges(bridges, left=0.53, right_slot=round(x1 - 0.15, 3))
    else:
        with pytest.raises(RowError, match="within 0.53 of a cell side"):
            build_bridges(bridges, left=0.53, right_slot=round(x1 - 0.15, 3))


@pytest.mark.parametrize("gap, passes", [(1.055, True), (1.05, False)])
def test_two_bridges_at_the_least_distance_and_just_inside(gap, passes):
    # each bridge is the facing half of its slot
    z0 = round(0.68 + gap, 3)
    bridges = {"y": (0.53, 0.68), "z": (z0, round(z0 + 0.15, 3))}
    if passes:
        build_bridges(bridges, left=0.53, right_slot=round(z0 + 0.15, 3))
    else:
        with pytest.raises(RowError, match="under the 1.055 that pSD.l needs"):
            build_bridges(bridges, left=0.53, right_slot=round(z0 + 0.15, 3))


@pytest.mark.parametrize("width, passes", [(0.15, True), (0.145, False)])
def test_bridge_at_the_least_width_and_just_under(width, passes):
    bridges = {"y": (0.53, round(0.53 + width, 3))}
    if passes:
        build_bridges(bridges, left=0.53)
    else:
        with pytest.raises(RowError, match="under the 0.15 of Act.a"):
            build_bridges(bridges, left=0.53)


def test_bridge_off_its_slot_fails():
    with pytest.raises(RowError, match="finds no PMOS slot of y"):
        build_bridges({"y": (0.60, 0.75)}, left=0.53)


@pytest.mark.parametrize("x0, passes", [(0.57, True), (0.575, False)])
def test_bridge_at_the_gate_end_space_and_just_inside(x0, passes):
    # the gate stands at the least pitch beside y, so its poly starts at 0.79
    def row(number):
        items = [Slot("y", "y", at=0.60), Gate("a", "a", space=-0.135), Slot("VSS", "VDD")]
        return Row(row=number, items=items, tracks={"a": 1, "y": 2}, bridge={"y": (x0, round(x0 + 0.15, 3))})
    if passes:
        build(row(0), row(1), sites=4)
    else:
        with pytest.raises(RowError, match="within 0.07 of the gate end"):
            build(row(0), row(1), sites=4)


def test_bridge_on_another_nets_slot_fails():
    with pytest.raises(RowError, match="finds no PMOS slot of q"):
        build_bridges({"q": (0.53, 0.68)}, left=0.53)


def test_rows_with_different_bridges_fail():
    lower, upper, sites = bridge_rows({"y": (0.53, 0.68)}, left=0.53)
    upper.bridge = {}
    with pytest.raises(RowError, match="different bridges"):
        build(lower, upper, sites=sites)


def test_tie_openings_closer_than_the_least_tie_merge():
    assert t.TIE_PIECE == pytest.approx(0.41)
    row = Row(row=0, items=[Slot("y", "y")], tracks={}, poly={"a": 1.0}, bridge={"y": (1.75, 1.90)})
    # the column's opening ends at 1.135 and the bridge's starts at 1.54: 0.405 of tie between
    assert well_tie_openings(row) == [(0.865, 2.11)]
    row.bridge = {"y": (1.755, 1.905)}
    assert well_tie_openings(row) == [(0.865, 1.135), (1.545, 2.115)]


@pytest.mark.parametrize("start, kept", [(0.41, True), (0.405, False)])
def test_tie_stub_at_a_side_holds_act_d_or_runs_out(start, kept):
    cell = Cell("probe", 4 * t.SITE_WIDTH)
    frame(cell, skip_well_tie=[(start, 1.2)])
    tie = [box for box in metal_boxes(cell, "Activ", 0.1) if box[0] < t.ROW_HEIGHT < box[1]]
    assert tie == ([t.WELL_TIE_ACT] if kept else [])


@pytest.mark.parametrize("second, passes", [(1.41, True), (1.405, False)])
def test_tie_piece_between_openings_at_act_d_and_just_under(second, passes):
    cell = Cell("probe", 6 * t.SITE_WIDTH)
    if passes:
        frame(cell, skip_well_tie=[(0.6, 1.0), (second, 1.8)])
    else:
        with pytest.raises(ValueError, match="under the 0.41 that Act.d needs"):
            frame(cell, skip_well_tie=[(0.6, 1.0), (second, 1.8)])


# NOTCHES BETWEEN LANDINGS

def landing_builder(rects):
    cell = Cell("probe", 4 * t.SITE_WIDTH)
    builder = RowBuilder(cell, inverter(0, {"a": 1, "y": 2}))
    builder.m1 = list(rects)
    return builder


def landing(x0, x1, net="a", track=1):
    y = rows.track_y(0, track)
    return (x0, x1, y - rows.TRACK_W / 2, y + rows.TRACK_W / 2, net)


@pytest.mark.parametrize("gap, filled", [(rows.M1_SPACE - 0.005, True), (rows.M1_SPACE, False)])
def test_landings_of_one_net_closer_than_the_metal1_space_are_joined(gap, filled):
    builder = landing_builder([landing(0.5, 0.76), landing(0.76 + gap, 1.05)])
    fill = builder._notch_fill()
    assert fill == ([(0.76, round(0.76 + gap, 3)) + landing(0, 0)[2:]] if filled else [])


def test_landings_of_two_nets_or_a_narrow_wire_are_left_alone():
    y = rows.track_y(0, 1)
    wire = (0.76, 0.9, y - rows.WIRE_W / 2, y + rows.WIRE_W / 2, "a")
    builder = landing_builder([landing(0.5, 0.76), landing(0.9, 1.05, net="b"), wire])
    assert builder._notch_fill() == []
