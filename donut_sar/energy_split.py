"""Energy of a comparator decision split by device group, on an extracted netlist."""

import argparse
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from donut_sar.waves import read_waves

# DEVICE GROUPS
# Each schematic device of circuits/comparator.spice, by its section there. XRD1 to XRD4 are the
# rdy gate of older drawings and count with the output stages.
GROUPS = {
    "preamp": "preamp",
    "detector": "detector and phase latch",
    "latch": "regenerative latch",
    "output": "output stages and SR latch",
    "mode": "mode and reset gates",
}

DEVICE_GROUPS = {
    # mode and reset gates
    "XOI1": "mode", "XOI2": "mode",
    "XRG1": "mode", "XRG2": "mode", "XRG3": "mode", "XRG4": "mode",

    # detector and phase latch
    "XPH1": "detector", "XDL": "detector", "XPH4": "detector", "XPH3": "detector",
    "XPH5": "detector", "XPH7": "detector", "XPH8": "detector",
    "XDP1": "detector", "XDP2": "detector", "XDN1": "detector", "XDN2": "detector",
    "XPI1": "detector", "XPI2": "detector",

    # preamp: pairs, tails and their switches, reset, oneway precharge
    "XMTP": "preamp", "XMTS": "preamp", "XMTC": "preamp", "XMTO": "preamp",
    "XMP1": "preamp", "XMP2": "preamp", "XMN1": "preamp", "XMN2": "preamp",
    "XMTN": "preamp", "XMTS2": "preamp",
    "XRP": "preamp", "XRN": "preamp",
    "XPO": "preamp", "XPP": "preamp", "XPN": "preamp",

    # regenerative latch
    "XLT": "latch", "XLS": "latch", "XLP1": "latch", "XLP2": "latch",
    "XLN1": "latch", "XLN2": "latch", "XLI1": "latch", "XLI2": "latch",
    "XLR1": "latch", "XLR2": "latch",

    # output stages and SR latch
    "XOB1": "output", "XOB2": "output", "XOB3": "output", "XOB4": "output",
    "XOB5": "output", "XOB6": "output", "XOB7": "output", "XOB8": "output",
    "XSR1": "output", "XSR2": "output", "XSR3": "output", "XSR4": "output",
    "XSR5": "output", "XSR6": "output", "XSR7": "output", "XSR8": "output",
    "XRD1": "output", "XRD2": "output", "XRD3": "output", "XRD4": "output",
}

# Dummies of the drawn pairs have gate, drain and source on one net and match no schematic device.
# They are accepted on these nets only.
DUMMY_GROUPS = {"ps": "preamp", "vss": "preamp"}

RAILS = ("vdd", "vddp")
CELL = "comparator"
TOLERANCE = 0.01  # group sum against the pin, and split run against the bench's figure

NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_.#\[\]<>:]*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([a-zA-Z]*)$")
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")


class SplitError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    line: str

    @property
    def channel(self):
        return frozenset((self.drain, self.source))


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    capacitors: list  # (name, net, net, value)
    before: list      # lines ahead of the cell, kept as they are
    after: list


# NETLISTS

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    suffix = match.group(3).lower()
    if suffix not in SUFFIXES:
        raise ValueError(f"not a number: {text!r}")
    return float(text[:len(text) - len(match.group(3))]) * SUFFIXES[suffix]


