import numpy as np
import pytest

from donut_sar import noise
from donut_sar.noise import (combined_noise, decision, density_at, estimate, gain_split, phase_noise,
                             read_spectrum)

VDD = 1.8


def write_waves(path, time, columns):
    table = np.empty((len(time), 2 * len(columns)))
    for index, column in enumerate(columns):
        table[:, 2 * index] = time
        table[:, 2 * index + 1] = column
    np.savetxt(path, table)


def run(polarity=-1, handover=140e-9, ready=170e-9, skew=0.0):
    """A clean decision: clock rise at 100 ns, 2 mV of split at the hand-over, 5 mV at the latch.

    The latch then kicks the nodes 30 mV the other way, as the transistor run does. skew adds a
    systematic split that does not follow the input.
    """
    time = np.linspace(0, 300e-9, 3001)
    clock = np.where(time >= 100e-9, VDD, 0.0)
    phase = np.where(time >= handover, VDD, 0.0)
    winner = np.where(time >= ready, VDD, 0.0)
    loser = np.where(time >= ready, 0.3, 0.0)
    latch = handover + 20e-9
    split = np.interp(time, [0, 100e-9, handover, latch, ready, 300e-9],
                      [0, 0, 2e-3, 5e-3, -30e-3, -30e-3])
    offset = np.interp(time, [0, 100e-9, handover, 300e-9], [0, 0, skew, skew])
    common = np.full_like(time, 0.5)
    xp = common + (polarity * split + offset) / 2
    xn = common - (polarity * split + offset) / 2
    return time, [clock, phase, xp, xn, winner, loser]


def waves_of(time, columns):
    waves = {"time": time}
    for name, column in zip(noise.TRANSIENT_NAMES, columns):
        waves[name] = column
    return waves


# PHASE ARITHMETIC

def test_phase_noise_known_answer():
    # 50 nV/rtHz over 1/(2 x 25 ns) = 20 MHz
    assert phase_noise(50e-9, 25e-9) == pytest.approx(223.607e-6, rel=1e-5)


def test_phase_noise_falls_with_longer_phase():
    assert phase_noise(50e-9, 100e-9) == pytest.approx(phase_noise(50e-9, 25e-9) / 2)


@pytest.mark.parametrize("density, duration", [(0, 1e-9), (-1e-9, 1e-9), (1e-9, 0), (1e-9, -1e-9),
                                               (float("nan"), 1e-9), (1e-9, float("inf"))])
def test_phase_noise_rejects_bad_input(density, duration):
    with pytest.raises(ValueError):
        phase_noise(density, duration)


def test_combined_noise_weights_by_share_in_both_orders():
    expected = np.hypot(0.4 * 0.3e-3, 0.6 * 0.5e-3)
    assert combined_noise([(0.3e-3, 0.4), (0.5e-3, 0.6)]) == pytest.approx(expected)
    assert combined_noise([(0.5e-3, 0.6), (0.3e-3, 0.4)]) == pytest.approx(expected)
    assert expected == pytest.approx(0.32311e-3, rel=1e-4)


def test_one_phase_carries_everything():
    assert combined_noise([(0.7e-3, 1.0), (0.1e-3, 0.0)]) == pytest.approx(0.7e-3)


@pytest.mark.parametrize("phases", [[], [(1e-3, 0.5)], [(1e-3, 0.7), (1e-3, 0.7)],
                                    [(1e-3, -0.2), (1e-3, 1.2)], [(-1e-3, 0.5), (1e-3, 0.5)],
                                    [(float("nan"), 0.5), (1e-3, 0.5)]])
def test_combined_noise_rejects_bad_phases(phases):
    with pytest.raises(ValueError):
        combined_noise(phases)


# SPECTRA

def test_density_interpolates_on_log_scales():
    frequency = np.array([1e6, 1e8])
    density = np.array([1e-7, 1e-8])
    assert density_at(frequency, density, 1e7) == pytest.approx(10 ** -7.5)


def test_density_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        density_at(np.array([1e6, 1e8]), np.array([1e-7, 1e-8]), 1e9)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(RuntimeError):
        read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["1e6 abc\n1e7 2e-8\n", "1e6 1e-8 3\n1e7 2e-8 3\n", "1e6 1e-8\n",
                                  "1e6 -1e-8\n1e7 2e-8\n", "1e7 1e-8\n1e6 2e-8\n", ""])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        read_spectrum(path)


# GAIN SPLIT

