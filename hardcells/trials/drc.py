"""DRC of each trial layout by signoff, alone beside hc_tap_dh: python -m hardcells.trials.drc OUTDIR"""

import hashlib
import json
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import klayout.db as db
from c4m.pdk.ihpsg13g2.spice import netlistfab

from hardcells import build as library
from hardcells.layout import LAYERS
from hardcells.trials.flexcell import ATTEMPTS
from hardcells.views import lef

TAP = "hc_tap_dh"
SUPPLIES = ("VDD", "VSS")
RUN_LIMIT = 900  # seconds for one signoff run

# hc_tap_dh is judged from the same views as in the library's own configuration.
CONFIGURATION = Template("""\
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["$name", "hc_tap_dh"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"
lef = ["lef/{cell}.lef", "lef/hc_site.lef"]
tap = "hc_tap_dh"
joined = ["VSS"]

[[cell]]
name = "$name"
layout = "$folder/$name.gds"
schematic = "$folder/$name.cdl"
lef = ["$folder/$name.lef", "lef/hc_site.lef"]
""")

COUNT = re.compile(r"KLayout: (\d+) of ")


class TrialError(Exception):
    pass


@dataclass
class Result:
    name: str
    status: str  # pass, fail, build or error
    width: float | None = None
    rules: list = field(default_factory=list)  # (rule, count); another cell's rule as CELL/RULE
    seconds: float | None = None
    message: str = ""


# STAGING

def cell_class(name):
    """The LEF class of the library cell that a trial stands for, else CORE."""
    for cell in library.CELLS:
        if name.endswith(cell):
            return library.generator(cell).CLASS
    return "CORE"


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = []
    for key, gds_pair in LAYERS.items():
        index = layout.find_layer(*gds_pair)
        if not key.endswith(".text") or index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string not in found:
                found.append(shape.text.string)
    return found


def schematic(name, ports, circuit=None):
    """CDL of a trial cell: its two rows of the factory's circuit, or its ports alone."""
    if circuit is None:
        signals = sorted(port for port in ports if port not in SUPPLIES)
        return f"* no circuit\n.SUBCKT {name} {' '.join(list(SUPPLIES) + signals)}\n.ENDS {name}\n"

    pins = [port.name for port in circuit.ports]
    lower = [pin.upper() for pin in pins]
    upper = [pin.upper() if pin.upper() in SUPPLIES else f"upper_{pin}" for pin in pins]
    lines = [f".SUBCKT {name} {' '.join(lower)}",
             f"Xlower {' '.join(lower)} {circuit.name}",
             "* The mirrored row carries no pin labels, so its signals stay inside the cell.",
             f"Xupper {' '.join(upper)} {circuit.name}",
             f".ENDS {name}",
             ""]
    return "\n".join(lines) + "\n" + netlistfab.export_circuit(circuit)


def stage(name, cell, root, folder):
    """GDS, CDL, LEF and signoff configuration of one trial; returns the configuration's path from root."""
    root, folder = Path(root), Path(folder)
    try:
        relative = folder.resolve().relative_to(root.resolve())
    except ValueError:
        raise TrialError(f"{folder} is not inside the project root {root}") from None
    folder.mkdir(parents=True, exist_ok=True)

    gds = folder / f"{name}.gds"
    cdl = folder / f"{name}.cdl"
    cell.write(gds)
    cdl.write_text(schematic(name, labels(gds), getattr(cell, "circuit", None)))
    try:
        macro = lef.write_macro(gds, cdl, cell_class(name))
    except lef.LefError as error:
        raise TrialError(f"LEF: {error}") from None
    (folder / f"{name}.lef").write_text(macro)

    config = folder / f"{name}.toml"
    config.write_text(CONFIGURATION.substitute(name=name, folder=relative.as_posix()))
    return relative / config.name


