"""Power of sar_ctrl: Yosys to sky130_fd_sc_hd, then OpenSTA at the activity of the macro run."""

import os
import re
import subprocess
from pathlib import Path

from benches.macro_deck import CLOCK_PERIOD, ROOT

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Nearest characterised library to each corner's supply and temperature.
CORNER_LIBRARY = {
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
    "fast_low": "sky130_fd_sc_hd__ff_100C_1v65.lib",
}

# Output pins drive the analog drivers and the macro pins: about 10 fF each.
OUTPUT_LOAD_PF = 0.010


def library_for(corner):
    if corner.name not in CORNER_LIBRARY:
        raise ValueError(f"no standard-cell library chosen for corner {corner.name}")
    return LIBERTY / CORNER_LIBRARY[corner.name]


def synthesise(folder, liberty):
    netlist = folder / "sar_ctrl_syn.v"
    script = "\n".join([
        f"read_slang {ROOT / 'rtl' / 'sar_ctrl.sv'}",
        "synth -top sar_ctrl -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "setundef -zero",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "splitnets -ports",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
        "stat",
    ])
    (folder / "synth.ys").write_text(script + "\n")
    env = dict(os.environ, TMPDIR="/tmp")
    with open(folder / "synth.log", "w") as log:
        subprocess.run(["yosys", "-q", "-s", str(folder / "synth.ys")], cwd=folder,
                       stdout=log, stderr=subprocess.STDOUT, check=True, env=env)
    return netlist


def report_power(folder, liberty, netlist, vcd):
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design sar_ctrl",
        f"create_clock -name clk -period {CLOCK_PERIOD * 1e9:.4f} [get_ports clk]",
        "set_input_transition 2.0 [all_inputs]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        f"read_vcd -scope sar_ctrl_cosim/control {vcd}",
        "report_activity_annotation",
        "report_power -digits 6",
        "exit",
    ])
    (folder / "power.tcl").write_text(script + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(folder / "power.tcl")], cwd=folder,
                            capture_output=True, text=True)
    (folder / "power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"OpenSTA failed, see {folder / 'power.log'}")
    return result.stdout


def total_power_w(report):
    """The Total row of report_power: internal, switching, leakage, total in watts."""
    for line in report.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            return float(fields[4])
    raise RuntimeError("report_power printed no Total row")


def annotation(report):
    """Pins whose activity came from the VCD, and pins left to OpenSTA's propagation."""
    counts = {}
    for key in ("vcd", "unannotated"):
        match = re.search(rf"^\s*{key}\s+(\d+)\s*$", report, re.MULTILINE)
        if not match:
            raise RuntimeError(f"report_activity_annotation printed no {key} row")
        counts[key] = int(match.group(1))
    return counts["vcd"], counts["unannotated"]


def logic_power_uw(folder, corner):
    """report_power of the synthesised controller with the run's VCD, in uW."""
    vcd = Path(folder) / "sar_ctrl.vcd"
    if not vcd.exists():
        raise RuntimeError(f"{vcd} was not written by the run")
    liberty = library_for(corner)
    netlist = synthesise(Path(folder), liberty)
    report = report_power(Path(folder), liberty, netlist, vcd)
    from_vcd, propagated = annotation(report)
    print(f"# logic activity: {from_vcd} pins from the VCD, {propagated} propagated by OpenSTA")
    return total_power_w(report) * 1e6
