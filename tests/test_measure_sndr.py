"""measure.sndr: SNDR of an ideal 4-bit quantiser, ENOB, and refusals."""

import numpy as np
import pytest

from measure import MeasureError
from measure.sndr import analyse, default_max_leakage_db, enob, main, sndr_db

T_IDEAL = (np.arange(1, 16) - 8) * 0.05


def quantise(v):
    return np.sum(v[:, None] > T_IDEAL[None, :], axis=1).astype(float)


def sine(n, cycles, amp=0.4, phase=0.1):
    """cycles/n of fs; integer cycles use an exact phase index (M n mod N)."""
    k = np.arange(n)
    if float(cycles).is_integer():
        arg = 2 * np.pi * ((int(cycles) * k) % n) / n
    else:
        arg = 2 * np.pi * cycles * k / n
    return amp * np.sin(arg + phase)


def sndr_by_fit(codes, cycles):
    """Independent check: least-squares fit of a sine at the known frequency
    plus DC; SNDR = fitted sine power over the residual's power."""
    n = codes.size
    k = np.arange(n)
    a = np.column_stack([np.sin(2 * np.pi * cycles * k / n),
                         np.cos(2 * np.pi * cycles * k / n), np.ones(n)])
    coef, *_ = np.linalg.lstsq(a, codes, rcond=None)
    res = codes - a @ coef
    return 10 * np.log10((coef[0] ** 2 + coef[1] ** 2) / 2 / np.mean(res ** 2))


def test_ideal_4bit_4096():
    """Full-scale (8 LSB peak) coherent sine, 1983 cycles in 4096: every
    sample at a distinct phase.  6.02 x 4 + 1.76 = 25.84 dB assumes an error
    uniform over +-LSB/2 and independent of the signal; at 4 bits the peaks
    run 0.5 LSB past the outer output levels (+-7.5 LSB) and the error is
    correlated with the sine, so the exact figure is 25.590 dB: within
    0.3 dB of the formula, the tolerance used here."""
    c = quantise(sine(4096, 1983))
    r = analyse(c)
    assert r.signal_bin == 1983
    assert abs(r.sndr_db - (6.02 * 4 + 1.76)) < 0.3
    assert r.sndr_db == pytest.approx(25.5903, abs=1e-4)
    assert r.sndr_db == pytest.approx(sndr_by_fit(c, 1983), abs=1e-9)
    assert enob(r.sndr_db) == pytest.approx((25.5903 - 1.76) / 6.02, abs=1e-4)


def test_ideal_4bit_128():
    """The transistor sine bench's record: 63 cycles in 128, phase 0.1 rad:
    exactly 25.5268 dB (128 distinct phases; the figure moves with the phase,
    25.76 dB at 1 rad)."""
    c = quantise(sine(128, 63))
    r = analyse(c)
    assert r.signal_bin == 63
    assert r.sndr_db == pytest.approx(25.526776, abs=1e-5)
    assert r.sndr_db == pytest.approx(sndr_by_fit(c, 63), abs=1e-9)
    assert sndr_db(quantise(sine(128, 63, phase=1.0))) == pytest.approx(25.758825, abs=1e-5)


def test_signal_bin_given_and_dc_excluded():
    c = quantise(sine(128, 63)) + 100.0       # DC does not count
    assert sndr_db(c, signal_bin=63) == pytest.approx(25.526776, abs=1e-5)


def test_known_noise():
    """A sine of amplitude 1 plus one spur of amplitude 0.01 at bin 7: 40 dB."""
    k = np.arange(256)
    x = np.sin(2 * np.pi * 31 * k / 256) + 0.01 * np.cos(2 * np.pi * 7 * k / 256)
    r = analyse(x)
    assert r.sndr_db == pytest.approx(40.0, abs=1e-9)
    assert r.sfdr_db == pytest.approx(40.0, abs=1e-9)


def test_enob_values():
    assert enob(25.84) == pytest.approx(4.0, abs=1e-3)
    assert enob(1.76) == 0.0


def test_default_leakage_limit():
    assert default_max_leakage_db(128) == pytest.approx(-30.0)
    assert default_max_leakage_db(4096) == -40.0
    assert default_max_leakage_db(16) == pytest.approx(-30 + 10 * np.log10(8))


# --- garbled input --------------------------------------------------------------

@pytest.mark.parametrize("n,cycles", [(128, 63.3), (4096, 1983.5), (4096, 1983.02)])
def test_non_coherent_refused(n, cycles):
    with pytest.raises(MeasureError, match="non-coherent"):
        sndr_db(quantise(sine(n, cycles)))


def test_123mhz_slip_refused():
    """benches.md names the sine 123.0 MHz; coherent is 63/128 x 250 MHz =
    123.046875 MHz.  At 123.0 MHz the 128 samples hold 62.976 cycles."""
    x = quantise(sine(128, 128 * 123.0 / 250.0, amp=0.4 * 10 ** (-0.5 / 20)))
    with pytest.raises(MeasureError, match="non-coherent, leakage into bins 62 and 64"):
        sndr_db(x)


@pytest.mark.parametrize("x,msg", [
    ([], "record: empty input"),
    (np.r_[quantise(sine(128, 63))[:-1], np.nan], "NaN or infinite value at index 127"),
    (quantise(sine(128, 63))[:100], "length 100 is not a power of two"),
    (np.ones(8), "length 8 is not a power of two >= 16"),
    (np.full(128, 7.0), "constant record"),
    (np.sin(2 * np.pi * 5 * np.arange(64) / 64), "no noise or distortion"),
])
def test_garbled(x, msg):
    with pytest.raises(MeasureError, match=msg):
        sndr_db(x)


@pytest.mark.parametrize("b,msg", [
    (0, "signal_bin 0 out of range 1..63"),
    (64, "signal_bin 64 out of range"),
    (61, "signal_bin 61 given, but bin 63 holds more power"),
    (6.5, "signal_bin: not an integer"),
])
def test_bad_signal_bin(b, msg):
    with pytest.raises(MeasureError, match=msg):
        sndr_db(quantise(sine(128, 63)), signal_bin=b)


def test_enob_nan():
    with pytest.raises(MeasureError, match="sndr: NaN"):
        enob(float("nan"))


def test_cli(tmp_path, capsys):
    f = tmp_path / "codes.txt"
    c = quantise(sine(128, 63))
    np.savetxt(f, np.column_stack([np.arange(128) * 4e-9, c]), fmt="%.8e")
    assert main([str(f)]) == 0
    assert "sine.sndr_db = 25.5268" in capsys.readouterr().out
    np.savetxt(f, np.column_stack([np.arange(100) * 4e-9, c[:100]]), fmt="%.8e")
    assert main([str(f)]) == 2
    assert "not a power of two" in capsys.readouterr().err
