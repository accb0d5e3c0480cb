"""Model SNDR at one corner: the first and second integrators are simulated at the
corner, their opamps fitted, and the loop (with the committed summing resistors and
the corner's trim code) runs 2^16 samples with clock jitter, comparator offsets at
the specification's sigma, DAC element mismatch, the front end's .noise estimate and
supply ripple through the specification's supply rejection."""

import os
import sys
from pathlib import Path

import numpy as np

from . import centering as ce
from . import characterize as ch
from . import modulator as md

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 2 ** 16
TONE_BIN = 331                     # 323 kHz, coherent and odd
BAND_BINS = SAMPLES // (2 * ce.OSR)
DBFS = -3.0
JITTER = 1e-3                      # periods rms
OFFSET_SIGMA_V = 20e-3             # the specification's limit, differential
ELEMENT_SIGMA = 0.005              # the DAC cell budget
SUPPLY_RIPPLE_V = 10e-3            # on VDDA, at 500 kHz
SUPPLY_REJECTION_DB = 46.0         # the specification's limit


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


def sndr(loop, corner, seed, noise_rms_v, offset_sigma_v=OFFSET_SIGMA_V):
    rng = np.random.default_rng(seed)
    full_scale_in = loop.i_fs * loop.r_in              # per side, volts, at u = 1
    amplitude = 0.25 / full_scale_in * 10 ** (DBFS / 20)
    k = np.arange(SAMPLES + 512)
    u = amplitude * np.sin(2 * np.pi * TONE_BIN * k / SAMPLES)
    impairments = md.Impairments(
        jitter_rms=JITTER,
        offsets=rng.standard_normal(md.ELEMENTS) * offset_sigma_v / md.FULL_SCALE_V,
        element_errors=rng.standard_normal(md.ELEMENTS) * ELEMENT_SIGMA,
        # white over the Nyquist band, so that the band holds the .noise figure
        noise_rms=noise_rms_v * np.sqrt(ce.OSR) / 2 / full_scale_in,
        supply_tone=SUPPLY_RIPPLE_V * 10 ** (-SUPPLY_REJECTION_DB / 20) / 2 / full_scale_in,
        supply_freq=500e3 * ce.PERIOD,
        seed=seed)
    run = md.simulate(loop, ce.PERIOD, corner.delay, u, impairments)
    from measure import spectrum
    return spectrum.sndr_db(run.output[512:], TONE_BIN, BAND_BINS), run


def main():
    corner_name = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner_name or not folder:
        print("bench error: run this under signoff", file=sys.stderr)
        return 1
    listed = {c["name"]: c for c in ch.corners()}
    corner = dict(listed[corner_name])
    corner["header_file"] = os.environ.get("SIGNOFF_HEADER")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        from benches.modulator import BenchError
        measured, _ = ch.characterize(corner, Path(folder) / "blocks")
        summing, r_g, codes = committed_design()
        noise = front_end_noise(codes[corner_name])
    except (ch.CharacterizationError, BenchError, OSError, KeyError, ValueError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 1
    loop = ce.corner_loop(measured, codes[corner_name], summing, r_g)
    value, run = sndr(loop, measured, seed, noise)
    print(f"trim_code = {codes[corner_name]}")
    print(f"input_noise_uv = {1e6 * noise:.3f}")
    print(f"quantizer_peak_pct = {100 * run.peak_q / (8.0 / 7.0):.2f}")
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
