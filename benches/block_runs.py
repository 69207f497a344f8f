"""Block runs at the bench's corner that give the model its parameters."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches.macro_deck import CLOCK_PERIOD, ROOT, pwl
from donut_sar import model, noise

CHARGE_RAMP = 20e-6      # s for 1.6 V, slow enough that the top plate is at rest
CHARGE_SPAN = (-0.05, 1.55)
CHARGE_LEVELS = np.linspace(0.0, 1.5, 31)
RON_LEVELS = 16          # input levels from 0 to 2 VCM
RON_TRACK = 1e-6
RON_STEP = 1.2e-6
HOLD_LEVELS = [-1.45, -1.0, -0.7, -0.4, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4, 0.7, 1.0, 1.45]
DECISION_LEVELS = [-1.4, -0.4, -0.1, -0.01, -0.001, 0.0, 0.001, 0.01, 0.1, 0.4, 1.4]
LOGIC_EDGE = 0.2e-9      # the controller's output edge
READ_EARLY = 5e-9        # plates are read this long before a clock edge


# DECKS

def deck(corner, title, body):
    """A deck of our own: the corner's models first, then the bench's cells, then the body."""
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", body,
                      ".end"]) + "\n"


def bench_deck(corner, name):
    """One of the plain decks in benches/, with the corner's models and cells ahead of it."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    return deck(corner, title, body)


def run(folder, name, text):
    """Run one deck in its own folder and return its output; any ngspice error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error|error:", output, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    return output


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise RuntimeError(f"the block run printed no {name}")
    return float(match.group(1))


def describe(corner):
    return (f"{corner.name} ({os.environ.get('SIGNOFF_PROCESS', '?')}, {corner.vdd} V, "
            f"{temperature(corner)} C)")


def temperature(corner):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    match = re.search(r"^\.temp\s+(\S+)", Path(corner.header).read_text(), re.MULTILINE)
    if not match:
        raise RuntimeError("no temperature in the environment or the header")
    return float(match.group(1))


# TOP-PLATE CHARGE

def top_plate_charge(corner, folder):
    """Charge of each top plate against its voltage, and one unit's capacitance.

    Both top plates are forced, mirrored about VCM, with the samplers open, the comparator in
    reset and every element on VCM. The ramp runs up and then down, so that leakage, which is
    the same both ways, cancels in the difference of the two currents.
    """
    low, high = CHARGE_SPAN
    ramp = CHARGE_RAMP
    rest = 2e-6
    up = f"0 {low} {rest} {low} {rest + ramp} {high} {2 * rest + ramp} {high} {2 * rest + 2 * ramp} {low}"
    down = (f"0 {{2*vcm-({low})}} {rest} {{2*vcm-({low})}} {rest + ramp} {{2*vcm-({high})}} "
            f"{2 * rest + ramp} {{2*vcm-({high})}} {2 * rest + 2 * ramp} {{2*vcm-({low})}}")
    grounded = " ".join(["0"] * 26)
    body = "\n".join([
        f".include {ROOT / 'circuits' / 'sar_analog.spice'}",
        "",
        "* MACRO AT REST",
        f"XMAC vcm vcm vref vcm vdd 0 smp cclk q {grounded} sar_analog",
        "Vsup vdd 0 {vdd}",
        "Vref vref 0 {vref}",
        "Vcm vcm 0 {vcm}",
        "Vsmp smp 0 0",
        "Vcclk cclk 0 0",
        "Cq q 0 2f",
        "",
        "* FORCED TOP PLATES",
        f"Vtp xmac.top_p 0 pwl({up})",
        f"Vtn xmac.top_n 0 pwl({down})",
        "",
        "* ONE UNIT, AND ONE OF TWICE ITS SIDE FOR THE EDGE GROWTH",
        "XU unit 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        f"Vu unit 0 pwl({up})",
        "XU2 double 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6",
        f"Vu2 double 0 pwl({up})",
        "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save i(vtp) i(vtn) i(vu) i(vu2)",
        f"tran 10n {2 * rest + 2 * ramp:.9g}",
        "wrdata charge.txt i(vtp) i(vtn) i(vu) i(vu2)",
        ".endc",
    ])
    run(folder, "charge", deck(corner, "top-plate charge against voltage", body))

    data = np.loadtxt(Path(folder) / "charge.txt")
    time = data[:, 0]
    rate = (high - low) / ramp

    def capacitance(column, levels):
        # ngspice's source current flows into its + node, so the plate draws minus it.
        current = -data[:, column]
        rising = np.interp(rest + (levels - low) / rate, time, current)
        falling = np.interp(2 * rest + ramp + (high - levels) / rate, time, current)
        return (rising - falling) / (2 * rate)

    levels = CHARGE_LEVELS
    positive = capacitance(1, levels)
    unit = float(np.mean(capacitance(5, levels)))
    double = float(np.mean(capacitance(7, levels)))

    # C = ca (w + dw)^2 for both squares, so the ratio of their roots gives dw.
    ratio = math.sqrt(double / unit)
    edge = (6.0 - 3.0 * ratio) / (ratio - 1.0)

    # The N plate moves against the P plate, so at the P plate's instants it sits at
    # 2 VCM - level and its current has the other sign.
    negative_levels = (2 * corner.vcm - levels)[::-1]
    negative = -capacitance(3, levels)[::-1]
    return levels, positive, negative_levels, negative, unit, edge


# PLATES IN A CONVERSION

def plates_alone():
    """sar_analog without its drivers, as sar_plates with every bottom plate a port."""
    text = (ROOT / "circuits" / "sar_analog.spice").read_text()
    bottoms = [f"b{side}{element}" for side in "pn" for element in range(13)]
    lines = [".subckt sar_plates vinp vinn vref vcm vdd vss smp cclk q " + " ".join(bottoms)]
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = True
            continue
        if inside and line.startswith("+"):
            continue
        inside = False
        if fields and (re.fullmatch(r"XR[PN]\d+", fields[0])
                       or any(re.fullmatch(r"(up|dn)\d+", name) for name in fields[1:3])):
            continue
        lines.append(line)
    if not any(line.startswith("XCMP ") for line in lines):
        raise RuntimeError("sar_analog.spice has no comparator instance XCMP")
    return "\n".join(lines)


class Timeline:
    """Sources of a block deck that step between held values at the logic's edge."""

    def __init__(self, initial):
        self.points = {name: [(0.0, value)] for name, value in initial.items()}

    def set(self, name, time, value):
        self.points[name].append((time, value))

    def sources(self):
        return [f"V{name} {name} 0 pwl({pwl(points, LOGIC_EDGE)})"
                for name, points in self.points.items()]


