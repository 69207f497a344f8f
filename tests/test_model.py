import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from donut_sar import model
from donut_sar.model import Curve, ModelInputError, Parameters

ROOT = Path(__file__).resolve().parent.parent
UNIT_F = 19.845e-15


def parameters(parasitic_f=0.0, noise_v=0.0, elements=None):
    flat = Curve(np.array([0.0, 1.5]), np.full(2, parasitic_f))
    return Parameters(corner="test", source="synthetic", vref=1.5, vcm=0.75, temperature_c=27.0,
                      unit_f=UNIT_F, unit_sigma=0.0015,
                      elements=elements or [1, 2, 4, 8, 16, 32] + [64] * 7, dummies=1,
                      parasitic_p=flat, parasitic_n=flat, noise_v=noise_v, ktc=False)


def code_of(params, differential_v):
    result = model.convert(params, model.draw_arrays(params), [0.75 + differential_v / 2],
                           [0.75 - differential_v / 2])
    return int(result.codes[0]), float(result.unrounded[0])


# TRANSFER

def test_ideal_codes_follow_the_input():
    params = parameters()
    lsb = model.lsb_v(params)
    for code in (3, 200, 511, 512, 777, 1020):
        found, unrounded = code_of(params, (code - 511.5 + 0.2) * lsb)
        assert found == code
        assert unrounded == pytest.approx(code + 0.2, abs=0.01)


def test_input_sign_sets_the_msb():
    params = parameters()
    assert code_of(params, 0.3)[0] >= 512
    assert code_of(params, -0.3)[0] < 512


def test_segments_follow_the_thermometer_and_leave_vcm_once():
    for result in range(8):
        bits = [(result >> shift) & 1 for shift in (2, 1, 0)]
        prefix = np.zeros(1, dtype=int)
        left = np.zeros(model.SEGMENTS, dtype=bool)
        previous = np.zeros(model.SEGMENTS, dtype=int)
        for decided, bit in enumerate(bits, start=1):
            prefix = 2 * prefix + bit
            down, up = model.segment_moves(prefix, decided)
            state = np.where(down[:, 0], -1, np.where(up[:, 0], 1, 0))
            moved = (previous == 0) & (state != 0)
            assert not np.any(left & moved)
            assert np.all((previous == 0) | (state == previous))
            left |= moved
            previous = state
        assert np.sum(previous == -1) == result
        assert np.sum(previous == 1) == model.SEGMENTS - result


# SNDR

def test_ideal_model_gives_the_ten_bit_limit():
    params = parameters()
    record = model.sine_record(params)
    sndr, _, _ = model.sndr_of(params, model.draw_arrays(params), record, None)
    limit = 6.02 * model.BITS + 1.76 - 1.0
    assert sndr == pytest.approx(limit, abs=0.2)


def test_more_top_plate_capacitance_moves_the_top_code_by_about_one():
    # At +95% one code is 0.21% of the array's gain, about 20 fF of top-plate capacitance.
    level = 0.95 * 1.5
    _, before = code_of(parameters(0.0), level)
    _, after = code_of(parameters(20e-15), level)
    assert after - before == pytest.approx(1.0, abs=0.2)
    _, before = code_of(parameters(0.0), -level)
    _, after = code_of(parameters(20e-15), -level)
    assert before - after == pytest.approx(1.0, abs=0.2)


def test_doubled_comparator_noise_moves_sndr_as_the_noise_sum_predicts():
    base = parameters()
    record = model.sine_record(base)
    arrays = model.draw_arrays(base)
    _, quantization, _ = model.sndr_of(base, arrays, record, None)
    noisy = replace(base, noise_v=0.8e-3)
    _, single, _ = model.sndr_of(noisy, arrays, record, np.random.default_rng(5))
    doubled = replace(base, noise_v=1.6e-3)
    sndr, _, _ = model.sndr_of(doubled, arrays, record, np.random.default_rng(6))

    added = single ** 2 - quantization ** 2
    predicted = 20 * math.log10(record.amplitude_v / math.sqrt(2)
                                / math.sqrt(quantization ** 2 + 4 * added))
    assert sndr == pytest.approx(predicted, abs=0.3)
    assert sndr < 20 * math.log10(record.amplitude_v / math.sqrt(2) / single) - 3


