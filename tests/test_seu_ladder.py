import io
import json
from pathlib import Path

import pytest

from hardcells.characterise.conditions import Corner
from hardcells.characterise.spice import corner_lines
from hardcells.seu import ladder
from hardcells.seu.bench import Strikes
from hardcells.seu.ladder import LADDER_FC, LadderError
from hardcells.seu.session import MARK, Session, SimulationError
from hardcells.seu.states import latch
from hardcells.seu.strike import NMOS, PMOS, Drain, Outcome
from hardcells.seu.targets import holding_nets, read_cell

CASES = Path(__file__).resolve().parent / "cases" / "seu"
BAND = CASES / "ladder_band.json"
NETLIST = CASES / "latch.spice"
CORNER = Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
LATCH = latch(gate="G")


def outcome(charge_fc, upset, latent=False):
    return Outcome(charge_fc=charge_fc, upset=upset, latent=latent, injected_fc=(charge_fc * 1.002,), nominal_fc=(charge_fc,))


def band(charge_fc):
    return 60.0 <= charge_fc <= 80.0


def edited(tmp_path, change):
    recorded = json.loads(BAND.read_text())
    change(recorded)
    path = tmp_path / "ladder.json"
    path.write_text(json.dumps(recorded))
    return path


def set_strike(target, rung, **values):
    return lambda recorded: recorded["targets"][target]["strikes"][rung].update(values)


# LATCH STATES
def test_latch_states_write_then_hold():
    kind = latch()
    assert kind.inputs == ("GATE", "D") and kind.output == "Q"
    assert [state.name for state in kind.states] == ["g0_q0", "g0_q1"]
    for stored, state in enumerate(kind.states):
        assert state.stored == stored
        assert dict(state.start) == {"GATE": 1, "D": stored}
        assert state.final("GATE") == 0 and state.final("D") == 1 - stored
        falls = [time for pin, time, _ in state.edges if pin == "GATE"]
        moves = [time for pin, time, _ in state.edges if pin == "D"]
        assert len(falls) == 1 and len(moves) == 1 and falls[0] < moves[0]


# THE LADDER
def test_ladder_is_the_nine_charges():
    assert LADDER_FC == (5.0, 10.0, 20.0, 40.0, 60.0, 80.0, 100.0, 150.0, 200.0)
    struck = []
    ladder.climb(lambda charge: struck.append(charge) or outcome(charge, False))
    assert struck == [5.0, 10.0, 20.0, 40.0, 60.0, 80.0, 100.0, 150.0, 200.0]


def test_band_is_counted_by_the_loop():
    outcomes = ladder.climb(lambda charge: outcome(charge, band(charge)))
    assert [found.charge_fc for found in outcomes if found.upset] == [60.0, 80.0]
    assert not outcomes[-1].upset


def test_ladder_goes_on_after_an_upset():
    outcomes = ladder.climb(lambda charge: outcome(charge, True))
    assert len(outcomes) == len(LADDER_FC) and all(found.upset for found in outcomes)


@pytest.mark.parametrize("answer", [
    lambda charge: None,
    lambda charge: outcome(charge + 0.5, False),
    lambda charge: Outcome(charge, None, False, (charge,), (charge,)),
    lambda charge: Outcome(charge, False, "no", (charge,), (charge,)),
    lambda charge: Outcome(charge, False, False, (charge, charge), (charge, charge)),
])
def test_strike_that_answers_wrongly_fails(answer):
    with pytest.raises(LadderError):
        ladder.climb(answer)


# EVERY TARGET, WITH A SCRIPTED STRIKE
def standing(state):
    stored, vdd = state.stored, CORNER.vdd
    levels = {"G": 0, "gb": 1, "D": 1 - stored, "s": stored, "sb": 1 - stored, "f": stored, "Q": stored, "VDD": 1, "VSS": 0}
    return {net: level * vdd for net, level in levels.items()}


class Closed:
    def close(self):
        pass


class Scripted(Strikes):
    """The latch with its states taken as written and every strike answered by rule(state, drain, charge)."""

    def written(self, folder, state):
        return standing(state)

    def start(self, folder, state, written):
        return Closed(), written

    def strike(self, session, state, values, held, drains, charge_fc):
        assert held == holding_nets(self.cell, standing(state), self.vdd, self.kind.inputs)
        return self.rule(state.name, drains[0], charge_fc)


def scripted(rule):
    strikes = Scripted(read_cell(NETLIST.read_text(), "latch"), LATCH, "header.spice", str(NETLIST), CORNER.vdd, CORNER.name)
    strikes.rule = rule
    return strikes


