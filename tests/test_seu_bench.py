import shutil
from pathlib import Path

import pytest

from hardcells.characterise.conditions import Corner
from hardcells.characterise.spice import corner_lines
from hardcells.seu import bisection
from hardcells.seu.bench import Strikes
from hardcells.seu.session import SPICEINIT, Session, SimulationError
from hardcells.seu.states import Kind, State
from hardcells.seu.strike import NMOS, PMOS, Drain
from hardcells.seu.targets import holding_nets, read_cell

CASES = Path(__file__).resolve().parent / "cases" / "seu"
CORNER = Corner("tt_1p20V_27C", "tt", 1.2, 27.0)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not SPICEINIT.exists(),
                                reason="needs ngspice and the kit's models")


def latch_state(stored, written=None):
    written = stored if written is None else written
    return State(f"g0_q{stored}", stored, (("G", 1), ("D", written)), (("G", 0.3e-9, 0), ("D", 0.7e-9, 1 - written)))


LATCH = Kind(("G", "D"), "Q", (latch_state(0), latch_state(1)))


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    header = folder / "header.spice"
    header.write_text("\n".join([*corner_lines(CORNER), f".param vdd={CORNER.vdd:g}"]) + "\n")
    netlist = CASES / "latch.spice"
    strikes = Strikes(read_cell(netlist.read_text(), "latch"), LATCH, str(header), str(netlist), CORNER.vdd, CORNER.name)
    state = LATCH.states[1]
    session, values = strikes.start(folder / "session", state, strikes.written(folder / "write", state))
    yield strikes, state, session, values
    session.close()


def test_state_holds_with_its_loop(latch):
    strikes, state, session, values = latch
    assert values["Q"] > 0.9 * CORNER.vdd and values["s"] > 0.9 * CORNER.vdd and values["sb"] < 0.1 * CORNER.vdd
    assert holding_nets(strikes.cell, values, CORNER.vdd, LATCH.inputs) == ["s", "sb", "f"]


def test_small_strike_passes_and_large_one_upsets(latch):
    strikes, state, session, values = latch
    held = holding_nets(strikes.cell, values, CORNER.vdd, LATCH.inputs)
    small = strikes.strike(session, state, values, held, (Drain("s", NMOS),), 1.0)
    large = strikes.strike(session, state, values, held, (Drain("s", NMOS),), 200.0)
    assert not small.upset and large.upset
    assert not small.latent and not large.latent


def test_wrong_polarity_never_upsets(latch):
    strikes, state, session, values = latch
    held = holding_nets(strikes.cell, values, CORNER.vdd, LATCH.inputs)
    assert not strikes.strike(session, state, values, held, (Drain("s", PMOS),), 200.0).upset


def test_injected_charge_against_nominal(latch):
    strikes, state, session, values = latch
    held = holding_nets(strikes.cell, values, CORNER.vdd, LATCH.inputs)
    outcome = strikes.strike(session, state, values, held, (Drain("s", NMOS), Drain("sb", PMOS, 0.5)), 20.0)
    assert outcome.nominal_fc == (20.0, 10.0)
    assert outcome.integral_error < 0.01
    assert outcome.injected_fc[0] == pytest.approx(20.0, rel=0.01)
    assert outcome.injected_fc[1] == pytest.approx(10.0, rel=0.01)


def test_critical_charge_of_the_storage_node(latch):
    strikes, state, session, values = latch
    held = holding_nets(strikes.cell, values, CORNER.vdd, LATCH.inputs)
    found = bisection.find(lambda charge: strikes.strike(session, state, values, held, (Drain("s", NMOS),), charge))
    assert found.charge_fc is not None and 1.0 < found.charge_fc < 200.0
    assert [outcome.upset for outcome in found.runs][0]


def test_state_that_is_not_written_fails(latch, tmp_path):
    strikes = latch[0]
    with pytest.raises(SimulationError, match="not 1"):
        strikes.written(tmp_path / "write", latch_state(1, written=0))


# SESSION
def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        Session(tmp_path / "garbled", "* garbled\nxdut a b nosuchcell\n.end\n").command(["tran 1n 10n"])


def test_measure_of_a_missing_node_fails(latch):
    session = latch[2]
    with pytest.raises(SimulationError):
        session.command(["meas tran nothing find v(nosuchnode) at=1e-10"])


def test_missing_value_fails(latch):
    strikes, state, session, values = latch
    with pytest.raises(SimulationError, match="printed no"):
        strikes.levels(type("Quiet", (), {"command": lambda self, lines: {}, "folder": session.folder})(), 1e-10)


def test_stopped_ngspice_fails(tmp_path):
    deck = (CASES / "latch.spice").read_text()
    session = Session(tmp_path / "stopped", f"* stopped\n{deck}\nvx x 0 1\nrx x 0 1k\n.end\n")
    session.process.kill()
    session.process.wait()
    with pytest.raises(SimulationError):
        session.command(["tran 1n 10n"])
    session.close()


def test_operating_point_that_leaves_the_written_level_fails(latch, tmp_path):
    # The feedback node is seeded at the wrong rail; the loop pulls it back to the stored value.
    strikes, state = latch[0], latch[1]
    written = strikes.written(tmp_path / "write", state)
    written["f"] = 0.0
    with pytest.raises(SimulationError, match="f of the holding latch left the level"):
        strikes.start(tmp_path / "start", state, written)
