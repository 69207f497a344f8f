import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT))

from scripts import wiring_table  # noqa: E402


def test_sums_each_net_over_its_capacitors():
    totals = wiring_table.read_wiring(CASES / "wiring_small.spice")
    assert totals["phase"] == pytest.approx(1.5)
    assert totals["rstg"] == pytest.approx(1.25)
    assert totals["xp"] == pytest.approx(2.0)
    assert totals["vss"] == pytest.approx(5.5)


def test_rail_to_rail_equivalent_weights_by_swing():
    totals = wiring_table.read_wiring(CASES / "wiring_small.spice")
    equivalent, _ = wiring_table.summary(totals)
    assert equivalent == pytest.approx(1.5 + 1.25 + 2.0 * wiring_table.SWING["xp"])


@pytest.mark.parametrize("phase, rstg, worst", [(1.5, 0.4, "phase"), (0.4, 1.5, "rstg")])
def test_largest_logic_net_either_order(phase, rstg, worst):
    _, (value, net) = wiring_table.summary({"phase": phase, "rstg": rstg, "vss": 9.0, "xp": 5.0})
    assert net == worst
    assert value == pytest.approx(1.5)


def test_garbled_line_fails():
    with pytest.raises(SystemExit, match="unreadable"):
        wiring_table.read_wiring(CASES / "wiring_garbled.spice")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        wiring_table.read_wiring(CASES / "no_such_netlist.spice")


def test_netlist_without_wiring_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt comparator a b\n.ends comparator\n")
    with pytest.raises(SystemExit, match="no wiring"):
        wiring_table.read_wiring(path)