def test_spectrum_error_of_two_tones():
    samples, cycles = 4096, 2039
    phase = 2 * math.pi * np.arange(samples) / samples
    codes = 400 * np.sin(cycles * phase) + 4 * np.sin(101 * phase)
    sndr, error = model.spectrum_error(codes, cycles)
    assert sndr == pytest.approx(40.0, abs=1e-6)
    assert error == pytest.approx(4 / math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("codes, cycles", [([], 1), ([1.0, float("nan")] * 8, 3),
                                           (list(range(64)), 40), ([5.0] * 64, 3)])
def test_spectrum_error_refuses_bad_records(codes, cycles):
    with pytest.raises(ValueError):
        model.spectrum_error(codes, cycles)


# BLOCK-RUN FILES

def write_block_runs(folder, corner="slow", ron_corner="slow"):
    units = 512
    levels = np.linspace(0.0, 1.5, 7)
    for side in ("p", "n"):
        model.write_curve(folder / f"top_plate_{side}.txt", corner, "test", "top_v",
                          "capacitance_f", levels, units * UNIT_F + 100e-15 + 10e-15 * levels)
    model.write_curve(folder / "sampler_ron.txt", ron_corner, "test", "input_v", "ron_ohm",
                      levels, 600 + 20 * levels)
    model.write_scalars(folder / "blocks.txt", corner, "test",
                        {"unit_f": UNIT_F, "edge_um": 0.15, "temperature_c": -40, "vref_v": 1.5,
                         "vcm_v": 0.75, "offset_v": 0.3e-3, "noise_v": 0.3e-3})
    model.write_table(folder / "hold_charge.txt", corner, "test", model.HOLD_COLUMNS,
                      [(-1.0, 170, 0.7502, 0.7498), (0.0, 511, 0.7501, 0.7499),
                       (1.0, 853, 0.7500, 0.7499)])
    model.write_table(folder / "decision_charge.txt", corner, "test", model.DECISION_COLUMNS,
                      [(-0.1, 0.70, 0.80, 0.7001, 0.8001), (0.1, 0.80, 0.70, 0.8001, 0.7001)])


def test_block_runs_give_the_parameters(tmp_path):
    write_block_runs(tmp_path)
    params = Parameters.from_block_runs(tmp_path, ROOT / "circuits" / "cdac.spice", True)
    assert params.corner == "slow"
    assert params.parasitic_p.at(0.75) == pytest.approx(107.5e-15, rel=1e-6)
    assert params.unit_sigma == pytest.approx(0.0047 / 3.15, rel=1e-3)
    assert all("slow" in line for line in params.describe() if "kit" not in line)


@pytest.mark.parametrize("name", ["sampler_ron.txt", "hold_charge.txt", "decision_charge.txt"])
def test_each_block_run_file_is_needed(tmp_path, name):
    write_block_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelInputError, match=f"{name}: block-run file missing"):
        Parameters.from_block_runs(tmp_path, ROOT / "circuits" / "cdac.spice", True)


def test_hold_run_with_a_fractional_code_fails(tmp_path):
    write_block_runs(tmp_path)
    path = tmp_path / "hold_charge.txt"
    path.write_text(path.read_text().replace(" 853 ", " 853.5 "))
    with pytest.raises(ModelInputError, match="whole numbers"):
        Parameters.from_block_runs(tmp_path, ROOT / "circuits" / "cdac.spice", False)


def test_decision_run_with_a_short_row_fails(tmp_path):
    write_block_runs(tmp_path)
    path = tmp_path / "decision_charge.txt"
    path.write_text(path.read_text().replace(" 0.8001\n", "\n", 1))
    with pytest.raises(ModelInputError, match="decision_charge.txt, line 4: 5 numbers"):
        Parameters.from_block_runs(tmp_path, ROOT / "circuits" / "cdac.spice", False)


