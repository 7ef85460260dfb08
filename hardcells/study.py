import argparse
import os
import re
import sys
from pathlib import Path

from hardcells import report as signoff_report
from hardcells.characterise import power
from hardcells.report import ReportError
from hardcells.spice_lines import joined
from hardcells.seu import ladder, summary
from hardcells.seu.ladder import LadderError
from hardcells.seu.strike import CEILING_FC
from hardcells.seu.summary import SummaryError
from hardcells.views import lef
from hardcells.views.lef import LefError

STUDY = Path("doc/study.md")
EXTRACTED = Path("build/extracted")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LEF = KIT / "lef/sg13g2_stdcell.lef"
KIT_CDL = KIT / "cdl/sg13g2_stdcell.cdl"

BEGIN = "<!-- study table: written by python -m hardcells.study (make report); edits up to the end marker are lost -->"
END = "<!-- end of study table -->"

CORNERS = ("tt_1p20V_27C", "ss_1p08V_125C")
BENCH = "clock_to_q"
DUT = "hc_dff_basic_1"
KIT_CELL = "sg13g2_dfrbp_1"
CELLS = (  # cell, design, prefix of its rows in the bench
    (DUT, "BASIC", "dut"),
    (KIT_CELL, "kit reference", "kit"),
)
CELEMENT = "hc_celem_1"
LATCH = "hc_latch_dice_1"
STRIKES = {DUT: "seu_hc_dff_basic_1", KIT_CELL: "seu_sg13g2_dfrbp_1", CELEMENT: "seu_hc_celem_1",
           LATCH: "seu_hc_latch_dice_1"}  # cell, its bench
LADDER = "ladder_hc_latch_dice_1"
UPSETS = "dice_single_node"  # spec row of the ladder's upsets
STRIKE_KINDS = ("single", "pair")


class StudyError(Exception):
    pass


# TRANSISTOR COUNT
def extracted_transistors(path, cell):
    try:
        cells = power.read_netlist(path)
    except power.HandCheckError as error:
        raise StudyError(str(error)) from None
    if cell not in cells:
        raise StudyError(f"{path} has no .subckt {cell}")
    count = sum(device.parameters.get("m", 1.0) for device in cells[cell].devices)
    if count != int(count) or count < 1:
        raise StudyError(f"{path}: {cell} counts {count:g} transistors")
    return int(count)


def schematic_transistors(path, cell):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    lines = joined(path.read_text())
    inside, count = False, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1:2] == [cell]:
            inside, count = True, 0
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Mm":
            multiplier = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
            try:
                count += int(power.spice_number(multiplier[0], str(path))) if multiplier else 1
            except power.HandCheckError as error:
                raise StudyError(str(error)) from None
    if count is None or inside:
        raise StudyError(f"{path} has no complete .SUBCKT {cell}")
    return count


def lvs_transistors(report, cell):
    entry = signoff_report.item(report, "lvs", cell)
    match = re.match(r"(\d+) devices", str(entry.get("text")))
    if entry.get("status") != "pass" or not match:
        raise StudyError(f"{report['path']}: LVS of {cell} is {entry.get('status')!r}: {entry.get('text')!r}")
    return int(match[1])


# FIGURES
def gather(report_path, extracted=EXTRACTED, kit_lef=KIT_LEF, kit_cdl=KIT_CDL):
    report = signoff_report.read(report_path)
    rows = [f"{prefix}_{kind}" for _, _, prefix in CELLS for kind in ("rise_ps", "fall_ps")]
    delays = signoff_report.spec_values(report, rows, CORNERS, "ps")
    supplies = signoff_report.spec_values(report, [f"{prefix}_power_uw" for _, _, prefix in CELLS], CORNERS, "uW")

    width, height = lef.macro_size(kit_lef, KIT_CELL)
    areas = {DUT: signoff_report.figure(report, f"{DUT}.area_um2"), KIT_CELL: width * height}
    counts = {cell: extracted_transistors(Path(extracted) / f"{cell}.spice", cell) for cell, _, _ in CELLS}
    schematic = {DUT: lvs_transistors(report, DUT), KIT_CELL: schematic_transistors(kit_cdl, KIT_CELL)}
    if counts != schematic:
        raise StudyError(f"extracted transistor counts {counts} differ from the schematics' {schematic}")

    figures = {}
    for cell, design, prefix in CELLS:
        figures[cell] = {"design": design, "transistors": counts[cell], "area": areas[cell]}
        for corner in CORNERS:
            figures[cell][corner] = (delays[f"{prefix}_rise_ps"][corner], delays[f"{prefix}_fall_ps"][corner],
                                     supplies[f"{prefix}_power_uw"][corner])
    return report, figures


