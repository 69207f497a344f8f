import math
from pathlib import Path

import numpy as np
import pytest

from donut_sar.ngspice import Ngspice, NgspiceError

CASES = Path(__file__).parent / "cases"
TAU = 1e3 * 1e-9


@pytest.fixture
def spice():
    simulator = Ngspice()
    yield simulator
    if simulator.exited is None:
        simulator.close()


def value_at(time, values, instant):
    assert time[0] <= instant <= time[-1]
    return float(np.interp(instant, time, values))


def test_steered_rc_steps(spice):
    spice.load(str(CASES / "rc_step.sp"))

    # pause, step the source up, pause again, step it down
    spice.transient(10e-9, 20e-6, pause=5e-6, max_step=10e-9)
    time, out = spice.waveform("v(out)")
    first_pause = time[-1]
    assert 5e-6 < first_pause < 5.05e-6
    assert abs(out[-1]) < 1e-9

    spice.alter("vin", 1.0)
    spice.resume(pause=10e-6)
    time, out = spice.waveform("v(out)")
    second_pause = time[-1]
    assert 10e-6 < second_pause < 10.05e-6

    spice.alter("vin", 0.0)
    spice.resume()
    time, out = spice.waveform("v(out)")
    assert time[-1] == pytest.approx(20e-6)

    # one time constant after each step
    rise = value_at(time, out, first_pause + TAU)
    fall = value_at(time, out, second_pause + TAU)
    high = value_at(time, out, second_pause)
    assert rise == pytest.approx(1 - math.exp(-1), rel=0.03)
    assert fall == pytest.approx(high * math.exp(-1), rel=0.03)
    assert value_at(time, out, first_pause - 1e-6) == pytest.approx(0.0, abs=1e-9)


def test_resume_without_pause_fails(spice):
    spice.load(str(CASES / "rc_step.sp"))
    spice.transient(10e-9, 2e-6)
    with pytest.raises(NgspiceError, match="resume"):
        spice.resume()


def test_missing_vector_fails(spice):
    spice.load(str(CASES / "rc_step.sp"))
    spice.transient(10e-9, 1e-6)
    with pytest.raises(NgspiceError, match="v\\(nowhere\\)"):
        spice.vector("v(nowhere)")


def test_bad_deck_fails(spice):
    with pytest.raises(NgspiceError, match="[Ee]rror"):
        spice.load_lines(["broken deck", "vin in 0 dc 1", "q1 a b c nomodel", ".end"])


def test_missing_deck_fails(spice):
    with pytest.raises(NgspiceError, match="not found"):
        spice.load(str(CASES / "no_such_deck.sp"))


def test_unknown_command_fails(spice):
    with pytest.raises(NgspiceError, match="no such command"):
        spice.command("frobnicate now")


def test_background_run_refused(spice):
    spice.load(str(CASES / "rc_step.sp"))
    with pytest.raises(NgspiceError, match="background"):
        spice.command("bg_run")
