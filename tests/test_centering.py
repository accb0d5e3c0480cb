import numpy as np
import pytest

from model import centering, characterize, loop


def test_fit_recovers_known_opamp():
    freqs = np.logspace(4, np.log10(3e8), 50)
    truth = loop.Opamp(gain=8000.0, pole1_hz=7e3, pole2_hz=400e6, rout=600.0)
    h = characterize.transfer_model(freqs, 10e3, 1.1e-12, 150e-15, truth, 1 / 6.8e3, 60e-15)
    opamp, c, error = characterize.fit_integrator(freqs, h, 10e3, 150e-15, 1 / 6.8e3, 60e-15, 1e-12)
    assert c == pytest.approx(1.1e-12, rel=1e-3)
    assert opamp.gain * opamp.pole1_hz == pytest.approx(8000.0 * 7e3, rel=1e-2)
    assert error < 1e-3


def test_fit_sees_the_integrator_sign():
    freqs = np.logspace(4, np.log10(3e8), 50)
    truth = loop.Opamp(gain=8000.0, pole1_hz=7e3, pole2_hz=400e6, rout=600.0)
    h = characterize.transfer_model(freqs, 10e3, 1.1e-12, 150e-15, truth, 1 / 6.8e3, 60e-15)
    # an inverting integrator leads by 90 degrees in band
    assert np.angle(h[10], deg=True) == pytest.approx(90.0, abs=2.0)
    _, _, error = characterize.fit_integrator(freqs, -h, 10e3, 150e-15, 1 / 6.8e3, 60e-15, 1e-12)
    assert error > 0.1


def test_read_figures(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("delay = 1e-9 2e-9\nfs_high = 1.2 0.6\n")
    assert characterize.read_figures(good)["delay"] == [1e-9, 2e-9]
    bad = tmp_path / "bad.txt"
    bad.write_text("delay 1e-9\n")
    with pytest.raises(characterize.CharacterizationError):
        characterize.read_figures(bad)
    with pytest.raises(OSError):
        characterize.read_figures(tmp_path / "missing.txt")


def test_poly_resistor_lengths_round_to_squares():
    r = centering.poly_resistance(27.89, 1.41)
    assert r == pytest.approx(6711, rel=2e-3)
    n = centering.squares_for(6711, 1.41)
    assert centering.poly_resistance(n * 1.41, 1.41) == pytest.approx(6711, rel=0.05)
    # a larger resistance takes more squares
    assert centering.squares_for(2 * 6711, 1.41) > n


def test_constrained_lstsq_weights_sum_to_one():
    rng = np.random.default_rng(2)
    m = rng.standard_normal((40, 3))
    truth = np.array([0.5, 0.3, 0.2])
    weights, residual = centering.constrained_lstsq([m], m @ truth)
    assert weights == pytest.approx(truth, abs=1e-9)
    assert weights.sum() == pytest.approx(1.0)
    assert residual < 1e-18


def test_fit_matches_target_for_ideal_opamps():
    ideal = loop.Opamp(gain=1e5, pole1_hz=1e3, pole2_hz=5e9, rout=1.0)
    corner = centering.Corner("tt", 1.8, c1_code0=0.7e-12, c1_step=0.7e-12 * 0.013,
                              c2_code0=0.7e-12, c2_step=0.7e-12 * 0.013, opamp1=ideal, opamp2=ideal)
    result = centering.fit([corner], 1.9)
    assert 2 <= result.codes["tt"] <= 61
    assert result.residual["tt"] < 0.1