def _logical_lines(text, where):
    """Lines with comments dropped and continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            lines.append((number, None, raw))
            continue
        if stripped.startswith("+"):
            if not lines or lines[-1][1] is None:
                raise SplitError(f"{where}:{number}: continuation without a line to continue")
            previous = lines[-1]
            lines[-1] = (previous[0], previous[1] + " " + stripped[1:].strip(), previous[2] + "\n" + raw)
            continue
        lines.append((number, stripped, raw))
    return lines


def _device(tokens, where, line):
    name = tokens[0]
    nets = tokens[1:5]
    if len(tokens) < 7:
        raise SplitError(f"{where}: device line too short: {line}")
    model = tokens[5]
    for net in nets:
        if not NET.match(net) or "=" in net:
            raise SplitError(f"{where}: bad net {net!r}: {line}")
    if "=" in model or not model.startswith("sky130_fd_pr__") or "fet" not in model:
        raise SplitError(f"{where}: no transistor model in the sixth place: {line}")
    for parameter in tokens[6:]:
        key, equals, value = parameter.partition("=")
        if not equals or not key:
            raise SplitError(f"{where}: bad parameter {parameter!r}: {line}")
        try:
            spice_number(value)
        except ValueError:
            raise SplitError(f"{where}: bad value in {parameter!r}: {line}") from None
    return Device(name, nets[0], nets[1], nets[2], nets[3], model, line)


def _capacitor(tokens, where, line):
    if len(tokens) != 4:
        raise SplitError(f"{where}: capacitor line must hold two nets and a value: {line}")
    for net in tokens[1:3]:
        if not NET.match(net):
            raise SplitError(f"{where}: bad net {net!r}: {line}")
    try:
        value = spice_number(tokens[3])
    except ValueError:
        raise SplitError(f"{where}: bad capacitance: {line}") from None
    return (tokens[0], tokens[1], tokens[2], value)


def parse_netlist(path, cell=CELL):
    """The transistors and capacitors of one subcircuit; any other line in it fails."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no netlist at {path}")
    state = "before"
    ports = None
    devices, capacitors, before, after = [], [], [], []
    for number, line, raw in _logical_lines(path.read_text(), path):
        where = f"{path}:{number}"
        if state != "inside":
            tokens = line.split() if line else []
            if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
                if state == "after":
                    raise SplitError(f"{where}: second subcircuit {cell}")
                ports = tokens[2:]
                state = "inside"
            else:
                (before if state == "before" else after).append(raw)
            continue
        if line is None:
            continue
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".ends":
            state = "after"
        elif keyword.startswith("x"):
            devices.append(_device(tokens, where, line))
        elif keyword.startswith("c"):
            capacitors.append(_capacitor(tokens, where, line))
        else:
            raise SplitError(f"{where}: element that the split does not handle: {line}")
    if ports is None:
        raise SplitError(f"{path}: no subcircuit {cell}")
    if state == "inside":
        raise SplitError(f"{path}: subcircuit {cell} has no .ends")
    if not devices:
        raise SplitError(f"{path}: subcircuit {cell} holds no transistor")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise SplitError(f"{path}: device names repeat in {cell}")
    return Netlist(cell, ports, devices, capacitors, before, after)


# MAPPING

def schematic_groups(schematic):
    """Group of each schematic device; a device missing from DEVICE_GROUPS fails."""
    missing = [device.name for device in schematic.devices if device.name not in DEVICE_GROUPS]
    if missing:
        raise SplitError("schematic devices without a group: " + ", ".join(missing))
    return {device.name: DEVICE_GROUPS[device.name] for device in schematic.devices}


def assign_groups(extracted, schematic):
    """Group of each extracted device, from the schematic devices with its type, gate and channel.

    Several matches are accepted when they share a group, since the group is all that is used.
    """
    groups = schematic_groups(schematic)
    assignment = {}
    matches = {}
    for device in extracted.devices:
        if device.gate == device.drain == device.source:
            if device.gate not in DUMMY_GROUPS:
                raise SplitError(f"dummy {device.name} on {device.gate}, which holds no dummies: "
                                 f"{device.line}")
            assignment[device.name] = DUMMY_GROUPS[device.gate]
            matches[device.name] = ["dummy"]
            continue
        found = [candidate.name for candidate in schematic.devices
                 if candidate.model == device.model and candidate.gate == device.gate
                 and candidate.channel == device.channel]
        if not found:
            raise SplitError(f"{device.name} matches no schematic device: {device.line}")
        found_groups = {groups[name] for name in found}
        if len(found_groups) > 1:
            raise SplitError(f"{device.name} matches {', '.join(found)} in groups "
                             f"{', '.join(sorted(found_groups))}: {device.line}")
        assignment[device.name] = found_groups.pop()
        matches[device.name] = found
    return assignment, matches


# DERIVED NETLIST

def source_name(rail, group):
    return f"Vsplit_{rail}_{group}"


def split_netlist(extracted, assignment):
    """The extracted subcircuit with each group's rail terminals behind their own 0 V source.

    The wiring capacitors stay on the shared rails.
    """
    used = []
    body = []
    for device in extracted.devices:
        group = assignment[device.name]
        nets = []
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net in RAILS:
                if (net, group) not in used:
                    used.append((net, group))
                net = f"{net}_{group}"
            nets.append(net)
        tokens = device.line.split()
        body.append(" ".join([tokens[0], *nets, *tokens[5:]]))
    for name, first, second, value in extracted.capacitors:
        body.append(f"{name} {first} {second} {value!r}")

    sources = [f"{source_name(rail, group)} {rail} {rail}_{group} 0" for rail, group in used]
    lines = [f".subckt {extracted.name} {' '.join(extracted.ports)}", "* GROUP SUPPLIES", *sources,
             "* DEVICES AND WIRING", *body, f".ends {extracted.name}"]
    return lines, used


