"""Element ratios of an extracted capacitor array against the design's."""

from dataclasses import dataclass

from donut_sar import model

DESIGN = [1 << index for index in range(model.BINARY)] + [64] * model.SEGMENTS


@dataclass
class Ratio:
    element: str
    units: int
    coupling_f: float
    effective: float          # units and coupling, in units
    error_units: float        # against the ideal, with the array scaled to the ideal total
    error_ppm: float


def element_ratios(netlist, unit_f, ideal=DESIGN):
    if not unit_f > 0:
        raise model.ModelInputError(f"unit capacitance {unit_f} F is not positive")
    units, _ = model.read_array(netlist)
    coupling = model.read_coupling(netlist)
    if len(ideal) != len(units):
        raise model.ModelInputError(f"{netlist}: {len(units)} elements, {len(ideal)} expected")
    effective = [count + wiring / unit_f for count, wiring in zip(units, coupling)]
    scale = sum(ideal) / sum(effective)
    return [Ratio(f"e{index}", count, wiring, value, value * scale - target,
                  (value * scale / target - 1) * 1e6)
            for index, (count, wiring, value, target)
            in enumerate(zip(units, coupling, effective, ideal))]


def table(ratios, unit_f):
    lines = [f"| element | units | coupling (fF) | effective units | error (units) | error (ppm) |",
             "|---|---|---|---|---|---|"]
    for ratio in ratios:
        lines.append(f"| {ratio.element} | {ratio.units} | {ratio.coupling_f * 1e15:.2f} | "
                     f"{ratio.effective:.4f} | {ratio.error_units:+.4f} | {ratio.error_ppm:+.0f} |")
    lines.append(f"\nUnit capacitance {unit_f * 1e15:.3f} fF.")
    return "\n".join(lines)
