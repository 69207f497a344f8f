from pathlib import Path

import pytest

from donut_sar import energy_split
from donut_sar.energy_split import (SplitError, assign_groups, check_sum, current_vectors,
                                    decision_energies, parse_netlist, split_deck, split_netlist,
                                    table, windows, worst_decision)
from donut_sar.waves import read_waves

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "split_schematic.spice"
EXTRACTED = CASES / "split_extracted.spice"
WAVES = CASES / "split_waves.txt"
FJ = 1e-15

# split_waves.txt holds two decisions of rectangular supply pulses at 1.8 V, with 1.8 fJ of rail
# wiring in each that only the pin sees.
EXPECTED = [
    {"preamp": 360 * FJ, "output": 90 * FJ, "mode": 18 * FJ, "pin": 469.8 * FJ},
    {"preamp": 180 * FJ, "output": 540 * FJ, "mode": 18 * FJ, "pin": 739.8 * FJ},
]


def split_case(extracted=EXTRACTED):
    assignment, matches = assign_groups(parse_netlist(extracted), parse_netlist(SCHEMATIC))
    return assignment, matches


def write_netlist(tmp_path, replace, by):
    text = EXTRACTED.read_text()
    assert replace in text
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(replace, by))
    return path


# MAPPING

def test_fingers_dummies_and_swapped_channels_find_their_groups():
    assignment, matches = split_case()
    assert assignment == {"X0": "preamp", "X1": "preamp", "X2": "preamp", "X3": "preamp",
                          "X4": "preamp", "X5": "output", "X6": "output", "X7": "mode"}
    assert matches["X2"] == ["XMP1"]
    assert matches["X3"] == ["dummy"]
    assert matches["X6"] == ["XSR3"]


def test_rail_terminals_move_to_their_group_supply():
    extracted = parse_netlist(EXTRACTED)
    assignment, _ = assign_groups(extracted, parse_netlist(SCHEMATIC))
    lines, used = split_netlist(extracted, assignment)
    assert used == [("vddp", "preamp"), ("vdd", "preamp"), ("vdd", "output"), ("vdd", "mode")]
    assert "Vsplit_vddp_preamp vddp vddp_preamp 0" in lines
    assert any(line.startswith("X0 vddp_preamp vss ps vddp_preamp ") for line in lines)
    assert any(line.startswith("X4 nt vdd_preamp vss vss ") for line in lines)
    assert any(line.startswith("X5 vdd_output xp q vdd_output ") for line in lines)
    assert any(line.startswith("X7 vdd_mode clk rstg vdd_mode ") for line in lines)

    # wiring stays on the shared rails
    assert "Cw0 clk vdd 1.5e-16" in lines
    assert "Cw2 vddp vss 1e-15" in lines


def test_device_that_matches_nothing_fails(tmp_path):
    path = write_netlist(tmp_path, "X6 q xp vss vss", "X6 q xn vss vss")
    with pytest.raises(SplitError, match="X6 matches no schematic device"):
        split_case(path)


def test_device_of_the_wrong_type_fails(tmp_path):
    path = write_netlist(tmp_path, "X6 q xp vss vss sky130_fd_pr__nfet_01v8",
                         "X6 q xp vss vss sky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(SplitError, match="X6 matches no schematic device"):
        split_case(path)


def test_dummy_on_an_unknown_net_fails(tmp_path):
    path = write_netlist(tmp_path, "X3 ps ps ps ps", "X3 q q q ps")
    with pytest.raises(SplitError, match="dummy X3"):
        split_case(path)


def test_match_in_two_groups_fails(tmp_path, monkeypatch):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(
        ".ends", "XLT q xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1\n.ends"))
    with pytest.raises(SplitError, match="X5 matches XSR1, XLT"):
        assign_groups(parse_netlist(EXTRACTED), parse_netlist(schematic))

    # the same pair of devices within one group is accepted
    monkeypatch.setitem(energy_split.DEVICE_GROUPS, "XLT", "output")
    assignment, matches = assign_groups(parse_netlist(EXTRACTED), parse_netlist(schematic))
    assert assignment["X5"] == "output"
    assert matches["X5"] == ["XSR1", "XLT"]


def test_schematic_device_without_a_group_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("XRG1 ", "XNEW "))
    with pytest.raises(SplitError, match="without a group: XNEW"):
        assign_groups(parse_netlist(EXTRACTED), parse_netlist(schematic))


@pytest.mark.parametrize("replace, by", [
    ("X6 q xp vss vss sky130", "X6 q xp vss sky130"),
    ("w=0.42 l=0.15\nX7", "w=0.42 l=0..15\nX7"),
    ("Cw1 q vss 2.5e-16", "Cw1 q vss"),
    ("Cw1 q vss 2.5e-16", "Cw1 q vss 2.5e-16x"),
    ("Cw1 q vss 2.5e-16", "R1 q vss 100"),
    (".ends comparator", ""),
])
def test_garbled_netlist_line_fails(tmp_path, replace, by):
    path = write_netlist(tmp_path, replace, by)
    with pytest.raises(SplitError):
        parse_netlist(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SplitError, match="no netlist"):
        parse_netlist(tmp_path / "none.spice")


# ENERGY

def case_energies(path=WAVES):
    extracted = parse_netlist(EXTRACTED)
    assignment, _ = assign_groups(extracted, parse_netlist(SCHEMATIC))
    _, used = split_netlist(extracted, assignment)
    currents = current_vectors(used, "xdut")
    names = ["v(vdd)", "i(vdd)"] + [vector for vectors in currents.values() for vector in vectors]
    waves = read_waves(path, names)
    return decision_energies(waves, currents, windows(100e-9, 500e-9, 2))