def current_vectors(used, instance):
    """ngspice's vector of each group's supply current, by group."""
    currents = {}
    for rail, group in used:
        currents.setdefault(group, []).append(f"i(v.{instance}.{source_name(rail, group).lower()})")
    return currents


# WAVEFORMS

def window_integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise SplitError(f"window {start:.4g} to {stop:.4g} s is outside the waveform "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]])
    return float(np.trapezoid(samples, points))


def decision_energies(waves, supplies, windows):
    """Pin and group energies of each window.

    supplies maps a group to its current vectors. Each group's energy is v(vdd) times its current,
    since vddp sits on vdd through the bench's 0 V ammeter.
    """
    for name in ("time", "v(vdd)", "i(vdd)"):
        if name not in waves:
            raise SplitError(f"no vector {name} in the waveform")
    time = waves["time"]
    supply = waves["v(vdd)"]
    results = []
    for start, stop in windows:
        pin = window_integral(time, -supply * waves["i(vdd)"], start, stop)
        groups = {}
        for group, vectors in supplies.items():
            energy = 0.0
            for vector in vectors:
                if vector not in waves:
                    raise SplitError(f"no current {vector} in the waveform")
                energy += window_integral(time, supply * waves[vector], start, stop)
            groups[group] = energy
        results.append({"pin": pin, "groups": groups})
    return results


def worst_decision(results):
    """Index of the decision with the most pin energy."""
    if not results:
        raise SplitError("no decisions")
    return int(np.argmax([result["pin"] for result in results]))


def check_sum(result, tolerance=TOLERANCE):
    total = sum(result["groups"].values())
    if not abs(total - result["pin"]) <= tolerance * abs(result["pin"]):
        raise SplitError(f"groups sum to {total * 1e15:.2f} fJ against {result['pin'] * 1e15:.2f} fJ "
                         f"at the pin, more than {100 * tolerance:.0f}% apart")
    return total


def table(result):
    pin = result["pin"]
    rows = ["| group | fJ | share |", "|---|---|---|"]
    for group, label in GROUPS.items():
        if group in result["groups"]:
            energy = result["groups"][group]
            rows.append(f"| {label} | {energy * 1e15:.1f} | {100 * energy / pin:.1f}% |")
    total = sum(result["groups"].values())
    rows.append(f"| sum of the groups | {total * 1e15:.1f} | {100 * total / pin:.1f}% |")
    rows.append(f"| VDD pin | {pin * 1e15:.1f} | 100% |")
    return rows


# BENCH RUN

def bench_figure(log, name):
    if not Path(log).is_file():
        raise SplitError(f"no run log at {log}")
    values = [float(match.group(2)) for line in Path(log).read_text().splitlines()
              if (match := FIGURE.match(line.strip())) and match.group(1) == name]
    if len(values) != 1:
        raise SplitError(f"{log} has {len(values)} values of {name}, one expected")
    return values[0]


def _bench_parameters(deck_lines):
    parameters = {}
    for line in deck_lines:
        if line.lower().startswith(".param"):
            for token in line.split()[1:]:
                key, equals, value = token.partition("=")
                if equals:
                    parameters[key] = value
    return parameters


def split_deck(deck_text, cells_name, vectors, waves_name):
    """The bench's deck with the split cells, its own saves and a bidirectional transient only."""
    lines = deck_text.splitlines()
    out = []
    control = False
    tran = None
    included = False
    for line in lines:
        lowered = line.strip().lower()
        if lowered == ".control":
            control = True
            continue
        if lowered == ".endc":
            control = False
            continue
        if control:
            if lowered.startswith("tran ") and tran is None:
                tran = line.strip()
            continue
        if lowered in (".include cells.spice", '.include "cells.spice"'):
            out.append(f".include {cells_name}")
            included = True
            continue
        if lowered.startswith(".save") or lowered == ".end":
            continue
        out.append(line)
    if not included:
        raise SplitError("the bench deck does not include cells.spice")
    if tran is None:
        raise SplitError("the bench deck runs no transient")

    parameters = _bench_parameters(lines)
    for key in ("mode", "start", "period", *(f"v{k}" for k in range(1, 8))):
        if key not in parameters:
            raise SplitError(f"the bench deck sets no parameter {key}")
    if spice_number(parameters["mode"]) != 0:
        raise SplitError("the bench deck does not start in bidirectional mode")

    saved = " ".join(vectors)
    out += [f".save {saved}", ".control", tran, f"wrdata {waves_name} {saved}", ".endc", ".end"]
    return out, parameters


