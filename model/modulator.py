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
    offsets: np.ndarray = None        # comparator threshold errors, normalised
    element_errors: np.ndarray = None  # relative DAC element errors
    noise_rms: float = 0.0            # input-referred white noise, per sample, normalised
    # supply ripple, cos(2 pi supply_freq n) on VDDA, and what it does
    supply_freq: float = 0.0          # cycles per sample
    supply_tone: float = 0.0          # normalised input-referred amplitude
    supply_phase: float = 0.0
    dac_ripple: float = 0.0           # relative DAC full-scale amplitude
    dac_phase: float = 0.0
    eld_ripple: float = 0.0           # relative ELD drive amplitude, in phase with VDDA
    seed: int = 1


@dataclass
class Result:
    codes: np.ndarray                 # 0..7
    output: np.ndarray                # normalised -1..1
    peak_q: float                     # continuous quantizer input peak, normalised (nan from the one-step path)
    peak_y1: float                    # differential volts
    peak_y2: float


class _Decisions:
    """Comparators, DWA and the DAC levels, shared by both paths."""

    def __init__(self, imp):
        offsets = np.zeros(ELEMENTS) if imp.offsets is None else np.asarray(imp.offsets, dtype=float)
        errors = np.zeros(ELEMENTS) if imp.element_errors is None else np.asarray(imp.element_errors, dtype=float)
        if offsets.shape != (ELEMENTS,) or errors.shape != (ELEMENTS,):
            raise ValueError("offsets and element errors need one value per element")
        self.thresholds = THRESHOLDS + offsets
        weights = 1.0 + errors
        # DAC level for each code and pointer, and the pointer after it
        self.dac = np.zeros((LEVELS, ELEMENTS))
        self.next_pointer = np.zeros((LEVELS, ELEMENTS), dtype=int)
        for count in range(LEVELS):
            for pointer in range(ELEMENTS):
                sel, after = dwa_select(count, pointer)
                self.dac[count, pointer] = (np.sum(sel * weights) * 2.0 - np.sum(weights)) / ELEMENTS
                self.next_pointer[count, pointer] = after
        self.pointer = 0

    def decide(self, q):
        count = int(np.count_nonzero(q > self.thresholds))
        dac = self.dac[count, self.pointer]
        self.pointer = self.next_pointer[count, self.pointer]
        return count, dac, (2.0 * count - ELEMENTS) / ELEMENTS


def _inputs(loop, u, imp):
    """Per-side input volts with noise and supply ripple, the jitter of each edge in periods,
    and the DAC and ELD gains of each period."""
    rng = np.random.default_rng(imp.seed)
    n = len(u)
    angle = 2 * np.pi * imp.supply_freq * np.arange(n)
    u_volts = np.asarray(u, dtype=float) * loop.i_fs * loop.r_in
    if imp.noise_rms > 0.0:
        u_volts = u_volts + rng.standard_normal(n) * imp.noise_rms * loop.i_fs * loop.r_in
    if imp.supply_tone > 0.0:
        u_volts = u_volts + imp.supply_tone * loop.i_fs * loop.r_in * np.cos(angle + imp.supply_phase)
    edges = rng.standard_normal(n) * imp.jitter_rms
    dac_gain = 1.0 + imp.dac_ripple * np.cos(angle + imp.dac_phase)
    eld_gain = 1.0 + imp.eld_ripple * np.cos(angle)
    return u_volts, edges, dac_gain, eld_gain


def _check_delay(period, delay):
    if not 0.0 < delay < period:
        raise ValueError(f"loop delay {delay:.3e} s must lie inside one period ({period:.3e} s)")


