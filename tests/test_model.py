import numpy as np
import pytest

from model import jitter, jitter_bench, loop, modulator, ntf


def test_lsb_variance_uses_the_level_count():
    # the cited case spaces 2^B levels 2/2^B apart over +-1
    assert jitter.lsb_variance(8) == pytest.approx((2 / 8) ** 2 / 12)
    assert jitter.lsb_variance(4) == pytest.approx(4 * jitter.lsb_variance(8))


def test_hawcen_levels_are_seven_steps_over_full_scale():
    levels = (2 * np.arange(8) - 7) / 7
    assert np.allclose(np.diff(levels), 2 / 7)
    assert np.allclose(modulator.THRESHOLDS, (levels[:-1] + levels[1:]) / 2)


def test_error_sequence_known_answer_and_sign():
    y = np.array([0.0, 1.0, 1.0, -1.0])
    dt = np.array([0.5, 0.1, 0.2, 0.3])
    assert np.allclose(jitter.error_sequence(y, dt), [0.0, 0.1, 0.0, -0.6])


def test_known_sequence_figure_catches_a_doubled_jitter(monkeypatch):
    assert jitter_bench.known_sequence_error_pct() < 1.0
    monkeypatch.setattr(jitter, "error_sequence", lambda y, e: 2 * np.diff(y, prepend=y[0]) * e)
    assert jitter_bench.known_sequence_error_pct() > 90.0


def test_cited_figures():
    for bits in (2, 4):
        error, _ = jitter_bench.cited_error_pct(bits)
        assert error < 10.0


def test_inband_rms_of_white_noise():
    rng = np.random.default_rng(5)
    x = rng.standard_normal(2 ** 16)
    assert jitter.inband_rms(x, 32) == pytest.approx(np.sqrt(1 / 32), rel=0.05)
    assert jitter.inband_rms(x, 8) == pytest.approx(np.sqrt(1 / 8), rel=0.05)


def test_ntf_obg_and_zeros():
    h = ntf.synthesize(2, 32, 1.9)
    assert abs(h(-1.0)) == pytest.approx(1.9, rel=1e-9)
    assert abs(np.angle(h.zeros[0])) == pytest.approx(np.pi / 32 / np.sqrt(3), rel=1e-9)
    # NTF(infinity) = 1: the first impulse sample is one
    assert h.impulse(4)[0] == pytest.approx(1.0)


def test_loop_impulse_inverts_ntf():
    h = ntf.synthesize(2, 32, 1.9)
    l = h.loop_impulse(64)
    n = h.impulse(64)
    # (1 + L) NTF = 1
    combined = np.convolve(np.r_[1.0, l[1:]], n)[:64]
    assert np.allclose(combined, np.r_[1.0, np.zeros(63)], atol=1e-9)


def test_jitter_bound_below_jitter():
    h = ntf.synthesize(4, 32, 2.5, optimise_zeros=False)
    j = jitter.inband_jitter_power(h, 32, 1e-3, 4)
    assert jitter.jitter_bound(h, 32, 1e-3, 4) < j


def test_dwa_rotates():
    sel, pointer = modulator.dwa_select(3, 5)
    assert list(sel) == [1, 0, 0, 0, 0, 1, 1] and pointer == 1


def test_integrator_sign():
    # a positive input makes the first integrator's positive output fall
    l = loop.Loop()
    a, b, c = loop.state_space(l)
    x = np.zeros(len(loop.STATES))
    for _ in range(2000):
        x = x + 1e-11 * (a @ x + b @ np.array([0.01, 0.0, 0.0]))
    assert x[loop.STATES.index("y1")] < 0 and x[loop.STATES.index("y2")] > 0
