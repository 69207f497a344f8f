"""Charge-redistribution model of the donut-sar converter."""

import math
import os
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 10
SEGMENTS = 7
SEGMENT_BITS = 3
BINARY = 6
UNIT_SIZE = (3.0, 3.0)       # um, the only capacitor the arrays are built from
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
HOLD_COLUMNS = ["input_v", "code", "top_p_v", "top_n_v"]
DECISION_COLUMNS = ["input_v", "before_p_v", "before_n_v", "after_p_v", "after_n_v"]


class ModelInputError(RuntimeError):
    """A block-run file or netlist that the model cannot use."""


# BLOCK-RUN FILES

def write_curve(path, corner, source, x_name, y_name, x, y):
    lines = [f"corner = {corner}", f"source = {source}", f"columns = {x_name} {y_name}"]
    lines += [f"{a:.9g} {b:.9g}" for a, b in zip(x, y)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_scalars(path, corner, source, values):
    lines = [f"corner = {corner}", f"source = {source}"]
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def _header(path, lines, keys):
    found = {}
    for key, line in zip(keys, lines):
        name, _, value = line.partition("=")
        if name.strip() != key or not value.strip():
            raise ModelInputError(f"{path}: expected '{key} = ...', found '{line.strip()}'")
        found[key] = value.strip()
    return found


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{path}: block-run file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelInputError(f"{path}: block-run file is empty or cut short")
    return lines


def write_table(path, corner, source, names, rows):
    lines = [f"corner = {corner}", f"source = {source}", f"columns = {' '.join(names)}"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, names):
    """(corner, source, columns) of a table file, its first column rising."""
    lines = _lines(path)
    head = _header(path, lines[:3], ["corner", "source", "columns"])
    if head["columns"].split() != list(names):
        raise ModelInputError(f"{path}: columns '{head['columns']}', expected '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[3:], start=4):
        try:
            values = [float(text) for text in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise ModelInputError(f"{path}, line {number}: {len(names)} numbers expected, "
                                  f"found '{line}'")
        rows.append(values)
    data = np.array(rows)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelInputError(f"{path}: needs two or more rows with {names[0]} rising")
    return head["corner"], head["source"], data.T


def read_curve(path, x_name, y_name):
    """(corner, source, x, y) of a curve file, x rising."""
    corner, source, (x, y) = read_table(path, [x_name, y_name])
    return corner, source, x, y


def read_scalars(path, names):
    lines = _lines(path)
    head = _header(path, lines[:2], ["corner", "source"])
    values = {}
    for number, line in enumerate(lines[2:], start=3):
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = float("nan")
        if not equals or not math.isfinite(value):
            raise ModelInputError(f"{path}, line {number}: 'name = number' expected, found '{line}'")
        values[name.strip()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelInputError(f"{path}: no {', '.join(missing)}")
    return head["corner"], head["source"], values


# ARRAY FROM THE NETLIST

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _cdac(netlist):
    """Ports of the cdac subcircuit with their element names, and its body."""
    path = Path(netlist)
    if not path.is_file():
        raise ModelInputError(f"{path}: netlist missing")
    match = re.search(r"^\.subckt\s+cdac\s+(.*?)\n(.*?)^\.ends", path.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelInputError(f"{path}: no cdac subcircuit")
    ports = match.group(1).split()
    if ports[0] != "top" or ports[-2:] != ["vcm", "vss"]:
        raise ModelInputError(f"{path}: cdac ports '{match.group(1)}' are not top ... vcm vss")
    return path, ports[1:-2], match.group(2)


def read_array(netlist):
    """Units of each element of the cdac subcircuit, and the dummy units on VCM.

    A unit with both plates on one net (the ring of a drawn array) is no part of any element.
    """
    path, elements, body = _cdac(netlist)
    units = {name: 0 for name in elements + ["vcm"]}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or MIM_MODEL not in fields:
            continue
        plates = fields[1:3]
        size = dict(item.split("=") for item in fields if "=" in item)
        if (float(size.get("w", 0)), float(size.get("l", 0))) != UNIT_SIZE:
            raise ModelInputError(f"{path}: {fields[0]} is not a {UNIT_SIZE[0]:g} x "
                                  f"{UNIT_SIZE[1]:g} um unit")
        if plates[0] == plates[1]:
            continue
        if plates[0] != "top" or plates[1] not in units:
            raise ModelInputError(f"{path}: {fields[0]} is not between top and an element")
        units[plates[1]] += 1
    counts = [units[name] for name in elements]
    if len(counts) != BINARY + SEGMENTS or min(counts) == 0:
        raise ModelInputError(f"{path}: cdac has elements {counts}, not {BINARY} binary and "
                              f"{SEGMENTS} segments")
    return counts, units["vcm"]


def read_coupling(netlist):
    """Wiring capacitance (farads) between the top plate and each element of the cdac
    subcircuit, zero for a schematic without it."""
    path, elements, body = _cdac(netlist)
    coupling = {name: 0.0 for name in elements}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ModelInputError(f"{path}: capacitor line '{line.strip()}' cut short")
        nets = set(fields[1:3])
        if "top" not in nets:
            continue
        other = (nets - {"top"}).pop() if len(nets) == 2 else "top"
        if other not in coupling:
            continue
        try:
            value = spice_number(fields[3])
        except ValueError as error:
            raise ModelInputError(f"{path}: {fields[0]}: {error}") from None
        if not math.isfinite(value) or value < 0:
            raise ModelInputError(f"{path}: {fields[0]} has capacitance {fields[3]}")
        coupling[other] += value
    return [coupling[name] for name in elements]


def fixed_capacitance(elements, dummies, unit_f, coupling):
    """Capacitance of one top plate that does not move with its voltage: the units at the
    corner's value and each element's coupling to the plate."""
    return (sum(elements) + dummies) * unit_f + sum(coupling)


def kit_unit_sigma(edge_um):
    """Relative sigma of one unit: the kit's MIM matching coefficient over the root of the
    unit's area grown by the corner's edge term."""
    globals_file = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GLOBALS
    if not globals_file.is_file():
        raise ModelInputError(f"{globals_file}: kit file missing")
    match = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", globals_file.read_text())
    if not match:
        raise ModelInputError(f"{globals_file}: no sw_mm_cmim")
    width, length = UNIT_SIZE
    return float(match.group(1)) / math.sqrt((width + edge_um) * (length + edge_um))


# PARAMETERS

@dataclass
class Curve:
    x: np.ndarray
    y: np.ndarray

    def at(self, value):
        return np.interp(value, self.x, self.y)


@dataclass
class Parameters:
    corner: str
    source: str
    vref: float
    vcm: float
    temperature_c: float
    unit_f: float
    unit_sigma: float
    elements: list
    dummies: int
    parasitic_p: Curve            # capacitance of the P top plate beyond its units, against voltage
    parasitic_n: Curve
    offset_v: float = 0.0
    noise_v: float = 0.0
    ron: Curve = None             # sampler on-resistance against input level
    ktc: bool = True              # sampled noise of the top plates, when noise is on
    hold_p: Curve = None          # P plate's charge beyond its sweep, against the sampled level
    hold_n: Curve = None
    decision_p: Curve = None      # charge a decision leaves on the P plate, against its input
    decision_n: Curve = None
    coupling: list = None         # wiring between each element and its top plate, farads
    notes: dict = field(default_factory=dict)

    def couplings(self):
        return np.zeros(len(self.elements)) if self.coupling is None else np.array(self.coupling)

    @classmethod
    def from_block_runs(cls, folder, netlist, with_noise):
        """Parameters of one corner from the block-run files and the bench's netlist."""
        folder = Path(folder)
        corner, source, scalars = read_scalars(
            folder / "blocks.txt", ["unit_f", "edge_um", "temperature_c", "vref_v", "vcm_v", "offset_v"]
            + (["noise_v"] if with_noise else []))
        elements, dummies = read_array(netlist)
        coupling = read_coupling(netlist)
        units = sum(elements) + dummies

        # The element couplings belong to the element ratios, so the plate's curve leaves them out.
        parasitic = {}
        for side in ("p", "n"):
            name = folder / f"top_plate_{side}.txt"
            side_corner, _, voltage, total = read_curve(name, "top_v", "capacitance_f")
            if side_corner != corner:
                raise ModelInputError(f"{name}: corner {side_corner}, the others {corner}")
            parasitic[side] = Curve(voltage, total - fixed_capacitance(
                elements, dummies, scalars["unit_f"], coupling))
            if np.any(parasitic[side].y < 0):
                raise ModelInputError(f"{name}: less capacitance than the {units} units and "
                                      "their couplings alone")

        ron = None
        if with_noise:
            name = folder / "sampler_ron.txt"
            ron_corner, _, level, resistance = read_curve(name, "input_v", "ron_ohm")
            if ron_corner != corner:
                raise ModelInputError(f"{name}: corner {ron_corner}, the others {corner}")
            ron = Curve(level, resistance)

        parameters = cls(corner=corner, source=source, vref=scalars["vref_v"],
                         vcm=scalars["vcm_v"], temperature_c=scalars["temperature_c"],
                         unit_f=scalars["unit_f"], unit_sigma=kit_unit_sigma(scalars["edge_um"]),
                         elements=elements, dummies=dummies, parasitic_p=parasitic["p"],
                         parasitic_n=parasitic["n"], offset_v=scalars["offset_v"],
                         noise_v=scalars.get("noise_v", 0.0), ron=ron, coupling=coupling)

        name = folder / "hold_charge.txt"
        hold_corner, _, (level, codes, top_p, top_n) = read_table(name, HOLD_COLUMNS)
        if hold_corner != corner:
            raise ModelInputError(f"{name}: corner {hold_corner}, the others {corner}")
        if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= 1 << BITS)):
            raise ModelInputError(f"{name}: codes must be whole numbers from 0 to "
                                  f"{(1 << BITS) - 1}")
        parameters.hold_p, parameters.hold_n = hold_charge(parameters, level, codes.astype(int),
                                                           top_p, top_n)

        name = folder / "decision_charge.txt"
        decision_corner, _, (level, *voltages) = read_table(name, DECISION_COLUMNS)
        if decision_corner != corner:
            raise ModelInputError(f"{name}: corner {decision_corner}, the others {corner}")
        parameters.decision_p, parameters.decision_n = decision_charge(parameters, level,
                                                                       *voltages)
        return parameters

    def describe(self):
        """One line for each parameter, with the corner and run it came from."""
        where = f"{self.corner}, {self.source}"
        mid = self.vcm
        lines = [
            f"unit capacitor {self.unit_f * 1e15:.4f} fF ({where}, charge block run)",
            f"unit mismatch sigma {self.unit_sigma * 100:.4f}% (kit matching coefficient, "
            f"edge growth from the charge block run)",
            f"elements {self.elements} units and {self.dummies} dummy "
            f"({where}, the bench's netlist)",
            f"element coupling to the top plate {' '.join(f'{value * 1e15:.2f}' for value in self.couplings())} fF, "
            f"{self.couplings().sum() * 1e15:.1f} fF in all ({where}, the bench's netlist)",
            f"whole top-plate parasitic P {self.parasitic_p.at(0.0) * 1e15:.1f} / "
            f"{self.parasitic_p.at(mid) * 1e15:.1f} / "
            f"{self.parasitic_p.at(2 * mid) * 1e15:.1f} fF at 0 V / VCM / 2 VCM, beyond the "
            f"units and element couplings ({where}, charge block run)",
            f"whole top-plate parasitic N {self.parasitic_n.at(0.0) * 1e15:.1f} / "
            f"{self.parasitic_n.at(mid) * 1e15:.1f} / "
            f"{self.parasitic_n.at(2 * mid) * 1e15:.1f} fF at 0 V / VCM / 2 VCM, beyond the "
            f"units and element couplings ({where}, charge block run)",
            f"comparator offset {self.offset_v * 1e3:.4f} mV ({where}, cmp_offset deck)",
            f"kT/C {self.ktc_v(mid) * 1e3:.4f} mV rms a side at VCM ({where}, "
            f"{self.temperature_c:g} C and the plate's capacitance)",
        ]
        if self.noise_v > 0:
            lines.append(f"comparator noise {self.noise_v * 1e3:.4f} mV rms ({where}, "
                         "cmp_noise deck)")
        for name, plus, minus in (("hold", self.hold_p, self.hold_n),
                                  ("decision", self.decision_p, self.decision_n)):
            if plus is not None:
                values = " / ".join(f"{plus.at(level) * 1e15:+.2f} {minus.at(level) * 1e15:+.2f}"
                                    for level in (-1.4, -0.2, 0.2, 1.4))
                lines.append(f"{name} charge P N {values} fC at -1.4 / -0.2 / +0.2 / +1.4 V "
                             f"({where}, {name} block run)")
        if self.ron is not None:
            lines.append(f"sampler on-resistance {self.ron.y.min():.1f} to {self.ron.y.max():.1f} ohm "
                         f"from 0 to {self.ron.x[-1]:.2f} V ({where}, sampler block run)")
        return lines

    def side_capacitance(self, voltage, side="p"):
        parasitic = self.parasitic_p if side == "p" else self.parasitic_n
        return (fixed_capacitance(self.elements, self.dummies, self.unit_f, self.couplings())
                + parasitic.at(voltage))

    def ktc_v(self, voltage):
        kelvin = self.temperature_c + 273.15
        return math.sqrt(BOLTZMANN * kelvin / float(self.side_capacitance(voltage)))


# ARRAYS OF ONE DRAW

@dataclass
class Arrays:
    """Element capacitances of both sides (farads), dummy last."""
    p: np.ndarray
    n: np.ndarray


def draw_arrays(parameters, rng=None):
    """Both arrays from units of the corner's value; with rng, each unit draws its mismatch."""
    wiring = list(parameters.couplings()) + [0.0]

    def side():
        values = []
        for units, coupling in zip(parameters.elements + [parameters.dummies], wiring):
            if rng is None:
                values.append(units * parameters.unit_f + coupling)
            else:
                spread = 1 + parameters.unit_sigma * rng.standard_normal(units)
                values.append(float(np.sum(spread)) * parameters.unit_f + coupling)
        return np.array(values)
    return Arrays(side(), side())


# CONVERSION

def bottom_voltage(parameters, state):
    """Bottom-plate voltage of each element: up at VREF, down at ground, else VCM."""
    return np.where(state > 0, parameters.vref, np.where(state < 0, 0.0, parameters.vcm))


def plate_charge(capacitors, bottoms, parasitic, voltage):
    """Charge of a top plate at `voltage`, sum_i C_i (V - Vb_i) + Qpar(V)."""
    return capacitors @ (voltage - bottoms) + parasitic_charge(parasitic, voltage)


def solve_top(charge, capacitors, bottoms, parasitic, guess):
    """Top-plate voltage at which the plate holds its sampled charge.

    sum_i C_i (V - Vb_i) + Qpar(V) = Q, with Qpar the integral of the parasitic capacitance from
    0 V, solved by Newton's method on every sample at once.
    """
    total = capacitors.sum()
    weighted = capacitors @ bottoms
    voltage = guess
    for _ in range(6):
        error = total * voltage - weighted + parasitic_charge(parasitic, voltage) - charge
        slope = total + parasitic.at(voltage)
        voltage = voltage - error / slope
    return voltage


def parasitic_charge(parasitic, voltage):
    """Integral of the parasitic capacitance from 0 V, linear between the curve's points."""
    x, c = parasitic.x, parasitic.y
    steps = np.concatenate([[0.0], np.cumsum(0.5 * (c[1:] + c[:-1]) * np.diff(x))])
    base = np.interp(0.0, x, steps) if x[0] <= 0 <= x[-1] else 0.0
    inside = np.clip(voltage, x[0], x[-1])
    index = np.clip(np.searchsorted(x, inside) - 1, 0, len(x) - 2)
    offset = inside - x[index]
    slope = (c[index + 1] - c[index]) / (x[index + 1] - x[index])
    charge = steps[index] + c[index] * offset + 0.5 * slope * offset ** 2
    # Beyond the swept range the capacitance is held at its end value.
    charge += np.where(voltage < x[0], c[0] * (voltage - x[0]), 0.0)
    charge += np.where(voltage > x[-1], c[-1] * (voltage - x[-1]), 0.0)
    return charge - base


def segment_moves(prefix, decided):
    """Segments that sit down and up after `decided` thermometer decisions giving `prefix`.

    As sar_ctrl does it: segment j is down below prefix * 2^r and up from prefix * 2^r + 2^r - 1,
    r being the decisions still to come, and the segments between stay on VCM.
    """
    remaining = SEGMENT_BITS - decided
    lower = prefix << remaining
    upper = lower + (1 << remaining) - 1
    index = np.arange(SEGMENTS)[:, None]
    return index < lower[None, :], index >= upper[None, :]


def final_state(codes):
    """P-side element states in which the conversion of each code takes its last decision."""
    codes = np.asarray(codes, dtype=int)
    state = np.zeros((BINARY + SEGMENTS + 1, codes.size))
    down, up = segment_moves(codes >> (BITS - SEGMENT_BITS), SEGMENT_BITS)
    state[BINARY:BINARY + SEGMENTS] = np.where(down, -1, np.where(up, 1, 0))
    for element in range(BINARY):
        state[element] = np.where((codes >> (element + 1)) & 1, -1, 1)
    return state


def term(curve, level):
    return 0.0 if curve is None else curve.at(level)


# TERMS FROM THE HOLD AND DECISION BLOCK RUNS

def hold_charge(parameters, level, codes, top_p, top_n):
    """Charge each plate carries in the final state of `codes` beyond what its sweep predicts.

    The block run samples the differential level, sets the bottom plates to the final state of
    the code with the comparator in reset, and reads both plates. The term is the charge that
    puts the model's plates at those voltages, against the sampled level.
    """
    arrays = draw_arrays(parameters)
    state = final_state(codes)
    sampled = np.zeros_like(state)
    curves = []
    for capacitors, parasitic, sign, top in ((arrays.p, parameters.parasitic_p, 1, top_p),
                                              (arrays.n, parameters.parasitic_n, -1, top_n)):
        vin = parameters.vcm + sign * level / 2
        held = (plate_charge(capacitors, bottom_voltage(parameters, sign * state), parasitic, top)
                - plate_charge(capacitors, bottom_voltage(parameters, sampled), parasitic, vin))
        curves.append(Curve(level, held))
    return curves


def decision_charge(parameters, level, before_p, before_n, after_p, after_n):
    """Charge one decision leaves on each plate, from the plates before and after it."""
    arrays = draw_arrays(parameters)
    bottoms = bottom_voltage(parameters, np.zeros((len(arrays.p), len(level))))
    curves = []
    sides = ((arrays.p, parameters.parasitic_p, before_p, after_p),
             (arrays.n, parameters.parasitic_n, before_n, after_n))
    for capacitors, parasitic, before, after in sides:
        left = (plate_charge(capacitors, bottoms, parasitic, after)
                - plate_charge(capacitors, bottoms, parasitic, before))
        curves.append(Curve(level, left))
    return curves


def residue_lsb(parameters, top_p, top_n, offset_v=0.0):
    """Plate difference beyond the offset, over one unit element's differential step."""
    step_v = parameters.vref * parameters.unit_f * 2 / (
        parameters.side_capacitance(top_p, "p") + parameters.side_capacitance(top_n, "n"))
    return (top_p - top_n - offset_v) / step_v


def static_residue(parameters, arrays, vin_p, vin_n, codes):
    """Residue in LSB of the plates set straight to the final state of `codes`, no decision."""
    vin_p = np.asarray(vin_p, dtype=float)
    vin_n = np.asarray(vin_n, dtype=float)
    state = final_state(codes)
    sampled = np.zeros_like(state)
    level = vin_p - vin_n
    charge_p = (plate_charge(arrays.p, bottom_voltage(parameters, sampled), parameters.parasitic_p,
                             vin_p) + term(parameters.hold_p, level))
    charge_n = (plate_charge(arrays.n, bottom_voltage(parameters, sampled), parameters.parasitic_n,
                             vin_n) + term(parameters.hold_n, level))
    top_p = solve_top(charge_p, arrays.p, bottom_voltage(parameters, state), parameters.parasitic_p,
                      vin_p)
    top_n = solve_top(charge_n, arrays.n, bottom_voltage(parameters, -state),
                      parameters.parasitic_n, vin_n)
    return residue_lsb(parameters, top_p, top_n), top_p, top_n


@dataclass
class Result:
    codes: np.ndarray
    unrounded: np.ndarray


def convert(parameters, arrays, vin_p, vin_n, slope_p=None, slope_n=None, rng=None):
    """Codes of the inputs vin_p, vin_n at the sampling instant (slopes in V/s).

    Noise is drawn from rng, and left out without one.
    """
    vin_p = np.asarray(vin_p, dtype=float)
    vin_n = np.asarray(vin_n, dtype=float)
    count = vin_p.size
    vcm = parameters.vcm

    # SAMPLING
    sampled_p, sampled_n = vin_p.copy(), vin_n.copy()
    if parameters.ron is not None and slope_p is not None:
        # The top plate lags the input by the on-resistance at the input's level times the
        # plate's capacitance.
        sampled_p -= (parameters.ron.at(vin_p) * parameters.side_capacitance(vin_p, "p")
                      * slope_p)
        sampled_n -= (parameters.ron.at(vin_n) * parameters.side_capacitance(vin_n, "n")
                      * slope_n)
    level = sampled_p - sampled_n
    if rng is not None and parameters.ktc:
        sampled_p += rng.standard_normal(count) * parameters.ktc_v(vcm)
        sampled_n += rng.standard_normal(count) * parameters.ktc_v(vcm)

    elements = len(parameters.elements)
    state_p = np.zeros((elements + 1, count))
    state_n = np.zeros((elements + 1, count))
    charge_p = plate_charge(arrays.p, bottom_voltage(parameters, state_p), parameters.parasitic_p,
                            sampled_p)
    charge_n = plate_charge(arrays.n, bottom_voltage(parameters, state_n), parameters.parasitic_n,
                            sampled_n)
    top_p, top_n = sampled_p, sampled_n
    left_p = np.zeros(count)
    left_n = np.zeros(count)

    # DECISIONS AND STEPS
    bits = np.zeros((BITS, count), dtype=int)
    prefix = np.zeros(count, dtype=int)
    segments = slice(BINARY, BINARY + SEGMENTS)
    for step in range(BITS):
        top_p = solve_top(charge_p + left_p, arrays.p, bottom_voltage(parameters, state_p),
                          parameters.parasitic_p, top_p)
        top_n = solve_top(charge_n + left_n, arrays.n, bottom_voltage(parameters, state_n),
                          parameters.parasitic_n, top_n)
        difference = top_p - top_n
        if rng is not None and parameters.noise_v > 0:
            difference = difference + rng.standard_normal(count) * parameters.noise_v
        decision = (difference > parameters.offset_v).astype(int)
        bits[BITS - 1 - step] = decision
        if step == BITS - 1:
            break

        # From here on the plates are off their sampled level and carry the hold charge. A
        # decision's charge does not add up over decisions: each one replaces the last, because
        # it sits on comparator nodes that every decision sets again.
        left_p = term(parameters.hold_p, level) + term(parameters.decision_p, top_p - top_n)
        left_n = term(parameters.hold_n, level) + term(parameters.decision_n, top_p - top_n)

        # After q high the P side moves down and the N side up, the reverse after q low.
        if step < SEGMENT_BITS:
            prefix = 2 * prefix + decision
            down, up = segment_moves(prefix, step + 1)
            state_p[segments] = np.where(down, -1, np.where(up, 1, 0))
        else:
            element = BINARY - 1 - (step - SEGMENT_BITS)
            state_p[element] = np.where(decision == 1, -1, 1)
        state_n = -state_p

    codes = (bits * (1 << np.arange(BITS))[:, None]).sum(axis=0)

    # The residue before the last decision places the sample within its code.
    residue = residue_lsb(parameters, top_p, top_n, parameters.offset_v)
    unrounded = codes - bits[0] + 0.5 + residue
    return Result(codes, unrounded)


# SINE RECORD

@dataclass
class Record:
    vin_p: np.ndarray
    vin_n: np.ndarray
    slope_p: np.ndarray
    slope_n: np.ndarray
    cycles: int
    amplitude_v: float


def sine_record(parameters, samples=4096, cycles=2039, level_dbfs=-1.0, rate=80e3):
    """A coherent differential sine; full scale is VREF peak differential."""
    if cycles % 2 == 0 or not 0 < cycles < samples // 2:
        raise ValueError("the cycle count must be odd and below half the record")
    amplitude = parameters.vref * 10 ** (level_dbfs / 20)
    omega = 2 * math.pi * cycles / samples * rate
    time = np.arange(samples) / rate
    phase = omega * time + 0.3
    half = amplitude / 2 * np.sin(phase)
    slope = amplitude / 2 * omega * np.cos(phase)
    return Record(parameters.vcm + half, parameters.vcm - half, slope, -slope, cycles, amplitude)


def spectrum_error(codes, cycles):
    """SNDR in dB and the rms of all but the signal, in LSB, of a coherent record."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or not np.all(np.isfinite(codes)):
        raise ValueError("a record of finite codes is needed")
    samples = codes.size
    if not 0 < cycles < samples // 2:
        raise ValueError(f"signal bin {cycles} is outside the record")
    power = np.abs(np.fft.fft(codes - codes.mean())) ** 2 / samples ** 2
    signal = power[cycles] + power[samples - cycles]
    error = power.sum() - signal
    if signal <= 0 or error <= 0:
        raise ValueError("no signal or no error in the record")
    return 10 * math.log10(signal / error), math.sqrt(error)


def input_range_v(parameters):
    """Largest differential input the array can balance, at VCM on both plates.

    Every element but the dummy moved to one rail cancels VREF times the switched share of the
    plate's capacitance, so the parasitic and the dummy shrink the range below VREF.
    """
    switched = sum(parameters.elements) * parameters.unit_f + parameters.couplings().sum()
    share_p = switched / parameters.side_capacitance(parameters.vcm, "p")
    share_n = switched / parameters.side_capacitance(parameters.vcm, "n")
    return parameters.vref * float(min(share_p, share_n))


def lsb_v(parameters):
    return 2 * parameters.vref / (1 << BITS)


def sndr_of(parameters, arrays, record, rng):
    result = convert(parameters, arrays, record.vin_p, record.vin_n, record.slope_p,
                     record.slope_n, rng)
    sndr, error_lsb = spectrum_error(result.codes, record.cycles)
    return sndr, error_lsb * lsb_v(parameters), result


def draw_rng(seed, draw):
    """Noise of one draw, on a stream of its own so that any draw can be run again alone."""
    return np.random.default_rng([seed, draw, 1])


def draws(parameters, count=20, seed=1):
    """SNDR of each capacitor draw with every effect on, and the arrays of each draw."""
    record = sine_record(parameters)
    figures = []
    for draw in range(count):
        arrays = draw_arrays(parameters, np.random.default_rng([seed, draw, 0]))
        sndr, error_v, _ = sndr_of(parameters, arrays, record, draw_rng(seed, draw))
        figures.append((sndr, error_v, arrays))
    return figures, record


# LINES OF THE BUDGET

def ideal(parameters):
    """The same corner with every error of the circuit taken out."""
    flat = Curve(np.array([0.0, 2 * parameters.vcm]), np.zeros(2))
    return replace(parameters, parasitic_p=flat, parasitic_n=flat, offset_v=0.0, noise_v=0.0,
                   ron=None, ktc=False, hold_p=None, hold_n=None, decision_p=None,
                   decision_n=None)


def budget_lines(parameters, arrays, seed=1):
    """Each error alone on an ideal converter, as the rms it adds to quantization (volts).

    A line is the root of the error power with that effect minus the error power without it.
    """
    record = sine_record(parameters)
    base = ideal(parameters)
    nominal = draw_arrays(parameters)
    rng = np.random.default_rng([seed, 99])
    _, quantization, _ = sndr_of(base, nominal, record, None)
    cases = {
        "comparator_noise": (replace(base, noise_v=parameters.noise_v), nominal),
        "ktc": (replace(base, ktc=True), nominal),
        "capacitor_mismatch": (base, arrays),
        "sampler_tracking": (replace(base, ron=parameters.ron), nominal),
        "top_plate_parasitic": (replace(base, parasitic_p=parameters.parasitic_p,
                                        parasitic_n=parameters.parasitic_n,
                                        hold_p=parameters.hold_p, hold_n=parameters.hold_n,
                                        decision_p=parameters.decision_p,
                                        decision_n=parameters.decision_n), nominal),
    }
    lines = {"quantization": quantization}
    for name, (case, case_arrays) in cases.items():
        _, error, _ = sndr_of(case, case_arrays, record, rng)
        lines[name] = math.sqrt(max(error ** 2 - quantization ** 2, 0.0))
    lines["sum"] = math.sqrt(sum(value ** 2 for value in lines.values()))
    predicted = 20 * math.log10(record.amplitude_v / math.sqrt(2) / lines["sum"])
    return lines, predicted