def plates_deck(corner, title, timeline, reads, stop):
    """sar_plates driven by the timeline; reads are (name, node, time)."""
    body = [
        plates_alone(),
        "",
        "* PLATES, SAMPLERS AND COMPARATOR",
        "* First instance with devices, so the comparator draws the same mismatch as alone.",
        "XMAC vinp vinn vref vcm vdd 0 smp cclk q "
        + " ".join(f"b{side}{element}" for side in "pn" for element in range(13)) + " sar_plates",
        "Vsup vdd 0 {vdd}",
        "Vref vref 0 {vref}",
        "Vcm vcm 0 {vcm}",
        "Cq q 0 2f",
        *timeline.sources(),
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save v(xmac.top_p) v(xmac.top_n)",
        f"tran 1n {stop:.9g}",
        *[f"meas tran {name} find v({node}) at={time:.9g}" for name, node, time in reads],
        *[f'echo "{name} = $&{name}"' for name, _, _ in reads],
        ".endc",
    ]
    return deck(corner, title, "\n".join(body))


def frame_start(corner, start):
    """Cycle 0 of a frame whose previous decision rises at `start`, and the sampling instant."""
    period = CLOCK_PERIOD
    cycle0 = start + (1 - corner.duty) * period
    return cycle0, cycle0 + (1 + corner.duty) * period


