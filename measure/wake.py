"""Wake-up measurements on transient waveforms.

settle_time(t, v, final, band, t0)
    The waveform is taken as linear between samples.  Let t_s be the last
    instant at which |v - final| = band is crossed from outside to inside
    (linear interpolation on the segment after the last sample outside the
    band); from t_s to the end of the record v stays inside.  Returns
    t_s - t0, or 0 when v is already inside at t0 and stays there.  A
    waveform whose last sample is outside the band never settled: refused.
    The record must reach past t0.  For v = 1 - exp(-t / tau) and final 1,
    band b: tau ln(1 / b), to the accuracy of the linear interpolation.

value_at(t, v, t_at)
    Linear interpolation at t_at (scalar or array), refusing times outside
    the record.

crossings(t, v, level, direction)
    Every instant at which v crosses level ('rise', 'fall' or 'both'),
    linearly interpolated: clock edges, READY's rise.

Every function refuses empty input, NaN, time that is not strictly increasing
and lengths that differ.
"""

import argparse
import sys

import numpy as np

from . import MeasureError, as_scalar, as_vector, same_length


def _tv(t, v, min_len=2):
    t = as_vector(t, "t", min_len=min_len)
    v = as_vector(v, "v", min_len=min_len)
    same_length(t, v, "t", "v")
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        i = int(bad[0])
        raise MeasureError(f"t: unsorted time, sample {i + 1} ({t[i + 1]:.6g}) is not "
                           f"after sample {i} ({t[i]:.6g})")
    return t, v


def settle_time(t, v, final, band, t0=0.0):
    """Time from t0 at which v enters |v - final| <= band for good."""
    t, v = _tv(t, v)
    final = as_scalar(final, "final")
    band = as_scalar(band, "band", positive=True)
    t0 = as_scalar(t0, "t0")
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 = {t0:.6g} outside the record [{t[0]:.6g}, {t[-1]:.6g})")
    err = v - final
    outside = np.abs(err) > band
    if outside[-1]:
        raise MeasureError(f"never settles: the record ends with |v - final| = "
                           f"{abs(err[-1]):.4g}, outside the band {band:.4g}")
    idx = np.flatnonzero(outside)
    if idx.size == 0:
        return 0.0
    i = int(idx[-1])  # last sample outside; i + 1 is inside
    edge = band if err[i] > 0 else -band
    frac = (err[i] - edge) / (err[i] - err[i + 1])
    ts = t[i] + frac * (t[i + 1] - t[i])
    return float(max(ts - t0, 0.0))


def value_at(t, v, t_at):
    """v linearly interpolated at t_at (scalar -> float, array -> array)."""
    t, v = _tv(t, v, min_len=1)
    scalar = np.ndim(t_at) == 0
    ta = np.atleast_1d(as_vector(np.atleast_1d(t_at), "t_at"))
    out = np.flatnonzero((ta < t[0]) | (ta > t[-1]))
    if out.size:
        x = ta[out[0]]
        raise MeasureError(f"t_at = {x:.6g} outside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    r = np.interp(ta, t, v)
    return float(r[0]) if scalar else r


def crossings(t, v, level, direction="rise"):
    """Instants at which v crosses level, interpolated (empty array if none).

    A sample exactly at level counts as above it."""
    t, v = _tv(t, v)
    level = as_scalar(level, "level")
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")
    above = v >= level
    i = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        i = i[above[i + 1]]
    elif direction == "fall":
        i = i[~above[i + 1]]
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def first_crossing(t, v, level, direction="rise", after=None):
    """First crossing at or after ``after``; refused if there is none."""
    c = crossings(t, v, level, direction)
    if after is not None:
        after = as_scalar(after, "after")
        c = c[c >= after]
    if c.size == 0:
        when = "" if after is None else f" after t = {after:.6g}"
        raise MeasureError(f"v never crosses {level:.6g} ({direction}){when}")
    return float(c[0])


def main(argv=None):
    """CLI: ``python3 -m measure.wake FILE --final F --band B [--t0 T0]`` where
    FILE is a wrdata file of one vector; prints PREFIX.settle_ns."""
    from .wrdata import read_wrdata
    p = argparse.ArgumentParser(prog="python3 -m measure.wake", description=main.__doc__)
    p.add_argument("file")
    p.add_argument("--final", type=float, required=True)
    p.add_argument("--band", type=float, required=True)
    p.add_argument("--t0", type=float, default=0.0)
    p.add_argument("--prefix", default="wake")
    a = p.parse_args(argv)
    try:
        d = read_wrdata(a.file, nvec=1)
        ts = settle_time(d.t, d[0], a.final, a.band, a.t0)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{a.prefix}.settle_ns = {ts * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