def windows(start, period, decisions=7, margin=50e-9):
    """cmp_energy's windows: from 50 ns before each clock rise to one period later, after a warm-up."""
    return [(start + k * period - margin, start + k * period - margin + period)
            for k in range(1, decisions + 1)]


def instance_name(deck_text, cell=CELL):
    names = [line.split()[0] for line in deck_text.splitlines()
             if line.strip() and line.split()[0].lower().startswith("x") and line.split()[-1] == cell]
    if len(names) != 1:
        raise SplitError(f"the bench deck holds {len(names)} instances of {cell}, one expected")
    return names[0].lower()


def run_split(run, schematic_path, corner="typical", bench="cmp_energy", ngspice="ngspice"):
    folder = Path(run) / "spec" / bench / corner
    deck_path = folder / "run.sp"
    cells_path = folder / "cells.spice"
    if not deck_path.is_file():
        raise SplitError(f"no bench deck at {deck_path}")
    figure = bench_figure(folder / "run.log", "energy_fj")

    extracted = parse_netlist(cells_path)
    schematic = parse_netlist(schematic_path)
    assignment, _ = assign_groups(extracted, schematic)
    subcircuit, used = split_netlist(extracted, assignment)

    work = folder / "split"
    work.mkdir(exist_ok=True)
    (work / "cells.spice").write_text("\n".join(extracted.before + subcircuit + extracted.after) + "\n")

    deck_text = deck_path.read_text()
    instance = instance_name(deck_text)
    currents = current_vectors(used, instance)
    names = ["v(vdd)", "i(vdd)"] + [vector for vectors in currents.values() for vector in vectors]
    deck, parameters = split_deck(deck_text, "cells.spice", names, "waves.txt")
    start = spice_number(parameters["start"])
    period = spice_number(parameters["period"])
    inputs = [spice_number(parameters[f"v{k}"]) for k in range(1, 8)]
    (work / "split.sp").write_text("\n".join(["comparator energy split by device group", *deck]) + "\n")
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "waves.txt").unlink(missing_ok=True)

    with open(work / "split.log", "w") as log:
        status = subprocess.run([ngspice, "-b", "split.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SplitError(f"ngspice failed with status {status}, see {work / 'split.log'}")

    waves = read_waves(work / "waves.txt", names)
    results = decision_energies(waves, currents, windows(start, period, len(inputs)))
    for result, level in zip(results, inputs):
        result["input"] = level
    worst = worst_decision(results)
    result = results[worst]
    check_sum(result)
    if not abs(result["pin"] * 1e15 - figure) <= TOLERANCE * figure:
        raise SplitError(f"the split run's worst decision takes {result['pin'] * 1e15:.2f} fJ against "
                         f"energy_fj = {figure} of the bench run")
    return results, worst, figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="cmp_energy's worst decision split by device group")
    parser.add_argument("run", help="folder of a cmp_energy run on the extracted comparator")
    parser.add_argument("--schematic", default="circuits/comparator.spice",
                        help="schematic of the drawing that the run extracted")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--decision", type=int, help="also split this decision (1 to 7)")
    arguments = parser.parse_args(argv)

    results, worst, figure = run_split(arguments.run, arguments.schematic, arguments.corner)
    lines = ["| decision | input (V) | VDD pin (fJ) | sum of the groups (fJ) |", "|---|---|---|---|"]
    for index, result in enumerate(results, start=1):
        total = sum(result["groups"].values())
        lines.append(f"| {index} | {result['input']:+g} | {result['pin'] * 1e15:.1f} "
                     f"| {total * 1e15:.1f} |")
    lines += ["", f"Worst decision: {worst + 1}, at {results[worst]['input']:+g} V "
              f"(energy_fj = {figure} in the bench run).", "", *table(results[worst])]

    if arguments.decision is not None:
        if not 1 <= arguments.decision <= len(results):
            raise SplitError(f"no decision {arguments.decision}")
        chosen = results[arguments.decision - 1]
        check_sum(chosen)
        lines += ["", f"Decision {arguments.decision}, at {chosen['input']:+g} V.", "", *table(chosen)]

    text = "\n".join(lines) + "\n"
    report = Path(arguments.run) / "spec" / "cmp_energy" / arguments.corner / "split" / "energy_split.md"
    report.write_text(text)
    print(text, end="")
    print(f"written to {report}")
