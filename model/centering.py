"""Design centering of the HAWCEN loop.

One set of summing resistors (R_ff1, R_ff2, R_eld) is fitted across every corner to
the loop filter of the ideal NTF, and each corner gets its own capacitor-bank trim
code. The fit is linear in the summing weights for a given set of codes, so it
alternates between a least-squares solve for the weights and a scan of the codes."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import loop as lp
from . import modulator as md
from . import ntf as nt

PERIOD = 1.0 / 64e6
OSR = 32
CODES = 64
CODE_MID = 32
FIT_LENGTH = 48
# summing node Thevenin resistance, low enough for a pole above 5 fs with seven comparators
R_THEVENIN = 3.0e3
MIN_WEIGHT = 0.02
# res_high_po at typical: body sheet and head resistance as the kit's model gives them
SHEET_OHMS = 325.0
HEAD_OHMS = 345.8312
WIDTH_FF = 1.41
WIDTH_ELD = 0.35
WIDTH_G = 0.35


@dataclass
class Corner:
    """What the centering needs to know of one corner, from block simulations."""
    name: str
    vdda: float
    r_factor: float = 1.0          # res_high_po against typical
    c_in: float = 15.8e-12         # input filter capacitor, half circuit
    c1_code0: float = 0.8e-12      # C1 at code 0, per side
    c1_step: float = 0.0104e-12    # C1 per code
    c2_code0: float = 0.8e-12
    c2_step: float = 0.0104e-12
    i_fs: float = 31.5e-6          # DAC full scale per side
    delay: float = 0.55 * PERIOD   # sampling edge to DAC switching
    opamp1: lp.Opamp = field(default_factory=lp.Opamp)
    opamp2: lp.Opamp = field(default_factory=lp.Opamp)


def target_ntf(obg):
    return nt.synthesize(2, OSR, obg, optimise_zeros=True)


def corner_loop(corner, code, summing=None, r_g=None, nominal=None):
    base = nominal or lp.Loop()
    values = dict(
        r_in=base.r_in * corner.r_factor,
        c_in=corner.c_in,
        r_2=base.r_2 * corner.r_factor,
        c1=corner.c1_code0 + code * corner.c1_step,
        c2=corner.c2_code0 + code * corner.c2_step,
        i_fs=corner.i_fs,
        vdda=corner.vdda,
        opamp1=corner.opamp1,
        opamp2=corner.opamp2,
    )
    if r_g is not None:
        values["r_g"] = r_g * corner.r_factor
    if summing is not None:
        values.update(r_ff1=summing[0] * corner.r_factor, r_ff2=summing[1] * corner.r_factor,
                      r_eld=summing[2] * corner.r_factor)
    return base.with_values(**values)


def basis(loop, delay, length=FIT_LENGTH):
    """Columns: normalised quantizer-input response to one code pulse through y1, y2 and
    the ELD path, each for a summing weight of one."""
    disc = lp.discretise(loop, PERIOD, delay)
    index = {name: k for k, name in enumerate(lp.STATES)}
    row_y1 = np.zeros(len(lp.STATES))
    row_y1[index["y1"]] = 2.0
    row_y2 = np.zeros(len(lp.STATES))
    row_y2[index["y2"]] = 2.0
    through_y1 = -lp.sampled_pulse(disc, length, row_y1)
    through_y2 = lp.sampled_pulse(disc, length, row_y2)
    through_eld = np.zeros(length)
    through_eld[1] = -loop.vdda
    # the loop filter feeds back negatively: l = -q / full scale
    return -np.column_stack([through_y1, through_y2, through_eld]) / md.FULL_SCALE_V


def resonance_angle(loop):
    a, _, _ = lp.state_space(loop)
    eig = np.linalg.eigvals(a)
    slow = eig[np.argsort(np.abs(eig))[:2]]
    return np.max(np.abs(slow.imag)) * PERIOD


def solve_r_g(corner, code, angle, summing=None):
    def miss(log_r):
        return resonance_angle(corner_loop(corner, code, summing, np.exp(log_r))) - angle
    return float(np.exp(brentq(miss, np.log(1e4), np.log(1e8))))


def weights_to_resistors(weights):
    conductance = np.asarray(weights) / R_THEVENIN
    return 1.0 / conductance[0], 1.0 / conductance[1], 7.0 / conductance[2]


def effective_width(width):
    # the kit narrows strips under 0.69 um
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def poly_resistance(length, width):
    """res_high_po body plus head at typical, in ohm (lengths in um)."""
    w = effective_width(width)
    return HEAD_OHMS / (w + 0.1558) + SHEET_OHMS * (length + 0.247) / w


def squares_for(resistance, width):
    """Whole squares of a res_high_po strip that come nearest to the resistance."""
    w = effective_width(width)
    body = (resistance - HEAD_OHMS / (w + 0.1558)) * w / SHEET_OHMS - 0.247
    return max(1, int(round(body / width)))


def round_to_squares(resistance, width):
    return poly_resistance(squares_for(resistance, width) * width, width)


def constrained_lstsq(blocks, target):
    """Weights that sum to one, least squares over every block against the target."""
    matrix = np.vstack(blocks)
    goal = np.tile(target, len(blocks))
    # w3 = 1 - w1 - w2
    reduced = matrix[:, :2] - matrix[:, 2:3]
    partial, *_ = np.linalg.lstsq(reduced, goal - matrix[:, 2], rcond=None)
    weights = np.array([partial[0], partial[1], 1.0 - partial.sum()])
    error = float(np.sum((matrix @ weights - goal) ** 2))
    # a negative weight is no resistor: such a solution is penalised
    shortfall = np.clip(MIN_WEIGHT - weights, 0.0, None)
    return weights, error + float(np.sum(goal ** 2)) * float(np.sum(shortfall))


@dataclass
class Fit:
    obg: float
    weights: np.ndarray
    resistors: tuple
    r_g: float
    codes: dict
    residual: dict


def fit(corners, obg, passes=4):
    """Common summing weights and a trim code per corner.

    R_g places the resonance of the loop filter on the NTF zeros at the typical corner.
    For a given R_g the problem is linear in the weights once the codes are fixed, so
    the codes and the weights are found by turns."""
    ntf = target_ntf(obg)
    target = ntf.loop_impulse(FIT_LENGTH)[1:]
    angle = abs(np.angle(ntf.zeros[0]))
    nominal = corners[0]
    codes = {c.name: CODE_MID for c in corners}
    summing = None
    r_g = solve_r_g(nominal, CODE_MID, angle)
    cache = {}

    def columns(corner, code):
        key = (corner.name, code, summing, r_g)
        if key not in cache:
            cache[key] = basis(corner_loop(corner, code, summing, r_g), corner.delay)[1:]
        return cache[key]

    for _ in range(passes):
        for c in corners:
            errors = [constrained_lstsq([columns(c, k)], target)[1] for k in range(CODES)]
            codes[c.name] = int(np.argmin(errors))
        weights, _ = constrained_lstsq([columns(c, codes[c.name]) for c in corners], target)
        for c in corners:
            errors = [np.sum((columns(c, k) @ weights - target) ** 2) for k in range(CODES)]
            codes[c.name] = int(np.argmin(errors))
        weights, _ = constrained_lstsq([columns(c, codes[c.name]) for c in corners], target)
        r_ff1, r_ff2, r_eld = weights_to_resistors(np.clip(weights, MIN_WEIGHT, None))
        summing = (round_to_squares(r_ff1, WIDTH_FF), round_to_squares(r_ff2, WIDTH_FF),
                   round_to_squares(r_eld, WIDTH_ELD))
        r_g = round_to_squares(solve_r_g(nominal, codes[nominal.name], angle, summing), WIDTH_G)

    # codes again for the rounded resistors
    realised_weights = np.array([1.0 / summing[0], 1.0 / summing[1], 7.0 / summing[2]])
    realised_weights = realised_weights / realised_weights.sum()
    residual = {}
    for c in corners:
        errors = [np.sum((columns(c, k) @ realised_weights - target) ** 2) for k in range(CODES)]
        codes[c.name] = int(np.argmin(errors))
        realised = columns(c, codes[c.name]) @ realised_weights
        residual[c.name] = float(np.max(np.abs(realised - target)) / np.max(np.abs(target)))
    return Fit(obg, realised_weights, summing, r_g, codes, residual)


# OBG choice: J + alpha Q under the swing constraints (R1 of the design review)
ALPHA = 3.0
JITTER = 1e-3
STEP = 2.0 / 7.0
PEAK_LIMIT = 0.90               # continuous quantizer input, share of the ladder range
SWING_LIMIT = 0.60              # each integrator, differential peak in volts
OBG_GRID = np.round(np.arange(1.5, 2.101, 0.05), 3)
TONE_BINS = 17
TONE_SAMPLES = 4096


def noise_terms(obg):
    from . import jitter
    ntf = target_ntf(obg)
    variance = STEP * STEP / 12.0
    levels = 2.0 / STEP        # the level spacing as 2/levels, for the jitter formulas
    j = jitter.inband_jitter_power(ntf, OSR, JITTER, levels)
    q = jitter.inband_quantization_power(ntf, OSR, levels)
    assert np.isclose(jitter.lsb_variance(levels), variance)
    return j, q


def swings(corner, result, dbfs):
    loop = corner_loop(corner, result.codes[corner.name], result.resistors, result.r_g)
    amplitude = 0.25 / (loop.i_fs * loop.r_in) * 10 ** (dbfs / 20)
    k = np.arange(TONE_SAMPLES)
    u = amplitude * np.sin(2 * np.pi * TONE_BINS * k / TONE_SAMPLES)
    run = md.simulate(loop, PERIOD, corner.delay, u)
    return run.peak_q / (8.0 / 7.0), run.peak_y1, run.peak_y2


def choose_obg(corners):
    rows = []
    for obg in OBG_GRID:
        result = fit(corners, obg)
        j, q = noise_terms(obg)
        worst = {}
        for dbfs in (-3.0, 0.0):
            peaks = [swings(c, result, dbfs) for c in corners]
            worst[dbfs] = tuple(max(p[i] for p in peaks) for i in range(3))
        feasible = worst[-3.0][0] < PEAK_LIMIT and max(worst[-3.0][1:]) < SWING_LIMIT
        rows.append(dict(obg=obg, j=j, q=q, cost=j + ALPHA * q, worst=worst, feasible=feasible, result=result))
    candidates = [r for r in rows if r["feasible"]] or rows
    best = min(candidates, key=lambda r: r["cost"])
    return best, rows


TONE_HZ = 250e3


def designed_gain(corner, result):
    """Full scale from the drawn resistor ratio, and the model's signal transfer at the
    tone frequency at this corner (input filter and loop)."""
    from . import characterize as ch
    from measure import sine
    full_scale = 7.0 * 0.25 * ch.R_IN_PARTS / ch.R_REF_PARTS
    loop = corner_loop(corner, result.codes[corner.name], result.resistors, result.r_g)
    amplitude = 0.25 / (loop.i_fs * loop.r_in) * 10 ** (-3.0 / 20)
    k = np.arange(16 * 256 + 600)
    u = amplitude * np.sin(2 * np.pi * TONE_HZ * k * PERIOD)
    run = md.simulate(loop, PERIOD, corner.delay, u)
    fitted, _, _ = sine.fit(k[600:] * PERIOD, run.output[600:], TONE_HZ, window=True)
    return full_scale, fitted / amplitude


def write_outputs(best, rows, corners, errors, out):
    """netlist/centering.spice, netlist/trim_table.csv and a report, all generated."""
    result = best["result"]
    stamp = "Generated by `python3 -m model.centering` (model/centering.py) from block simulations; do not edit."
    lengths = {
        "rff1_l": squares_for(result.resistors[0], WIDTH_FF) * WIDTH_FF,
        "rff2_l": squares_for(result.resistors[1], WIDTH_FF) * WIDTH_FF,
        "reld_l": squares_for(result.resistors[2], WIDTH_ELD) * WIDTH_ELD,
        "rg_l": squares_for(result.r_g, WIDTH_G) * WIDTH_G,
    }
    full_scale, transfer = designed_gain(corners[0], result)
    spice = [f"* {stamp}",
             f"* OBG {best['obg']:.2f}; R_ff1 {result.resistors[0]:.0f}, R_ff2 {result.resistors[1]:.0f}, "
             f"R_eld {result.resistors[2]:.0f}, R_g {result.r_g:.0f} ohm at typical",
             ".param " + " ".join(f"{k}={v:.2f}" for k, v in lengths.items()),
             "* designed full scale (differential peak, V) and signal transfer at 250 kHz, for the tone bench",
             f".param design_full_scale={full_scale:.5f} design_transfer_250k={transfer:.5f}"]
    table = [f"# {stamp}", "corner,code"] + [f"{c.name},{result.codes[c.name]}" for c in corners]
    report = [stamp, "", f"chosen OBG {best['obg']:.2f} (J + {ALPHA:g} Q, constraints at -3 dBFS: "
              f"continuous quantizer input below {100 * PEAK_LIMIT:.0f} % of the ladder, integrators below "
              f"{SWING_LIMIT:.2f} V differential peak)", "",
              "obg   J_rms      Q_rms      feasible  peak_q(-3dBFS) y1 y2 [V]  peak_q(0dBFS) y1 y2 [V]"]
    for r in rows:
        w3, w0 = r["worst"][-3.0], r["worst"][0.0]
        report.append(f"{r['obg']:.2f}  {np.sqrt(r['j']):.3e}  {np.sqrt(r['q']):.3e}  {str(r['feasible']):8s}  "
                      f"{100 * w3[0]:6.1f} % {w3[1]:.3f} {w3[2]:.3f}   {100 * w0[0]:6.1f} % {w0[1]:.3f} {w0[2]:.3f}")
    report += ["", "corner   code  spare_low spare_high fit_residual  r_factor  C1(0) pF  C1 step fF  I_fs uA  delay ns  "
               "A0_1  GBW_1 MHz  A0_2  GBW_2 MHz"]
    for c in corners:
        code = result.codes[c.name]
        report.append(f"{c.name:8s} {code:4d}  {code:9d} {CODES - 1 - code:10d} {100 * result.residual[c.name]:10.2f} %  "
                      f"{c.r_factor:.4f}  {1e12 * c.c1_code0:.4f}  {1e15 * c.c1_step:.3f}  {1e6 * c.i_fs:.3f}  "
                      f"{1e9 * c.delay:.3f}  {c.opamp1.gain:.0f}  {c.opamp1.gain * c.opamp1.pole1_hz / 1e6:.1f}  "
                      f"{c.opamp2.gain:.0f}  {c.opamp2.gain * c.opamp2.pole1_hz / 1e6:.1f}")
    report += ["", "opamp fit residuals (max |log error|): " + ", ".join(f"{k} {v:.3f}" for k, v in errors.items())]
    out.mkdir(parents=True, exist_ok=True)
    (out / "centering.spice").write_text("\n".join(spice) + "\n")
    (out / "trim_table.csv").write_text("\n".join(table) + "\n")
    (out / "report.txt").write_text("\n".join(report) + "\n")
    return report


def main(argv=None):
    import argparse
    from pathlib import Path
    from . import characterize as ch

    parser = argparse.ArgumentParser(description="design centering of the HAWCEN loop")
    parser.add_argument("--out", default="build/centering", help="folder for the generated files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    from concurrent.futures import ProcessPoolExecutor

    corners = []
    errors = {}
    listed = ch.corners()
    # one ngspice process a corner, each in its own folder
    with ProcessPoolExecutor(max_workers=len(listed)) as pool:
        jobs = [pool.submit(ch.characterize, c, out / "sim" / c["name"]) for c in listed]
        for corner, job in zip(listed, jobs):
            measured, fit_errors = job.result()
            corners.append(measured)
            errors.update({f"{corner['name']}.{k}": v for k, v in fit_errors.items()})
    best, rows = choose_obg(corners)
    print("\n".join(write_outputs(best, rows, corners, errors, out)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
