import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

from hardcells.characterise.conditions import Corner
from hardcells.characterise.power import HandCheckError, spice_number
from hardcells.characterise.spice import SimulationError, ngspice
from hardcells.keeper import KeeperError, spice_netlist
from hardcells.seu import bench, bisection, ladder, summary, sweep
from hardcells.seu.session import Session
from hardcells.seu.session import SimulationError as SessionError
from hardcells.seu.states import latch
from hardcells.seu.strike import Drain
from hardcells.seu.targets import NetlistError, Target, holding_nets, read_cell, sensitive_kinds

FOLDER = Path("cells") / "hc_latch_dice_1"
KIT_CDL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
WRITE_DECK = FOLDER / "write.sp"
TIMING_DECK = FOLDER / "timing.sp"


@dataclasses.dataclass(frozen=True)
class Form:
    name: str
    schematic: Path
    cell: str
    netlist: Path | None = None  # an extracted netlist that stands in for the schematic in the simulations


FORMS = {
    "clocked": Form("clocked", FOLDER / "hc_latch_dice_1.cdl", "hc_latch_dice_1"),
    "unclocked": Form("unclocked", FOLDER / "ring_alternative.cdl", "hc_latch_dice_1_alt"),
}

CORNERS = (
    Corner("tt_1p20V_27C", "tt", 1.20, 27),
    Corner("ss_1p08V_125C", "ss", 1.08, 125),
    Corner("sf_1p20V_27C", "sf", 1.20, 27),
    Corner("fs_1p20V_27C", "fs", 1.20, 27),
    Corner("ff_1p32V_m40C", "ff", 1.32, -40),
)
TIMING_CORNERS = CORNERS[:2]
STRIKE_CORNER = CORNERS[1]

# WRITE MARGIN
WRITE_DEVICES = ("MN_W", "MP_W")
WEAKER = 0.8  # write devices over their drawn width in the margin runs
EDGE = 50e-12
PULSE_START = 0.5e-9  # GATE at half swing
LONG_PULSE = 1e-9
PULSE_STEP = 1e-12
FLAT = 1e-15  # least flat top, because ngspice reads a pulse width of 0 as the whole run
SETTLE = 2e-9  # from the falling GATE to the reading
# The clocked form's NMOS write devices reach the kit's least width (0.15 um) at half their width.
SCALE_FLOOR = 0.5
SCALE_STEP = 0.01
LEVEL = 0.1  # share of the supply that a node may stand off its rail

# CRITICAL CHARGE
CHAINS = ((("gb1", "gbb1"), "na"), (("gb2", "gbb2"), "nc"))  # each gate chain and the node it writes
WORKERS = 2

TIMING_RESULTS = ("supply", "d_rise", "d_fall", "kit_d_rise", "kit_d_fall", "gate_rise", "gate_fall",
                  "kit_rise", "kit_fall", "power", "kit_power", "low_transparent", "high_transparent", "held")


class StudyError(Exception):
    pass


# NETLISTS
def devices(form):
    """(name, width in um) of every transistor of a form's schematic."""
    found = []
    for line in Path(form.schematic).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0][0].upper() == "M":
            width = next((word for word in words if word.upper().startswith("W=")), None)
            if width is None:
                raise StudyError(f"{form.schematic}: {words[0]} has no width")
            found.append((words[0], float(width[2:].rstrip("uU"))))
    return found


def area(form):
    found = devices(form)
    return len(found), sum(width for _, width in found)


def kit_area(cell="sg13g2_dlhq_1"):
    """Transistor count and gate width (um) of a kit cell from the kit's CDL."""
    inside, widths = False, []
    for line in KIT_CDL.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT":
            inside = words[1:2] == [cell]
        elif inside and words[:1] and words[0].upper() == ".ENDS":
            return len(widths), sum(widths)
        elif inside and words[:1] and words[0][0].upper() == "M":
            width = next(word for word in words if word.lower().startswith("w="))
            widths.append(float(width[2:-1]) * {"u": 1.0, "n": 1e-3}[width[-1].lower()])
    raise StudyError(f"no .SUBCKT {cell} in {KIT_CDL}")


