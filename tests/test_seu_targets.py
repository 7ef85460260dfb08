from pathlib import Path

import pytest

from hardcells.seu import targets
from hardcells.seu.strike import NMOS, PMOS, PROTECTIVE_SHARE, Drain
from hardcells.seu.targets import NetlistError

CASES = Path(__file__).resolve().parent / "cases" / "seu"
VDD = 1.2
HIGH, LOW = VDD, 0.0


def cell(name, subckt):
    return targets.read_cell((CASES / name).read_text(), subckt)


# NETLIST
def test_latch_is_read_with_continuation_lines_and_capacitors():
    latch = cell("latch.spice", "latch")
    assert latch.ports == ("D", "G", "Q", "VDD", "VSS")
    assert len(latch.devices) == 12
    assert latch.devices[-1].drain == "Q" and latch.devices[-1].source == "VDD"
    assert latch.drain_kinds("s") == {NMOS, PMOS}
    assert latch.drain_kinds("gb") == {NMOS, PMOS}


def test_resistor_is_refused():
    with pytest.raises(NetlistError, match="neither a transistor nor a capacitor"):
        cell("resistor.spice", "odd")


def test_unclosed_or_missing_subckt_is_refused():
    with pytest.raises(NetlistError, match="no complete"):
        cell("open.spice", "open")
    with pytest.raises(NetlistError, match="no complete"):
        cell("latch.spice", "nolatch")


def test_other_device_is_refused():
    text = ".subckt odd A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nfet w=1u\n.ends\n"
    with pytest.raises(NetlistError, match="not a MOS"):
        targets.read_cell(text, "odd")


def test_net_that_ngspice_cannot_reach_is_refused():
    text = ".subckt odd A Y VDD VSS\nX1 Y#1 A VSS VSS sg13_lv_nmos w=1u\n.ends\n"
    with pytest.raises(NetlistError, match="cannot name"):
        targets.read_cell(text, "odd")


# LEVELS
@pytest.mark.parametrize("volts, expected", [
    (0.8 * VDD, 1), (0.8 * VDD - 1e-6, None), (0.2 * VDD, 0), (0.2 * VDD + 1e-6, None), (1.37, 1), (-0.2, 0),
])
def test_level_edges(volts, expected):
    assert targets.level(volts, VDD) == expected


def test_sensitive_kinds_follow_the_level_and_the_drains():
    latch = cell("latch.spice", "latch")
    assert targets.sensitive_kinds(latch, "s", HIGH, VDD) == [NMOS]
    assert targets.sensitive_kinds(latch, "s", LOW, VDD) == [PMOS]
    assert targets.sensitive_kinds(latch, "s", VDD / 2, VDD) == [NMOS, PMOS]
    only_nmos = targets.read_cell(".subckt one A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=1u\n.ends\n", "one")
    assert targets.sensitive_kinds(only_nmos, "Y", LOW, VDD) == []


# HOLDING LATCH
def latch_values(gate, stored):
    values = {"G": gate * VDD, "gb": (1 - gate) * VDD, "D": (1 - stored) * VDD, "s": stored * VDD,
              "sb": (1 - stored) * VDD, "f": stored * VDD, "Q": stored * VDD, "VDD": VDD, "VSS": 0.0}
    if gate:  # transparent: the latch follows D
        values |= {"s": values["D"], "sb": VDD - values["D"], "f": values["D"], "Q": values["D"]}
    return values


def test_closed_loop_holds_and_open_one_does_not():
    latch = cell("latch.spice", "latch")
    assert targets.holding_nets(latch, latch_values(0, 1), VDD, ("D", "G")) == ["s", "sb", "f"]
    assert targets.holding_nets(latch, latch_values(1, 1), VDD, ("D", "G")) == []


def test_region_that_holds_an_input_holds_nothing():
    # With both switches on, D drives the loop.
    latch = cell("latch.spice", "latch")
    values = latch_values(0, 1) | {"gb": 0.0}
    assert targets.holding_nets(latch, values, VDD, ("D", "G")) == []


def test_singles_leave_out_inputs_and_supplies():
    latch = cell("latch.spice", "latch")
    found = targets.singles(latch, "g0_q1", latch_values(0, 1), VDD, ("D", "G"))
    struck = [(target.drains[0].net, target.drains[0].kind) for target in found]
    assert struck == [("Q", NMOS), ("gb", NMOS), ("s", NMOS), ("sb", PMOS), ("f", NMOS)]
    assert {target.kind for target in found} == {"single"}


# DICE RING
RING = {"a": LOW, "b": HIGH, "c": LOW, "d": HIGH, "VDD": VDD, "VSS": 0.0}