def hold_run(corner, folder, sweep):
    """Plates in the final state of each level's code, the comparator in reset after sampling.

    Each level follows one decision, as at the end of the frame before it, is sampled with the
    frame's timing, and moves straight to the final state of the code that the sweep-only model
    gives it, at the frame's first DAC step. The plates are read where the second decision would
    come.
    """
    period = CLOCK_PERIOD
    levels = np.array(HOLD_LEVELS)
    codes = model.convert(sweep, model.draw_arrays(sweep), corner.vcm + levels / 2,
                          corner.vcm - levels / 2).codes
    states = model.final_state(codes)
    bottoms = {f"b{side}{element}": corner.vcm for side in "pn" for element in range(13)}
    timeline = Timeline({"vinp": corner.vcm, "vinn": corner.vcm, "smp": 0.0, "cclk": 0.0,
                         **bottoms})
    reads = []
    start = 0.2e-6
    for index, level in enumerate(levels):
        cycle0, sampling = frame_start(corner, start)
        timeline.set("cclk", start, corner.vdd)
        timeline.set("cclk", cycle0, 0.0)
        timeline.set("smp", cycle0, corner.vdd)
        timeline.set("smp", sampling, 0.0)
        timeline.set("vinp", cycle0, corner.vcm + level / 2)
        timeline.set("vinn", cycle0, corner.vcm - level / 2)
        for name in bottoms:
            timeline.set(name, cycle0, corner.vcm)
        for element in range(13):
            state = states[element, index]
            timeline.set(f"bp{element}", cycle0 + 3 * period, bottom(corner, state))
            timeline.set(f"bn{element}", cycle0 + 3 * period, bottom(corner, -state))
        start = cycle0 + (4 + corner.duty) * period
        reads += [(f"top_p{index}", "xmac.top_p", start - READ_EARLY),
                  (f"top_n{index}", "xmac.top_n", start - READ_EARLY)]
    output = run(folder, "hold", plates_deck(corner, "plates in hold after sampling", timeline,
                                             reads, start))
    rows = [(level, code, printed(output, f"top_p{index}"), printed(output, f"top_n{index}"))
            for index, (level, code) in enumerate(zip(levels, codes))]
    return rows


def decision_run(corner, folder):
    """Plates before one decision on the held level and where the next decision would come."""
    period = CLOCK_PERIOD
    timeline = Timeline({"vinp": corner.vcm, "vinn": corner.vcm, "smp": 0.0, "cclk": 0.0,
                         **{f"b{side}{element}": corner.vcm for side in "pn"
                            for element in range(13)}})
    reads = []
    start = 0.2e-6
    for index, level in enumerate(DECISION_LEVELS):
        cycle0, sampling = frame_start(corner, start)
        timeline.set("cclk", start, corner.vdd)
        timeline.set("cclk", cycle0, 0.0)
        timeline.set("smp", cycle0, corner.vdd)
        timeline.set("smp", sampling, 0.0)
        timeline.set("vinp", cycle0, corner.vcm + level / 2)
        timeline.set("vinn", cycle0, corner.vcm - level / 2)
        decision = cycle0 + (2 + corner.duty) * period
        timeline.set("cclk", decision, corner.vdd)
        timeline.set("cclk", cycle0 + 3 * period, 0.0)
        start = decision + period
        reads += [(f"before_p{index}", "xmac.top_p", decision - READ_EARLY),
                  (f"before_n{index}", "xmac.top_n", decision - READ_EARLY),
                  (f"after_p{index}", "xmac.top_p", start - READ_EARLY),
                  (f"after_n{index}", "xmac.top_n", start - READ_EARLY)]
    output = run(folder, "decision", plates_deck(corner, "plates across one decision", timeline,
                                                 reads, start))
    return [(level, *(printed(output, f"{name}{index}")
                      for name in ("before_p", "before_n", "after_p", "after_n")))
            for index, level in enumerate(DECISION_LEVELS)]


def bottom(corner, state):
    return corner.vref if state > 0 else 0.0 if state < 0 else corner.vcm


# SAMPLER

