import argparse
import os
import re
import sys
from pathlib import Path

from hardcells import report as signoff_report
from hardcells.characterise import power
from hardcells.characterise.power import HandCheckError
from hardcells.report import ReportError
from hardcells.views import arcs
from hardcells.views import liberty_reader as liberty
from hardcells.views.liberty_reader import LibertyError

CORNER = "tt_1p20V_27C"
RUN = Path("build/signoff/hardcells/spec/clock_to_q") / CORNER
LIBERTY = Path(f"lib/hardcells_{CORNER}.lib")
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

DUT = "hc_dff_basic_1"
LOAD = "sg13g2_inv_1"
LOAD_PIN = "A"
ROWS = {"rise": "dut_rise_ps", "fall": "dut_fall_ps"}
TABLES = {"rise": "cell_rise", "fall": "cell_fall"}

# A scratch run of the extracted cell at four grid points around the bench's slew and load put
# the bilinear figure 2.0 % (rise) and 0.7 % (fall) above the bench, whose rise and fall differ
# by 13 %. A band of 5 % either way therefore passes a sound table and fails swapped edges.
BAND = (0.97, 1.04)  # Liberty over bench


class DelayCheckError(Exception):
    pass


# BENCH AS SIGNOFF RAN IT
def clock_edge(deck):
    """0 to 100 % rise time of the bench's clock, in seconds."""
    pulses = [(number, match[1].split()) for number, line in power.logical_lines(deck)
              for match in [re.fullmatch(r"vclk\s+\S+\s+\S+\s+pulse\s*\((.*)\)", line, re.I)] if match]
    if len(pulses) != 1 or len(pulses[0][1]) != 7:
        raise DelayCheckError(f"{deck}: expected one Vclk PULSE with seven values")
    number, values = pulses[0]
    edge = power.spice_number(values[3], f"{deck}:{number}")
    if edge <= 0:
        raise DelayCheckError(f"{deck}:{number}: the clock rises in {edge} s")
    return edge


def bench_point(run):
    run = Path(run)
    cells = power.read_netlist(run / "cells.spice")
    for name in (DUT, LOAD):
        if name not in cells:
            raise DelayCheckError(f"{run / 'cells.spice'} has no .subckt {name}")
    vdd, _, instances = power.read_deck(run / "run.sp")
    loads = power.load_count(instances, cells[DUT], cells[LOAD])
    if loads == 0:
        raise DelayCheckError(f"{run / 'run.sp'} puts no {LOAD} on Q of {DUT}")
    return vdd, clock_edge(run / "run.sp"), loads


# LIBERTY AT THE BENCH'S SLEW AND LOAD
def threshold(library, name):
    value = library.number(name)
    if not 0 <= value <= 100:
        raise DelayCheckError(f"library {library.name}: {name} is {value}")
    return value


def slew_share(library):
    """Table slew over the 0 to 100 % time of a linear ramp, with delays timed at half the supply."""
    for name in ("input_threshold_pct_rise", "output_threshold_pct_rise", "output_threshold_pct_fall"):
        if threshold(library, name) != 50:
            raise DelayCheckError(f"library {library.name}: {name} is not 50, where the benches time their delays")
    lower = threshold(library, "slew_lower_threshold_pct_rise")
    upper = threshold(library, "slew_upper_threshold_pct_rise")
    if upper <= lower:
        raise DelayCheckError(f"library {library.name}: slew thresholds {lower} and {upper} % do not rise")
    derate = library.number("slew_derate_from_library") if "slew_derate_from_library" in library.attributes else 1.0
    return (upper - lower) / 100 / derate


def liberty_slew(library, edge):
    """Table slew, in the library's time unit, of a linear ramp that rises 0 to 100 % in edge seconds."""
    return edge * slew_share(library) / liberty.units(library).time


def load_capacitance(kit):
    """Four input pins of the load cell in farads, by the kit's capacitance figure alone."""
    return kit.cell(LOAD).first("pin", LOAD_PIN).number("capacitance") * liberty.units(kit).capacitance


def liberty_delays(library, slew, load):
    """Clock-to-Q of DUT in seconds at slew (library unit) and load (farads)."""
    units = liberty.units(library)
    timing = arcs.arc(library.cell(DUT), "Q", "CLK", "rising_edge")
    return {edge: arcs.at_slew_and_load(timing.first(table), slew, load / units.capacitance) * units.time
            for edge, table in TABLES.items()}


# COMPARISON
def within_band(table, bench, band=BAND):
    if table <= 0 or bench <= 0:
        raise DelayCheckError(f"delays must be positive: Liberty {table}, bench {bench}")
    return band[0] <= table / bench <= band[1]


def compare(run, report_path, liberty_path, kit_path):
    vdd, edge, loads = bench_point(run)
    corner = Path(run).name
    report = signoff_report.read(report_path)
    values = signoff_report.spec_values(report, list(ROWS.values()), [corner], "ps")
    bench = {edge_name: values[row][corner] * 1e-12 for edge_name, row in ROWS.items()}

    library, kit = liberty.read(liberty_path), liberty.read(kit_path)
    arcs.check_corner(library, corner)
    if abs(vdd - arcs.conditions(corner)[0]) > 1e-6:
        raise DelayCheckError(f"{run}/run.sp runs at {vdd:g} V, not at {corner}")
    slew = liberty_slew(library, edge)
    load = loads * load_capacitance(kit)
    table = liberty_delays(library, slew, load)
    return corner, edge, slew * liberty.units(library).time, loads, load, table, bench


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Clock-to-Q of {DUT} in the bench clock_to_q against its Liberty")
    parser.add_argument("--run", type=Path, default=RUN, help="folder of signoff's run of the bench at one corner")
    parser.add_argument("--report", type=Path, default=signoff_report.REPORT)
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="our Liberty at the same corner")
    parser.add_argument("--kit-liberty", type=Path, default=KIT_LIBERTY, help=f"Liberty that gives {LOAD}'s pin load")
    args = parser.parse_args(argv)

    try:
        corner, edge, slew, loads, load, table, bench = compare(args.run, args.report, args.liberty, args.kit_liberty)
        verdicts = {name: within_band(table[name], bench[name]) for name in ROWS}
    except (DelayCheckError, HandCheckError, ReportError, LibertyError) as error:
        print(f"clock-to-Q check: cannot compare: {error}", file=sys.stderr)
        return 1

    print(f"clock-to-Q of {DUT} at {corner}: bench {args.run}, Liberty {args.liberty}")
    print(f"clock slew {slew * 1e12:.1f} ps in the Liberty's thresholds, from a {edge * 1e12:g} ps 0-100 % clock edge")
    print(f"load {load * 1e15:.3f} fF: {loads} x {LOAD} pin {LOAD_PIN} capacitance from {args.kit_liberty.name}, "
          f"and nothing else")
    for name in ROWS:
        ratio = table[name] / bench[name]
        print(f"{name}: Liberty {table[name] * 1e12:.1f} ps, bench {bench[name] * 1e12:.1f} ps ({ROWS[name]}), "
              f"ratio {ratio:.4f}, band {BAND[0]} to {BAND[1]}: {'PASS' if verdicts[name] else 'FAIL'}")
    return 0 if all(verdicts.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