def test_missing_block_run_file_fails(tmp_path):
    write_block_runs(tmp_path)
    (tmp_path / "sampler_ron.txt").unlink()
    with pytest.raises(ModelInputError, match="sampler_ron.txt: block-run file missing"):
        Parameters.from_block_runs(tmp_path, ROOT / "circuits" / "cdac.spice", True)


def test_garbled_block_run_file_fails(tmp_path):
    write_block_runs(tmp_path)
    path = tmp_path / "top_plate_p.txt"
    path.write_text(path.read_text().replace("\n0.5 ", "\n0.5x "))
    with pytest.raises(ModelInputError, match="top_plate_p.txt, line"):
        Parameters.from_block_runs(tmp_path, ROOT / "circuits" / "cdac.spice", False)


def test_garbled_scalar_fails(tmp_path):
    write_block_runs(tmp_path)
    path = tmp_path / "blocks.txt"
    path.write_text(path.read_text().replace("offset_v = ", "offset_v = x"))
    with pytest.raises(ModelInputError, match="blocks.txt, line"):
        Parameters.from_block_runs(tmp_path, ROOT / "circuits" / "cdac.spice", False)


def test_block_runs_of_another_corner_fail(tmp_path):
    write_block_runs(tmp_path, ron_corner="typical")
    with pytest.raises(ModelInputError, match="corner typical"):
        Parameters.from_block_runs(tmp_path, ROOT / "circuits" / "cdac.spice", True)


# ARRAY FROM THE NETLIST

def test_array_is_read_from_the_netlist():
    elements, dummies = model.read_array(ROOT / "circuits" / "cdac.spice")
    assert elements == [1, 2, 4, 8, 16, 32] + [64] * 7
    assert dummies == 1


