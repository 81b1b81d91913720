"""measure.ramp: transition levels from a ramp, DNL, INL, offset, gain error."""

import numpy as np
import pytest

from measure import MeasureError
from measure.ramp import (MissingCodeError, codes_from_bits, codes_seen, dnl_inl,
                          ideal_transitions, main, missing_codes,
                          transitions_from_ramp)

LSB = 0.05
TI = ideal_transitions(4, LSB)          # -0.35 .. +0.35 V


def quantise(v, t):
    """code = number of transitions below v (architecture.md, section 1)."""
    return np.sum(np.asarray(v)[:, None] > np.asarray(t)[None, :], axis=1)


def fine_ramp():
    """Ramp in 5 mV steps placed +-2.5 mV around every ideal transition, so
    that the halfway rule lands on a transition exactly: 171 samples from
    -0.4025 to +0.4475 V."""
    return -0.4025 + 0.005 * np.arange(171)


def test_ideal_transitions():
    assert TI[0] == pytest.approx(-0.35) and TI[7] == 0 and TI[-1] == pytest.approx(0.35)


def test_ideal_ramp_dnl_inl_zero():
    v = fine_ramp()
    t = transitions_from_ramp(v, quantise(v, TI))
    assert np.allclose(t, TI, atol=1e-12)
    lin = dnl_inl(t)
    assert lin.dnl.shape == (14,) and lin.inl.shape == (15,)
    assert lin.dnl_max_lsb < 1e-9 and lin.inl_max_lsb < 1e-9
    assert abs(lin.offset_lsb) < 1e-9 and abs(lin.gain_error_pct) < 1e-7
    assert lin.lsb_t == pytest.approx(LSB)


def test_one_threshold_moved():
    """T_5 moved up by 10 mV (0.2 LSB): DNL_4 = +0.2, DNL_5 = -0.2, INL_5 = +0.2,
    every other DNL and INL 0; endpoints untouched, so no offset or gain error."""
    t_true = TI.copy()
    t_true[4] += 0.010
    v = fine_ramp()
    t = transitions_from_ramp(v, quantise(v, t_true))
    assert np.allclose(t, t_true, atol=1e-12)
    lin = dnl_inl(t)
    dnl = np.zeros(14); dnl[3], dnl[4] = 0.2, -0.2
    inl = np.zeros(15); inl[4] = 0.2
    assert np.allclose(lin.dnl, dnl, atol=1e-9)
    assert np.allclose(lin.inl, inl, atol=1e-9)
    assert lin.dnl_max_lsb == pytest.approx(0.2) and lin.inl_max_lsb == pytest.approx(0.2)
    assert abs(lin.offset_lsb) < 1e-9 and abs(lin.gain_error_pct) < 1e-7


def test_end_threshold_moved_offset_gain():
    """T_15 up by 5 mV: LSB_t = 0.705/14; gain error = (0.705/0.7 - 1) = +0.714 %;
    offset = mid-point error 2.5 mV = +0.05 LSB; DNL_14 = (0.055/LSB_t) - 1;
    INL_k = (k-1)(0.05/LSB_t - 1) for k < 15."""
    t = TI.copy()
    t[-1] += 0.005
    lin = dnl_inl(t)
    lsb_t = 0.705 / 14
    assert lin.lsb_t == pytest.approx(lsb_t)
    assert lin.gain_error_pct == pytest.approx((0.705 / 0.7 - 1) * 100)
    assert lin.offset_lsb == pytest.approx(0.05)
    assert lin.dnl[-1] == pytest.approx(0.055 / lsb_t - 1)
    assert np.allclose(lin.dnl[:-1], 0.05 / lsb_t - 1)
    k = np.arange(1, 15)
    assert np.allclose(lin.inl[:-1], (k - 1) * (0.05 / lsb_t - 1))
    assert lin.inl[-1] == pytest.approx(0.0, abs=1e-12)


def test_decomposition_exact():
    """T_k = offset lsb + (k - 8) lsb (1 + gain) + INL_k LSB_t for any levels."""
    rng = np.random.default_rng(7)
    t = TI + rng.normal(0, 0.004, 15) + 0.003
    lin = dnl_inl(t)
    k = np.arange(1, 16)
    rebuilt = (lin.offset_lsb * LSB + (k - 8) * LSB * (1 + lin.gain_error_pct / 100)
               + lin.inl * lin.lsb_t)
    assert np.allclose(rebuilt, t, atol=1e-12)


def test_bench_ramp_200_steps():
    """The ramp bench's stimulus: 200 conversions from -0.4 to +0.4 V (4 mV a
    step, 0.08 LSB).  Each t_k is off by at most half a step (0.04 LSB), so
    |DNL| <= 0.08 LSB plus the LSB_t error; here within 0.1 LSB."""
    v = np.linspace(-0.4, 0.4, 200)
    t = transitions_from_ramp(v, quantise(v, TI))
    assert np.max(np.abs(t - TI)) <= 0.002 + 1e-12
    lin = dnl_inl(t)
    assert lin.dnl_max_lsb < 0.1 and lin.inl_max_lsb < 0.1


