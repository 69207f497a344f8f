"""Block runs at the bench's corner that give the model its parameters."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches.macro_deck import ROOT
from donut_sar import model, noise

CHARGE_RAMP = 20e-6      # s for 1.6 V, slow enough that the top plate is at rest
CHARGE_SPAN = (-0.05, 1.55)
CHARGE_LEVELS = np.linspace(0.0, 1.5, 31)
RON_LEVELS = 16          # input levels from 0 to 2 VCM
RON_TRACK = 1e-6
RON_STEP = 1.2e-6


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
    if with_noise:
        scalars["noise_v"] = comparator_noise(corner, folder / "noise")
        levels, ron = sampler_ron(corner, folder / "sampler")
        model.write_curve(target / "sampler_ron.txt", corner.name, source, "input_v",
                          "ron_ohm", levels, ron)
    model.write_scalars(target / "blocks.txt", corner.name, source, scalars)
    return target