def extracted(form, folder):
    """The form with FOLDER/CELL.spice in place of its schematic, once the netlist is found to be
    the form's: the same ports and, for each device type, the same gate width within 1 %."""
    path = Path(folder) / f"{form.cell}.spice"
    if not path.is_file():
        raise StudyError(f"no extracted netlist {path}")
    try:
        cell = read_cell(path.read_text(), form.cell)
    except NetlistError as error:
        raise StudyError(f"{path}: {error}") from None
    ports = re.search(rf"(?mi)^\.SUBCKT {re.escape(form.cell)} (.*)$", Path(form.schematic).read_text())[1].split()
    if list(cell.ports) != ports:
        raise StudyError(f"{path}: ports {' '.join(cell.ports)}, the schematic has {' '.join(ports)}")
    drawn = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0][0] in "Xx" and len(words) > 5:
            width = next((word for word in words if word.lower().startswith("w=")), None)
            if width is None:
                raise StudyError(f"{path}: {words[0]} has no width")
            try:
                value = spice_number(width[2:], f"{path}: {words[0]}") * 1e6
            except HandCheckError as error:
                raise StudyError(str(error)) from None
            drawn[words[5]] = drawn.get(words[5], 0.0) + value
    wanted = {}
    for name, width in devices(form):
        model = "sg13_lv_nmos" if name.upper().startswith("MN") else "sg13_lv_pmos"
        wanted[model] = wanted.get(model, 0.0) + width
    for model, width in wanted.items():
        if abs(drawn.get(model, 0.0) - width) > 0.01 * width:
            raise StudyError(f"{path}: {drawn.get(model, 0.0):.2f} um of {model}, the schematic has {width:.2f} um")
    return dataclasses.replace(form, netlist=path)


def cell_netlist(form, scale=1.0):
    """The form as an ngspice subcircuit, its write devices at scale times their width."""
    source = form.netlist or form.schematic
    try:
        text = spice_netlist(Path(source).read_text(), form.cell)
    except KeeperError as error:
        raise StudyError(f"{source}: {error}") from None
    if form.netlist:
        # Magic names the devices X0, X1 and so on, so the write devices cannot be found.
        if scale != 1.0:
            raise StudyError(f"{source}: write devices can be scaled in the schematic only")
        return text
    lines, scaled = [], 0
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if name[:1] == "X" and ("M" + name[1:]).upper().startswith(WRITE_DEVICES):
            width = float(re.search(r"W=([\d.]+)u", line)[1])
            line = re.sub(r"W=[\d.]+u", f"W={width * scale:.4f}u", line)
            scaled += 1
        lines.append(line)
    if not scaled:
        raise StudyError(f"{form.schematic} has no write device")
    return "\n".join(lines) + "\n"


def latch_netlist(form, scale=1.0):
    """The form under the name latch, which the decks instantiate."""
    return (cell_netlist(form, scale) + ".subckt latch D GATE Q VDD VSS\n"
            f"xcell D GATE Q VDD VSS {form.cell}\n.ends latch\n")


def corner_text(corner):
    return f".lib cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"


def included(deck, folder):
    """The deck with each include of a file in folder given by its full path."""
    def full(match):
        path = Path(folder) / match[1]
        return f'.include "{path.resolve()}"' if path.exists() else match[0]
    return re.sub(r"(?m)^\.include (\S+)$", full, deck)


# WRITE MARGIN
@dataclasses.dataclass
class Write:
    form: str
    corner: str
    pulse: float | None  # shortest writing GATE pulse at half swing, None where a long one fails
    weaker_pulse: float | None  # the same with the write devices at WEAKER
    least_scale: float | None  # narrowest write devices that write with a long pulse, over the drawn width
    sessions: int = 0
    runs: int = 0


