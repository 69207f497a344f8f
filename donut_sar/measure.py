import numpy as np

CODES = 1024


def _series(name, values, minimum):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError("mismatched lengths: " + ", ".join(f"{name} {n}" for name, n in lengths.items()))


def _positive(name, value):
    if value is None or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# TRANSFER

def best_fit_line(levels_v, codes):
    """Least-squares line code = slope * level + intercept, levels in volts."""
    levels = _series("levels", levels_v, 3)
    codes = _series("codes", codes, 3)
    _same_length(levels=levels, codes=codes)
    if np.ptp(levels) == 0:
        raise ValueError("levels are all equal, so no line can be fitted")

    design = np.column_stack([levels, np.ones_like(levels)])
    (slope, intercept), *_ = np.linalg.lstsq(design, codes, rcond=None)
    return float(slope), float(intercept)


def inl_lsb(levels_v, codes):
    """Worst distance of a code from the best-fit line, in LSB."""
    slope, intercept = best_fit_line(levels_v, codes)
    residual = np.asarray(codes, dtype=float) - (slope * np.asarray(levels_v, dtype=float) + intercept)
    return float(np.max(np.abs(residual)))


def ideal_slope(vref):
    """Codes per volt of differential input."""
    return CODES / (2 * _positive("vref", vref))


def offset_code(levels_v, codes):
    """Unrounded code of the best-fit line at zero differential input."""
    _, intercept = best_fit_line(levels_v, codes)
    return intercept


def gain_error_pct(levels_v, codes, vref):
    slope, _ = best_fit_line(levels_v, codes)
    return (slope / ideal_slope(vref) - 1) * 100


# POWER

def worst_magnitude(values):
    """The largest magnitude of a list of differences."""
    values = _series("differences", values, 1)
    return float(np.max(np.abs(values)))


def mean_power(time_s, voltage_v, current_a):
    """Mean power drawn from one pin over the window, in watts.

    The current is taken as flowing out of the source into the macro (the
    negative of an ngspice source's branch current). A pin whose mean power is
    negative returns charge, which the macro cannot bank, so it counts as zero.
    """
    time = _series("time", time_s, 2)
    voltage = _series("voltage", voltage_v, 2)
    current = _series("current", current_a, 2)
    _same_length(time=time, voltage=voltage, current=current)
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not in order")
    span = time[-1] - time[0]
    if span <= 0:
        raise ValueError("time window has no length")

    power = voltage * current
    energy = np.sum(np.diff(time) * (power[1:] + power[:-1]) / 2)
    return max(float(energy / span), 0.0)


def total_power(pins):
    """Sum of mean_power over pins, given as {name: (time, voltage, current)}."""
    if not pins:
        raise ValueError("no pins given")
    total = 0.0
    for name, waveform in pins.items():
        if waveform is None or len(waveform) != 3:
            raise ValueError(f"pin {name} needs time, voltage and current")
        try:
            total += mean_power(*waveform)
        except ValueError as error:
            raise ValueError(f"pin {name}: {error}") from None
    return total
