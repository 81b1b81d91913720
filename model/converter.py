"""Gimlet-Flash, behavioural model: the converter as its equations, with parameters from block simulations.

Comparator k (k = 1 .. 15) decides at the n-th rising clock edge t_n:

    T_k = [tap(8+k) - tap(24-k)] + Vos_pre,k + Vos_latch,k / g_k          (its transition level, V of Vd)
    Tk(n) = 1  if  v_pin(t_n + t_skew,k - tau_k(s)) + n_k,n  >  T_k + e_k(t_n)

  tap(j)         the ladder's tap voltages, PD low (operating point); slice k's LO = 8+k and RN = 24-k are read
                 from gf_core's netlist
  Vos_pre,k      the preamplifier's offset: its zero crossing in Vd, minus the tap difference (.dc, CLK low)
  Vos_latch,k    the latch's offset at its own input; over the preamplifier's gain g_k it is referred to Vd
  v_pin          the differential input at the pins: the 200 ohm source through the input capacitance,
                 v_pin = v_src filtered by exp(-t / tau_in) / tau_in  (first order, tau_in = 100 ohm x C_leg)
  t_skew,k       the clock's arrival at latch k after the clock pin's edge, less the common delay (zero in the
                 simulated core: one clock net; the parameter carries a drawn core's skew)
  tau_k(s)       the preamplifier's delay at the input's slope s = dv_pin/dt (from fast ramps at 0.1 and
                 0.3 mV/ps, each direction; linear in |s| between and beyond them, never below zero): a slow
                 input is sampled later than a fast one (DR9)
  n_k,n          comparator noise: Gaussian, sigma_k (an estimate: the preamplifier's integrated output noise
                 over g_k, with the latch's integration noise over g_k), one draw per decision, seeded
  e_k(t)         the ladder's wake: the tap pair's error at PD's fall, decaying as exp(-(t - t_pd) / tau_wake)

The back end (rtl/gf_backend.sv): each word is corrected by a 3-input majority (t_0 = 1, t_16 = 0) and encoded as
its number of ones; D(n) is the code of the edge n sample.

``Converter(params)`` converts any input given as a function of time (``convert``), and gives the transition levels
of a ramp (``ramp_levels``) and the SNDR of a coherent sine (``sine_sndr``; ``sine_codes`` for its record).
"""

from dataclasses import dataclass, field

import numpy as np

N = 15
LSB = 0.05


@dataclass
class Params:
    """Block-level parameters of one corner and seed (model/extract.py reads them off the block simulations)."""
    corner: str
    seed: int
    vdd: float
    taps: dict                 # j -> V, j = 9 .. 24, PD low
    wiring: dict               # k -> (LO, HI, RN) tap numbers of slice k (ip/gf_core.spice)
    zc: np.ndarray             # preamplifier zero crossings, V of Vd
    gain: np.ndarray           # preamplifier gains at their zero crossings, V/V
    vos_latch_in: np.ndarray   # latch offsets referred to Vd (V): replica threshold minus replica zero crossing
    tau_in: float              # input network time constant (s)
    slopes: np.ndarray         # signed ramp slopes of the delay measurement (V/s), one per column of delays
    delays: np.ndarray         # (15, len(slopes)) preamplifier delays (s)
    sigma_noise: np.ndarray    # comparator noise sigma referred to Vd (V), an estimate
    tau_wake: float            # ladder's slowest wake mode (s)
    wake_err: np.ndarray       # tap-pair error of each comparator at PD's fall, after a long sleep (V of Vd)
    skew: np.ndarray = field(default_factory=lambda: np.zeros(N))

    def tap_diff(self):
        return np.array([self.taps[self.wiring[k][0]] - self.taps[self.wiring[k][2]] for k in range(1, N + 1)])

    def vos_pre(self):
        return self.zc - self.tap_diff()

    def levels(self):
        """T_k = tap difference + preamplifier offset + latch offset over the gain."""
        return self.tap_diff() + self.vos_pre() + self.vos_latch_in


def backend_code(therm):
    """Codes of thermometer words (rows x 15, 0/1): 3-input majority with t_0 = 1, t_16 = 0, then the number of
    ones (rtl/gf_backend.sv)."""
    t = np.asarray(therm, dtype=int)
    ext = np.hstack([np.ones((t.shape[0], 1), int), t, np.zeros((t.shape[0], 1), int)])
    a, b, c = ext[:, :-2], ext[:, 1:-1], ext[:, 2:]
    maj = (a & b) | (b & c) | (a & c)
    return maj.sum(axis=1)