def sampler_ron(corner, folder):
    """On-resistance of one sampler against its input level, a fresh sample at each level."""
    levels = np.linspace(0.0, 2 * corner.vcm, RON_LEVELS)
    points = ["0 0"]
    for index, level in enumerate(levels[1:], start=1):
        change = index * RON_STEP + 0.05e-6
        points.append(f"{change:.9g} {levels[index - 1]:.6g} {change + 2e-9:.9g} {level:.6g}")
    stop = RON_LEVELS * RON_STEP + 0.1e-6
    body = "\n".join([
        "Vsup vdd 0 {vdd}",
        "Vsmp smp 0 pulse(0 {vdd} 0.1u 0.2n 0.2n " + f"{RON_TRACK:.9g} {RON_STEP:.9g})",
        f"Vin vin 0 pwl({' '.join(points)})",
        "XS vin top smp vdd 0 sampler",
        "Vd top vin 1m",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save i(vd)",
        f"tran 1n {stop:.9g}",
        *[f"meas tran current{index} find i(vd) at={index * RON_STEP + 0.1e-6 + RON_TRACK - 20e-9:.9g}"
          for index in range(RON_LEVELS)],
        *[f'echo "current{index} = $&current{index}"' for index in range(RON_LEVELS)],
        ".endc",
    ])
    output = run(folder, "sampler_ron", deck(corner, "sampler on-resistance against input", body))
    currents = np.array([printed(output, f"current{index}") for index in range(RON_LEVELS)])
    if np.any(np.abs(currents) < 1e-9):
        raise RuntimeError("the sampler carried no current at some level, so it never closed")
    return levels, np.abs(1e-3 / currents)


# COMPARATOR

def comparator_offset(corner, folder):
    output = run(folder, "cmp_offset", bench_deck(corner, "cmp_offset"))
    return printed(output, "offset_mv") * 1e-3


def comparator_noise(corner, folder):
    folder = Path(folder)
    run(folder, "cmp_noise", bench_deck(corner, "cmp_noise"))
    figures = noise.estimate(str(folder), corner.vdd, after=noise.WARM_UP)
    return figures["noise_mv"] * 1e-3


# PARAMETER FILES

def write_parameters(corner, folder, with_noise):
    """Run every block at the corner and write the model's input files in folder/model."""
    folder = Path(folder)
    target = folder / "model"
    target.mkdir(parents=True, exist_ok=True)
    source = describe(corner)

    levels, positive, negative_levels, negative, unit, edge = top_plate_charge(corner,
                                                                              folder / "charge")
    model.write_curve(target / "top_plate_p.txt", corner.name, source, "top_v",
                      "capacitance_f", levels, positive)
    model.write_curve(target / "top_plate_n.txt", corner.name, source, "top_v",
                      "capacitance_f", negative_levels, negative)

    scalars = {"unit_f": unit, "edge_um": edge, "temperature_c": temperature(corner), "vref_v": corner.vref,
               "vcm_v": corner.vcm, "offset_v": comparator_offset(corner, folder / "offset")}

    # The hold run moves each level to the final state of its code in the model with the
    # sweep alone.
    elements, dummies = model.read_array(corner.netlist)
    coupling = model.read_coupling(corner.netlist)
    fixed = model.fixed_capacitance(elements, dummies, unit, coupling)
    sweep = model.Parameters(
        corner=corner.name, source=source, vref=corner.vref, vcm=corner.vcm,
        temperature_c=scalars["temperature_c"], unit_f=unit, unit_sigma=0.0, elements=elements,
        dummies=dummies, parasitic_p=model.Curve(levels, positive - fixed),
        parasitic_n=model.Curve(negative_levels, negative - fixed), coupling=coupling)
    model.write_table(target / "hold_charge.txt", corner.name, source, model.HOLD_COLUMNS,
                      hold_run(corner, folder / "hold", sweep))
    model.write_table(target / "decision_charge.txt", corner.name, source,
                      model.DECISION_COLUMNS, decision_run(corner, folder / "decision"))

    if with_noise:
        scalars["noise_v"] = comparator_noise(corner, folder / "noise")
        levels, ron = sampler_ron(corner, folder / "sampler")
        model.write_curve(target / "sampler_ron.txt", corner.name, source, "input_v",
                          "ron_ohm", levels, ron)
    model.write_scalars(target / "blocks.txt", corner.name, source, scalars)
    return target
