"""sndr bench: block runs at the corner, then the model over 20 capacitor draws."""

import argparse
import resource
import statistics
import sys

import numpy as np

from benches.block_runs import write_parameters
from benches.macro_deck import Corner
from donut_sar import model

DRAWS = 20
SEED = 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--comparator-noise-mv", type=float,
                        help="replace the comparator noise of the block run by this value")
    arguments = parser.parse_args()

    corner = Corner.from_environment()
    folder = write_parameters(corner, corner.folder, with_noise=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    parameters = model.Parameters.from_block_runs(folder, corner.netlist, with_noise=True)
    if arguments.comparator_noise_mv is not None:
        parameters.noise_v = arguments.comparator_noise_mv * 1e-3
        print(f"# comparator noise set to {arguments.comparator_noise_mv} mV rms, "
              "not the block run's figure")
    for line in parameters.describe():
        print(f"# model parameter: {line}")

    figures, record = model.draws(parameters, DRAWS, SEED)
    values = [sndr for sndr, _, _ in figures]
    for draw, (sndr, error, _) in enumerate(figures):
        print(f"# draw {draw:2d}  sndr {sndr:7.3f} dB  error {error * 1e3:.4f} mV rms")
    worst = min(range(DRAWS), key=lambda draw: values[draw])
    lines, predicted = model.budget_lines(parameters, figures[worst][2], SEED)

    # Codes of the worst draw, for the datasheet's spectrum
    record_codes = model.convert(parameters, figures[worst][2], record.vin_p, record.vin_n,
                                 record.slope_p, record.slope_n,
                                 model.draw_rng(SEED, worst)).codes
    np.savetxt(corner.folder / "worst_draw_codes.txt", record_codes, fmt="%d",
               header=f"model codes of draw {worst} at {corner.name}, {record.cycles} cycles")

    print(f"# input {record.amplitude_v:.4f} V peak differential, "
          f"{record.cycles} cycles in {record.vin_p.size} samples at 80 kS/s")
    for name, value in lines.items():
        print(f"line_{name}_mv = {value * 1e3:.4f}")
    print(f"sndr_budget_db = {predicted:.3f}")
    print(f"sndr_median_db = {statistics.median(values):.3f}")
    print(f"sndr_db = {values[worst]:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure voids the run
        print(f"sndr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