def test_band_is_counted_by_the_run(tmp_path):
    def rule(state, drain, charge):
        if (state, drain) == ("g0_q1", Drain("s", NMOS)):
            return outcome(charge, band(charge))
        return outcome(charge, False, latent=(state, drain) == ("g0_q0", Drain("f", PMOS)) and charge >= 100.0)

    ladder.write(ladder.run(scripted(rule), tmp_path / "runs", 2), tmp_path / "ladder.json")
    found = ladder.figures(ladder.read(tmp_path / "ladder.json"))
    assert found["upsets"] == 2
    assert found["strikes"] == 2 * 10 * len(LADDER_FC)
    assert found["latent_flips"] == 1
    assert found["charge_integral"] == pytest.approx(0.2)


def test_run_strikes_both_drains_of_every_net_but_supplies_and_inputs(tmp_path):
    output = ladder.run(scripted(lambda state, drain, charge: outcome(charge, False)), tmp_path / "runs", 2)
    struck = sorted((target["state"], target["net"], target["kind"]) for target in output["targets"])
    nets = ("Q", "gb", "s", "sb", "f")
    assert struck == sorted((state, net, kind) for state in ("g0_q0", "g0_q1") for net in nets for kind in (NMOS, PMOS))
    assert all([strike["charge_fc"] for strike in target["strikes"]] == list(LADDER_FC) for target in output["targets"])


def test_failed_strike_stops_the_run(tmp_path):
    def rule(state, drain, charge):
        if drain == Drain("sb", PMOS) and charge == 60.0:
            raise SimulationError("ngspice printed no w0")
        return outcome(charge, False)

    with pytest.raises(SimulationError, match="printed no w0"):
        ladder.run(scripted(rule), tmp_path / "runs", 2)


# RECORDED FILE
def test_band_is_counted_from_the_recorded_file():
    found = ladder.figures(ladder.read(BAND))
    assert found["upsets"] == 2
    assert found["strikes"] == 4 * len(LADDER_FC)
    assert found["latent_flips"] == 1
    assert found["charge_integral"] == pytest.approx(0.4)
    assert ladder.lines(ladder.read(BAND))[0] == "upsets = 2"


def test_simulations_at_the_limits_are_read(tmp_path):
    ladder.read(edited(tmp_path, set_strike(0, 3, simulations=3, slow=True)))


@pytest.mark.parametrize("change, says", [
    (lambda recorded: recorded["ladder_fc"].__setitem__(-1, 200.0001), "ladder_fc"),
    (lambda recorded: recorded["targets"][0]["strikes"].pop(), "one a rung"),
    (lambda recorded: recorded["targets"][0]["strikes"].append(recorded["targets"][0]["strikes"][-1]), "one a rung"),
    (set_strike(0, 8, charge_fc=200.0001, nominal_fc=200.0001), "not the ladder's"),
    (set_strike(0, 4, upset="yes"), "neither true nor false"),
    (set_strike(0, 4, latent=True), "cannot also leave"),
    (set_strike(0, 4, nominal_fc=60.0001), "differs from"),
    (set_strike(0, 4, injected_fc=None), "not a number"),
    (set_strike(0, 4, simulations=0), "simulations"),
    (set_strike(0, 4, simulations=4, slow=True), "simulations"),
    (set_strike(0, 4, simulations=2), "slow is False"),
    (lambda recorded: recorded["targets"][0]["strikes"][4].pop("upset"), "has no upset"),
    (lambda recorded: recorded["targets"][0].update(kind="both"), "neither nmos nor pmos"),
    (lambda recorded: recorded["targets"].append(recorded["targets"][0]), "listed twice"),
    (lambda recorded: recorded.update(targets=[]), "not a list of targets"),
    (lambda recorded: recorded.pop("corner"), "has no corner"),
])
def test_garbled_file_fails(tmp_path, change, says):
    with pytest.raises(LadderError, match=says):
        ladder.read(edited(tmp_path, change))


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(LadderError, match="does not exist"):
        ladder.read(tmp_path / "ladder.json")
    (tmp_path / "ladder.json").write_text(BAND.read_text()[:-40])
    with pytest.raises(LadderError, match="not JSON"):
        ladder.read(tmp_path / "ladder.json")


@pytest.mark.parametrize("injected, percent", [(60.6, 1.0), (59.4, 1.0), (60.0, 0.0), (60.61, 1.0167)])
def test_error_against_nominal(injected, percent):
    assert ladder.error_pct({"injected_fc": injected, "nominal_fc": 60.0}) == pytest.approx(percent, abs=1e-4)


