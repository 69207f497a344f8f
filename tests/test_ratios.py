from pathlib import Path

import pytest

from donut_sar import ratios
from donut_sar.model import ModelInputError, read_array, read_coupling

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "cdac_small.spice"
IDEAL = [1, 2] + [1] * 11


def test_small_array_reads_units_and_couplings():
    units, dummies = read_array(SMALL)
    assert units == IDEAL
    assert dummies == 1
    coupling = read_coupling(SMALL)
    assert coupling[0] == pytest.approx(1e-15)
    assert coupling[1] == pytest.approx(0.5e-15)
    assert sum(coupling[2:]) == 0


def test_known_ratio_errors():
    # e0 carries 1.1 units and e1 2.05 against 1 and 2, so the array totals 14.15 against 14.
    found = ratios.element_ratios(SMALL, 10e-15, IDEAL)
    scale = 14 / 14.15
    assert found[0].effective == pytest.approx(1.1)
    assert found[0].error_units == pytest.approx(1.1 * scale - 1)
    assert found[0].error_ppm == pytest.approx((1.1 * scale - 1) * 1e6)
    assert found[1].error_units == pytest.approx(2.05 * scale - 2)
    assert found[2].error_units == pytest.approx(scale - 1)
    assert found[2].error_units < 0 < found[0].error_units


def test_garbled_capacitor_fails():
    with pytest.raises(ModelInputError, match="Cw1"):
        ratios.element_ratios(CASES / "cdac_small_garbled.spice", 10e-15, IDEAL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelInputError, match="netlist missing"):
        ratios.element_ratios(tmp_path / "none.spice", 10e-15, IDEAL)


def test_wrong_element_count_fails():
    with pytest.raises(ModelInputError, match="13 elements"):
        ratios.element_ratios(SMALL, 10e-15, IDEAL[:-1])


def test_unit_must_be_positive():
    with pytest.raises(ModelInputError, match="not positive"):
        ratios.element_ratios(SMALL, 0.0, IDEAL)
