"""Static conversion of the whole macro against the model's residue in the same DAC state."""

import resource
import subprocess
import sys
from dataclasses import replace

import numpy as np

from benches.adc import input_levels
from benches.block_runs import (READ_EARLY, Timeline, frame_start, printed, write_parameters)
from benches.macro_deck import CLOCK_PERIOD, ROOT, Corner
from donut_sar import measure, model

EXTRA_LEVELS = [-1.4, 1.4]
CHECKED_LEVEL = 1.4      # the model's residue must follow the macro's at +-1.4 V


def deck_text(corner, timeline, reads, stop):
    lines = [
        "donut-sar whole macro, static conversion",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'sar_analog.spice'}",
        "",
        "* MACRO",
        "* First instance with devices, so the comparator draws the same mismatch as alone.",
        "XMAC vinp vinn vref vcm vdd 0 smp cclk q "
        + " ".join(f"up{k}" for k in range(13)) + " "
        + " ".join(f"dn{k}" for k in range(13)) + " sar_analog",
        "",
        "* SUPPLIES, REFERENCES AND INPUT",
        f"Vsup vdd_src 0 {corner.vdd}",
        "Rsup vdd_src vdd 1",
        f"Vref vref_src 0 {corner.vref}",
        "Rref vref_src vref 10",
        f"Vcm vcm_src 0 {corner.vcm}",
        "Rcm vcm_src vcm 100",
        "Rinp vinp_src vinp 100",
        "Rinn vinn_src vinn 100",
        "Cq q 0 2f",
        "",
        "* CONTROLS IN PLACE OF THE LOGIC",
        *timeline.sources(),
        "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save v(xmac.top_p) v(xmac.top_n) v(vinp) v(vinn)",
        f"tran 2n {stop:.9g}",
        *[f"meas tran {name} find v({node}) at={time:.9g}" for name, node, time in reads],
        *[f'echo "{name} = $&{name}"' for name, _, _ in reads],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    corner = Corner.from_environment()
    folder = corner.folder
    blocks = write_parameters(corner, folder / "blocks", with_noise=False)
    parameters = model.Parameters.from_block_runs(blocks, corner.netlist, with_noise=False)
    arrays = model.draw_arrays(parameters)

    levels = np.array(sorted(input_levels(corner.vref) + EXTRA_LEVELS))
    codes = model.convert(parameters, arrays, corner.vcm + levels / 2,
                          corner.vcm - levels / 2).codes
    states = model.final_state(codes)

    # One decision ends the frame before each level, then the level is sampled with the frame's
    # timing, the DAC goes straight to the final state of the model's code at the frame's first
    # DAC step, and the comparator stays in reset. The plates are read where the second
    # decision would come, as in the hold block run.
    period = CLOCK_PERIOD
    controls = {f"{name}{k}": 0.0 for name in ("up", "dn") for k in range(13)}
    timeline = Timeline({"vinp_src": corner.vcm, "vinn_src": corner.vcm, "smp": 0.0,
                         "cclk": 0.0, **controls})
    reads = []
    start = 0.2e-6
    for index, level in enumerate(levels):
        cycle0, sampling = frame_start(corner, start)
        timeline.set("cclk", start, corner.vdd)
        timeline.set("cclk", cycle0, 0.0)
        timeline.set("smp", cycle0, corner.vdd)
        timeline.set("smp", sampling, 0.0)
        timeline.set("vinp_src", cycle0, corner.vcm + level / 2)
        timeline.set("vinn_src", cycle0, corner.vcm - level / 2)
        for k in range(13):
            timeline.set(f"up{k}", cycle0, 0.0)
            timeline.set(f"dn{k}", cycle0, 0.0)
            timeline.set(f"up{k}", cycle0 + 3 * period, corner.vdd if states[k, index] > 0 else 0.0)
            timeline.set(f"dn{k}", cycle0 + 3 * period, corner.vdd if states[k, index] < 0 else 0.0)
        start = cycle0 + (4 + corner.duty) * period
        reads += [(f"vinp{index}", "vinp", sampling), (f"vinn{index}", "vinn", sampling),
                  (f"top_p{index}", "xmac.top_p", start - READ_EARLY),
                  (f"top_n{index}", "xmac.top_n", start - READ_EARLY)]

    deck = folder / "static.sp"
    deck.write_text(deck_text(corner, timeline, reads, start))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (folder / "static.log").write_text(output)
    if result.returncode != 0 or "Error" in output or "error:" in output:
        raise RuntimeError(f"ngspice failed, see {folder / 'static.log'}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    plus = np.array([printed(output, f"vinp{index}") for index in range(len(levels))])
    minus = np.array([printed(output, f"vinn{index}") for index in range(len(levels))])
    top_p = np.array([printed(output, f"top_p{index}") for index in range(len(levels))])
    top_n = np.array([printed(output, f"top_n{index}") for index in range(len(levels))])
    macro = model.residue_lsb(parameters, top_p, top_n)
    predicted, _, _ = model.static_residue(parameters, arrays, plus, minus, codes)
    sweep = replace(parameters, hold_p=None, hold_n=None)
    sweep_only, _, _ = model.static_residue(sweep, arrays, plus, minus, codes)

    for line in parameters.describe():
        print(f"# model parameter: {line}")
    print("# level (mV)   code   macro residue   model   sweep alone   (LSB)")
    for index, level in enumerate(levels):
        print(f"# {level * 1e3:+9.2f}  {codes[index]:4d}  {macro[index]:+9.4f}  "
              f"{predicted[index]:+9.4f}  {sweep_only[index]:+9.4f}")
        print(f"static_diff_{index}_lsb = {predicted[index] - macro[index]:.4f}")
    checked = np.isclose(np.abs(levels), CHECKED_LEVEL)
    if np.count_nonzero(checked) != 2:
        raise RuntimeError(f"the levels do not include both ends of +-{CHECKED_LEVEL} V")
    print(f"static_agree_1v4_lsb = {measure.worst_magnitude((predicted - macro)[checked]):.4f}")
    print(f"static_sweep_alone_1v4_lsb = "
          f"{measure.worst_magnitude((sweep_only - macro)[checked]):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure voids the run
        print(f"static bench failed: {error}", file=sys.stderr)
        sys.exit(1)
