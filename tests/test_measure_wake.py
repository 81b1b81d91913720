"""measure.wake: settling time, interpolation, crossings."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.wake import crossings, first_crossing, main, settle_time, value_at

TAU = 8.4e-9     # the ladder's slowest mode (architecture.md, section 4)


def expo(t0=0.0, n=20001, span=20):
    t = np.linspace(0.0, span * TAU, n) + t0
    return t, 1.0 - np.exp(-(t - t0) / TAU)


@pytest.mark.parametrize("band", [0.1, 0.01, 0.25 * 0.05 / 0.98])
def test_exponential(band):
    """v = 1 - exp(-t/tau) enters |v - 1| <= b at tau ln(1/b); sampled every
    tau/1000, linear interpolation is good to about 1e-7 tau."""
    t, v = expo()
    assert settle_time(t, v, 1.0, band) == pytest.approx(TAU * math.log(1 / band), rel=1e-6)


def test_exponential_from_t0():
    """Flat at 0 until t0 = 10 ns, then the same exponential: measured from t0."""
    t0 = 10e-9
    t = np.linspace(0.0, t0 + 20 * TAU, 40001)
    v = np.where(t < t0, 0.0, 1.0 - np.exp(-(t - t0) / TAU))
    assert settle_time(t, v, 1.0, 0.01, t0=t0) == pytest.approx(TAU * math.log(100), rel=1e-5)


def test_from_above():
    """Decay from above: 1 + 0.5 exp(-t/tau) enters the band b at tau ln(0.5/b)."""
    t = np.linspace(0.0, 20 * TAU, 20001)
    v = 1.0 + 0.5 * np.exp(-t / TAU)
    assert settle_time(t, v, 1.0, 0.01) == pytest.approx(TAU * math.log(50), rel=1e-6)


def test_last_entry_counts():
    """Enters at t = 1, leaves, re-enters on the segment 2..3 at 2.4."""
    t = [0, 1, 2, 3, 4]
    v = [0, 1.0, 0.8, 1.05, 1.0]
    assert settle_time(t, v, 1.0, 0.1) == pytest.approx(2.4)


def test_inside_from_start():
    t, v = expo()
    assert settle_time(t, np.ones_like(t), 1.0, 0.01) == 0.0
    # settled before t0 counts as 0 after t0
    assert settle_time(t, v, 1.0, 0.1, t0=10 * TAU) == 0.0


def test_value_at():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 10.0, 30.0]
    assert value_at(t, v, 0.25) == pytest.approx(2.5)
    assert value_at(t, v, 2.0) == pytest.approx(30.0)
    assert np.allclose(value_at(t, v, [0.5, 1.5]), [5.0, 20.0])


def test_crossings_clock():
    """A 250 MHz clock from 0 to 1.2 V, 50 ps edges: rising mid-points every 4 ns."""
    tt = [0.0]
    vv = [0.0]
    for k in range(5):
        base = k * 4e-9
        tt += [base + 1e-9, base + 1.05e-9, base + 3e-9, base + 3.05e-9]
        vv += [0.0, 1.2, 1.2, 0.0]
    r = crossings(tt, vv, 0.6, "rise")
    assert np.allclose(r, 1.025e-9 + 4e-9 * np.arange(5))
    assert np.allclose(crossings(tt, vv, 0.6, "fall"), 3.025e-9 + 4e-9 * np.arange(5))
    assert crossings(tt, vv, 0.6, "both").size == 10
    assert first_crossing(tt, vv, 0.6, "rise", after=6e-9) == pytest.approx(9.025e-9)


# --- garbled input --------------------------------------------------------------

def test_never_settles():
    t = np.linspace(0, 1e-8, 101)
    v = 1.0 - 0.5 * np.exp(-t / 1e-7)       # still 0.45 off at the end
    with pytest.raises(MeasureError, match="never settles: the record ends with"):
        settle_time(t, v, 1.0, 0.0125)


@pytest.mark.parametrize("t,v,msg", [
    ([], [], "t: empty input"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "v: NaN or infinite value at index 1"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 1.0], "t: NaN"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], "unsorted time, sample 2"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 1.0], "unsorted time"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "lengths differ: t has 3 samples, v has 2"),
    ([0.0], [1.0], "1 samples, need at least 2"),
])
def test_settle_garbled(t, v, msg):
    with pytest.raises(MeasureError, match=msg):
        settle_time(t, v, 1.0, 0.1)


@pytest.mark.parametrize("kw,msg", [
    (dict(band=0.0), "band: must be positive"),
    (dict(band=-0.1), "band: must be positive"),
    (dict(band=float("nan")), "band: NaN"),
    (dict(final=float("nan")), "final: NaN"),
    (dict(t0=-1.0), r"t0 = -1 outside the record \[0, 2\)"),
    (dict(t0=5.0), "t0 = 5 outside the record"),
])
def test_settle_bad_parameters(kw, msg):
    args = dict(final=1.0, band=0.1, t0=0.0)
    args.update(kw)
    with pytest.raises(MeasureError, match=msg):
        settle_time([0, 1, 2], [0, 1, 1], **args)


def test_value_at_outside():
    with pytest.raises(MeasureError, match=r"t_at = 3 outside the record \[0, 2\]"):
        value_at([0, 1, 2], [0, 1, 2], 3.0)
    with pytest.raises(MeasureError, match="t_at: NaN"):
        value_at([0, 1, 2], [0, 1, 2], float("nan"))
    with pytest.raises(MeasureError, match="lengths differ"):
        value_at([0, 1, 2], [0, 1], 1.0)


def test_first_crossing_none():
    with pytest.raises(MeasureError, match=r"never crosses 0.6 \(rise\)"):
        first_crossing([0, 1, 2], [0, 0.1, 0.2], 0.6)


def test_cli(tmp_path, capsys):
    t, v = expo()
    f = tmp_path / "tap.txt"
    np.savetxt(f, np.column_stack([t, v]), fmt="%.10e")
    assert main([str(f), "--final", "1", "--band", "0.01"]) == 0
    out = capsys.readouterr().out
    got = float(out.split("=")[1])
    assert got == pytest.approx(TAU * math.log(100) * 1e9, rel=1e-4)
    assert main([str(f), "--final", "2", "--band", "0.01"]) == 2
    assert "never settles" in capsys.readouterr().err


def test_ngspice_rc_step():
    """ngspice 45 transient of a 1 kohm, 1 pF RC (tests/cases/measure/rc_step.cir):
    a 1 V step at 0.5 ns settles into 1 % at tau ln(100) = 4.6052 ns after it;
    within 0.1 % (integration and 20 ps time steps)."""
    from pathlib import Path
    from measure.wrdata import read_wrdata
    d = read_wrdata(Path(__file__).parent / "cases" / "measure" / "rc_step.txt")
    ts = settle_time(d.t, d["v(b)"], 1.0, 0.01, t0=0.5005e-9)
    assert ts == pytest.approx(1e-9 * math.log(100), rel=1e-3)
    assert value_at(d.t, d["v(b)"], 0.5005e-9 + 1e-9) == pytest.approx(1 - math.exp(-1), rel=1e-3)
