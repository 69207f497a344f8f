import importlib.util
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cdac", CIRCUITS / "make_cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_array_matches_its_generator():
    assert (CIRCUITS / "cdac.spice").read_text() == load_generator().netlist()


def test_array_units():
    text = load_generator().netlist()
    units = [line for line in text.splitlines() if line.startswith("XC")]
    assert len(units) == 512
    assert all(line.endswith("sky130_fd_pr__cap_mim_m3_1 w=3 l=3") for line in units)
    assert not any(" m=" in line for line in units)
    for element, count in enumerate([1, 2, 4, 8, 16, 32] + [64] * 7):
        assert sum(f" e{element} " in line for line in units) == count


def test_array_ports_and_no_wire_estimates():
    text = load_generator().netlist()
    assert ".subckt cdac top e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 vcm vss" in text
    assert not any(line.startswith("C") for line in text.splitlines())
