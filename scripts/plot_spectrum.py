#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from donut_sar import model  # noqa: E402
from scripts.datasheet import DatasheetError, log_figures  # noqa: E402

HEADER = re.compile(r"^# model codes of draw (\d+) at (\w+), (\d+) cycles$")
RECORD = re.compile(r"^# input .* (\d+) cycles in (\d+) samples at ([0-9.]+) kS/s$")


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"codes of the worst draw are missing: {path}")
    lines = path.read_text().splitlines()
    match = HEADER.match(lines[0].strip()) if lines else None
    if not match:
        raise DatasheetError(f"{path}:1: no '# model codes of draw N at CORNER, N cycles' line")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        if not re.fullmatch(r"\d+", line.strip()):
            raise DatasheetError(f"{path}:{number}: '{line.strip()}' is not a code")
        codes.append(int(line))
    if not codes or max(codes) >= 1 << model.BITS:
        raise DatasheetError(f"{path}: no codes, or a code above {(1 << model.BITS) - 1}")
    return np.array(codes), int(match.group(1)), match.group(2), int(match.group(3))


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_spectrum.py RUN_FOLDER CORNER OUT.png")
    run, corner, output = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    folder = run / "spec" / "sndr" / corner
    try:
        codes, draw, named, cycles = read_codes(folder / "worst_draw_codes.txt")
        figures = log_figures(folder / "command.log")
    except DatasheetError as error:
        raise SystemExit(f"plot_spectrum: {error}")
    if named != corner or "sndr_db" not in figures:
        raise SystemExit(f"plot_spectrum: codes of {named} in the {corner} folder, or no sndr_db "
                         f"in {folder / 'command.log'}")

    record = [RECORD.match(line) for line in (folder / "command.log").read_text().splitlines()]
    record = [match for match in record if match]
    shape = [(int(match.group(1)), int(match.group(2))) for match in record]
    if shape != [(cycles, codes.size)]:
        raise SystemExit(f"plot_spectrum: the record line of {folder / 'command.log'} is missing "
                         "or does not match the codes")
    rate = float(record[0].group(3)) * 1e3

    sndr, _ = model.spectrum_error(codes, cycles)
    if abs(sndr - figures["sndr_db"]) > 0.01:
        raise SystemExit(f"plot_spectrum: {sndr:.3f} dB from the codes, "
                         f"{figures['sndr_db']:.3f} dB printed by the bench")

    # dBFS: a full-scale sine of 2^(BITS-1) codes peak reads 0 dB in its bin
    samples = codes.size
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / samples
    full_scale = 1 << (model.BITS - 1)
    dbfs = 20 * np.log10(np.maximum(spectrum, 1e-12) / full_scale)
    frequency_khz = np.arange(spectrum.size) * rate / samples / 1e3

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency_khz[1:], dbfs[1:], linewidth=0.6)
    axis.set_xlim(0, rate / 2e3)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model, {corner} corner, worst of the draws (draw {draw}), {samples} samples: "
                   f"SNDR {sndr:.2f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
