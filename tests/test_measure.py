import numpy as np
import pytest

from measure import sine, spectrum, waveform
from measure.spectrum import MeasurementError


def tone(n, bin_, amplitude, noise_rms, seed=3):
    rng = np.random.default_rng(seed)
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * bin_ * k / n) + noise_rms * rng.standard_normal(n)


# the records of the spectrum bench (2048 samples, tone at bin 10, 32-bin band) and of the
# model bench (65536 samples, bin 331, 1024 bins)
RECORDS = [(2048, 10, 32), (65536, 331, 1024)]


def in_band_snr(n, band, amplitude, noise_rms):
    """White noise: the band holds band/(n/2) of its power."""
    return 10 * np.log10((amplitude ** 2 / 2) / (noise_rms ** 2 * band / (n / 2)))


@pytest.mark.parametrize("n, bin_, band", RECORDS)
def test_sndr_white_noise_known_answer(n, bin_, band):
    amplitude, noise = 0.35, 2e-3
    seeds = range(120) if n < 4096 else range(6)
    readings = [spectrum.sndr_db(tone(n, bin_, amplitude, noise, seed), bin_, band) for seed in seeds]
    assert np.mean(readings) == pytest.approx(in_band_snr(n, band, amplitude, noise), abs=0.5)


def test_sndr_tone_at_another_bin():
    n, band = 2048, 32
    for bin_ in (3, 17, 31):
        readings = [spectrum.sndr_db(tone(n, bin_, 0.35, 2e-3, seed), bin_, band) for seed in range(120)]
        assert np.mean(readings) == pytest.approx(in_band_snr(n, band, 0.35, 2e-3), abs=0.5)


def test_sndr_sees_a_factor_of_two_in_noise():
    n, bin_, band = 2048, 10, 32
    a = np.mean([spectrum.sndr_db(tone(n, bin_, 0.35, 1e-3, s), bin_, band) for s in range(60)])
    b = np.mean([spectrum.sndr_db(tone(n, bin_, 0.35, 2e-3, s), bin_, band) for s in range(60)])
    assert a - b == pytest.approx(6.02, abs=0.6)


@pytest.mark.parametrize("spur_bin", [8, 12])
def test_sndr_counts_a_spur_beside_the_tone(spur_bin):
    # a spur 60 dB down, next to the tone's own bins; under the Hann window a sixth of its
    # power falls in the tone's bin beside it and five sixths in counted bins, which the
    # measure scales by the 32 band bins over the 28 it counts
    n, bin_, band = 2048, 10, 32
    k = np.arange(n)
    x = 0.35 * np.sin(2 * np.pi * bin_ * k / n) + 0.35e-3 * np.sin(2 * np.pi * spur_bin * k / n + 1.0)
    expected = 60.0 - 10 * np.log10(5 / 6 * 32 / 28)
    assert spectrum.sndr_db(x, bin_, band) == pytest.approx(expected, abs=0.05)


def test_sndr_counts_distortion_at_the_band_edge():
    n, bin_, band = 2048, 10, 32
    k = np.arange(n)
    x = 0.35 * np.sin(2 * np.pi * bin_ * k / n) + 0.35e-2 * np.sin(2 * np.pi * 30 * k / n)
    # bins 29 to 31 are all counted
    assert spectrum.sndr_db(x, bin_, band) == pytest.approx(40.0 - 10 * np.log10(32 / 28), abs=0.05)


@pytest.mark.parametrize("n, bin_, band", RECORDS)
def test_sndr_of_a_clean_tone_is_unbounded(n, bin_, band):
    # a coherent tone leaks nothing outside its own three bins under the periodic window
    k = np.arange(n)
    x = 0.35 * np.sin(2 * np.pi * bin_ * k / n + 0.7) + 1e-9 * np.sin(2 * np.pi * (bin_ + 4) * k / n)
    assert spectrum.sndr_db(x, bin_, band) > 150.0


def test_noise_bins_leave_out_dc_and_the_tone_only():
    assert list(spectrum.noise_bins(5, 16)) == [2, 3, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16]


@pytest.mark.parametrize("bad", [[], np.ones((4, 32)), [1.0, np.nan] * 64])
def test_sndr_refuses_bad_record(bad):
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(bad, 5, 20)


@pytest.mark.parametrize("bin_", [40, 16, 2, 0])
def test_sndr_refuses_tone_outside_band(bin_):
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(1024, 40, 1.0, 1e-3), bin_, 16)


def test_sndr_refuses_band_beyond_nyquist():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(128, 5, 1.0, 1e-3), 5, 65)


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