def test_known_energies_by_group():
    results = case_energies()
    for result, expected in zip(results, EXPECTED):
        assert result["pin"] == pytest.approx(expected["pin"], rel=1e-5)
        assert set(result["groups"]) == {"preamp", "output", "mode"}
        for group in ("preamp", "output", "mode"):
            assert result["groups"][group] == pytest.approx(expected[group], rel=1e-5)
        assert check_sum(result) == pytest.approx(expected["pin"] - 1.8 * FJ, rel=1e-5)

    assert worst_decision(results) == 1
    rows = table(results[1])
    assert "| preamp | 180.0 | 24.3% |" in rows
    assert "| output stages and SR latch | 540.0 | 73.0% |" in rows
    assert "| VDD pin | 739.8 | 100% |" in rows


@pytest.mark.parametrize("pins, worst", [([3, 1, 2], 0), ([1, 2, 3], 2), ([2, 3, 1], 1)])
def test_worst_decision_in_any_order(pins, worst):
    assert worst_decision([{"pin": pin * FJ, "groups": {}} for pin in pins]) == worst


def test_groups_that_miss_the_pin_fail():
    result = case_energies()[1]
    del result["groups"]["mode"]
    with pytest.raises(SplitError, match="more than 1% apart"):
        check_sum(result)


def test_missing_current_fails(tmp_path):
    lines = WAVES.read_text().splitlines()
    cut = tmp_path / "waves.txt"
    cut.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    with pytest.raises(RuntimeError, match="columns"):
        case_energies(cut)

    waves = read_waves(WAVES, ["v(vdd)", "i(vdd)", "a", "b", "c", "d"])
    with pytest.raises(SplitError, match="no current i"):
        decision_energies(waves, {"preamp": ["i(v.xdut.vsplit_vdd_preamp)"]}, windows(100e-9, 500e-9, 2))


def test_window_beyond_the_waveform_fails():
    waves = read_waves(WAVES, ["v(vdd)", "i(vdd)", "a", "b", "c", "d"])
    with pytest.raises(SplitError, match="outside the waveform"):
        decision_energies(waves, {}, windows(100e-9, 500e-9, 3))


# DECK

DECK = """* run at tt, 1.8 V, 27 C
.temp 27
.include cells.spice
XDUT inp inn clk oneway q vddp vdd vss comparator
.param mode=0 period=1.0417u high=469n start=300n
.param v1=1m v2=-1m v3=0 v4=0.5 v5=-0.5 v6=1.4 v7=-1.4
.save v(clk) v(vdd) i(vdd)
.control
foreach mode 0 1
  alterparam mode = $mode
  reset
  tran 0.05n 8.65u
end
.endc
.end
"""


def test_deck_keeps_the_bench_and_replaces_its_control():
    lines, parameters = split_deck(DECK, "split.spice", ["v(vdd)", "i(vdd)"], "waves.txt")
    assert ".include split.spice" in lines
    assert "XDUT inp inn clk oneway q vddp vdd vss comparator" in lines
    assert ".save v(vdd) i(vdd)" in lines
    assert lines[-4:] == ["tran 0.05n 8.65u", "wrdata waves.txt v(vdd) i(vdd)", ".endc", ".end"]
    assert not any("alterparam" in line or "v(clk)" in line for line in lines)
    assert energy_split.spice_number(parameters["period"]) == pytest.approx(1.0417e-6)
    assert energy_split.instance_name(DECK) == "xdut"


@pytest.mark.parametrize("replace, by", [
    ("mode=0", "mode=1"),
    (".include cells.spice\n", ""),
    ("  tran 0.05n 8.65u\n", ""),
    (" v7=-1.4", ""),
])
def test_deck_without_what_the_split_needs_fails(replace, by):
    with pytest.raises(SplitError):
        split_deck(DECK.replace(replace, by), "split.spice", ["v(vdd)"], "waves.txt")


def test_bench_figure_must_be_there_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("failed_checks = 0\nenergy_fj = 409.2\n")
    assert energy_split.bench_figure(log, "energy_fj") == 409.2
    log.write_text("failed_checks = 2\n")
    with pytest.raises(SplitError):
        energy_split.bench_figure(log, "energy_fj")
    with pytest.raises(SplitError):
        energy_split.bench_figure(tmp_path / "none.log", "energy_fj")


# REPORT

def test_report_splits_the_worst_and_a_chosen_decision(tmp_path, monkeypatch, capsys):
    results = case_energies()
    for result, level in zip(results, [0.5, -0.5]):
        result["input"] = level
    monkeypatch.setattr(energy_split, "run_split", lambda *arguments: (results, 1, 739.9))
    (tmp_path / "spec" / "cmp_energy" / "typical" / "split").mkdir(parents=True)

    energy_split.main([str(tmp_path), "--decision", "1"])
    text = capsys.readouterr().out
    assert "Worst decision: 2, at -0.5 V" in text
    assert "Decision 1, at +0.5 V." in text
    assert "| preamp | 360.0 | 76.6% |" in text
    assert (tmp_path / "spec" / "cmp_energy" / "typical" / "split" / "energy_split.md").is_file()

    with pytest.raises(SplitError, match="no decision 3"):
        energy_split.main([str(tmp_path), "--decision", "3"])
