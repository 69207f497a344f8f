import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RESULTS = Path("results/sky130hd/sar_ctrl/base")
REPORTS = Path("reports/sky130hd/sar_ctrl/base")
LOGS = Path("logs/sky130hd/sar_ctrl/base")

# Each corner is loaded alone, with the RC rules that go with it.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sar_ctrl_max.spef"),
    "fast": ("sky130_fd_sc_hd__ff_100C_1v95.lib", "sar_ctrl_min.spef"),
}

# OpenSTA gives 1e30 s for a check with no path.
NO_PATH_S = 1e29


class FlowError(RuntimeError):
    pass


# DETAILED ROUTER

def route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against the router's last count."""
    if not report.exists():
        raise FlowError(f"no DRC report from the detailed router: {report}")
    if not log.exists():
        raise FlowError(f"no log from the detailed router: {log}")

    entries = 0
    boxes = 0
    for number, line in enumerate(report.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif entries and line[0].isspace():
            boxes += line.lstrip().startswith("bbox =")
        else:
            raise FlowError(f"{report}:{number}: not a line of a DRC report: {line.strip()[:60]}")
    if boxes != entries:
        raise FlowError(f"{report}: {entries} violations but {boxes} locations, the report is cut short")

    # An empty report is also what a router that stopped early leaves, so the log must agree.
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                        log.read_text(errors="replace"), re.MULTILINE)
    if not counts:
        raise FlowError(f"{log}: the detailed router printed no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"{report} lists {entries} violations, the router's log {counts[-1]}")
    return entries


# STATIC TIMING

def timing_script(folder, corner):
    liberty, spef = CORNERS[corner]
    return "\n".join([
        f"read_liberty {LIBERTY / liberty}",
        f"read_verilog {folder / 'sar_ctrl.v'}",
        "link_design sar_ctrl",
        f"read_sdc {ROOT / 'flow' / 'constraint.sdc'}",
        "set_propagated_clock [all_clocks]",
        "set_timing_derate -early 0.95",
        "set_timing_derate -late 1.05",
        f"read_spef {folder / spef}",
        "",
        "# CONSTRAINTS",
        "sta::redirect_string_begin",
        "check_setup -verbose",
        "set text [string trim [sta::redirect_string_end]]",
        "puts \"figure setup_warnings [llength [split $text \\n]]\"",
        "if {$text ne {}} { puts $text }",
        "",
        "# PARASITICS",
        "# Drivers with no load (spare outputs, tie cells, dummy clock loads) have no wire to",
        "# annotate, so only the loaded ones count.",
        "sta::redirect_string_begin",
        "report_parasitic_annotation -report_unannotated",
        "set text [sta::redirect_string_end]",
        "set loaded 0",
        "foreach line [split $text \\n] {",
        "  set name [string trim $line]",
        "  if {$name eq {} || [string match Found* $name]} { continue }",
        "  set pin [get_pins -quiet $name]",
        "  if {$pin eq {}} { incr loaded; puts \"unannotated: $name\"; continue }",
        "  set loads [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter direction==input]",
        "  set ports [get_ports -quiet -of_objects [get_nets -of_objects $pin]]",
        "  if {[llength $loads] + [llength $ports] > 0} { incr loaded; puts \"unannotated: $name\" }",
        "}",
        "puts \"figure unannotated_loaded $loaded\"",
        "",
        "# SLACK AND SIZE",
        "puts \"figure setup_slack_s [sta::worst_slack_cmd max]\"",
        "puts \"figure hold_slack_s [sta::worst_slack_cmd min]\"",
        "set area 0",
        "foreach cell [get_cells *] {",
        "  set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]",
        "}",
        "puts \"figure cells [llength [get_cells *]]\"",
        "puts \"figure area_um2 $area\"",
        "report_checks -path_delay max -group_path_count 1",
        "report_checks -path_delay min -group_path_count 1",
        "exit",
    ]) + "\n"


TIMING_FIGURES = ("setup_warnings", "unannotated_loaded", "setup_slack_s", "hold_slack_s",
                  "cells", "area_um2")


def timing_figures(text, source):
    """The 'figure NAME VALUE' lines of a timing run, every one present and finite."""
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["figure"]:
            continue
        if len(fields) != 3 or fields[1] not in TIMING_FIGURES:
            raise FlowError(f"{source}: unreadable figure line: {line.strip()[:60]}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{source}: {fields[1]} is not a number: {fields[2][:30]}") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}: {fields[1]} is {fields[2]}")
        if fields[1] in figures:
            raise FlowError(f"{source}: {fields[1]} printed twice")
        figures[fields[1]] = value

    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    for name in ("setup_slack_s", "hold_slack_s"):
        if abs(figures[name]) >= NO_PATH_S:
            raise FlowError(f"{source}: {name} has no constrained path")
    if figures["setup_warnings"]:
        raise FlowError(f"{source}: check_setup found unconstrained or unclocked points")
    if figures["unannotated_loaded"]:
        raise FlowError(f"{source}: {figures['unannotated_loaded']:.0f} loaded nets have no parasitics")
    return figures


def corner_timing(folder, corner):
    script = folder / f"timing_{corner}.tcl"
    script.write_text(timing_script(folder, corner))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True)
    log = folder / f"timing_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}")
    return timing_figures(result.stdout, log)


# FLOW

def run_flow(folder):
    log = folder / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")
    for name in ("sar_ctrl.v", "sar_ctrl_max.spef", "sar_ctrl_min.spef"):
        if not (folder / name).exists():
            raise FlowError(f"the flow left no {folder / name}")


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        raise FlowError("give a work folder or run under signoff (SIGNOFF_DIR)")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(folder)
    violations = route_violations(folder / REPORTS / "5_route_drc.rpt",
                                  folder / LOGS / "5_2_route.log")
    timing = {corner: corner_timing(folder, corner) for corner in CORNERS}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    for corner, figures in timing.items():
        print(f"# {corner}: setup {figures['setup_slack_s'] * 1e9:.4f} ns, "
              f"hold {figures['hold_slack_s'] * 1e9:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(f['setup_slack_s'] for f in timing.values()) * 1e9:.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_s'] for f in timing.values()) * 1e9:.4f}")
    print(f"cells = {timing['slow']['cells']:.0f}")
    print(f"area_um2 = {timing['slow']['area_um2']:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure voids the run
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
