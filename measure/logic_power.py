# ----------------------------------------------------------------------------
# logic_power.py  sequencer power from its simulated power frame
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

from measure.figures import MeasureError

ROOT     = pathlib.Path(__file__).resolve().parent.parent
SOURCE   = ROOT / "rtl" / "sequencer.sv"
SCHEDULE = ROOT / "bench" / "periodic_schedule.sv"
RECORDER = ROOT / "bench" / "sequencer_record.sv"
WRAPPER  = ROOT / "bench" / "power_activity.sv"
RECORD   = ROOT / "build" / "power_record.inc"
SCOPE    = "power_activity/schedule/record/sequencer"
CLOCK_NS = 10.0
LIBERTY  = {
    "typical":   "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow_cold": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast_hot":  "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def kit_file(*parts):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    path = pathlib.Path(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def liberty_path(corner):
    if corner not in LIBERTY:
        raise MeasureError(f"no Liberty for corner '{corner}' (knows {', '.join(LIBERTY)})")
    return kit_file("lib", LIBERTY[corner])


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
# Gate-level simulation of the power frame
# ----------------------------------------------------------------------------

def functional_models(folder):
    """The kit's cell models without their specify blocks, which Icarus cannot read."""
    text = kit_file("verilog", "sg13g2_stdcell.v").read_text()
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.MULTILINE | re.DOTALL)
    # The timing checks drove the delayed_ copies of the inputs, so each cell now reads its own.
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    if re.search(r"\bspecify\b", text):
        raise MeasureError("a specify block of the kit's cell models is left after stripping")
    path = folder / "sg13g2_stdcell_functional.v"
    path.write_text(text)
    return [path, kit_file("verilog", "sg13g2_udp.v")]


def frame_window(record):
    """The IRST rises start0 and start1 of a record, in ns, over which the deck averages."""
    record = pathlib.Path(record)
    if not record.is_file():
        raise MeasureError(f"{record}: no such file")
    marks = dict(re.findall(r"^\.param (start[01])=(\d+)n$", record.read_text(), re.MULTILINE))
    if set(marks) != {"start0", "start1"}:
        raise MeasureError(f"{record}: no start0 and start1 marks")
    start, stop = int(marks["start0"]), int(marks["start1"])
    if not 0 < start < stop:
        raise MeasureError(f"{record}: the frame from {start} to {stop} ns is out of order")
    return start, stop


def check_vcd(path, start_ns, stop_ns):
    """A VCD that defines its variables and whose time stamps run from start to stop."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if "$enddefinitions" not in text or not re.search(r"^\$var ", text, re.MULTILINE):
        raise MeasureError(f"{path}: no variable definitions")
    unit = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not unit:
        raise MeasureError(f"{path}: no readable $timescale")
    scale = int(unit[1]) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[unit[2]]
    stamps = [int(stamp) * scale for stamp in re.findall(r"^#(\d+)\s*$", text, re.MULTILINE)]
    if not stamps:
        raise MeasureError(f"{path}: no time stamps")
    if abs(stamps[0] - start_ns) > 1e-6 or abs(stamps[-1] - stop_ns) > 1e-6:
        raise MeasureError(f"{path}: spans {stamps[0]:g} to {stamps[-1]:g} ns, not the frame from "
                           f"{start_ns} to {stop_ns} ns")


def simulate(netlist, folder, record):
    """Runs the power schedule on the synthesised netlist. Its record must equal the one that the
    deck replayed, and a second run dumps the sequencer's nets over the frame."""
    start, stop = frame_window(record)
    program = folder / "power_activity.vvp"
    run(["iverilog", "-g2012", "-o", str(program), "-s", "power_activity", str(WRAPPER), str(SCHEDULE),
         str(RECORDER), str(netlist)] + [str(path) for path in functional_models(folder)], folder)

    gate_record = folder / "power_gate_record.inc"
    run(["vvp", "-n", str(program), f"+schedule={SCHEDULE.relative_to(ROOT)},FRAMES=2,TAIL=100", f"+out={gate_record}"], folder)
    if not gate_record.is_file():
        raise MeasureError("the gate-level power schedule wrote no record")
    if gate_record.read_text() != pathlib.Path(record).read_text():
        raise MeasureError(f"the synthesised sequencer's record differs from {record}")

    vcd = folder / "power_frame.vcd"
    run(["vvp", "-n", str(program), f"+vcd={vcd}", f"+from={start}", f"+to={stop}"], folder)
    check_vcd(vcd, start, stop)
    return vcd


# ----------------------------------------------------------------------------
# Power at 100 MHz
# ----------------------------------------------------------------------------

def activity_annotation(text):
    """Pins that the VCD annotated, from report_activity_annotation; every pin must have one."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not annotated or not unannotated:
        raise MeasureError("sta printed no activity annotation")
    if int(annotated[1]) == 0:
        raise MeasureError("the VCD annotated no pin")
    if int(unannotated[1]) > 0:
        raise MeasureError(f"{unannotated[1]} pins have no activity from the VCD")
    return int(annotated[1])


def power_report(liberty, netlist, vcd, folder):
    script = folder / "sequencer_power.tcl"
    script.write_text(
        f"read_liberty {liberty}\n"
        f"read_verilog {netlist}\n"
        "link_design sequencer\n"
        f"create_clock -name clk -period {CLOCK_NS} [get_ports clk]\n"
        f"read_vcd -scope {SCOPE} {vcd}\n"
        "report_activity_annotation\n"
        "report_power -digits 6\n")
    text = run(["sta", "-no_init", "-exit", str(script)], folder)
    pins = activity_annotation(text)
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError("sta printed no total power")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise MeasureError(f"sta total line is not numeric: '{match[0]}'") from None
    return total, leakage, pins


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
    parser.add_argument("--record", default=str(RECORD), help="the sequencer record that the deck replayed")
    options = parser.parse_args(arguments)
    try:
        supply = supply_power(options.supply)
        frame_window(options.record)
        liberty = liberty_path(options.corner)
        folder = pathlib.Path(options.supply).resolve().parent
        netlist, cells = synthesise(liberty, folder)
        vcd = simulate(netlist, folder, options.record)
        logic, leakage, pins = power_report(liberty, netlist, vcd, folder)
    except MeasureError as error:
        print(f"logic_power: error: {error}", file=sys.stderr)
        return 2
    print(f"logic_cells = {cells}")
    print(f"logic_annotated_pins = {pins}")
    print(f"logic_leakage_uw = {1e6 * leakage:.6g}")
    print(f"logic_power_mw = {1e3 * logic:.6g}  (synthesised sequencer at 100 MHz, activity of its "
          "gate-level power frame, no clock tree)")
    print(f"power_mw = {1e3 * (supply + logic):.6g}  (supplies plus the logic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
