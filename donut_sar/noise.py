"""Input-referred noise of the bi-directional comparator, estimated per preamp phase."""

import os
import sys

import numpy as np

from donut_sar.waves import edges, read_waves

TRANSIENTS = ("noise_tran_pos.txt", "noise_tran_neg.txt")
SPECTRA = {"pmos": "noise_pmos.txt", "nmos": "noise_nmos.txt"}
TRANSIENT_NAMES = ["v(clk)", "v(xdut.phase)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.lp)", "v(xdut.ln)"]
WARM_UP = 1.3e-6  # the deck's first decision only settles the preamp


# SPECTRA

def read_spectrum(path):
    """Frequency and input-referred density (V/sqrt(Hz)) from a wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise RuntimeError(f"{path} must hold two columns and at least two rows, got {table.shape}")
    frequency, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(frequency > 0) and np.all(density > 0)):
        raise RuntimeError(f"{path} holds a value that is not a positive number")
    if np.any(np.diff(frequency) <= 0):
        raise RuntimeError(f"{path} is not in rising frequency")
    return frequency, density


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log scales inside the sweep."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3g} Hz is outside the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


# PHASES

def phase_noise(density, duration):
    """rms noise of one phase: white density over the noise bandwidth 1/(2 T)."""
    if not (np.isfinite(density) and density > 0):
        raise ValueError(f"density must be positive, got {density!r}")
    if not (np.isfinite(duration) and duration > 0):
        raise ValueError(f"phase duration must be positive, got {duration!r}")
    return density * np.sqrt(1 / (2 * duration))


def combined_noise(phases):
    """Phases added in power, each weighted by its share of the signal at the latch.

    phases is a list of (rms, share) pairs whose shares add up to one.
    """
    if not phases:
        raise ValueError("no phases given")
    shares = np.array([share for _, share in phases], dtype=float)
    sigmas = np.array([sigma for sigma, _ in phases], dtype=float)
    if np.any(~np.isfinite(shares)) or np.any(shares < 0) or abs(shares.sum() - 1) > 1e-6:
        raise ValueError(f"shares must be non-negative and add up to one, got {shares.tolist()}")
    if np.any(~np.isfinite(sigmas)) or np.any(sigmas < 0):
        raise ValueError(f"rms values must be non-negative, got {sigmas.tolist()}")
    return float(np.sqrt(np.sum((shares * sigmas) ** 2)))


def decision(waves, threshold, after=0.0, polarity=-1):
    """Edges and preamp split of the first decision after the given time.

    The PMOS phase runs from the clock rise to the phase-latch edge, and the NMOS phase from there
    to the largest split of the input's polarity before the first latch node crosses the
    threshold. The window ends inside the regenerative latch, so the load on the outputs cannot
    move it. The latch's kickback then drives the preamp nodes the other way, so the search
    ignores the opposite sign. A positive input (inp above inn) takes xp below xn, which is
    polarity -1.
    """
    time = waves["time"]
    clock = [t for t in edges(time, waves["v(clk)"], threshold) if t > after]
    if not clock:
        raise RuntimeError("no clock rise in the window")
    start = clock[0]
    handover = [t for t in edges(time, waves["v(xdut.phase)"], threshold) if t > start]
    latch_top = np.maximum(waves["v(xdut.lp)"], waves["v(xdut.ln)"])
    ready = [t for t in edges(time, latch_top, threshold) if t > start]
    if not handover or not ready:
        raise RuntimeError("no phase-latch edge or no latch decision after the clock rise")
    handover, ready = handover[0], ready[0]
    if ready <= handover:
        raise RuntimeError("the decision came before the hand-over")

    difference = waves["v(xdut.xp)"] - waves["v(xdut.xn)"]
    window = (time >= handover) & (time <= ready)
    if np.count_nonzero(window) < 2:
        raise RuntimeError("too few points between the hand-over and the decision")
    peak = np.argmax(polarity * difference[window])
    at_latch = float(difference[window][peak])
    if polarity * at_latch <= 0:
        raise RuntimeError("the preamp nodes never split in the input's direction")
    common = (waves["v(xdut.xp)"] + waves["v(xdut.xn)"]) / 2
    return {
        "pmos_time": handover - start,
        "nmos_time": time[window][peak] - handover,
        "at_handover": float(np.interp(handover, time, difference)),
        "at_latch": at_latch,
        "latch_level": float(common[window][peak]),
    }


def gain_split(positive, negative, threshold, after=0.0):
    """PMOS share of the signal at the latch, from decisions at +vin and -vin.

    Taking the difference of the two runs removes the preamp's systematic split, which at a
    fraction of a millivolt is as large as the signal.
    """
    up = decision(positive, threshold, after, polarity=-1)
    down = decision(negative, threshold, after, polarity=1)
    share = (up["at_handover"] - down["at_handover"]) / (up["at_latch"] - down["at_latch"])
    if not 0 < share < 1:
        raise RuntimeError(f"PMOS share {share:.3f} is outside 0 to 1, so the phases do not add")
    split = {name: (up[name] + down[name]) / 2 for name in ("pmos_time", "nmos_time", "latch_level")}
    split["pmos_share"] = share
    return split


# BENCH

def estimate(directory, vdd, after):
    positive, negative = (read_waves(os.path.join(directory, name), TRANSIENT_NAMES)
                          for name in TRANSIENTS)
    split = gain_split(positive, negative, vdd / 2, after)
    densities = {}
    sigmas = {}
    for phase, name in SPECTRA.items():
        frequency, density = read_spectrum(os.path.join(directory, name))
        duration = split[f"{phase}_time"]
        densities[phase] = density_at(frequency, density, 1 / (2 * duration))
        sigmas[phase] = phase_noise(densities[phase], duration)
    share = split["pmos_share"]
    total = combined_noise([(sigmas["pmos"], share), (sigmas["nmos"], 1 - share)])
    return {
        "noise_mv": total * 1e3,
        "pmos_share_pct": share * 100,
        "latch_below_half_v": vdd / 2 - split["latch_level"],
        "pmos_window_ns": split["pmos_time"] * 1e9,
        "nmos_window_ns": split["nmos_time"] * 1e9,
        "pmos_density_nv": densities["pmos"] * 1e9,
        "nmos_density_nv": densities["nmos"] * 1e9,
        "pmos_noise_mv": sigmas["pmos"] * 1e3,
        "nmos_noise_mv": sigmas["nmos"] * 1e3,
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = estimate(directory, vdd, after=WARM_UP)
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