def test_ring_pairs_hold_the_mixed_pairs_and_no_pair_on_one_net():
    ring = cell("dice_ring.spice", "ring")
    assert targets.holding_nets(ring, RING, VDD, ()) == ["a", "b", "c", "d"]
    found = targets.pairs(ring, "q0", RING, VDD, ())
    struck = {tuple((drain.net, drain.kind) for drain in target.drains) for target in found}
    assert struck == {
        (("a", PMOS), ("b", NMOS)), (("a", PMOS), ("c", PMOS)), (("a", PMOS), ("d", NMOS)),
        (("b", NMOS), ("c", PMOS)), (("b", NMOS), ("d", NMOS)), (("c", PMOS), ("d", NMOS)),
    }
    assert all(target.drains[0].net != target.drains[1].net for target in found)
    assert all(drain.share == 1.0 for target in found for drain in target.drains)


def test_ring_node_between_the_rails_has_both_drains_but_no_pair_with_itself():
    ring = cell("dice_ring.spice", "ring")
    values = RING | {"a": VDD / 2}
    found = targets.pairs(ring, "q0", values, VDD, ())
    assert (Drain("a", NMOS), Drain("a", PMOS)) not in [target.drains for target in found]
    assert len(found) == 5 * 4 // 2 - 1


def test_ring_protective_pairs_take_the_share_on_the_pmos_drain():
    ring = cell("dice_ring.spice", "ring")
    found = targets.protective(ring, "q0", RING, VDD, ())
    assert [target.drains for target in found] == [
        (Drain(net, NMOS), Drain(net, PMOS, PROTECTIVE_SHARE)) for net in "abcd"]


def test_every_target_of_the_ring():
    ring = cell("dice_ring.spice", "ring")
    kinds = [target.kind for target in targets.every(ring, "q0", RING, VDD, ())]
    assert kinds.count("single") == 4 and kinds.count("pair") == 6 and kinds.count("protective") == 4


def test_drain_kind_is_checked():
    with pytest.raises(ValueError):
        Drain("a", "nfet")


# LOOPS WRITTEN FROM OUTSIDE
def clocked_values(gate, stored):
    """Levels of the clocked-inverter latch; while G is high it follows D, here at the complement."""
    value = (1 - stored) if gate else stored
    level = {"G": gate, "gb": 1 - gate, "D": 1 - stored, "dn": stored, "s": value, "sb": 1 - value, "Q": value}
    values = {net: state * VDD for net, state in level.items()} | {"VDD": VDD, "VSS": 0.0}
    values["kp"] = VDD if not gate else values["s"]
    values["kn"] = 0.0 if not gate else values["s"]
    return values


def test_clocked_inverter_loop_holds_only_while_its_clock_devices_are_on():
    latch = cell("clocked_latch.spice", "clatch")
    held = targets.holding_nets(latch, clocked_values(0, 1), VDD, ("D", "G"))
    assert set(held) >= {"s", "sb"}
    # Transparent: the loop is still closed through the data devices, but s reaches a supply through
    # the input switch and the input inverter, every one of them gated from outside the loop.
    assert targets.holding_nets(latch, clocked_values(1, 1), VDD, ("D", "G")) == []


def celement_values(a, b, stored):
    yb = (1 - a) if a == b else 1 - stored
    level = {"A": a, "B": b, "yb": yb, "k": 1 - yb, "Y": 1 - yb,
             "pstack": 1 if not b else yb, "nstack": 0 if b else yb}
    return {net: state * VDD for net, state in level.items()} | {"VDD": VDD, "VSS": 0.0}


def test_celement_holds_while_its_inputs_differ():
    celem = cell("celement.spice", "celem")
    assert targets.holding_nets(celem, celement_values(1, 0, 0), VDD, ("A", "B")) == ["yb", "nstack", "k"]
    assert targets.holding_nets(celem, celement_values(0, 1, 1), VDD, ("A", "B")) == ["pstack", "yb", "k"]


@pytest.mark.parametrize("level", [0, 1])
def test_celement_with_equal_inputs_is_driven_not_holding(level):
    celem = cell("celement.spice", "celem")
    assert targets.holding_nets(celem, celement_values(level, level, 1 - level), VDD, ("A", "B")) == []


def test_nets_that_differ_only_in_case_are_refused():
    text = ".subckt odd D Y VDD VSS\nX1 Y d VSS VSS sg13_lv_nmos w=1u\nX2 d D VSS VSS sg13_lv_nmos w=1u\n.ends\n"
    with pytest.raises(NetlistError, match="only in case"):
        targets.read_cell(text, "odd")