# DICE LATCH
def ladder_path(report, corner):
    return Path(report["path"]).parent / "spec" / LADDER / corner / "ladder.json"


def latch_figures(report, extracted=EXTRACTED):
    count = extracted_transistors(Path(extracted) / f"{LATCH}.spice", LATCH)
    schematic = lvs_transistors(report, LATCH)
    if count != schematic:
        raise StudyError(f"extracted transistor count {count} of {LATCH} differs from the schematic's {schematic}")
    found = {"transistors": count, "area": signoff_report.figure(report, f"{LATCH}.area_um2")}

    # The report holds the upsets but not the strikes, which only ladder.json gives. The file must
    # count the report's upsets, because a later ladder can overwrite it.
    upsets = signoff_report.spec_values(report, [UPSETS], CORNERS, "")[UPSETS]
    for corner in CORNERS:
        path = ladder_path(report, corner)
        try:
            output = ladder.read(path)
            counted = ladder.figures(output)
        except LadderError as error:
            raise StudyError(str(error)) from None
        if (output["cell"], output["corner"]) != (LATCH, corner):
            raise StudyError(f"{path} holds {output['cell']} at {output['corner']}, not {LATCH} at {corner}")
        if counted["upsets"] != upsets[corner]:
            raise StudyError(f"{path} counts {counted['upsets']} upsets, and {report['path']} gives {UPSETS} "
                             f"{upsets[corner]:g} at {corner}")
        found[corner] = {"upsets": counted["upsets"], "strikes": counted["strikes"]}
    return found


# CRITICAL CHARGE
def strikes_path(report, bench, corner):
    return Path(report["path"]).parent / "spec" / bench / corner / "strikes.json"


def critical_charges(report):
    found = {}
    for cell, bench in STRIKES.items():
        for corner in CORNERS:
            path = strikes_path(report, bench, corner)
            try:
                strikes = summary.read(path)
                kinds = summary.summary(strikes)["kinds"]
            except SummaryError as error:
                raise StudyError(str(error)) from None
            if (strikes["cell"], strikes["corner"]) != (cell, corner):
                raise StudyError(f"{path} holds {strikes['cell']} at {strikes['corner']}, not {cell} at {corner}")
            if missing := [kind for kind in STRIKE_KINDS if kind not in kinds]:
                raise StudyError(f"{path} has no {' and no '.join(missing)} targets")
            found.setdefault(cell, {})[corner] = {kind: kinds[kind].least for kind in STRIKE_KINDS}
    return found


def charge_ratio(value, reference):
    if value is None or reference is None:
        return "none"
    if reference == 0:
        raise StudyError(f"{DUT} has a least critical charge of 0 fC, which cannot be a ratio's base")
    return f"{value / reference:.3f}"


def charge_tables(charges, cells):
    columns = [f"{corner[:2]} {kind}" for corner in CORNERS for kind in STRIKE_KINDS]
    head = ["| cell | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    least = [f"| {cell} | " + " | ".join(summary.text(charges[cell][corner][kind])
                                          for corner in CORNERS for kind in STRIKE_KINDS) + " |" for cell in cells]
    ratios = [f"| {cell} | " + " | ".join(charge_ratio(charges[cell][corner][kind], charges[DUT][corner][kind])
                                           for corner in CORNERS for kind in STRIKE_KINDS) + " |" for cell in cells]
    return head + least + ["", "Over hc_dff_basic_1:", ""] + head + ratios


