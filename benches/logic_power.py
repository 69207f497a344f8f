"""Power of sar_ctrl: OpenSTA on the routed netlist at the activity of the macro run."""

import os
import re
import subprocess
from pathlib import Path

from benches.macro_deck import ROOT

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
ROUTED = ROOT / "build" / "flow"
SCOPE = ("sar_ctrl_cosim", "control")

# Nearest characterised library to each corner's supply and temperature, and the RC rules
# that go with it.
CORNER_LIBRARY = {
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "sar_ctrl.spef"),
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sar_ctrl_max.spef"),
    "fast": ("sky130_fd_sc_hd__ff_100C_1v95.lib", "sar_ctrl_min.spef"),
    "fast_low": ("sky130_fd_sc_hd__ff_100C_1v65.lib", "sar_ctrl_min.spef"),
}

# Registers keep their RTL name through the flow, e.g. cycle[2]$_DFF_PN0_ or decide$_DFF_P_.
REGISTER_NAME = re.compile(r"^\\?(\w+)(?:\[(\d+)\])?\$_")


def library_for(corner):
    if corner.name not in CORNER_LIBRARY:
        raise ValueError(f"no standard-cell library chosen for corner {corner.name}")
    liberty, spef = CORNER_LIBRARY[corner.name]
    return LIBERTY / liberty, ROUTED / spef


def routed_views(spef):
    netlist = ROUTED / "sar_ctrl.v"
    for path in (netlist, spef):
        if not path.exists():
            raise RuntimeError(f"{path} is missing: build the routed controller with make flow")
    return netlist


# VCD

def vcd_activity(vcd, scope=SCOPE):
    """Transitions and high time of every bit in one scope of a VCD.

    Returns ({(name, bit): (transitions, high_time)}, span) with times in the VCD's unit;
    bit is None for a scalar.
    """
    text = vcd.read_text(errors="replace")
    header, found, body = text.partition("$enddefinitions")
    if not found:
        raise RuntimeError(f"{vcd} has no $enddefinitions")

    variables = {}
    path = []
    for tokens in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.DOTALL):
        kind, fields = tokens[0], tokens[1].split()
        if kind == "scope":
            path.append(fields[1])
        elif kind == "upscope":
            path.pop()
        elif tuple(path) == scope and fields[0] != "parameter":
            width, code, name = int(fields[1]), fields[2], fields[3]
            bits = [None]
            if width > 1:
                match = re.fullmatch(r"\[(\d+):(\d+)\]", "".join(fields[4:]))
                if not match:
                    raise RuntimeError(f"{vcd}: no range for the bus {name}")
                first, last = int(match.group(1)), int(match.group(2))
                step = -1 if first > last else 1
                bits = list(range(first, last + step, step))
            variables.setdefault(code, []).append((name, bits))
    if not variables:
        raise RuntimeError(f"{vcd} has no signals under {'/'.join(scope)}")

    value = {}
    changed_at = {}
    counts = {}
    time = start = None

    def update(code, bits_value):
        for name, bits in variables.get(code, ()):
            padding = bits_value[0] if bits_value[0] in "xz" else "0"
            levels = bits_value.rjust(len(bits), padding)[-len(bits):]
            for bit, level in zip(bits, levels):
                key = (name, bit)
                old = value.get(key)
                transitions, high = counts.get(key, (0, 0))
                if old == "1":
                    high += time - changed_at[key]
                if old in ("0", "1") and level in ("0", "1") and level != old:
                    transitions += 1
                counts[key] = (transitions, high)
                value[key] = level
                changed_at[key] = time

    # Values ahead of the first time stamp are parameters, which no register carries.
    tokens = iter(body.split())
    for token in tokens:
        if token == "$comment":
            while next(tokens, "$end") != "$end":
                pass
        elif token.startswith("$"):
            continue
        elif token.startswith("#"):
            time = int(token[1:])
            start = time if start is None else start
        elif token[0] in "bBrR":
            code = next(tokens, None)
            if code is None:
                raise RuntimeError(f"{vcd} ends inside a value change")
            if time is not None and token[0] in "bB":
                update(code, token[1:].lower())
        elif time is not None:
            update(token[1:], token[0].lower())
    if time is None or time == start:
        raise RuntimeError(f"{vcd} covers no time")

    for key, level in value.items():
        transitions, high = counts.get(key, (0, 0))
        if level == "1":
            high += time - changed_at[key]
        counts[key] = (transitions, high)
    return counts, time - start


