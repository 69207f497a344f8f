"""Reading ngspice wrdata files and the macro's digital pins."""

import numpy as np


def read_waves(path, names):
    """Columns of a wrdata file: a time column before each vector's values."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * len(names):
        raise RuntimeError(f"{path} has {table.shape[1]} columns, {2 * len(names)} expected")
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path} holds values that are not finite")
    waves = {"time": table[:, 0]}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def edges(time, signal, threshold, rising=True):
    """Times at which a signal crosses the threshold, interpolated."""
    above = signal > threshold
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    crossings = []
    for index in where:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        crossings.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(crossings)


def sampling_instants(waves, threshold):
    """smp falls at each sampling instant."""
    return edges(waves["time"], waves["v(smp)"], threshold, rising=False)


def held_level(waves, name, instants, ahead):
    """Value of a vector `ahead` seconds before each instant, interpolated."""
    if name not in waves:
        raise RuntimeError(f"no vector {name} in the waves")
    times = np.asarray(instants, dtype=float) - ahead
    time = waves["time"]
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise RuntimeError(f"{name} is not saved {ahead * 1e9:g} ns before every instant")
    return np.interp(times, time, waves[name])


def bits_at(waves, names, time, threshold):
    """The digital value of several pins, most significant name first."""
    index = min(np.searchsorted(waves["time"], time), len(waves["time"]) - 1)
    value = 0
    for name in names:
        level = waves[name][index]
        if abs(level - threshold) < 0.4 * threshold:
            raise RuntimeError(f"{name} at {level:.3f} V at {time * 1e6:.3f} us is no logic level")
        value = 2 * value + int(level > threshold)
    return value


def codes_at_eoc(waves, dout_lsb_first, threshold, instants, settle=300e-9):
    """The code that follows each sampling instant, read just after the next EOC edge."""
    eoc = edges(waves["time"], waves["v(eoc)"], threshold)
    names = list(reversed(dout_lsb_first))
    codes = []
    for instant in instants:
        later = eoc[eoc > instant]
        if len(later) == 0:
            break
        codes.append(bits_at(waves, names, later[0] + settle, threshold))
    return codes
