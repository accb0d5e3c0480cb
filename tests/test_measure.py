import numpy as np
import pytest

from measure import sine, spectrum, waveform
from measure.spectrum import MeasurementError


def tone(n, bin_, amplitude, noise_rms, seed=3):
    rng = np.random.default_rng(seed)
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * bin_ * k / n) + noise_rms * rng.standard_normal(n)


def test_sndr_known_answer():
    n = 8192
    amplitude, noise = 1.0, 1e-3
    x = tone(n, 37, amplitude, noise)
    # white noise: the band holds band/(n/2) of it
    band = 256
    expected = 10 * np.log10((amplitude ** 2 / 2) / (noise ** 2 * band / (n / 2)))
    assert spectrum.sndr_db(x, 37, band) == pytest.approx(expected, abs=0.5)


def test_sndr_sees_a_factor_of_two_in_noise():
    n = 8192
    a = spectrum.sndr_db(tone(n, 37, 1.0, 1e-3), 37, 256)
    b = spectrum.sndr_db(tone(n, 37, 1.0, 2e-3), 37, 256)
    assert a - b == pytest.approx(6.02, abs=0.6)


def test_sndr_counts_distortion():
    n = 4096
    k = np.arange(n)
    x = np.sin(2 * np.pi * 11 * k / n) + 0.01 * np.sin(2 * np.pi * 33 * k / n)
    assert spectrum.sndr_db(x, 11, 100) == pytest.approx(40.0, abs=0.3)


@pytest.mark.parametrize("bad", [[], np.ones((4, 32)), [1.0, np.nan] * 64])
def test_sndr_refuses_bad_record(bad):
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(bad, 5, 20)


def test_sndr_refuses_tone_outside_band():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(1024, 40, 1.0, 1e-3), 40, 20)


def test_add_noise():
    # equal noise powers lose 3 dB
    assert spectrum.add_noise_db(60.0, 1.0, 1e-3) == pytest.approx(60.0 - 3.01, abs=0.01)
    with pytest.raises(MeasurementError):
        spectrum.add_noise_db(60.0, 0.0, 1e-3)


def test_sine_fit_known_answer():
    t = np.linspace(0, 4e-6, 4001)
    y = 0.3 * np.sin(2 * np.pi * 250e3 * t + 0.5) - 0.02
    amplitude, phase, offset = sine.fit(t, y, 250e3)
    assert amplitude == pytest.approx(0.3, rel=1e-6)
    assert phase == pytest.approx(0.5, abs=1e-6)
    assert offset == pytest.approx(-0.02, abs=1e-9)


def test_sine_fit_sign():
    t = np.linspace(0, 4e-6, 4001)
    _, phase, _ = sine.fit(t, -np.sin(2 * np.pi * 250e3 * t), 250e3)
    assert abs(abs(phase) - np.pi) < 1e-6


def test_windowed_sine_fit_known_answer():
    t = np.linspace(0, 4e-6, 257)[:-1]
    y = 0.3 * np.sin(2 * np.pi * 250e3 * t + 0.5) - 0.02
    amplitude, phase, offset = sine.fit(t, y, 250e3, window=True)
    assert amplitude == pytest.approx(0.3, rel=1e-6)
    assert phase == pytest.approx(0.5, abs=1e-6)
    assert offset == pytest.approx(-0.02, abs=1e-9)


def second_order_codes(u):
    """A plain second-order loop with a 3-bit quantizer, outputs in -1..1."""
    x1 = x2 = 0.0
    out = np.empty(len(u))
    for k, v in enumerate(u):
        out[k] = (2 * np.clip(np.round(3.5 * x2 + 3.5), 0, 7) - 7) / 7
        x1 += v - out[k]
        x2 += x1 - 2 * out[k]
    return out


def test_windowed_sine_fit_keeps_shaped_noise_out():
    # one period of 256 output samples of a second-order 3-bit loop, after 144 samples of settling
    n = np.arange(400)
    amplitude = 0.5 * 10 ** (-3 / 20)
    errors = {False: [], True: []}
    for phase in np.linspace(0, 2 * np.pi, 8, endpoint=False):
        y = second_order_codes(amplitude * np.sin(2 * np.pi * n / 256 + phase))[144:]
        for window in (False, True):
            fitted, _, _ = sine.fit(n[144:], y, 1 / 256, window=window)
            errors[window].append(fitted / amplitude - 1)
    assert np.max(np.abs(errors[True])) < 3e-3
    # the flat fit lets the shaped noise in
    assert np.max(np.abs(errors[False])) > 4e-3