def timescale_ns(vcd):
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end",
                      vcd.read_text(errors="replace")[:2000])
    if not match:
        raise RuntimeError(f"{vcd} has no readable $timescale")
    unit = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[match.group(2)]
    return int(match.group(1)) * unit


def escaped(name):
    return name.replace("[", "\\[").replace("]", "\\]")


def named_activity(netlist, vcd):
    """Tcl that sets the VCD's activity on every register output and every net named in the VCD.

    Registers are found by instance name, since a register that drives a port hands its net's
    name to the port buffer. Other signals are matched to nets of the same name, which Yosys
    keeps for the wires that survive synthesis.
    """
    counts, span = vcd_activity(vcd)
    span_ns = span * timescale_ns(vcd)
    registers = re.findall(r"^\s*sky130_fd_sc_hd__df\w+\s+(\S+)\s*\(", netlist.read_text(),
                           re.MULTILINE)
    if not registers:
        raise RuntimeError(f"{netlist} has no registers")

    def activity(key):
        transitions, high = counts[key]
        return f"{transitions / span_ns:.6e} {high / span:.6f}"

    lines = [
        "set named_registers 0",
        "set named_nets 0",
        "proc annotate {pin density duty counter} {",
        "  global annotated",
        "  set name [get_full_name $pin]",
        "  if {[info exists annotated($name)]} { return }",
        "  set annotated($name) 1",
        "  set_power_activity -pins $pin -density $density -duty $duty",
        "  uplevel #0 incr $counter",
        "}",
    ]
    for instance in registers:
        match = REGISTER_NAME.match(instance)
        key = (match.group(1), int(match.group(2)) if match.group(2) else None) if match else None
        if key not in counts:
            raise RuntimeError(f"register {instance} of {netlist} has no signal in {vcd}")
        pattern = escaped(instance.lstrip("\\"))
        lines.append(f"annotate [get_pins {{{pattern}/Q}}] {activity(key)} named_registers")

    lines.append("foreach {pattern density duty} {")
    for key in sorted(counts, key=str):
        name = key[0] if key[1] is None else f"{key[0]}[{key[1]}]"
        lines.append(f"  {{{escaped(name)}}} {activity(key)}")
    lines += [
        "} {",
        "  set net [get_nets -quiet $pattern]",
        "  if {$net eq {}} { continue }",
        "  foreach pin [get_pins -quiet -of_objects $net -filter direction==output] {",
        "    annotate $pin $density $duty named_nets",
        "  }",
        "}",
    ]
    lines.append('puts "named: $named_registers register outputs, $named_nets nets"')
    return lines


def named_counts(report):
    match = re.search(r"^named: (\d+) register outputs, (\d+) nets$", report, re.MULTILINE)
    if not match:
        raise RuntimeError("the power run printed no count of named pins")
    return int(match.group(1)), int(match.group(2))


# OPENSTA

def report_power(folder, liberty, netlist, spef, vcd):
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design sar_ctrl",
        f"read_sdc {ROOT / 'flow' / 'constraint.sdc'}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {spef}",
        f"read_vcd -scope {'/'.join(SCOPE)} {vcd}",
        *named_activity(netlist, vcd),
        "report_activity_annotation",
        "report_power -digits 6",
        "exit",
    ])
    (folder / "power.tcl").write_text(script + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(folder / "power.tcl")], cwd=folder,
                            capture_output=True, text=True)
    (folder / "power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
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
    """report_power of the routed controller with the run's VCD, in uW."""
    vcd = Path(folder) / "sar_ctrl.vcd"
    if not vcd.exists():
        raise RuntimeError(f"{vcd} was not written by the run")
    liberty, spef = library_for(corner)
    netlist = routed_views(spef)
    print(f"# logic netlist: {netlist}")
    report = report_power(Path(folder), liberty, netlist, spef, vcd)
    ports, propagated = annotation(report)
    registers, nets = named_counts(report)
    print(f"# logic activity: {ports} port pins from the VCD, {registers} register outputs and "
          f"{nets} other nets from the VCD by name, {propagated} pins propagated by OpenSTA")
    return total_power_w(report) * 1e6