@pytest.mark.parametrize("polarity", [-1, 1])
def test_decision_known_answer(polarity):
    time, columns = run(polarity)
    result = decision(waves_of(time, columns), VDD / 2, polarity=polarity)
    assert result["pmos_time"] == pytest.approx(40e-9, abs=0.2e-9)
    assert result["nmos_time"] == pytest.approx(20e-9, abs=0.2e-9)
    assert result["at_handover"] == pytest.approx(polarity * 2e-3, rel=0.01)
    assert result["at_latch"] == pytest.approx(polarity * 5e-3, rel=0.01)
    assert result["latch_level"] == pytest.approx(0.5)


def pair(skew=0.0):
    return waves_of(*run(-1, skew=skew)), waves_of(*run(1, skew=skew))


def test_gain_split_known_answer():
    split = gain_split(*pair(), VDD / 2)
    assert split["pmos_share"] == pytest.approx(0.4, abs=0.005)
    assert split["pmos_time"] == pytest.approx(40e-9, abs=0.2e-9)
    assert split["nmos_time"] == pytest.approx(20e-9, abs=0.2e-9)


@pytest.mark.parametrize("skew", [1e-3, -1e-3])
def test_gain_split_removes_a_systematic_split(skew):
    assert gain_split(*pair(skew), VDD / 2)["pmos_share"] == pytest.approx(0.4, abs=0.005)


def test_gain_split_with_the_runs_swapped_fails():
    positive, negative = pair()
    with pytest.raises(RuntimeError):
        gain_split(negative, positive, VDD / 2)


def test_decision_before_the_hand_over_fails():
    time, columns = run(-1, handover=170e-9, ready=140e-9)
    with pytest.raises(RuntimeError):
        decision(waves_of(time, columns), VDD / 2)


def test_window_ends_at_either_latch_node():
    time, columns = run(-1)
    columns[4], columns[5] = columns[5], columns[4]
    result = decision(waves_of(time, columns), VDD / 2)
    assert result["nmos_time"] == pytest.approx(20e-9, abs=0.2e-9)


def test_latch_that_never_decides_fails():
    time, columns = run(-1)
    columns[4] = np.full_like(time, 0.3)
    with pytest.raises(RuntimeError):
        decision(waves_of(time, columns), VDD / 2)


def test_no_hand_over_fails():
    time, columns = run(-1)
    columns[1] = np.zeros_like(time)
    with pytest.raises(RuntimeError):
        decision(waves_of(time, columns), VDD / 2)


# BENCH

def write_bench(directory, pmos_density=40e-9, nmos_density=60e-9):
    for name, polarity in zip(noise.TRANSIENTS, (-1, 1)):
        write_waves(directory / name, *run(polarity))
    frequency = np.logspace(4, 10, 61)
    for name, density in (("pmos", pmos_density), ("nmos", nmos_density)):
        np.savetxt(directory / noise.SPECTRA[name], np.column_stack([frequency, np.full(61, density)]))


def test_estimate_known_answer(tmp_path):
    write_bench(tmp_path)
    figures = estimate(tmp_path, VDD, after=0.0)
    pmos = 40e-9 * np.sqrt(1 / (2 * 40e-9))
    nmos = 60e-9 * np.sqrt(1 / (2 * 20e-9))
    assert figures["noise_mv"] == pytest.approx(1e3 * np.hypot(0.4 * pmos, 0.6 * nmos), rel=0.02)
    assert figures["pmos_share_pct"] == pytest.approx(40, abs=0.5)


def test_estimate_swapped_spectra_changes_the_answer(tmp_path):
    write_bench(tmp_path, pmos_density=60e-9, nmos_density=40e-9)
    figures = estimate(tmp_path, VDD, after=0.0)
    pmos = 60e-9 * np.sqrt(1 / (2 * 40e-9))
    nmos = 40e-9 * np.sqrt(1 / (2 * 20e-9))
    assert figures["noise_mv"] == pytest.approx(1e3 * np.hypot(0.4 * pmos, 0.6 * nmos), rel=0.02)


def test_missing_transient_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / noise.TRANSIENTS[1]).unlink()
    with pytest.raises(RuntimeError):
        estimate(tmp_path, VDD, after=0.0)


def test_main_fails_without_results(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert noise.main() == 1
    assert "noise_mv" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(noise, "WARM_UP", 0.0)
    assert noise.main() == 0
    assert "noise_mv = " in capsys.readouterr().out