def test_windowed_sine_fit_refuses_times_out_of_order():
    with pytest.raises(MeasurementError):
        sine.fit([0, 2, 1, 3], [0, 1, 0, -1], 0.25, window=True)


def test_sine_fit_refuses_mismatched_record():
    with pytest.raises(MeasurementError):
        sine.fit([0, 1, 2, 3], [0, 1, 2], 1.0)
    with pytest.raises(MeasurementError):
        sine.fit([0, 1, 2, 3], [0, 1, np.inf, 3], 1.0)


def test_peak_share_both_signs():
    assert waveform.peak_share([0.1, -0.2, 0.15], 0.25) == pytest.approx(80.0)
    assert waveform.peak_share([-0.1, 0.2, -0.15], 0.25) == pytest.approx(80.0)
    with pytest.raises(MeasurementError):
        waveform.peak_share([], 0.25)


def test_longest_run_top_and_bottom_in_both_orders():
    assert waveform.longest_run([3, 7, 7, 7, 2, 0, 0, 4], 7) == 3
    assert waveform.longest_run([3, 0, 0, 0, 2, 7, 7, 4], 7) == 3
    assert waveform.longest_run([7, 0, 7, 0], 7) == 1
    assert waveform.longest_run([1, 2, 3], 7) == 0


def test_longest_run_refuses_garbled_codes():
    with pytest.raises(MeasurementError):
        waveform.longest_run([1, 8, 2], 7)
    with pytest.raises(MeasurementError):
        waveform.longest_run([1, 2.5], 7)


def test_average_between():
    t = np.array([0.0, 1.0, 2.0])
    assert waveform.average_between(t, np.array([0.0, 2.0, 2.0]), 0.0, 2.0) == pytest.approx(1.5, rel=1e-4)
    with pytest.raises(MeasurementError):
        waveform.average_between(t, np.array([0.0, 2.0, 2.0]), 0.0, 3.0)


# saturation margins

from measure import headroom

SWEEP = """point -0.6
ota.xm7a -0.30 -0.12
dac0.xmns 0.20 0.15
point 0.6
ota.xm7a -0.25 -0.20
dac0.xmns 0.31 0.12
""".splitlines()


def test_headroom_known_answer():
    margins = headroom.read_margins(SWEEP)
    assert margins["ota.xm7a"] == [(-0.6, pytest.approx(0.18)), (0.6, pytest.approx(0.05))]
    assert headroom.worst(margins) == (pytest.approx(0.05), "ota.xm7a", 0.6)
    assert headroom.worst(margins, "dac") == (pytest.approx(0.05), "dac0.xmns", -0.6)


def test_headroom_worst_in_both_orders():
    flipped = SWEEP[3:] + SWEEP[:3]
    assert headroom.worst(headroom.read_margins(flipped))[1:] == ("ota.xm7a", 0.6)
    swapped = [SWEEP[0], SWEEP[2], SWEEP[1], SWEEP[3], SWEEP[5], SWEEP[4]]
    assert headroom.worst(headroom.read_margins(swapped)) == (pytest.approx(0.05), "ota.xm7a", 0.6)


def test_headroom_sign_of_a_triode_device():
    margins = headroom.read_margins(["point 0", "ota.xm5a -0.30 -0.45"])
    assert headroom.worst(margins)[0] == pytest.approx(-0.15)


@pytest.mark.parametrize("bad", [[], ["ota.xm7a 0.3 0.1"], ["point 0", "ota.xm7a 0.3"],
                                 ["point 0", "ota.xm7a nan 0.1"], ["point 0", "a 1 0", "point 1", "a 1 0", "b 1 0"]])
def test_headroom_refuses_garbled_input(bad):
    with pytest.raises(MeasurementError):
        headroom.read_margins(bad)


def test_headroom_refuses_unknown_group():
    with pytest.raises(MeasurementError):
        headroom.worst(headroom.read_margins(SWEEP), "ota2.")
