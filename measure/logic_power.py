# ----------------------------------------------------------------------------
# logic_power.py  sequencer power estimate from its synthesised netlist
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

from measure.figures import MeasureError

ROOT       = pathlib.Path(__file__).resolve().parent.parent
SOURCE     = ROOT / "rtl" / "sequencer.sv"
CLOCK_NS   = 10.0
LIBERTY    = {
    "typical":   "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow_cold": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast_hot":  "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Each frame pin toggles a few times in a frame of several hundred clock cycles, so 0.01 toggles a
# cycle on every input is above what the frames ask. The registers' activity follows from it.
INPUT_ACTIVITY = 0.01


def liberty_path(corner):
    if corner not in LIBERTY:
        raise MeasureError(f"no Liberty for corner '{corner}' (knows {', '.join(LIBERTY)})")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    path = pathlib.Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} failed: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def synthesise(liberty, folder):
    netlist = folder / "sequencer_cells.v"
    script = (f"read_slang {SOURCE}; synth -top sequencer -flatten; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; "
              f"hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
              f"write_verilog -noattr {netlist}; tee -o {folder / 'sequencer_cells.txt'} stat -liberty {liberty}")
    run(["yosys", "-q", "-p", script], folder)
    report = (folder / "sequencer_cells.txt").read_text()
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", report, re.MULTILINE)
    if not match:
        raise MeasureError("yosys printed no cell count")
    return netlist, int(match[1])


# ----------------------------------------------------------------------------
# Power at 100 MHz
# ----------------------------------------------------------------------------

def power_report(liberty, netlist, folder):
    script = folder / "sequencer_power.tcl"
    script.write_text(
        f"read_liberty {liberty}\n"
        f"read_verilog {netlist}\n"
        "link_design sequencer\n"
        f"create_clock -name clk -period {CLOCK_NS} [get_ports clk]\n"
        f"set_power_activity -input -activity {INPUT_ACTIVITY}\n"
        "report_power -digits 6\n")
    text = run(["sta", "-no_init", "-exit", str(script)], folder)
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError("sta printed no total power")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise MeasureError(f"sta total line is not numeric: '{match[0]}'") from None
    return total, leakage


def supply_power(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "supply_w":
        raise MeasureError(f"{path}: expected 'supply_w VALUE'")
    try:
        value = float(words[1])
    except ValueError:
        raise MeasureError(f"{path}: not a number in '{words[1]}'") from None
    if not 0 < value < 1:
        raise MeasureError(f"{path}: supply power {value:g} W is out of range")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.logic_power")
    parser.add_argument("supply", help="the power bench's supply power file")
    parser.add_argument("--corner", required=True)
    options = parser.parse_args(arguments)
    try:
        supply = supply_power(options.supply)
        liberty = liberty_path(options.corner)
        folder = pathlib.Path(options.supply).resolve().parent
        netlist, cells = synthesise(liberty, folder)
        logic, leakage = power_report(liberty, netlist, folder)
    except MeasureError as error:
        print(f"logic_power: error: {error}", file=sys.stderr)
        return 2
    print(f"logic_cells = {cells}")
    print(f"logic_leakage_uw = {1e6 * leakage:.6g}  (estimate)")
    print(f"logic_power_mw = {1e3 * logic:.6g}  (estimate, synthesised sequencer at 100 MHz)")
    print(f"power_mw = {1e3 * (supply + logic):.6g}  (supplies plus the logic estimate)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