# REPORT

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_report(report, name, gds_key, gds):
    """Status and rule counts of one trial from signoff's report.json; anything unread is an error."""
    report = Path(report)
    if not report.is_file():
        raise TrialError(f"no report {report}")
    try:
        data = json.loads(report.read_text())
        check = data["checks"]["drc"]
        status, items, seconds = check["status"], check["items"], check["seconds"]
        judged = data["name"]
    except (ValueError, KeyError, TypeError) as error:
        raise TrialError(f"{report} is not a signoff report ({type(error).__name__}: {error})") from None
    if judged != name:
        raise TrialError(f"{report} judges {judged}, not {name}")
    inputs = data.get("inputs")
    if not isinstance(inputs, dict) or inputs.get(gds_key) != sha256(gds):
        raise TrialError(f"{report} was not made from the staged {gds_key}")
    if not isinstance(items, list) or not isinstance(seconds, (int, float)):
        raise TrialError(f"{report}: drc items are no list or its time no number")

    rules, errors, cells = [], [], set()
    for item in items:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise TrialError(f"{report}: unreadable drc item {item!r}")
        cell, _, rule = str(item["name"]).partition("/")
        cells.add(cell)
        if item["status"] == "pass":
            continue
        count = COUNT.match(str(item["text"]))
        if item["status"] != "fail" or not rule or not count or int(count[1]) < 1:
            errors.append(f"{item['name']}: {item['text']}")
            continue
        rules.append((rule if cell == name else f"{cell}/{rule}", int(count[1])))

    if errors:
        raise TrialError("; ".join(errors))
    if not {name, TAP} <= cells:
        raise TrialError(f"{report}: drc judged {', '.join(sorted(cells)) or 'no cell'}, not {name} beside {TAP}")
    if (status, bool(rules)) not in (("pass", False), ("fail", True)):
        raise TrialError(f"{report}: drc status {status!r} with {len(rules)} failing rules")
    rules.sort(key=lambda rule: (-rule[1], rule[0]))
    return Result(name, status, rules=rules, seconds=seconds)


def judge(signoff, config, name, root):
    """Run signoff's drc on one staged trial and read its report."""
    root = Path(root)
    report = root / "build" / "signoff" / name / "report.json"

    # A report left by an earlier run must never stand for this one.
    report.unlink(missing_ok=True)

    command = [signoff, "run", str(config), "--only", "drc", "-j", "2"]
    try:
        run = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise TrialError(f"signoff ran past {RUN_LIMIT} s") from None
    (root / config).with_name("signoff.txt").write_text(run.stdout + run.stderr)

    last = ((run.stdout + run.stderr).strip().splitlines() or ["no output"])[-1]
    gds = config.parent / f"{name}.gds"
    try:
        result = read_report(report, name, gds.as_posix(), root / gds)
    except TrialError as error:
        raise TrialError(f"{error} (signoff exit {run.returncode}: {last})") from None
    if result.status != {0: "pass", 1: "fail"}.get(run.returncode):
        raise TrialError(f"signoff exit {run.returncode} against drc {result.status}: {last}")
    return result


# SUMMARY

def row(result, width):
    size = f"{result.width:.2f}" if result.width is not None else "-"
    seconds = f"{result.seconds:.0f}" if result.seconds is not None else "-"
    if result.status in ("pass", "fail"):
        detail = ", ".join(f"{rule} ({count})" for rule, count in result.rules)
    else:
        detail = result.message
    return f"{result.name:<{width}}  {size:>5}  {result.status:<5}  {seconds:>3}  {detail}".rstrip()


def attempt(name, make, out, root, signoff):
    try:
        cell = make(name)
    except Exception as error:  # the generators stop with any kind of error, some without a message
        return Result(name, "build", message=f"{type(error).__name__}: {str(error) or 'no message'}")
    try:
        config = stage(name, cell, root, Path(out) / name)
        if signoff is None:
            raise TrialError("signoff is not on PATH")
        result = judge(signoff, config, name, root)
    except (TrialError, OSError) as error:
        return Result(name, "error", cell.width, message=str(error))
    result.width = cell.width
    return result


def main(argv, attempts=ATTEMPTS):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    out, root = Path(argv[0]), Path.cwd()
    signoff = shutil.which("signoff")
    width = max(len("attempt"), *(len(name) for name, _ in attempts))
    start = time.monotonic()

    print(f"{'attempt':<{width}}  {'width':>5}  {'drc':<5}  {'s':>3}  rules or error")
    results = []
    for name, make in attempts:
        results.append(attempt(name, make, out, root, signoff))
        print(row(results[-1], width), flush=True)

    failed = [result.name for result in results if result.status == "error"]
    print(f"{len(results)} attempts in {time.monotonic() - start:.0f} s"
          + (f"; not judged: {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