class WriteBench:
    """One ngspice session of write.sp on one netlist, driven a GATE pulse at a time."""

    def __init__(self, folder, form, corner, scale):
        self.folder, self.corner = Path(folder), corner
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / "corner.inc").write_text(corner_text(corner))
        (self.folder / "latch.spice").write_text(latch_netlist(form, scale))
        self.session = Session(self.folder / "session", included(WRITE_DECK.read_text(), self.folder))

    def writes(self, width):
        """Whether both instances take the new value from one GATE pulse of this width at half swing."""
        vdd, stop = self.corner.vdd, PULSE_START + width + SETTLE
        before = {"qrise": 0, "qfall": 1}
        after = {"qrise": 1, "qfall": 0}
        for instance, value in (("xrise", 1), ("xfall", 0)):
            after |= {f"{instance}.xcell.{net}": value if net in ("na", "nc") else 1 - value for net in ("na", "nb", "nc", "nd")}
        commands = [f"alter @vgate[pulse] = [ 0 {vdd:g} {PULSE_START - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} "
                    f"{max(width - EDGE, FLAT):.6e} 100e-9 ]",
                    f"tran 5e-12 {stop + 25e-12:.6e}"]
        commands += [f"meas tran b{index} find v({node}) at={PULSE_START / 2:.6e}" for index, node in enumerate(before)]
        commands += [f"meas tran a{index} find v({node}) at={stop:.6e}" for index, node in enumerate(after)]
        printed = self.session.command(commands)
        for index, (node, value) in enumerate(before.items()):
            if abs(printed[f"b{index}"] - value * vdd) > LEVEL * vdd:
                raise StudyError(f"{node} is at {printed[f'b{index}']:.3f} V before the pulse; see {self.session.folder}")
        return all(abs(printed[f"a{index}"] - value * vdd) <= LEVEL * vdd for index, value in enumerate(after.values()))

    def shortest(self):
        """The shortest writing pulse to PULSE_STEP, EDGE where the narrowest pulse writes, None where a long one fails."""
        if not self.writes(LONG_PULSE):
            return None
        if self.writes(EDGE):
            return EDGE
        low, high = EDGE, LONG_PULSE
        while high - low > PULSE_STEP:
            middle = (low + high) / 2
            if self.writes(middle):
                high = middle
            else:
                low = middle
        return high

    def close(self):
        self.session.close()
        return self.session.runs


def write_margin(form, corner, folder):
    folder = Path(folder)
    result = Write(form.name, corner.name, None, None, None)

    def with_bench(scale, name, use):
        result.sessions += 1
        opened = WriteBench(folder / name, form, corner, scale)
        try:
            return use(opened)
        finally:
            result.runs += opened.close()

    def writes_at(scale):
        return with_bench(scale, f"scale_{scale:.3f}", lambda opened: opened.writes(LONG_PULSE))

    result.pulse = with_bench(1.0, "drawn", WriteBench.shortest)
    result.weaker_pulse = with_bench(WEAKER, "weaker", WriteBench.shortest)
    if result.pulse is not None:
        if writes_at(SCALE_FLOOR):
            result.least_scale = SCALE_FLOOR
        else:
            low, high = SCALE_FLOOR, 1.0
            while high - low > SCALE_STEP:
                middle = (low + high) / 2
                if writes_at(middle):
                    high = middle
                else:
                    low = middle
            result.least_scale = high
    return result


def write_table(results):
    lines = ["| form | corner | shortest GATE pulse (ps) | with write devices at 0.8 (ps) | least write width that writes |",
             "|---|---|---|---|---|"]

    def pulse(value):
        if value is None:
            return "no write"
        return f"<= {EDGE * 1e12:.0f}" if value <= EDGE else f"{value * 1e12:.0f}"

    for result in results:
        scale = ("no write" if result.least_scale is None else
                 f"<= {SCALE_FLOOR:.2f}" if result.least_scale <= SCALE_FLOOR else f"{result.least_scale:.2f}")
        lines.append(f"| {result.form} | {result.corner} | {pulse(result.pulse)} | {pulse(result.weaker_pulse)} | {scale} |")
    return "\n".join(lines)


# DELAY AND POWER
def read_results(log, names):
    values = {}
    for name, text in re.findall(r"(?m)^result (\w+) =[ \t]*(\S*)[ \t]*$", log):
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"result {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"result {name} is {text}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"no result for {', '.join(missing)}")
    return values


