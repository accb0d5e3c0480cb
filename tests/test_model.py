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


# loop paths

def centred_loop():
    from model import centering, sndr_bench
    opamp1 = loop.Opamp(gain=4265.0, pole1_hz=70.9e6 / 4265, pole2_hz=300e6, rout=200.0)
    opamp2 = loop.Opamp(gain=11552.0, pole1_hz=66.7e6 / 11552, pole2_hz=300e6, rout=200.0)
    corner = centering.Corner("tt", 1.8, c1_code0=0.748e-12, c1_step=11.1e-15, c2_code0=0.75e-12, c2_step=11e-15,
                              i_fs=31.56e-6, opamp1=opamp1, opamp2=opamp2)
    summing, r_g, _ = sndr_bench.committed_design()
    return centering.corner_loop(corner, 27, summing, r_g)


def every_impairment(seed=4):
    rng = np.random.default_rng(3)
    return modulator.Impairments(jitter_rms=1e-3, offsets=rng.standard_normal(7) * 0.02,
                                 element_errors=rng.standard_normal(7) * 0.005, noise_rms=1e-3,
                                 supply_freq=500e3 / 64e6, supply_tone=1e-3, supply_phase=0.3,
                                 dac_ripple=1e-3, dac_phase=1.0, eld_ripple=5e-3, seed=seed)


def tone_input(l, n, cycles=331, length=65536):
    amplitude = 0.25 / (l.i_fs * l.r_in) * 10 ** (-3 / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / length)


@pytest.mark.parametrize("delay_periods", [0.568, 0.97, 0.3])
def test_one_step_path_gives_the_sub_stepped_codes(delay_periods):
    l = centred_loop()
    period = 1 / 64e6
    u = tone_input(l, 1500)
    fine = modulator.simulate(l, period, delay_periods * period, u, every_impairment())
    fast = modulator.simulate_sampled(l, period, delay_periods * period, u, every_impairment())
    assert np.array_equal(fine.codes, fast.codes)
    assert len(set(fine.codes)) >= 5


def test_the_edge_moves_with_the_delay():
    # at 0.568 T the old T/8 grid switched at 0.625 T; the codes must tell the two apart
    l = centred_loop()
    period = 1 / 64e6
    u = tone_input(l, 1500)
    exact = modulator.simulate(l, period, 0.568 * period, u).codes
    grid = modulator.simulate(l, period, 0.625 * period, u).codes
    assert not np.array_equal(exact, grid)
    assert np.array_equal(modulator.simulate_sampled(l, period, 0.625 * period, u).codes, grid)


def test_delay_outside_the_period_is_refused():
    l = centred_loop()
    period = 1 / 64e6
    for delay in (0.0, period, 1.2 * period):
        with pytest.raises(ValueError):
            modulator.simulate_sampled(l, period, delay, np.zeros(8))
        with pytest.raises(ValueError):
            modulator.simulate(l, period, delay, np.zeros(8))


def test_a_late_edge_is_a_later_delay():
    # an edge dT late on a rising code equals a delay longer by dT, to first order
    l = centred_loop().with_values(vdda=0.0)
    period = 1 / 64e6
    delay = 0.568 * period
    late = 0.01
    phi, columns, _ = modulator.one_period(l, period, delay)
    jittered = columns @ np.array([0.0, 1.0, 0.0, 0.0, 0.0, late])
    later = loop.discretise(l, period, delay + late * period).gamma_new
    earlier = loop.discretise(l, period, delay - late * period).gamma_new
    assert np.linalg.norm(jittered - later) < 0.02 * np.linalg.norm(later - earlier)


def test_threshold_offsets_move_the_decision():
    imp = modulator.Impairments(offsets=np.array([0, 0, 0, 0.05, 0, 0, 0]))
    decisions = modulator._Decisions(imp)
    assert decisions.decide(0.02)[0] == 3
    decisions = modulator._Decisions(modulator.Impairments(offsets=np.array([0, 0, 0, -0.05, 0, 0, 0])))
    assert decisions.decide(-0.02)[0] == 4


def test_element_weights_set_the_dac_level():
    errors = np.array([0.07, 0, 0, 0, 0, 0, 0])
    decisions = modulator._Decisions(modulator.Impairments(element_errors=errors))
    # one element from pointer 0 is element 0; the level counts it against the other six
    count, dac, eld = decisions.decide(-5 / 7)
    assert count == 1 and eld == pytest.approx(-5 / 7)
    assert dac == pytest.approx((2 * 1.07 - 7.07) / 7)
    with pytest.raises(ValueError):
        modulator._Decisions(modulator.Impairments(element_errors=np.zeros(6)))


def test_ideal_loop_sndr_at_the_exact_delay():
    from measure import spectrum
    l = centred_loop()
    period = 1 / 64e6
    u = tone_input(l, 2 ** 14 + 512, 83, 2 ** 14)
    run = modulator.simulate_sampled(l, period, 0.568 * period, u)
    assert spectrum.sndr_db(run.output[512:], 83, 2 ** 14 // 64) > 70.0
