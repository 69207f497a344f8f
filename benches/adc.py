"""adc bench: eight DC conversions of the whole macro on transistors, with the logic in Icarus."""

import resource
import subprocess
import sys

import numpy as np

from donut_sar import measure, model
from benches.block_runs import write_parameters
from benches.logic_power import logic_power_uw
from benches.macro_deck import (CLOCK_PERIOD, FRAME, RESET_CYCLES, Corner, Stimulus,
                                  compile_logic, deck_text)
from donut_sar.waves import read_waves, codes_at_eoc, held_level, sampling_instants

FULL_SCALE = 0.95
LEVELS = 8
POWER_PINS = {"vdd": ("v(vdd)", "i(vsup)"), "vref": ("v(vref)", "i(vref)"),
              "vcm": ("v(vcm)", "i(vcm)")}
DOUT = [f"v(dout{bit})" for bit in range(10)]
# The sampler's turn-off lifts the input pins through their 100 ohm sources by up to 1.5 mV
# within 20 ps of smp's edge, so the sampled level is read this long before it.
SAMPLE_AHEAD = 5e-9


def input_levels(vref):
    """Eight differential levels across 95% of full scale, which is +-vref differential."""
    return list(np.linspace(-FULL_SCALE, FULL_SCALE, LEVELS) * vref)


def stimulus(corner):
    """Each level is held from mid-frame before its sampling instant to mid-frame after it."""
    levels = input_levels(corner.vref)
    first_frame = RESET_CYCLES * CLOCK_PERIOD + 3 * CLOCK_PERIOD
    steps = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        steps.append((first_frame + (index - 0.5) * FRAME, level))
    saved = DOUT + ["v(eoc)", "v(smp)", "v(vinp)", "v(vinn)"]
    for voltage, current in POWER_PINS.values():
        saved += [voltage, current]
    stop = first_frame + (LEVELS + 1.2) * FRAME
    return Stimulus(steps, stop, saved=saved, dump_vcd=True), levels


def run_ngspice(deck, folder):
    log = folder / "adc.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "error:" in text:
        sys.stdout.write(text[-3000:])
        raise RuntimeError(f"ngspice failed, see {log}")


def main():
    corner = Corner.from_environment()
    folder = corner.folder
    stim, levels = stimulus(corner)
    image = compile_logic(folder, dump_vcd=stim.dump_vcd)
    deck = folder / "adc.sp"
    deck.write_text(deck_text(corner, stim, image))

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(deck, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    waves = read_waves(folder / "waves.txt", stim.saved)
    threshold = corner.vdd / 2
    instants = sampling_instants(waves, threshold)
    codes = codes_at_eoc(waves, DOUT, threshold, instants)
    if len(codes) < LEVELS:
        raise RuntimeError(f"only {len(codes)} conversions finished, {LEVELS} expected")
    codes = codes[:LEVELS]
    plus = held_level(waves, "v(vinp)", instants[:LEVELS], SAMPLE_AHEAD)
    minus = held_level(waves, "v(vinn)", instants[:LEVELS], SAMPLE_AHEAD)
    held = plus - minus
    for level, sample in zip(levels, held):
        if abs(sample - level) > 0.02:
            raise RuntimeError(f"input {sample:.4f} V at a sampling instant, {level:.4f} V expected")

    inl = measure.inl_lsb(levels, codes)
    gain = measure.gain_error_pct(levels, codes, corner.vref)
    offset = measure.offset_code(levels, codes)

    start = instants[0] - 1.5 * CLOCK_PERIOD
    stop = start + LEVELS * FRAME
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    analog = 0.0
    for name, (voltage, current) in POWER_PINS.items():
        # ngspice gives a source's current flowing into its + node, so negate it.
        pin = measure.mean_power(waves["time"][window], waves[voltage][window],
                                 -waves[current][window])
        print(f"power_{name}_uw = {pin * 1e6:.4f}")
        analog += pin
    logic = logic_power_uw(folder, corner)

    # MODEL WITH NOISE OFF
    start_blocks = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    blocks = write_parameters(corner, folder / "blocks", with_noise=False)
    cpu_blocks = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_blocks
    parameters = model.Parameters.from_block_runs(blocks, corner.netlist, with_noise=False)
    for line in parameters.describe():
        print(f"# model parameter: {line}")
    predicted = model.convert(parameters, model.draw_arrays(parameters), plus, minus)
    differences = predicted.unrounded - np.array(codes)

    for index, (level, code) in enumerate(zip(levels, codes)):
        print(f"# level {level * 1e3:+9.2f} mV  code {code:4d}  model {predicted.codes[index]:4d} "
              f"unrounded {predicted.unrounded[index]:8.3f}")
        print(f"model_diff_{index}_lsb = {differences[index]:.4f}")
    print(f"model_agree_lsb = {measure.worst_magnitude(differences):.4f}")
    print(f"input_range_pct = {100 * model.input_range_v(parameters) / corner.vref:.3f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"gain_error_pct = {gain:.4f}")
    print(f"offset_code = {offset:.4f}")
    print(f"power_analog_uw = {analog * 1e6:.4f}")
    print(f"power_logic_uw = {logic:.4f}")
    print(f"power_uw = {analog * 1e6 + logic:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_blocks_s = {cpu_blocks:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure voids the run
        print(f"adc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
