#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from donut_sar import measure  # noqa: E402
from scripts.datasheet import DatasheetError, cells_of, level_lines, log_figures  # noqa: E402

MIDDLE_CODE = 512


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_transfer.py RUN_FOLDER CORNER OUT.png")
    run, corner, output = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    log = run / "spec" / "adc" / corner / "command.log"
    try:
        levels = level_lines(log)
        figures = log_figures(log)
    except DatasheetError as error:
        raise SystemExit(f"plot_transfer: {error}")
    if len(levels) < 3 or "inl_lsb" not in figures:
        raise SystemExit(f"plot_transfer: {log} has {len(levels)} level lines and "
                         f"{'an' if 'inl_lsb' in figures else 'no'} inl_lsb line")

    netlist = log.parent / "cells.spice"
    cells = cells_of(netlist) if netlist.is_file() else {}
    if not cells:
        raise SystemExit(f"plot_transfer: no cells in {netlist}")
    source = "extracted comparator" if cells.get("comparator") else "schematic"

    level_v = np.array([level.level_mv for level in levels]) * 1e-3
    codes = np.array([level.code for level in levels], dtype=float)
    slope, intercept = measure.best_fit_line(level_v, codes)
    inl = codes - (slope * level_v + intercept)

    # The level lines round each level to 10 uV, which moves the fit by about 0.002 LSB, so a
    # larger gap means that the levels and the figure come from different runs.
    if abs(np.max(np.abs(inl)) - figures["inl_lsb"]) > 0.01:
        raise SystemExit(f"plot_transfer: INL {np.max(np.abs(inl)):.4f} LSB from the level lines, "
                         f"{figures['inl_lsb']:.4f} LSB printed in {log}")

    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    span = np.linspace(level_v.min(), level_v.max(), 2)
    transfer.plot(span * 1e3, slope * span + intercept, color="0.6", linewidth=1,
                  label="best-fit line")
    transfer.plot(level_v * 1e3, codes, "o", markersize=4, label="code")
    model = [level.model_code for level in levels]
    if all(code is not None for code in model):
        transfer.plot(level_v * 1e3, model, "x", markersize=6, color="C3", label="model, noise off")
    transfer.axhline(MIDDLE_CODE, color="0.8", linewidth=0.6)
    transfer.set_ylabel("code")
    transfer.legend(loc="upper left", fontsize=7)
    transfer.set_title(f"Eight conversions, {corner} corner, {source} (adc), "
                       f"INL {figures['inl_lsb']:.2f} LSB", fontsize=9)

    error.bar(level_v * 1e3, inl, width=60, color="C0")
    error.axhline(0, color="0.4", linewidth=0.6)
    error.set_ylabel("INL (LSB)")
    error.set_xlabel("differential input level (mV)")
    for axis in (transfer, error):
        axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
