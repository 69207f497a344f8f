import numpy as np
import pytest

from donut_sar.measure import (best_fit_line, gain_error_pct, inl_lsb, mean_power, offset_code,
                               total_power, worst_magnitude)

VREF = 1.5
IDEAL_SLOPE = 1024 / (2 * VREF)
LEVELS = np.linspace(-0.95, 0.95, 8) * VREF

# Residuals orthogonal to a line on LEVELS, so the best fit is the line itself.
EVEN = np.array([1, 1, -1, -1, -1, -1, 1, 1], dtype=float)
ODD = np.array([0, 0, 1, -3, 3, -1, 0, 0], dtype=float)


# TRANSFER

def test_line_and_gain_error():
    codes = 512 + 1.02 * IDEAL_SLOPE * LEVELS + 0.4
    slope, intercept = best_fit_line(LEVELS, codes)
    assert slope == pytest.approx(1.02 * IDEAL_SLOPE)
    assert intercept == pytest.approx(512.4)
    assert gain_error_pct(LEVELS, codes, VREF) == pytest.approx(2.0)


@pytest.mark.parametrize("shift", [3.25, -3.25])
def test_offset_code_follows_the_shift(shift):
    codes = 512 + 1.02 * IDEAL_SLOPE * LEVELS + shift
    assert offset_code(LEVELS, codes) == pytest.approx(512 + shift)


def test_low_gain_is_negative():
    codes = 512 + 0.97 * IDEAL_SLOPE * LEVELS
    assert gain_error_pct(LEVELS, codes, VREF) == pytest.approx(-3.0)


def test_ideal_quantizer():
    codes = 512 + np.floor(LEVELS * IDEAL_SLOPE)
    assert abs(gain_error_pct(LEVELS, codes, VREF)) < 0.1
    assert inl_lsb(LEVELS, codes) < 0.6


@pytest.mark.parametrize("residual, worst", [
    (0.5 * EVEN + 0.4 * ODD, 1.7),
    (-(0.5 * EVEN + 0.4 * ODD), 1.7),
    (0.5 * EVEN - 0.4 * ODD, 1.7),
    (0.2 * EVEN + 0.1 * ODD, 0.5),
    (-0.2 * EVEN - 0.1 * ODD, 0.5),
])
def test_inl_picks_worst_distance(residual, worst):
    codes = 512 + IDEAL_SLOPE * LEVELS + residual
    assert inl_lsb(LEVELS, codes) == pytest.approx(worst)
    assert gain_error_pct(LEVELS, codes, VREF) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("levels, codes", [
    (None, [1, 2, 3]),
    ([0.1, 0.2, 0.3], None),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, 0.2], [1, 2]),
    ([0.1, 0.2, float("nan")], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [1, float("inf"), 3]),
    ([0.1, 0.2, 0.3], ["1", "two", "3"]),
    ([0.1, 0.1, 0.1], [1, 2, 3]),
    ([[0.1, 0.2, 0.3]], [[1, 2, 3]]),
])
def test_bad_transfer_input_fails(levels, codes):
    with pytest.raises(ValueError):
        inl_lsb(levels, codes)
    with pytest.raises(ValueError):
        gain_error_pct(levels, codes, VREF)
    with pytest.raises(ValueError):
        offset_code(levels, codes)


@pytest.mark.parametrize("vref", [None, 0.0, -1.5, float("nan")])
def test_bad_vref_fails(vref):
    with pytest.raises(ValueError, match="vref"):
        gain_error_pct(LEVELS, 512 + IDEAL_SLOPE * LEVELS, vref)


# POWER

def test_constant_power():
    time = np.array([0.0, 1e-6, 5e-6, 12.5e-6])
    assert mean_power(time, np.full(4, 1.8), np.full(4, 2e-6)) == pytest.approx(3.6e-6)


def test_ramp_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.5, 1.0]) * 1e-5
    current = time / time[-1] * 4e-6
    assert mean_power(time, np.full(4, 1.5), current) == pytest.approx(3e-6)


def test_pulse_at_start_of_window():
    time = np.concatenate([np.linspace(0, 1e-6, 101), [1e-6 + 1e-12, 10e-6]])
    current = np.concatenate([np.full(101, 10e-6), [0.0, 0.0]])
    assert mean_power(time, np.full(103, 1.0), current) == pytest.approx(1e-6, rel=1e-3)


def test_returned_charge_counts_as_zero():
    time = np.array([0.0, 1e-6, 2e-6])
    assert mean_power(time, np.full(3, 1.5), np.full(3, -2e-6)) == 0.0
    assert mean_power(time, np.full(3, 1.5), np.full(3, 2e-6)) == pytest.approx(3e-6)


def test_net_charge_is_averaged_before_clipping():
    time = np.array([0.0, 1e-6, 1e-6 + 1e-12, 2e-6])
    current = np.array([3e-6, 3e-6, -1e-6, -1e-6])
    assert mean_power(time, np.full(4, 1.0), current) == pytest.approx(1e-6, rel=1e-5)


def test_total_power_over_pins():
    time = np.array([0.0, 1e-6, 3e-6])
    pins = {
        "vdd": (time, np.full(3, 1.8), np.full(3, 2e-6)),
        "vref": (time, np.full(3, 1.5), np.full(3, -1e-6)),
        "vcm": (time, np.full(3, 0.75), np.full(3, 4e-6)),
    }
    assert total_power(pins) == pytest.approx(3.6e-6 + 3e-6)


@pytest.mark.parametrize("time, voltage, current", [
    (None, [1.8, 1.8], [1e-6, 1e-6]),
    ([0.0, 1.0], None, [1e-6, 1e-6]),
    ([0.0, 1.0], [1.8, 1.8], None),
    ([0.0], [1.8], [1e-6]),
    ([0.0, 1.0, 2.0], [1.8, 1.8], [1e-6, 1e-6, 1e-6]),
    ([0.0, 1.0], [1.8, float("nan")], [1e-6, 1e-6]),
    ([0.0, 1.0], [1.8, 1.8], [1e-6, "x"]),
    ([1.0, 0.0], [1.8, 1.8], [1e-6, 1e-6]),
    ([1.0, 1.0], [1.8, 1.8], [1e-6, 1e-6]),
])
def test_bad_power_input_fails(time, voltage, current):
    with pytest.raises(ValueError):
        mean_power(time, voltage, current)


def test_bad_pin_fails():
    with pytest.raises(ValueError, match="no pins"):
        total_power({})
    with pytest.raises(ValueError, match="vref"):
        total_power({"vref": ([0.0, 1.0], [1.5, 1.5])})
    with pytest.raises(ValueError, match="vdd"):
        total_power({"vdd": ([0.0, 1.0], [1.8, 1.8], [1e-6])})


# WORST DIFFERENCE

@pytest.mark.parametrize("values", [[0.3, -0.7, 0.1], [0.1, -0.7, 0.3], [-0.7, 0.3]])
def test_worst_magnitude_in_any_order(values):
    assert worst_magnitude(values) == pytest.approx(0.7)


@pytest.mark.parametrize("values", [None, [], ["a"], [0.1, float("nan")]])
def test_worst_magnitude_refuses_bad_input(values):
    with pytest.raises(ValueError):
        worst_magnitude(values)