def test_array_with_a_unit_left_out(tmp_path):
    text = (ROOT / "circuits" / "cdac.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("XC5_31 ")]
    path = tmp_path / "cdac.spice"
    path.write_text("\n".join(lines) + "\n")
    elements, _ = model.read_array(path)
    assert elements[5] == 31


def test_extracted_array_drops_the_ring_and_reads_the_couplings():
    elements, dummies = model.read_array(ROOT / "tests" / "cases" / "cdac_small.spice")
    assert elements == [1, 2] + [1] * 11
    assert dummies == 1
    coupling = model.read_coupling(ROOT / "tests" / "cases" / "cdac_small.spice")
    assert coupling[:2] == pytest.approx([1e-15, 0.5e-15])


def test_schematic_array_has_no_coupling():
    assert model.read_coupling(ROOT / "circuits" / "cdac.spice") == [0.0] * 13


def test_array_without_its_substrate_port_fails(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text((ROOT / "circuits" / "cdac.spice").read_text().replace(" vcm vss\n", " vcm\n"))
    with pytest.raises(ModelInputError, match="not top ... vcm vss"):
        model.read_array(path)


def test_couplings_leave_the_plate_curve_and_join_the_elements(tmp_path):
    write_block_runs(tmp_path)
    text = (ROOT / "circuits" / "cdac.spice").read_text()
    path = tmp_path / "cdac.spice"
    path.write_text(text.replace(".ends cdac", "Cw0 e5 top 20f\nCw1 top vss 5f\n.ends cdac"))
    params = Parameters.from_block_runs(tmp_path, path, False)
    assert params.parasitic_p.at(0.75) == pytest.approx(87.5e-15, rel=1e-6)
    arrays = model.draw_arrays(params)
    assert arrays.p[5] == pytest.approx(32 * UNIT_F + 20e-15)
    assert params.side_capacitance(0.75) == pytest.approx(512 * UNIT_F + 107.5e-15)
    assert any(line.startswith("whole top-plate parasitic P") for line in params.describe())


def test_netlist_without_an_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sampler vin top smp vdd vss\n.ends sampler\n")
    with pytest.raises(ModelInputError, match="no cdac subcircuit"):
        model.read_array(path)
    with pytest.raises(ModelInputError, match="netlist missing"):
        model.read_array(tmp_path / "none.spice")


# HOLD AND DECISION TERMS

def plates_with(params, codes, level, extra_p, extra_n):
    """Plates of an exact converter in the final state of `codes`, each carrying extra charge."""
    arrays = model.draw_arrays(params)
    state = model.final_state(codes)
    sampled = np.zeros_like(state)
    vin_p, vin_n = 0.75 + level / 2, 0.75 - level / 2
    tops = []
    sides = ((arrays.p, params.parasitic_p, 1, vin_p, extra_p),
             (arrays.n, params.parasitic_n, -1, vin_n, extra_n))
    for capacitors, parasitic, sign, vin, extra in sides:
        charge = model.plate_charge(capacitors, model.bottom_voltage(params, sampled), parasitic,
                                    vin)
        tops.append(model.solve_top(charge + extra, capacitors,
                                    model.bottom_voltage(params, sign * state), parasitic, vin))
    return tops


def test_final_state_gives_the_residue_of_the_conversion():
    params = parameters(100e-15)
    arrays = model.draw_arrays(params)
    levels = np.array([-1.3, -0.41, 0.0021, 0.9])
    result = model.convert(params, arrays, 0.75 + levels / 2, 0.75 - levels / 2)
    residue, _, _ = model.static_residue(params, arrays, 0.75 + levels / 2, 0.75 - levels / 2,
                                         result.codes)
    assert np.allclose(result.codes - (result.codes & 1) + 0.5 + residue, result.unrounded,
                       atol=1e-9)


def test_hold_charge_is_read_back_from_the_plates():
    params = parameters(100e-15)
    level = np.array([-1.0, 0.3, 1.2])
    codes = np.array([170, 615, 921])
    extra_p = np.array([3e-15, -1e-15, -8e-15])
    extra_n = np.array([-6e-15, 2e-15, 2.5e-15])
    top_p, top_n = plates_with(params, codes, level, extra_p, extra_n)
    hold_p, hold_n = model.hold_charge(params, level, codes, top_p, top_n)
    assert np.allclose(hold_p.y, extra_p, atol=0.01e-15)
    assert np.allclose(hold_n.y, extra_n, atol=0.01e-15)


def test_hold_charge_moves_the_code_by_its_share_of_the_plate():
    # -10 fC on P and +10 fC on N against one unit's step of VREF: -20 / (1.5 x 19.845) LSB.
    base = parameters(100e-15)
    flat = Curve(np.array([-1.5, 1.5]), np.full(2, -10e-15))
    held = replace(base, hold_p=flat, hold_n=Curve(flat.x, -flat.y))
    for level in (-1.2, 0.5, 1.3):
        _, before = code_of(base, level)
        _, after = code_of(held, level)
        assert after - before == pytest.approx(-0.672, abs=0.02)


def test_decision_charge_is_read_back_from_the_plates():
    params = parameters(100e-15)
    level = np.array([-0.4, 0.0, 0.4])
    before_p = 0.75 + level / 2
    before_n = 0.75 - level / 2
    capacitance = params.side_capacitance(0.75)
    after_p = before_p + np.array([4e-15, 1e-15, -2e-15]) / capacitance
    after_n = before_n + np.array([-3e-15, 1e-15, 5e-15]) / capacitance
    left_p, left_n = model.decision_charge(params, level, before_p, before_n, after_p, after_n)
    assert np.allclose(left_p.y, [4e-15, 1e-15, -2e-15], atol=0.01e-15)
    assert np.allclose(left_n.y, [-3e-15, 1e-15, 5e-15], atol=0.01e-15)


def test_decision_charge_counts_once_not_once_a_decision():
    # +3 fC on P and -3 fC on N left by every decision move the last residue by
    # 6 / (1.5 x 19.845) = 0.2 LSB, whatever the number of decisions before it.
    base = parameters(100e-15)
    flat = Curve(np.array([-1.5, 1.5]), np.full(2, 3e-15))
    kicked = replace(base, decision_p=flat, decision_n=Curve(flat.x, -flat.y))
    for level in (-0.9, 0.2, 1.1):
        _, before = code_of(base, level)
        _, after = code_of(kicked, level)
        assert after - before == pytest.approx(0.2, abs=0.02)
