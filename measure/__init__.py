"""Gimlet-Flash measurements: the Python post steps of the ngspice benches.

wrdata  reader for ngspice ``wrdata`` files
ramp    transition levels from a slow ramp, DNL, INL, offset and gain error
sndr    SNDR and ENOB of a coherent record (rectangular window)
wake    settling time and waveform functions for the wake bench

Every function refuses garbled input with ``MeasureError`` (a ValueError)
whose message names the problem; none returns NaN, zero or a partial result
for bad input.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """Input that a measurement cannot judge; the message names the problem."""


def as_vector(x, name, min_len=1):
    """Return x as a 1-D float array, refusing empty, ragged, non-numeric,
    NaN or infinite input."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{name}: not a numeric vector ({e})") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {a.shape}")
    if a.size == 0:
        raise MeasureError(f"{name}: empty input")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} samples, need at least {min_len}")
    bad = ~np.isfinite(a)
    if bad.any():
        i = int(np.flatnonzero(bad)[0])
        raise MeasureError(f"{name}: NaN or infinite value at index {i}")
    return a


def as_scalar(x, name, positive=False):
    """Return x as a finite float (positive if asked)."""
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(f):
        raise MeasureError(f"{name}: NaN or infinite ({x!r})")
    if positive and f <= 0:
        raise MeasureError(f"{name}: must be positive, got {f!r}")
    return f


def same_length(a, b, name_a, name_b):
    if a.size != b.size:
        raise MeasureError(
            f"lengths differ: {name_a} has {a.size} samples, {name_b} has {b.size}")


__all__ = ["MeasureError", "as_vector", "as_scalar", "same_length"]
