"""Model SNDR of one mismatch sample at one corner, from that sample's own block simulations."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import centering as ce
from . import characterize as ch
from . import modulator as md
from . import sample_parameters as sp

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 2 ** 16
SETTLE = 512
PEAK_SAMPLES = 4096               # the sub-stepped run for the continuous peak
TONE_BIN = 331                    # 323 kHz, coherent and odd
BAND_BINS = SAMPLES // (2 * ce.OSR)
DBFS = -3.0
JITTER = 1e-3                     # periods rms
SUPPLY_RIPPLE_V = 10e-3           # amplitude on VDDA, at sp.RIPPLE_HZ


def committed_design():
    values = {}
    for line in (ROOT / "netlist" / "centering.spice").read_text().splitlines():
        if line.startswith(".param"):
            for item in line.split()[1:]:
                name, value = item.split("=")
                values[name] = float(value)
    codes = {}
    for line in (ROOT / "netlist" / "trim_table.csv").read_text().splitlines():
        if line.startswith("#") or line.startswith("corner"):
            continue
        corner, code = line.split(",")
        codes[corner] = int(code)
    summing = (ce.poly_resistance(values["rff1_l"], ce.WIDTH_FF), ce.poly_resistance(values["rff2_l"], ce.WIDTH_FF),
               ce.poly_resistance(values["reld_l"], ce.WIDTH_ELD))
    return summing, ce.poly_resistance(values["rg_l"], ce.WIDTH_G), codes


def front_end_noise(code):
    """Differential input-referred noise of the front end in the band, from .noise."""
    from benches import modulator as mod
    from benches import spectrum
    env = mod.environment()
    folder = mod.run(spectrum.noise_deck(env, code), "noise", timeout_s=1800)
    return spectrum.input_noise_rms(folder)


def draw_seed(sample, corner_name):
    """Seed of the jitter and noise draws, different for every sample and corner."""
    index = [c["name"] for c in ch.corners()].index(corner_name)
    return int(np.random.SeedSequence([int(sample), index]).generate_state(1)[0])


def impairments(loop, sample, noise_rms_v, seed, ripple_v=SUPPLY_RIPPLE_V):
    full_scale_in = loop.i_fs * loop.r_in              # per side, volts, at u = 1
    additive = sample.coupling.additive * ripple_v     # differential input volts
    dac = sample.coupling.dac_gain(2 * full_scale_in) * ripple_v
    return md.Impairments(
        jitter_rms=JITTER,
        offsets=np.asarray(sample.thresholds_v) / md.FULL_SCALE_V - md.THRESHOLDS,
        element_errors=sample.element_errors,
        # white over the Nyquist band, so that the band holds the .noise figure
        noise_rms=noise_rms_v * np.sqrt(ce.OSR) / 2 / full_scale_in,
        supply_freq=sp.RIPPLE_HZ * ce.PERIOD,
        supply_tone=abs(additive) / 2 / full_scale_in,
        supply_phase=float(np.angle(additive)),
        dac_ripple=abs(dac),
        dac_phase=float(np.angle(dac)),
        eld_ripple=ripple_v / loop.vdda,
        seed=seed)


def tone(loop, length, tone_bin=TONE_BIN, samples=SAMPLES):
    amplitude = 0.25 / (loop.i_fs * loop.r_in) * 10 ** (DBFS / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / samples)


def sndr(loop, delay, imp, settle=SETTLE, samples=SAMPLES, tone_bin=TONE_BIN, band_bins=BAND_BINS):
    from measure import spectrum
    run = md.simulate_sampled(loop, ce.PERIOD, delay, tone(loop, samples + settle, tone_bin, samples), imp)
    return spectrum.sndr_db(run.output[settle:], tone_bin, band_bins)


def sndr_spectrum_record(loop, delay, imp):
    """The model over the spectrum bench's own record (length, tone bin and start after
    reset), to set beside the transistors' figure."""
    from benches import modulator as mod, spectrum as bench
    start = int(round((mod.RESET_NS * 1e-9 + bench.SETTLE_S) / ce.PERIOD))
    return sndr(loop, delay, imp, start, bench.SAMPLES, bench.TONE_BIN, bench.BAND_BINS)


def quantizer_peak(loop, delay, imp):
    """Continuous quantizer-input peak over the first stretch, share of the ladder range."""
    run = md.simulate(loop, ce.PERIOD, delay, tone(loop, PEAK_SAMPLES + SETTLE), imp)
    return run.peak_q / (8.0 / 7.0)


def main():
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"bench error: {', '.join(missing)} not set; run this under signoff", file=sys.stderr)
        return 1
    corner_name = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    listed = {c["name"]: c for c in ch.corners()}
    corner = dict(listed[corner_name])
    corner["header_file"] = os.environ["SIGNOFF_HEADER"]
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        from benches.modulator import BenchError
        measured, _ = ch.characterize(corner, folder / "blocks")
        if not 0 < measured.delay < ce.PERIOD:
            raise ch.CharacterizationError(f"loop delay {1e9 * measured.delay:.3f} ns from the retiming deck "
                                           f"is not within one period")
        summing, r_g, codes = committed_design()
        code = codes[corner_name]
        parameters = sp.simulate(corner, code, folder / "sample", os.environ["SIGNOFF_NETLIST"])
        noise = front_end_noise(code)
    except (ch.CharacterizationError, sp.SimulationError, BenchError, OSError, KeyError, ValueError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 1

    loop = ce.corner_loop(measured, code, summing, r_g)
    imp = impairments(loop, parameters, noise, draw_seed(sample, corner_name))
    value = sndr(loop, measured.delay, imp)
    value_record = sndr_spectrum_record(loop, measured.delay, imp)
    peak = quantizer_peak(loop, measured.delay, imp)
    errors = 1e3 * (parameters.thresholds_v - sp.nominal_thresholds())
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]

    print(f"trim_code = {code}")
    print(f"delay_ns = {1e9 * measured.delay:.3f}")
    print(f"delay_periods = {measured.delay / ce.PERIOD:.4f}")
    for k, value_v in enumerate(parameters.thresholds_v):
        print(f"threshold_mv_d{k} = {1e3 * value_v:.2f}")
    for k, trim in enumerate(parameters.trim_codes):
        print(f"comparator{k}_code = {trim}")
    print(f"threshold_error_max_mv = {np.max(np.abs(errors)):.2f}")
    print(f"threshold_region_max_mv = {1e3 * parameters.region_v:.2f}")
    print(f"dac_unit_spread_pct = {parameters.spread_pct:.3f}")
    print(f"dac_unit_range_pct = {100 * np.ptp(parameters.element_errors):.3f}")
    print(f"supply_ripple_mv = {1e3 * SUPPLY_RIPPLE_V:.1f}")
    print(f"supply_coupling_db = {parameters.coupling.worst_db:.2f}")
    print(f"supply_input_db = {20 * np.log10(max(abs(parameters.coupling.additive), 1e-12)):.2f}")
    print(f"supply_dac_pct_per_v = {100 * abs(parameters.coupling.dac_gain(2 * loop.i_fs * loop.r_in)):.3f}")
    print(f"input_noise_uv = {1e6 * noise:.3f}")
    print(f"quantizer_peak_pct = {100 * peak:.2f}")
    print(f"sndr_db = {value:.3f}")
    print(f"sndr_spectrum_record_db = {value_record:.3f}")
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