def simulate(loop, period, delay, u, impairments=None, parts=8):
    """Run the modulator over the normalised input sequence u (1 = DAC full scale), in
    `parts` slices of each period so that the continuous peaks are seen.

    The input is held over each period; the code decided at the start of a period drives
    the DAC and the ELD path from exactly `delay` on. Jitter moves the DAC edge, which is
    a charge of (old - new) dT delivered at the edge."""
    _check_delay(period, delay)
    imp = impairments or Impairments()
    decisions = _Decisions(imp)
    u_volts, edges, dac_gain, eld_gain = _inputs(loop, u, imp)
    a, b, _ = lp.state_space(loop)
    b_dac = b[:, 1]

    # slices of the period, split at the switching edge
    times = sorted(set(np.linspace(0.0, period, parts + 1)) | {delay})
    segments = []
    cache = {}
    for start, stop in zip(times[:-1], times[1:]):
        length = stop - start
        key = round(length / period, 12)
        if key not in cache:
            cache[key] = lp._propagate(a, b, length)
        segments.append((start >= delay, start == delay, *cache[key]))

    index = {name: k for k, name in enumerate(lp.STATES)}
    n = len(u)
    x = np.zeros(a.shape[0])
    codes = np.zeros(n, dtype=int)
    output = np.zeros(n)
    dac_old = eld_old = 0.0
    peak_q = peak_y1 = peak_y2 = 0.0
    for k in range(n):
        count, dac_new, eld_new = decisions.decide(2.0 * x[index["q"]] / FULL_SCALE_V)
        codes[k] = count
        output[k] = eld_new
        for switched, at_edge, phi, integral in segments:
            if at_edge:
                x = x - b_dac * (dac_new - dac_old) * dac_gain[k] * edges[k] * period
            dac, eld = (dac_new, eld_new) if switched else (dac_old, eld_old)
            x = phi @ x + integral @ np.array([u_volts[k], dac * dac_gain[k], eld * eld_gain[k]])
            peak_q = max(peak_q, abs(2.0 * x[index["q"]] / FULL_SCALE_V))
            peak_y1 = max(peak_y1, abs(2.0 * x[index["y1"]]))
            peak_y2 = max(peak_y2, abs(2.0 * x[index["y2"]]))
        dac_old, eld_old = dac_new, eld_new
    return Result(codes, output, peak_q, peak_y1, peak_y2)


def one_period(loop, period, delay):
    """x[n+1] = phi x[n] + columns [dac(n-1), dac(n), eld(n-1), eld(n), u(n), (dac(n) - dac(n-1)) dT/T],
    and the row that reads the normalised quantizer input from x."""
    # The DAC and the ELD path carry different levels once the elements mismatch, so each
    # gets its own pair of columns: vdda = 0 silences the ELD path and i_fs = 0 the DAC.
    dac_only = lp.discretise(loop.with_values(vdda=0.0), period, delay)
    eld_only = lp.discretise(loop.with_values(i_fs=0.0), period, delay)
    a, b, _ = lp.state_space(loop)
    tail, _ = lp._propagate(a, b, period - delay)
    jitter = -tail @ b[:, 1] * period
    columns = np.column_stack([dac_only.gamma_old, dac_only.gamma_new, eld_only.gamma_old,
                               eld_only.gamma_new, dac_only.gamma_u, jitter])
    return dac_only.phi, columns, dac_only.c / FULL_SCALE_V


def simulate_sampled(loop, period, delay, u, impairments=None):
    """As simulate, one step of the pulse-invariant loop a period: the same codes, at a
    fraction of the cost, and no continuous peaks."""
    _check_delay(period, delay)
    imp = impairments or Impairments()
    decisions = _Decisions(imp)
    u_volts, edges, dac_gain, eld_gain = _inputs(loop, u, imp)

    phi, columns, row_q = one_period(loop, period, delay)
    n = len(u)
    x = np.zeros(phi.shape[0])
    codes = np.zeros(n, dtype=int)
    output = np.zeros(n)
    dac_old = eld_old = 0.0
    for k in range(n):
        count, dac_new, eld_new = decisions.decide(row_q @ x)
        codes[k] = count
        output[k] = eld_new
        x = phi @ x + columns @ np.array([dac_old * dac_gain[k], dac_new * dac_gain[k], eld_old * eld_gain[k],
                                          eld_new * eld_gain[k], u_volts[k],
                                          (dac_new - dac_old) * dac_gain[k] * edges[k]])
        dac_old, eld_old = dac_new, eld_new
    return Result(codes, output, float("nan"), float("nan"), float("nan"))
