from pathlib import Path

import numpy as np
import pytest

from donut_sar.waves import held_level, read_waves, sampling_instants

CASES = Path(__file__).resolve().parent / "cases"
# The last sampling edge of adc at fast (commit a07b388, build/adc_fast), +1425 mV held: smp,
# vinp and vinn from 10 ns before smp falls to just after it.
EDGE = CASES / "sampling_edge_waves.txt"
NAMES = ["v(smp)", "v(vinp)", "v(vinn)"]


def test_held_level_is_read_ahead_of_the_turn_off_kick():
    waves = read_waves(EDGE, NAMES)
    instants = sampling_instants(waves, 0.99)
    assert len(instants) == 1
    plus = held_level(waves, "v(vinp)", instants, 5e-9)
    minus = held_level(waves, "v(vinn)", instants, 5e-9)
    assert plus - minus == pytest.approx(1.425, abs=5e-6)

    # At the crossing itself the kick has already lifted the difference by about 0.9 mV.
    kicked = (held_level(waves, "v(vinp)", instants, 0.0)
              - held_level(waves, "v(vinn)", instants, 0.0))
    assert 0.5e-3 < kicked - 1.425 < 2e-3


def test_held_level_interpolates_between_points():
    waves = {"time": np.array([0.0, 1e-9, 2e-9]), "v(x)": np.array([0.0, 1.0, -1.0])}
    assert held_level(waves, "v(x)", [1.5e-9], 1e-9) == pytest.approx([0.5])
    assert held_level(waves, "v(x)", [2e-9], 0.5e-9) == pytest.approx([0.0])


def test_held_level_fails_without_the_vector_or_the_time():
    waves = read_waves(EDGE, NAMES)
    instants = sampling_instants(waves, 0.99)
    with pytest.raises(RuntimeError, match="no vector"):
        held_level(waves, "v(vin)", instants, 5e-9)
    with pytest.raises(RuntimeError, match="not saved"):
        held_level(waves, "v(vinp)", instants, 20e-9)