def timing(form, corner, folder):
    """The results of timing.sp, and what Q did wrong."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "corner.inc").write_text(corner_text(corner))
    (folder / "latch.spice").write_text(latch_netlist(form))
    try:
        values = read_results(ngspice(folder, TIMING_DECK.read_text()), TIMING_RESULTS)
    except SimulationError as error:
        raise StudyError(f"{form.name}, {corner.name}: {error}") from None
    vdd = corner.vdd
    if abs(values["supply"] - vdd) > 1e-6:
        raise StudyError(f"{form.name}, {corner.name}: the run was at {values['supply']} V, not {vdd} V")
    problems = [f"Q at {values[name]:.3f} V where it should be low" for name in ("low_transparent", "held")
                if values[name] > LEVEL * vdd]
    if values["high_transparent"] < (1 - LEVEL) * vdd:
        problems.append(f"Q at {values['high_transparent']:.3f} V where it should be high")
    problems += [f"{name} is {values[name]:.3g}" for name in TIMING_RESULTS[1:11] if values[name] <= 0]
    return values, problems


def timing_table(rows):
    lines = ["| form | corner | transistors | gate width (um) | D to Q rise / fall (ps) | GATE to Q rise / fall (ps) | power (uW) |",
             "|---|---|---|---|---|---|---|"]
    kit = {}
    for form, corner, values in rows:
        count, width = area(FORMS[form])
        lines.append(f"| {form} | {corner} | {count} | {width:.2f} "
                     f"| {values['d_rise'] * 1e12:.1f} / {values['d_fall'] * 1e12:.1f} "
                     f"| {values['gate_rise'] * 1e12:.1f} / {values['gate_fall'] * 1e12:.1f} | {values['power'] * 1e6:.3f} |")
        kit.setdefault(corner, values)
    count, width = kit_area()
    for corner, values in kit.items():
        lines.append(f"| sg13g2_dlhq_1 | {corner} | {count} | {width:.2f} | {values['kit_d_rise'] * 1e12:.1f} / {values['kit_d_fall'] * 1e12:.1f} "
                     f"| {values['kit_rise'] * 1e12:.1f} / {values['kit_fall'] * 1e12:.1f} | {values['kit_power'] * 1e6:.3f} |")
    return "\n".join(lines)


# CRITICAL CHARGE
def strikes_for(form, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, header = folder / f"{form.cell}.spice", folder / "header.spice"
    netlist.write_text(cell_netlist(form))
    header.write_text(corner_text(corner))
    cell = read_cell(netlist.read_text(), form.cell)
    return bench.Strikes(cell, latch(), str(header.resolve()), str(netlist.resolve()), corner.vdd, corner.name)


def chain_pairs(cell, state, values, vdd, inputs):
    """Every sensitive drain of one gate chain with every one of the other, and with the node that it writes."""
    def drains(nets):
        return [Drain(net, kind) for net in nets for kind in sensitive_kinds(cell, net, values[net], vdd)]

    (first, _), (second, _) = CHAINS
    found = [(one, other) for one in drains(first) for other in drains(second)]
    for chain, node in CHAINS:
        found += [(one, other) for one in drains(chain) for other in drains([node])]
    return [Target(state, "chain pair", pair) for pair in found]


def struck(strikes, folder, workers, choose, search):
    """[(target, search(strike))] for every target that choose names, from sessions standing in each state."""
    folder, states = Path(folder), strikes.kind.states
    written = [strikes.written(folder / f"write_{state.name}", state) for state in states]
    plan, standing = [], []
    for index, state in enumerate(states):
        session, values = strikes.start(folder / f"state_{state.name}", state, written[index])
        session.close()
        standing.append(values)
        held = holding_nets(strikes.cell, values, strikes.vdd, strikes.kind.inputs)
        plan += [(index, held, target) for target in choose(strikes.cell, state.name, values, strikes.vdd, strikes.kind.inputs)]

    def work(worker):
        done, session, current = [], None, None
        try:
            for index, held, target in plan[worker::workers]:
                if index != current:
                    if session:
                        session.close()
                    session, _ = strikes.start(folder / f"worker{worker}_{states[index].name}", states[index], written[index])
                    current = index

                def strike(charge, index=index, held=held, target=target):
                    return strikes.strike(session, states[index], standing[index], held, target.drains, charge)
                done.append((target, search(strike)))
        finally:
            if session:
                session.close()
        return done

    results = [None] * len(plan)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for worker, done in enumerate(pool.map(work, range(workers))):
            results[worker::workers] = done
    return results


def searched(strike):
    return bench.record(bisection.find(strike)), bench.record(sweep.find(strike))


def drains_text(drains):
    return " + ".join(f"{drain['net']} ({drain['kind']})" for drain in drains)


def critical_charge(form, corner, folder, workers):
    folder = Path(folder)
    strikes = strikes_for(form, corner, folder)
    seconds = {}

    start = time.monotonic()
    output = bench.run(strikes, folder / "runs", workers)
    bench.write(output, folder / "strikes.json")
    figures = summary.figures(summary.read(folder / "strikes.json"))
    seconds["benches"] = time.monotonic() - start

    start = time.monotonic()
    ladder.write(ladder.run(strikes, folder / "ladder", workers), folder / "ladder.json")
    rungs = ladder.read(folder / "ladder.json")
    seconds["ladder"] = time.monotonic() - start

    start = time.monotonic()
    chains = [{"state": target.state, "drains": [dataclasses.asdict(drain) for drain in target.drains],
               "bisection": first, "sweep": second}
              for target, (first, second) in struck(strikes, folder / "chains", workers, chain_pairs, searched)]
    seconds["chains"] = time.monotonic() - start

    found = {"cell": form.cell, "form": form.name, "corner": corner.name, "figures": figures,
             "ladder": ladder.figures(rungs), "chain_pairs": chains, "seconds": {name: round(value, 1) for name, value in seconds.items()}}
    (folder / "latch_dice.json").write_text(json.dumps(found, indent=1) + "\n")
    found["targets"], found["rungs"] = output["targets"], rungs["targets"]
    return found


def charge_lines(found):
    form, figures, seconds = found["form"], found["figures"], found["seconds"]
    targets, rungs, chains = found["targets"], found["rungs"], found["chain_pairs"]
    lines = [f"{form}: benches {figures['targets']} targets, {figures['runs_bisection']} bisection and "
             f"{figures['runs_sweep']} sweep strikes in {seconds['benches']:.1f} s; ladder {len(rungs)} drains, "
             f"{found['ladder']['strikes']} strikes in {sum(strike['simulations'] for entry in rungs for strike in entry['strikes'])} "
             f"ngspice runs in {seconds['ladder']:.1f} s; "
             f"chain pairs {len(chains)} targets, {sum(entry['bisection']['runs'] + entry['sweep']['runs'] for entry in chains)} "
             f"strikes in {seconds['chains']:.1f} s"]
    groups = [(kind, [entry for entry in targets if entry["kind"] == kind]) for kind in ("single", "pair", "protective")]
    for kind, entries in [*groups, ("chain pair", chains)]:
        least = summary.least([entry["bisection"]["charge_fc"] for entry in entries]) if entries else None
        lines.append(f"{form}: least {kind} {summary.text(least)} of {len(entries)} targets")
        for entry in entries:
            charge = entry["bisection"]["charge_fc"]
            if charge is not None and (kind == "single" or charge == least):
                lines.append(f"{form}:   {drains_text(entry['drains'])}, {entry['state']}: bisection {charge:.1f} fC, "
                             f"sweep {summary.text(entry['sweep']['charge_fc'])}")
    for entry in rungs:
        for name in ("upset", "latent"):
            charges = [strike["charge_fc"] for strike in entry["strikes"] if strike[name]]
            if charges:
                lines.append(f"{form}:   ladder {name} on {entry['net']} ({entry['kind']}), {entry['state']}: at {charges} fC")
    lines.append(f"{form}: ladder upsets {found['ladder']['upsets']} of {found['ladder']['strikes']} strikes, "
                 f"latent flips on {found['ladder']['latent_flips']} drains, charge integral {found['ladder']['charge_integral']:.2f} %")
    lines.append(f"{form}: latent targets {figures['latent_targets']}, bench agreement {figures['bench_agreement']:.2f} steps, "
                 f"charge integral {figures['charge_integral']:.2f} %")
    return lines


# COMMAND
def main(argv):
    parser = argparse.ArgumentParser(prog="python -m hardcells.latch_dice")
    parser.add_argument("stage", choices=("write", "timing", "strikes", "all"))
    parser.add_argument("--form", choices=sorted(FORMS), action="append", help="default: both")
    parser.add_argument("--to", type=Path, default=Path("build/latch_dice"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--extracted", type=Path, metavar="DIR",
                        help="simulate DIR/CELL.spice of each form (timing and strikes only)")
    options = parser.parse_args(argv)
    forms = [FORMS[name] for name in (options.form or FORMS)]
    stages = ("write", "timing", "strikes") if options.stage == "all" else (options.stage,)
    problems = []
    if options.extracted and "write" in stages:
        parser.error("--extracted runs timing and strikes only, because write scales the schematic's write devices")

    def each(jobs, run):
        with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
            return list(pool.map(lambda job: run(*job), jobs))

    try:
        if options.extracted:
            forms = [extracted(form, options.extracted) for form in forms]
        for form in forms:
            count, width = area(form)
            print(f"{form.name} ({form.cell}): {count} transistors, {width:.2f} um of gate width"
                  + (f", simulated from {form.netlist}" if form.netlist else ""))

        if "write" in stages:
            start = time.monotonic()
            jobs = [(form, corner, options.to / "write" / form.name / corner.name) for form in forms for corner in CORNERS]
            results = each(jobs, write_margin)
            print(write_table(results))
            print(f"write: {sum(result.sessions for result in results)} sessions, "
                  f"{sum(result.runs for result in results)} ngspice runs in {time.monotonic() - start:.1f} s", flush=True)
            problems += [f"{result.form}, {result.corner}: no write with the drawn sizes"
                         for result in results if result.pulse is None]
            problems += [f"{result.form}, {result.corner}: no write with the write devices at {WEAKER}"
                         for result in results if result.weaker_pulse is None]

        if "timing" in stages:
            start = time.monotonic()
            jobs = [(form, corner, options.to / "timing" / form.name / corner.name) for form in forms for corner in TIMING_CORNERS]
            found = each(jobs, timing)
            print(timing_table([(form.name, corner.name, values) for (form, corner, _), (values, _) in zip(jobs, found)]))
            print(f"timing: {len(jobs)} ngspice runs in {time.monotonic() - start:.1f} s", flush=True)
            problems += [f"{form.name}, {corner.name}: {problem}"
                         for (form, corner, _), (_, listed) in zip(jobs, found) for problem in listed]

        if "strikes" in stages:
            for form in forms:
                start = time.monotonic()
                found = critical_charge(form, STRIKE_CORNER, options.to / "strikes" / form.name / STRIKE_CORNER.name,
                                        options.workers)
                print("\n".join(charge_lines(found)))
                print(f"strikes {form.name}: {time.monotonic() - start:.1f} s", flush=True)
                problems += [f"{form.name}: {entry['net']} ({entry['kind']}), {entry['state']} upsets at {strike['charge_fc']:g} fC"
                             for entry in found["rungs"] for strike in entry["strikes"] if strike["upset"]]
                problems += [f"{form.name}: single {drains_text(entry['drains'])}, {entry['state']} upsets from "
                             f"{entry['bisection']['charge_fc']:.1f} fC"
                             for entry in found["targets"] if entry["kind"] == "single" and entry["bisection"]["charge_fc"] is not None]
    except (StudyError, SimulationError, SessionError, NetlistError, summary.SummaryError, ladder.LadderError, OSError) as error:
        print(f"latch_dice: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"latch_dice: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
