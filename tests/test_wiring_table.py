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



def test_clk_counted_apart_from_the_equivalent():
    totals = wiring_table.read_wiring(CASES / "wiring_coupling.spice")
    assert totals["clk"] == pytest.approx(2.55)
    equivalent, _ = wiring_table.summary(totals)
    assert equivalent == pytest.approx(0.54 * (2.0 + 1.86) + 0.12 + 0.115 + 0.235)


def test_clk_row_printed(capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["wiring_table", str(CASES / "wiring_coupling.spice")])
    wiring_table.main()
    out = capsys.readouterr().out
    assert "| clk (cclk driver) | 1.00 | 2.55 |" in out
    assert "rail_to_rail_fF = 2.55, with clk = 5.10" in out


def test_unequal_couplings_listed_with_sign():
    capacitors = wiring_table.read_capacitors(CASES / "wiring_coupling.spice")
    rows = {(pair, net): (first, second) for pair, net, first, second in wiring_table.unequal(capacitors)}
    assert rows[(("xp", "xn"), "clk")] == pytest.approx((0.30, 0.25))
    assert rows[(("xp", "xn"), "inn>xp, inp>xn")] == pytest.approx((0.20, 0.10))
    assert (("xp", "xn"), "inp>xp, inn>xn") not in rows


def test_coupling_under_the_limit_is_not_listed():
    capacitors = wiring_table.read_capacitors(CASES / "wiring_coupling.spice")
    nets = [net for _, net, _, _ in wiring_table.unequal(capacitors)]
    assert "phaseb" not in nets
    assert not any(net.startswith("xp") or net == "xn" for net in nets)