# NGSPICE OUTPUT
def replying(folder, outputs):
    """A session whose ngspice answers each command list with the next of the outputs."""
    session = Session.__new__(Session)
    session.folder, session.runs, session.log = Path(folder), 0, io.StringIO()
    lines = [line for output in outputs for line in [*output, MARK]]
    session.process = type("Process", (), {"stdin": io.StringIO(), "stdout": iter(f"{line}\n" for line in lines)})()
    return session


def latch_strikes():
    return Strikes(read_cell(NETLIST.read_text(), "latch"), LATCH, "header.spice", str(NETLIST), CORNER.vdd, CORNER.name)


def strike_with(session):
    strikes, state = latch_strikes(), LATCH.states[1]
    values = standing(state)
    held = holding_nets(strikes.cell, values, strikes.vdd, LATCH.inputs)
    return lambda charge: strikes.strike(session, state, values, held, (Drain("s", NMOS),), charge)


def test_missing_value_fails(tmp_path):
    quiet = type("Quiet", (), {"command": lambda self, lines: {}, "folder": tmp_path})()
    with pytest.raises(SimulationError, match="printed no w0"):
        ladder.climb(strike_with(quiet))


@pytest.mark.parametrize("reading, says", [
    (["w0 = 1.2.3"], "cannot read"),
    (["Error: no such vector w0"], "no such vector"),
    (["w0 = 1.2", "w1 = 1.2", "w2 = 0", "w3 = 1.2", "e0 = 1.2", "e1 = 1.2", "e2 = 0", "e3 = 1.2"], "printed no q0"),
])
def test_garbled_reading_fails(tmp_path, reading, says):
    session = replying(tmp_path, [[], reading, []])
    with pytest.raises(SimulationError, match=says):
        ladder.climb(strike_with(session))


def test_ngspice_that_ends_early_fails(tmp_path):
    session = replying(tmp_path, [[]])
    with pytest.raises(SimulationError, match="ended before"):
        ladder.climb(strike_with(session))


# REAL STRIKES
@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("corner") / "header.spice"
    path.write_text("\n".join([*corner_lines(CORNER), f".param vdd={CORNER.vdd:g}"]) + "\n")
    return path


def test_injected_charge_at_one_rung_within_one_percent(header, tmp_path):
    strikes = Strikes(read_cell(NETLIST.read_text(), "latch"), LATCH, str(header), str(NETLIST), CORNER.vdd, CORNER.name)
    state = LATCH.states[1]
    session, values = strikes.start(tmp_path / "session", state, strikes.written(tmp_path / "write", state))
    try:
        held = holding_nets(strikes.cell, values, strikes.vdd, LATCH.inputs)
        found = ladder.checked(strikes.strike(session, state, values, held, (Drain("s", NMOS),), LADDER_FC[4]), LADDER_FC[4])
    finally:
        session.close()
    strike = ladder.entry(found)
    assert strike["nominal_fc"] == 60.0
    assert ladder.error_pct(strike) < 1.0
    assert found.upset


def signoff_environment(monkeypatch, header, netlist, folder):
    folder.mkdir()
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
                        "SIGNOFF_CORNER": CORNER.name, "SIGNOFF_VDD": CORNER.vdd}.items():
        monkeypatch.setenv(name, str(value))


def test_latch_ladder_under_signoff(header, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, header, NETLIST, tmp_path / "run")
    assert ladder.main(["latch", "--workers", "1"], kinds={"latch": LATCH}) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in printed[1:])
    assert list(figures) == ["upsets", "strikes", "latent_flips", "charge_integral"]
    assert int(figures["strikes"]) == 2 * 10 * len(LADDER_FC) and int(figures["upsets"]) > 0
    assert float(figures["charge_integral"]) < 1.0
    assert printed[0].startswith(f"ladder latch at {CORNER.name}: 180 strikes on 20 targets in ")
    recorded = ladder.read(tmp_path / "run" / "ladder.json")
    storage = next(target for target in recorded["targets"] if (target["state"], target["net"], target["kind"]) == ("g0_q1", "s", NMOS))
    assert not storage["strikes"][0]["upset"] and storage["strikes"][-1]["upset"]


def test_missing_header_exits_non_zero(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path / "nothing.spice", NETLIST, tmp_path / "run")
    assert ladder.main(["latch", "--workers", "1"], kinds={"latch": LATCH}) == 1
    assert "stopped" in capsys.readouterr().err
    assert not (tmp_path / "run" / "ladder.json").exists()


def test_garbled_netlist_exits_non_zero(header, tmp_path, monkeypatch):
    netlist = tmp_path / "latch.spice"
    netlist.write_text(NETLIST.read_text().replace("XON Q sb VSS VSS", "RON Q sb"))
    signoff_environment(monkeypatch, header, netlist, tmp_path / "run")
    assert ladder.main(["latch", "--workers", "1"], kinds={"latch": LATCH}) == 1