class Converter:
    KERNEL_SPAN = 12.0   # the input filter's kernel is taken over 12 tau_in
    KERNEL_POINTS = 241

    def __init__(self, params, rng_seed=None):
        self.p = params
        self.T = params.levels()
        seed = params.seed if rng_seed is None else rng_seed
        self.rng = np.random.default_rng(np.random.SeedSequence([int(seed), 4096]))
        u = np.linspace(0.0, self.KERNEL_SPAN * params.tau_in, self.KERNEL_POINTS)
        w = np.exp(-u / params.tau_in)
        w[0] *= 0.5
        w[-1] *= 0.5
        self._u, self._w = u, w / w.sum()

    def v_pin(self, vsrc, t):
        """The pins' Vd at times t: the source through the first-order input network."""
        t = np.asarray(t, dtype=float)
        return np.tensordot(vsrc(t[..., None] - self._u), self._w, axes=([-1], [0]))

    def delay(self, k, s):
        """tau_k(s): the preamplifier's delay at slope s (V/s), linear in |s| through the two measured slopes of the
        same direction."""
        p = self.p
        out = np.empty_like(s, dtype=float)
        for sign in (1, -1):
            cols = [i for i, x in enumerate(p.slopes) if np.sign(x) == sign]
            (i0, i1) = sorted(cols, key=lambda i: abs(p.slopes[i]))
            s0, s1 = abs(p.slopes[i0]), abs(p.slopes[i1])
            d0, d1 = p.delays[k, i0], p.delays[k, i1]
            sel = (np.sign(s) == sign) | ((s == 0) & (sign == 1))
            a = np.abs(s[sel])
            out[sel] = np.maximum(d0 + (d1 - d0) * (a - s0) / (s1 - s0), 0.0)
        return out

    def thermometer(self, vsrc, t_edges, t_pd=None):
        """Tk at each edge (rows: edges, columns: comparators 1..15)."""
        p = self.p
        t_edges = np.asarray(t_edges, dtype=float)
        q = np.zeros((t_edges.size, N), dtype=int)
        h = 2e-12
        for k in range(N):
            ts = t_edges + p.skew[k]
            # slope at the instant sampled: one fixed-point step from the slope at the edge
            s = (self.v_pin(vsrc, ts + h) - self.v_pin(vsrc, ts - h)) / (2 * h)
            tk = ts - self.delay(k, s)
            s = (self.v_pin(vsrc, tk + h) - self.v_pin(vsrc, tk - h)) / (2 * h)
            tk = ts - self.delay(k, s)
            v = self.v_pin(vsrc, tk) + self.rng.normal(0.0, p.sigma_noise[k], t_edges.size)
            level = self.T[k]
            if t_pd is not None:
                level = level + p.wake_err[k] * np.exp(-np.maximum(t_edges - t_pd, 0.0) / p.tau_wake)
            q[:, k] = v > level
        return q

    def convert(self, vsrc, t_edges, t_pd=None):
        """Codes D of the samples taken at t_edges (the back end's correction and encoding)."""
        return backend_code(self.thermometer(vsrc, t_edges, t_pd))

    def sine_codes(self, n, cycles, fs, amp, phase=0.0, t0=0.0, t_pd=None):
        """Codes of n samples of amp sin(2 pi f t + phase) at the source, f = cycles/n x fs, edges t0 + i/fs."""
        f = cycles / n * fs
        t = t0 + np.arange(n) / fs
        return self.convert(lambda x: amp * np.sin(2 * np.pi * f * x + phase), t, t_pd)

    def sine_sndr(self, n, cycles, fs, amp, t0=0.0, t_pd=None):
        """SNDR (dB) of the codes of a coherent sine (measure.sndr: rectangular window, DC left out)."""
        from measure.sndr import analyse
        return analyse(self.sine_codes(n, cycles, fs, amp, 0.0, t0, t_pd).astype(float)).sndr_db

    def ramp_levels(self, v0, v1, t_ramp0, t_ramp1, t_edges, t_pd=None):
        """Transition levels of a ramp of the source from v0 (before t_ramp0) to v1 (after t_ramp1), sampled at
        t_edges: half-way between the pins' Vd of the last sample below each transition and the first at or above
        it (measure.ramp.transitions_from_ramp, as the transistor ramp is measured)."""
        from measure.ramp import transitions_from_ramp

        def vsrc(t):
            return np.interp(t, [t_ramp0 - 1.0, t_ramp0, t_ramp1, t_ramp1 + 1.0], [v0, v0, v1, v1])

        t_edges = np.asarray(t_edges, dtype=float)
        return transitions_from_ramp(self.v_pin(vsrc, t_edges), self.convert(vsrc, t_edges, t_pd))
