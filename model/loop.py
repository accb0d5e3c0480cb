"""Loop filter of HAWCEN as a descriptor state-space system, and its pulse-invariant
discrete equivalent.

The differential circuit is written as its half circuit (per-side voltages about the
common mode). With x the node voltages and opamp states and w = [u, dac, eld] the
inputs, nodal analysis gives

    E dx/dt = A x + B w

where u is the per-side input voltage, dac the normalised DAC code (-1 to +1, a
current of dac * I_fs leaves the positive virtual ground) and eld the same code
driving the ELD resistors (their per-side voltage is -eld * VDDA / 2). The quantizer
sees 2 q, the differential summing node voltage.
"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm

STATES = ["m2", "m", "g1", "y1", "a1", "e1", "g2", "y2", "a2", "e2", "q"]
INPUTS = ["u", "dac", "eld"]


@dataclass
class Opamp:
    """Fitted small-signal opamp: two poles and an output resistance."""
    gain: float = 3000.0          # A0
    pole1_hz: float = 30e3
    pole2_hz: float = 300e6
    rout: float = 200.0


@dataclass
class Loop:
    r_in: float = 10.6e3          # three parts, with a filter capacitor across each inner pair of nodes
    c_in: float = 15.8e-12        # half-circuit value of each 7.9 pF differential capacitor
    i_fs: float = 31.5e-6         # 7 x I_unit, per side
    c1: float = 1.2e-12
    r_2: float = 50e3
    c2: float = 1.55e-12
    r_g: float = 860e3
    r_ff1: float = 6.7e3
    r_ff2: float = 3.3e3
    r_eld: float = 290e3          # each of seven per side
    vdda: float = 1.8
    c_g1: float = 150e-15         # opamp input, DAC drains, wire
    c_g2: float = 80e-15
    c_y1: float = 80e-15
    c_y2: float = 80e-15
    c_q: float = 195e-15          # seven comparator inputs (25 fF each at balance) and wire
    opamp1: Opamp = field(default_factory=Opamp)
    opamp2: Opamp = field(default_factory=Opamp)

    def with_values(self, **values):
        return replace(self, **values)


def descriptor(loop):
    """E, A, B and the output row for the differential quantizer input 2 q."""
    n = len(STATES)
    index = {name: k for k, name in enumerate(STATES)}
    E = np.zeros((n, n))
    A = np.zeros((n, n))
    B = np.zeros((n, len(INPUTS)))

    def conductance(a, b, g):
        # a resistor between nodes a and b (b may be None for ground)
        A[index[a], index[a]] -= g
        if b is not None:
            A[index[a], index[b]] += g

    def capacitor(a, b, c):
        E[index[a], index[a]] += c
        if b is not None:
            E[index[a], index[b]] -= c
            E[index[b], index[b]] += c
            E[index[b], index[a]] -= c

    m2, m, g1, y1, g2, y2, q = (index[k] for k in ("m2", "m", "g1", "y1", "g2", "y2", "q"))

    # input filter: R_in in thirds, a capacitor at each inner node
    g_third = 3.0 / loop.r_in
    A[m2, m2] -= g_third
    B[m2, 0] += g_third
    conductance("m2", "m", g_third)
    conductance("m", "m2", g_third)
    conductance("m", "g1", g_third)
    capacitor("m2", None, loop.c_in)
    capacitor("m", None, loop.c_in)

    # first virtual ground
    conductance("g1", "m", g_third)
    B[g1, 1] -= loop.i_fs
    # R_g from the opposite side of y2
    A[g1, g1] -= 1.0 / loop.r_g
    A[g1, y2] -= 1.0 / loop.r_g
    capacitor("g1", "y1", loop.c1)
    capacitor("g1", None, loop.c_g1)

    # first opamp output: R_2, R_ff1 to the opposite side of q, output resistance
    conductance("y1", "g2", 1.0 / loop.r_2)
    A[y1, y1] -= 1.0 / loop.r_ff1
    A[y1, q] -= 1.0 / loop.r_ff1
    conductance("y1", "e1", 1.0 / loop.opamp1.rout)
    capacitor("y1", None, loop.c_y1)

    # second virtual ground
    conductance("g2", "y1", 1.0 / loop.r_2)
    capacitor("g2", "y2", loop.c2)
    capacitor("g2", None, loop.c_g2)

    # second opamp output: R_ff2, R_g to the opposite side of g1, output resistance
    conductance("y2", "q", 1.0 / loop.r_ff2)
    A[y2, y2] -= 1.0 / loop.r_g
    A[y2, g1] -= 1.0 / loop.r_g
    conductance("y2", "e2", 1.0 / loop.opamp2.rout)
    capacitor("y2", None, loop.c_y2)

    # summing node
    A[q, q] -= 1.0 / loop.r_ff1
    A[q, y1] -= 1.0 / loop.r_ff1
    conductance("q", "y2", 1.0 / loop.r_ff2)
    g_eld = 7.0 / loop.r_eld
    A[q, q] -= g_eld
    B[q, 2] -= g_eld * loop.vdda / 2.0
    capacitor("q", None, loop.c_q)

    # opamps: a' = p1 (-A0 g - a), e' = p2 (a - e), inverting in the half circuit
    for stage, amp in (("1", loop.opamp1), ("2", loop.opamp2)):
        a, e, g = index["a" + stage], index["e" + stage], index["g" + stage]
        w1 = 2 * np.pi * amp.pole1_hz
        w2 = 2 * np.pi * amp.pole2_hz
        E[a, a] = 1.0
        A[a, a] = -w1
        A[a, g] = -w1 * amp.gain
        E[e, e] = 1.0
        A[e, e] = -w2
        A[e, a] = w2

    C = np.zeros(n)
    C[q] = 2.0
    return E, A, B, C


def state_space(loop):
    E, A, B, C = descriptor(loop)
    Ei = np.linalg.inv(E)
    return Ei @ A, Ei @ B, C


def _propagate(a, b, t):
    """exp(a t) and the integral of exp(a s) b over 0..t (Van Loan)."""
    n, m = a.shape[0], b.shape[1]
    big = np.zeros((n + m, n + m))
    big[:n, :n] = a
    big[:n, n:] = b
    full = expm(big * t)
    return full[:n, :n], full[:n, n:]


@dataclass
class Discrete:
    """One clock period with an NRZ DAC that switches td after the sampling edge.

    x[n+1] = phi x[n] + gamma_old d[n-1] + gamma_new d[n] + gamma_u u[n]
    q[n]   = c x[n]
    where d is the code (driving both the DAC and the ELD path)."""
    phi: np.ndarray
    gamma_old: np.ndarray
    gamma_new: np.ndarray
    gamma_u: np.ndarray
    c: np.ndarray
    a: np.ndarray
    b: np.ndarray
    period: float
    delay: float


def discretise(loop, period, delay, eld_delay=None):
    """Pulse-invariant discrete loop for a DAC delayed by `delay` (0 < delay < period)."""
    a, b, c = state_space(loop)
    eld_delay = delay if eld_delay is None else eld_delay
    b_code = np.column_stack([b[:, 1], b[:, 2]])
    # both code inputs switch at their own delay; split the period at each edge
    edges = sorted({0.0, delay, eld_delay, period})
    phi = np.eye(a.shape[0])
    gamma_old = np.zeros(a.shape[0])
    gamma_new = np.zeros(a.shape[0])
    gamma_u = np.zeros(a.shape[0])
    for start, stop in zip(edges[:-1], edges[1:]):
        step_phi, step_int = _propagate(a, np.column_stack([b[:, 0], b_code]), stop - start)
        dac_new = 1.0 if start >= delay else 0.0
        eld_new = 1.0 if start >= eld_delay else 0.0
        contrib_u = step_int[:, 0]
        new = step_int[:, 1] * dac_new + step_int[:, 2] * eld_new
        old = step_int[:, 1] * (1 - dac_new) + step_int[:, 2] * (1 - eld_new)
        phi, gamma_old, gamma_new, gamma_u = (step_phi @ phi, step_phi @ gamma_old + old,
                                              step_phi @ gamma_new + new, step_phi @ gamma_u + contrib_u)
    return Discrete(phi, gamma_old, gamma_new, gamma_u, c, a, b, period, delay)


def sampled_pulse(disc, length, row):
    """Sampled response of row @ x to one code pulse decided at sample 0."""
    x = np.zeros(disc.phi.shape[0])
    out = np.zeros(length)
    code_prev, code = 0.0, 1.0
    for n in range(length):
        out[n] = row @ x
        x = disc.phi @ x + disc.gamma_old * code_prev + disc.gamma_new * code
        code_prev, code = code, 0.0
    return out


def loop_impulse(disc, length, full_scale):
    """Sampled response of the normalised quantizer input to a single code pulse.

    Sign: the loop filter L feeds back negatively, so l = -q / full_scale."""
    x = np.zeros(disc.phi.shape[0])
    out = np.zeros(length)
    code_prev, code = 0.0, 1.0
    for n in range(length):
        out[n] = -disc.c @ x / full_scale
        x = disc.phi @ x + disc.gamma_old * code_prev + disc.gamma_new * code
        code_prev, code = code, 0.0
    return out