# TABLE
def table(report, figures, charges, latch):
    lines = [
        BEGIN,
        "",
        f"Written from the report of a signoff run (signoff {report.get('version', '?')}, "
        f"verdict {report.get('verdict', '?')}), from the bench outputs of that run and from the netlists of "
        "`signoff extract`.",
        "",
        "| cell | design | transistors | area (um²) | tt rise / fall (ps) | tt power (uW) "
        "| ss rise / fall (ps) | ss power (uW) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell, values in figures.items():
        corners = [f"{values[corner][0]:.1f} / {values[corner][1]:.1f} | {values[corner][2]:.3f}" for corner in CORNERS]
        lines.append(f"| {cell} | {values['design']} | {values['transistors']} | {values['area']:.2f} | "
                     + " | ".join(corners) + " |")

    reference = figures[DUT]
    lines += ["", "Over hc_dff_basic_1:", "",
              "| cell | transistors | area | tt clock-to-Q | tt power | ss clock-to-Q | ss power |",
              "|---|---|---|---|---|---|---|"]
    for cell, values in figures.items():
        ratios = [values["transistors"] / reference["transistors"], values["area"] / reference["area"]]
        for corner in CORNERS:
            ratios += [sum(values[corner][:2]) / sum(reference[corner][:2]), values[corner][2] / reference[corner][2]]
        lines.append(f"| {cell} | " + " | ".join(f"{ratio:.3f}" for ratio in ratios) + " |")

    flip_flops = [cell for cell, _, _ in CELLS]
    lines += ["", "Least critical charge of the bisection bench, over every static state:", ""]
    lines += charge_tables(charges, flip_flops)
    lines += ["", f"{CELEMENT} is not a flip-flop and has a table of its own:", ""]
    lines += charge_tables(charges, [CELEMENT])

    lines += ["", f"{LATCH} is a DICE latch and has tables of its own:", "",
              "| cell | transistors | area (um²) | tt upsets / strikes | ss upsets / strikes |",
              "|---|---|---|---|---|",
              f"| {LATCH} | {latch['transistors']} | {latch['area']:.2f} | "
              + " | ".join(f"{latch[corner]['upsets']} / {latch[corner]['strikes']}" for corner in CORNERS) + " |", ""]
    lines += charge_tables(charges, [LATCH])

    lines += ["", "| figure | run |", "|---|---|",
              "| transistors | `signoff extract` netlist, held equal to the LVS count (ours) and to the kit's CDL (kit) |",
              f"| area of {DUT} | signoff run, figure {DUT}.area_um2 |",
              f"| area of {KIT_CELL} | the kit's LEF, SIZE of the macro |",
              f"| area of {LATCH} | signoff run, figure {LATCH}.area_um2 |"]
    for corner in CORNERS:
        lines.append(f"| {corner[:2]} rise, fall and power | signoff run, bench {BENCH}, {corner} |")
    for cell, bench in STRIKES.items():
        for corner in CORNERS:
            lines.append(f"| {corner[:2]} single and pair charge of {cell} | signoff run, bench {bench}, {corner} |")
    for corner in CORNERS:
        lines.append(f"| {corner[:2]} upsets and strikes of {LATCH} | signoff run, bench {LADDER}, {corner}, "
                     f"with the upsets of the spec row {UPSETS} |")
    lines += ["", "Clock-to-Q is timed at half supply from the rising clock edge, with four sg13g2_inv_1 on Q, "
              "and power is the average supply power at 40 MHz with D toggling every cycle. "
              "Clock-to-Q in the second table is the mean of rise and fall.", "",
              "A single target strikes one drain, and a pair strikes two drains with the same charge. "
              f"A least written as > {CEILING_FC:g} fC means that no strike up to {CEILING_FC:g} fC upset the cell, "
              "and it gives no ratio.", "",
              f"The ladder strikes every drain of {LATCH} on its own, in both holding states and on every net "
              f"but the supplies and inputs, at {', '.join(f'{charge:g}' for charge in ladder.LADDER_FC[:-1])} and "
              f"{ladder.LADDER_FC[-1]:g} fC. "
              "Every strike is counted, including those above a charge that has already upset the latch.", "", END]
    return "\n".join(lines)


def rewrite(study, block):
    study = Path(study)
    if not study.is_file():
        raise StudyError(f"{study} does not exist")
    text = study.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise StudyError(f"{study} needs one begin marker and one end marker after it")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    study.write_text(head + block + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite the generated table of the study from a signoff run")
    parser.add_argument("--report", type=Path, default=signoff_report.REPORT)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of signoff extract's netlists")
    parser.add_argument("--study", type=Path, default=STUDY)
    parser.add_argument("--kit-lef", type=Path, default=KIT_LEF)
    parser.add_argument("--kit-cdl", type=Path, default=KIT_CDL)
    args = parser.parse_args(argv)

    try:
        report, figures = gather(args.report, args.extracted, args.kit_lef, args.kit_cdl)
        latch = latch_figures(report, args.extracted)
        rewrite(args.study, table(report, figures, critical_charges(report), latch))
    except (StudyError, ReportError, LefError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(f"study: wrote the table of {args.study} from {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
