"""SNDR and ENOB of a coherent record, rectangular window.

Record: N samples (codes or voltages), N a power of two >= 16, holding an
integer number of sine cycles (coherent sampling: f_in = M / N x f_s).

Spectrum: X = rfft(x); one-sided power P_j = 2 |X_j|^2 / N^2 for
j = 1 .. N/2 - 1 and |X_(N/2)|^2 / N^2 at Nyquist.  DC (j = 0) is excluded.
The signal bin k is the largest of 1 .. N/2 - 1, or given.
    SNDR = P_k / (sum of P_j over j = 1 .. N/2, j != k)       (dB)
    ENOB = (SNDR - 1.76) / 6.02

Leakage test (refuses a non-coherent record).  A coherent sine puts all its
power in bin k; a sine delta bins off it spreads over the neighbours, each of
k - 1 and k + 1 getting about (delta / (1 -+ delta))^2 of P_k.  The test
takes leakage = (P_(k-1) + P_(k+1)) / P_k (DC left out, so bin 1 has one
neighbour) and refuses the record above ``max_leakage_db``.  By default the
limit is -30 dB at N = 128, 10 log10(N / 128) dB lower for longer records
(the noise floor per bin falls as 1 / N), and never below -40 dB:
    N = 128: -30 dB, delta ~ 0.022 bin; N = 4096: -40 dB, delta ~ 0.007 bin.
Measured on a 4-bit quantiser at -0.5 dBFS with 0.1 LSB threshold sigma and
0.04 LSB noise, the coherent records' neighbours stay below -36.8 dB
(N = 128) and -55.7 dB (N = 4096), single bin, worst of 300 draws.  A
128-point record at 123.0 MHz instead of 63/128 x 250 MHz (delta = -0.024) is
refused.  Limitation: below the limit a residual delta still biases SNDR (at
N = 128 and delta = 0.01, 0.5 dB on a 25.8 dB SNDR); and the neighbours must
not hold low harmonics (choose M odd and not tiny: M = 63 in 128, 1983 in 4096).
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError, as_scalar, as_vector

MIN_LEN = 16


def default_max_leakage_db(n):
    """Leakage limit of the module docstring for an n-point record."""
    return max(-40.0, -30.0 - 10.0 * math.log10(n / 128.0))


@dataclass
class SndrResult:
    n: int
    signal_bin: int
    sndr_db: float
    sfdr_db: float
    leakage_db: float
    power: np.ndarray  # one-sided power per bin, 0 .. N/2 (bin 0 set to 0)

    @property
    def enob(self):
        return enob(self.sndr_db)


def analyse(x, signal_bin=None, max_leakage_db=None):
    """Spectrum, SNDR, SFDR and leakage of a coherent record (module docstring)."""
    x = as_vector(x, "record")
    n = x.size
    if n < MIN_LEN or n & (n - 1):
        raise MeasureError(f"record: length {n} is not a power of two >= {MIN_LEN}")
    if np.ptp(x) == 0:
        raise MeasureError("record: constant record (no signal)")
    X = np.fft.rfft(x - np.mean(x))
    p = np.abs(X) ** 2 / n ** 2
    p[1:n // 2] *= 2.0
    p[0] = 0.0
    half = n // 2
    big = int(np.argmax(p[1:half])) + 1
    if signal_bin is None:
        k = big
    else:
        if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
            raise MeasureError(f"signal_bin: not an integer ({signal_bin!r})")
        k = int(signal_bin)
        if not 1 <= k < half:
            raise MeasureError(f"signal_bin {k} out of range 1..{half - 1} "
                               "(DC and Nyquist are not signal bins)")
        if p[big] > p[k]:
            raise MeasureError(f"signal_bin {k} given, but bin {big} holds more "
                               "power: wrong bin or wrong record")
    ps = p[k]
    if ps <= 0:
        raise MeasureError(f"record: no power in signal bin {k}")
    rest = float(np.sum(p) - ps)
    if rest <= 0:
        raise MeasureError("record: no noise or distortion at all; SNDR unbounded "
                           "(an unquantised sine?)")
    if max_leakage_db is None:
        max_leakage_db = default_max_leakage_db(n)
    max_leakage_db = as_scalar(max_leakage_db, "max_leakage_db")
    nb = p[k - 1] + p[k + 1]  # p[0] is 0: bin 1 has one neighbour
    leakage_db = 10 * math.log10(nb / ps) if nb > 0 else -math.inf
    if leakage_db > max_leakage_db:
        raise MeasureError(
            f"record: non-coherent, leakage into bins {k - 1} and {k + 1} is "
            f"{leakage_db:.1f} dB of the signal bin {k} (limit {max_leakage_db:.1f} dB): "
            "the record does not hold an integer number of cycles")
    spur = np.delete(p[1:], k - 1).max()
    sfdr = 10 * math.log10(ps / spur) if spur > 0 else math.inf
    return SndrResult(n=n, signal_bin=k, sndr_db=10 * math.log10(ps / rest),
                      sfdr_db=sfdr, leakage_db=leakage_db, power=p)


def sndr_db(codes_or_samples, signal_bin=None, max_leakage_db=None):
    """SNDR in dB of a coherent record (module docstring)."""
    return analyse(codes_or_samples, signal_bin, max_leakage_db).sndr_db


def enob(sndr):
    """ENOB = (SNDR - 1.76) / 6.02, SNDR in dB."""
    s = as_scalar(sndr, "sndr")
    return (s - 1.76) / 6.02


def main(argv=None):
    """CLI: ``python3 -m measure.sndr FILE`` where FILE is a wrdata file of one
    vector, the record (one row per conversion; the scale is ignored).
    Prints PREFIX.sndr_db, PREFIX.enob_bits, PREFIX.sfdr_db, PREFIX.signal_bin."""
    from .wrdata import read_wrdata
    p = argparse.ArgumentParser(prog="python3 -m measure.sndr", description=main.__doc__)
    p.add_argument("file")
    p.add_argument("--bin", type=int, default=None, help="signal bin (default: largest)")
    p.add_argument("--prefix", default="sine")
    a = p.parse_args(argv)
    try:
        r = analyse(read_wrdata(a.file, nvec=1)[0], a.bin)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{a.prefix}.sndr_db = {r.sndr_db:.4f}")
    print(f"{a.prefix}.enob_bits = {r.enob:.4f}")
    print(f"{a.prefix}.sfdr_db = {r.sfdr_db:.4f}")
    print(f"{a.prefix}.signal_bin = {r.signal_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
