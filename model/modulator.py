"""Time-domain model of the whole modulator, one clock period a step."""

from dataclasses import dataclass

import numpy as np

from . import loop as lp

LEVELS = 8
ELEMENTS = 7
# normalised quantizer input per volt: full scale 1 is 7/8 of the ladder span
LADDER_SPAN = 0.25
FULL_SCALE_V = LADDER_SPAN * 7.0 / 8.0
THRESHOLDS = (2.0 * np.arange(ELEMENTS) - 6.0) / 7.0


def dwa_select(count, pointer):
    """Elements pointer .. pointer+count-1 (mod 7) are selected, as the RTL does."""
    sel = np.zeros(ELEMENTS, dtype=int)
    for k in range(count):
        sel[(pointer + k) % ELEMENTS] = 1
    return sel, (pointer + count) % ELEMENTS


@dataclass
class Impairments:
    jitter_rms: float = 0.0           # in periods
    offsets: np.ndarray = None        # comparator offsets, normalised
    element_errors: np.ndarray = None  # relative DAC element errors
    noise_rms: float = 0.0            # input-referred white noise, per sample, normalised
    supply_tone: float = 0.0          # normalised input-referred supply ripple amplitude
    supply_freq: float = 0.0          # cycles per sample
    seed: int = 1


@dataclass
class Result:
    codes: np.ndarray                 # 0..7
    output: np.ndarray                # normalised -1..1
    peak_q: float                     # continuous quantizer input peak, normalised
    peak_y1: float                    # differential volts
    peak_y2: float


def _substeps(loop, period, delay, parts):
    """Propagators over `parts` equal slices of a period, for the continuous peaks."""
    a, b, _ = lp.state_space(loop)
    h = period / parts
    phi, integral = lp._propagate(a, b, h)
    return phi, integral, h


def simulate(loop, period, delay, u, impairments=None, parts=8):
    """Run the modulator over the normalised input sequence u (1 = DAC full scale).

    The input is held over each slice of the period; the code decided at the start
    of a period drives the DAC and the ELD path from `delay` on."""
    imp = impairments or Impairments()
    rng = np.random.default_rng(imp.seed)
    n = len(u)
    offsets = np.zeros(ELEMENTS) if imp.offsets is None else np.asarray(imp.offsets)
    errors = np.zeros(ELEMENTS) if imp.element_errors is None else np.asarray(imp.element_errors)
    phi, integral, h = _substeps(loop, period, delay, parts)
    switch_slice = int(round(delay / h))
    index = {name: k for k, name in enumerate(lp.STATES)}
    u_volts = np.asarray(u) * loop.i_fs * loop.r_in
    if imp.noise_rms > 0.0:
        u_volts = u_volts + rng.standard_normal(n) * imp.noise_rms * loop.i_fs * loop.r_in
    if imp.supply_tone > 0.0:
        u_volts = u_volts + imp.supply_tone * loop.i_fs * loop.r_in * np.sin(2 * np.pi * imp.supply_freq * np.arange(n))
    edges = rng.standard_normal(n) * imp.jitter_rms
    x = np.zeros(phi.shape[0])
    codes = np.zeros(n, dtype=int)
    output = np.zeros(n)
    dac_old = 0.0
    eld_old = 0.0
    pointer = 0
    peak_q = peak_y1 = peak_y2 = 0.0
    for k in range(n):
        q = 2.0 * x[index["q"]] / FULL_SCALE_V
        count = int(np.sum(q > THRESHOLDS + offsets))
        sel, pointer = dwa_select(count, pointer)
        eld_new = (2.0 * count - ELEMENTS) / ELEMENTS
        dac_new = (np.sum(sel * (1.0 + errors)) * 2.0 - np.sum(1.0 + errors)) / ELEMENTS
        codes[k] = count
        output[k] = eld_new
        # jitter moves the switching edge: the charge error is (new - old) * dT
        jitter_charge = (dac_new - dac_old) * edges[k]
        for s in range(parts):
            dac = dac_new if s >= switch_slice else dac_old
            eld = eld_new if s >= switch_slice else eld_old
            if s == switch_slice:
                dac = dac - jitter_charge * parts
            x = phi @ x + integral @ np.array([u_volts[k], dac, eld])
            peak_q = max(peak_q, abs(2.0 * x[index["q"]] / FULL_SCALE_V))
            peak_y1 = max(peak_y1, abs(2.0 * x[index["y1"]]))
            peak_y2 = max(peak_y2, abs(2.0 * x[index["y2"]]))
        dac_old, eld_old = dac_new, eld_new
    return Result(codes, output, peak_q, peak_y1, peak_y2)