def test_sparkle_does_not_move_first_arrival():
    v = fine_ramp()
    c = quantise(v, TI)
    i = int(np.argmax(c >= 10)) + 3
    c[i] = 2                     # one late sparkle down to code 2
    assert np.allclose(transitions_from_ramp(v, c), TI, atol=1e-12)


def test_codes_seen_and_missing():
    v = fine_ramp()
    t_true = TI.copy()
    t_true[6] = t_true[7] - 0.001   # T_7 moved to 1 mV below T_8: code 7 ...
    t_true[7] = t_true[6] + 0.0005  # ... lives only 0.5 mV, between samples
    c = quantise(v, t_true)
    assert missing_codes(c) == [7]
    assert len(codes_seen(c)) == 15
    with pytest.raises(MissingCodeError, match=r"missing code\(s\) \[7\]") as e:
        transitions_from_ramp(v, c)
    assert e.value.missing == [7]


def test_codes_from_bits():
    vdd = 1.2
    codes = np.array([0, 5, 10, 15])
    bits = [np.where((codes >> b) & 1, vdd, 0.0) for b in (3, 2, 1, 0)]
    assert list(codes_from_bits(bits, vdd)) == list(codes)
    bits[1][2] = 0.6
    with pytest.raises(MeasureError, match=r"bits\[1\]: 0.6 V at sample 2 is neither 0 nor 1"):
        codes_from_bits(bits, vdd)


# --- garbled input --------------------------------------------------------------

def test_codes_out_of_range():
    v = fine_ramp()
    c = quantise(v, TI)
    c[-1] = 16
    with pytest.raises(MeasureError, match="code 16 at index 170 out of range 0..15"):
        transitions_from_ramp(v, c)
    c[-1] = -1
    with pytest.raises(MeasureError, match="code -1 .* out of range"):
        codes_seen(c)


def test_codes_not_integer():
    with pytest.raises(MeasureError, match="non-integer code 2.5 at index 1"):
        codes_seen([1, 2.5, 3])


def test_lengths_differ():
    v = fine_ramp()
    with pytest.raises(MeasureError, match="lengths differ: vin has 171 samples, codes has 170"):
        transitions_from_ramp(v, quantise(v, TI)[:-1])


def test_non_monotonic_ramp():
    v = fine_ramp()
    c = quantise(v, TI)
    v[50], v[51] = v[51], v[50]
    with pytest.raises(MeasureError, match="non-monotonic ramp, sample 51"):
        transitions_from_ramp(v, c)


def test_ramp_starting_above_t1():
    v = fine_ramp()
    c = quantise(v, TI)
    c[0] = 3     # every code still seen, but the first sample is above T_1..T_3
    with pytest.raises(MeasureError, match="ramp starts at code 3"):
        transitions_from_ramp(v, c)


@pytest.mark.parametrize("vin,codes,msg", [
    ([], [], "vin: empty input"),
    ([0.0, np.nan], [0, 1], "vin: NaN or infinite value at index 1"),
    ([0.0, 1.0], [0, np.nan], "codes: NaN or infinite value at index 1"),
])
def test_ramp_empty_nan(vin, codes, msg):
    with pytest.raises(MeasureError, match=msg):
        transitions_from_ramp(vin, codes)


@pytest.mark.parametrize("t,msg", [
    (TI[:14], "wrong length, 14 given, 15 expected"),
    (np.r_[TI, 0.4], "wrong length, 16 given"),
    ([], "empty input"),
    (np.where(np.arange(15) == 3, np.nan, TI), "NaN or infinite value at index 3"),
    (np.where(np.arange(15) == 9, TI[8], TI), r"not increasing: T_10 = .* is not above T_9"),
    (TI[::-1], r"not increasing: T_2"),
])
def test_dnl_inl_garbled(t, msg):
    with pytest.raises(MeasureError, match=msg):
        dnl_inl(t)


def test_dnl_inl_bad_lsb():
    with pytest.raises(MeasureError, match="lsb: must be positive"):
        dnl_inl(TI, lsb=0)


def test_cli(tmp_path, capsys):
    v = np.linspace(-0.4, 0.4, 200)
    c = quantise(v, TI)
    f = tmp_path / "ramp.txt"
    np.savetxt(f, np.column_stack([np.arange(200), v, np.arange(200), c]), fmt="%.8e")
    assert main([str(f)]) == 0
    out = capsys.readouterr().out
    assert "ramp.codes_seen = 16" in out and "ramp.t15 = " in out
    assert "ramp.dnl_max_lsb = " in out
    c[(c == 7)] = 6
    np.savetxt(f, np.column_stack([np.arange(200), v, np.arange(200), c]), fmt="%.8e")
    assert main([str(f)]) == 0
    cap = capsys.readouterr()
    assert "ramp.codes_seen = 15" in cap.out and "t1" not in cap.out
    assert "missing code(s) [7]" in cap.err
