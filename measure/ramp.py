"""Transition levels from a slow ramp, and DNL, INL, offset and gain error.

Conventions (architecture.md, section 1): code = number of transitions below
the input, 0 .. 2^n - 1; ideal transition k = 1 .. 2^n - 1 at
T_k = (k - 2^(n-1)) x lsb (n = 4, lsb = 50 mV: T_1 = -0.35 V, T_15 = +0.35 V).

Transition level from a ramp (``transitions_from_ramp``): the ramp is sampled
once per conversion, input vin[i] and output code[i].  i_k is the first sample
whose code is at or above k; t_k = (vin[i_k - 1] + vin[i_k]) / 2, halfway
between the last sample before the code first reaches k and the first sample
at which it does.  The error is at most half a ramp step (a 200-step ramp over
0.8 V: +-2 mV, +-0.04 LSB).  A code that falls back later (a sparkle) does not
move t_k: only the first arrival counts.

Linearity (``dnl_inl``), endpoint definitions (benches.md):
    LSB_t  = (T_15 - T_1) / 14
    DNL_k  = (T_(k+1) - T_k) / LSB_t - 1            k = 1 .. 14
    INL_k  = (T_k - T_1) / LSB_t - (k - 1)          k = 1 .. 15  (INL_1 = INL_15 = 0)
    offset = ((T_1 + T_15)/2 - (Ti_1 + Ti_15)/2) / lsb     in LSB (ideal lsb);
             the error of the endpoint line's mid-point, (T_1 + T_15)/2, which
             sits at ideal T_8 = 0
    gain error = ((T_15 - T_1) / (14 lsb) - 1) x 100       in percent
so that T_k = offset lsb + (k - 8) lsb (1 + gain error) + INL_k LSB_t exactly.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError, as_scalar, as_vector, same_length


def _check_nbits(nbits):
    if not isinstance(nbits, (int, np.integer)) or not 1 <= nbits <= 16:
        raise MeasureError(f"nbits must be an integer 1..16, got {nbits!r}")
    return int(nbits)


def check_codes(codes, nbits=4, name="codes"):
    """Return codes as an int array, refusing non-integers and codes out of
    0 .. 2^nbits - 1."""
    nbits = _check_nbits(nbits)
    c = as_vector(codes, name)
    r = np.rint(c)
    off = np.flatnonzero(np.abs(c - r) > 1e-9)
    if off.size:
        i = int(off[0])
        raise MeasureError(f"{name}: non-integer code {c[i]:g} at index {i}")
    top = 2 ** nbits - 1
    out = np.flatnonzero((r < 0) | (r > top))
    if out.size:
        i = int(out[0])
        raise MeasureError(f"{name}: code {int(r[i])} at index {i} out of range "
                           f"0..{top} for {nbits} bits")
    return r.astype(int)


def codes_from_bits(bits, vdd, name="bits"):
    """Codes from bit waveforms sampled at the conversion instants.

    bits: sequence of vectors, most significant first (D3, D2, D1, D0).
    A bit reads 1 above 0.7 vdd and 0 below 0.3 vdd; a sample in between is
    refused (it was taken while the bit was switching).
    """
    vdd = as_scalar(vdd, "vdd", positive=True)
    if len(bits) == 0:
        raise MeasureError(f"{name}: no bit vectors given")
    vs = [as_vector(b, f"{name}[{j}]") for j, b in enumerate(bits)]
    for j, v in enumerate(vs[1:], 1):
        same_length(vs[0], v, f"{name}[0]", f"{name}[{j}]")
    code = np.zeros(vs[0].size, dtype=int)
    for j, v in enumerate(vs):
        mid = np.flatnonzero((v > 0.3 * vdd) & (v < 0.7 * vdd))
        if mid.size:
            i = int(mid[0])
            raise MeasureError(f"{name}[{j}]: {v[i]:.4g} V at sample {i} is neither "
                               f"0 nor 1 (between 0.3 and 0.7 of vdd = {vdd:g} V)")
        code = 2 * code + (v >= 0.7 * vdd).astype(int)
    return code


def codes_seen(codes, nbits=4):
    """Sorted list of the distinct codes in the record (range-checked)."""
    return sorted(set(check_codes(codes, nbits).tolist()))


def missing_codes(codes, nbits=4):
    """Sorted list of the codes 0 .. 2^nbits - 1 that the record never shows."""
    seen = set(codes_seen(codes, nbits))
    return [k for k in range(2 ** nbits) if k not in seen]


class MissingCodeError(MeasureError):
    """A ramp that does not show every code; ``missing`` lists them."""

    def __init__(self, missing, seen):
        self.missing = list(missing)
        self.seen = list(seen)
        super().__init__(f"missing code(s) {self.missing}: the ramp shows "
                         f"{len(self.seen)} of {len(self.seen) + len(self.missing)} codes")


def transitions_from_ramp(vin, codes, nbits=4):
    """The 2^nbits - 1 transition levels t_k of a slow, strictly increasing ramp.

    vin: input at each conversion's sampling instant; codes: that conversion's
    output code.  Definition in the module docstring.  Refuses lengths that
    differ, a ramp that is not strictly increasing, codes out of range, a
    missing code (``MissingCodeError``, naming the codes) and a ramp whose
    first sample is already above a transition.
    """
    nbits = _check_nbits(nbits)
    v = as_vector(vin, "vin", min_len=2)
    c = check_codes(codes, nbits)
    same_length(v, c, "vin", "codes")
    dv = np.diff(v)
    bad = np.flatnonzero(dv <= 0)
    if bad.size:
        i = int(bad[0])
        raise MeasureError(f"vin: non-monotonic ramp, sample {i + 1} ({v[i + 1]:.6g}) "
                           f"is not above sample {i} ({v[i]:.6g})")
    miss = missing_codes(c, nbits)
    if miss:
        raise MissingCodeError(miss, codes_seen(c, nbits))
    t = np.empty(2 ** nbits - 1)
    for k in range(1, 2 ** nbits):
        i = int(np.argmax(c >= k))  # exists: code 2^n - 1 was seen
        if i == 0:
            raise MeasureError(f"ramp starts at code {c[0]}, already at or above "
                               f"transition {k}: start the ramp below T_1")
        t[k - 1] = 0.5 * (v[i - 1] + v[i])
    return t


@dataclass
class Linearity:
    """Endpoint linearity of 2^n - 1 transition levels (module docstring).

    dnl[j] is DNL_(j+1) (j = 0 .. 13), inl[j] is INL_(j+1) (j = 0 .. 14).
    """
    t: np.ndarray
    lsb: float
    lsb_t: float
    dnl: np.ndarray
    inl: np.ndarray
    offset_lsb: float
    gain_error_pct: float

    @property
    def dnl_max_lsb(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_max_lsb(self):
        return float(np.max(np.abs(self.inl)))


def ideal_transitions(nbits=4, lsb=0.05):
    nbits = _check_nbits(nbits)
    k = np.arange(1, 2 ** nbits)
    return (k - 2 ** (nbits - 1)) * float(lsb)


def dnl_inl(t, lsb=0.05, nbits=4):
    """DNL, INL, offset and gain error of the transition levels t (T_1 first).

    Refuses a wrong count (2^nbits - 1 expected), NaN, and levels that are not
    strictly increasing (naming the pair).
    """
    nbits = _check_nbits(nbits)
    lsb = as_scalar(lsb, "lsb", positive=True)
    n = 2 ** nbits - 1
    t = as_vector(t, "transition levels")
    if t.size != n:
        raise MeasureError(f"transition levels: wrong length, {t.size} given, "
                           f"{n} expected for {nbits} bits")
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        j = int(bad[0])
        raise MeasureError(f"transition levels not increasing: T_{j + 2} = "
                           f"{t[j + 1]:.6g} is not above T_{j + 1} = {t[j]:.6g}")
    lsb_t = (t[-1] - t[0]) / (n - 1)
    dnl = np.diff(t) / lsb_t - 1.0
    inl = (t - t[0]) / lsb_t - np.arange(n)
    ti = ideal_transitions(nbits, lsb)
    offset = (0.5 * (t[0] + t[-1]) - 0.5 * (ti[0] + ti[-1])) / lsb
    gain = ((t[-1] - t[0]) / ((n - 1) * lsb) - 1.0) * 100.0
    return Linearity(t=t.copy(), lsb=lsb, lsb_t=float(lsb_t), dnl=dnl, inl=inl,
                     offset_lsb=float(offset), gain_error_pct=float(gain))


def main(argv=None):
    """CLI: ``python3 -m measure.ramp FILE`` where FILE is a wrdata file of two
    vectors, vin and code, one row per conversion (the scale is ignored).
    Prints ``ramp.codes_seen``; with every code present also t1..t15 (V),
    DNL/INL maxima, offset and gain error.  Missing codes are named on stderr
    (exit 0, so that the bench still reports codes_seen); garbled input exits 2.
    """
    from .wrdata import read_wrdata
    p = argparse.ArgumentParser(prog="python3 -m measure.ramp",
                                description=main.__doc__)
    p.add_argument("file")
    p.add_argument("--prefix", default="ramp")
    p.add_argument("--lsb", type=float, default=0.05)
    p.add_argument("--nbits", type=int, default=4)
    a = p.parse_args(argv)
    try:
        d = read_wrdata(a.file, nvec=2)
        vin, codes = d[0], d[1]
        seen = codes_seen(codes, a.nbits)
        print(f"{a.prefix}.codes_seen = {len(seen)}")
        try:
            t = transitions_from_ramp(vin, codes, a.nbits)
        except MissingCodeError as e:
            print(f"{a.prefix}: {e}", file=sys.stderr)
            return 0
        lin = dnl_inl(t, a.lsb, a.nbits)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for k, tk in enumerate(t, 1):
        print(f"{a.prefix}.t{k} = {tk:.6g}")
    print(f"{a.prefix}.dnl_max_lsb = {lin.dnl_max_lsb:.4f}")
    print(f"{a.prefix}.inl_max_lsb = {lin.inl_max_lsb:.4f}")
    print(f"{a.prefix}.offset_lsb = {lin.offset_lsb:.4f}")
    print(f"{a.prefix}.gain_error_pct = {lin.gain_error_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
