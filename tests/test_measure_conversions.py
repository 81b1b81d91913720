"""measure.conversions: conversions read off a transient, and codes against the ideal quantiser."""

import numpy as np
import pytest

from measure import MeasureError
from measure.conversions import code_errors, conversions

T_IDEAL = (np.arange(1, 16) - 8) * 0.05


def quantise(v):
    return np.sum(np.asarray(v)[:, None] > T_IDEAL[None, :], axis=1)


def test_ideal_codes_have_no_errors():
    vd = np.linspace(-0.39, 0.39, 128)
    e = code_errors(vd, quantise(vd))
    assert e["off"] == 0 and e["off_max"] == 0 and e["histogram"] == {} and e["toward_previous"] == 0


def test_centres_of_codes():
    """The wake bench's inputs: code centres -0.325, +0.025 and +0.325 V are codes 1, 8 and 14."""
    e = code_errors([-0.325, 0.025, 0.325], [1, 8, 14])
    assert e["ideal"].tolist() == [1, 8, 14] and e["off"] == 0


def test_errors_counted_and_pulled_toward_previous():
    """A comparator that holds its previous decision: code i repeats code i - 1 where the ideal moved."""
    vd = np.array([-0.30, -0.07, 0.12, 0.12, 0.33, -0.02])
    ideal = quantise(vd)                  # 2, 6, 10, 10, 14, 7
    codes = np.array([2, 4, 9, 10, 12, 9])  # 4 (toward 2), 9 (toward 6), 12 (toward 10), 9 (toward 14)
    e = code_errors(vd, codes)
    assert ideal.tolist() == [2, 6, 10, 10, 14, 7]
    assert e["diff"].tolist() == [0, -2, -1, 0, -2, 2]
    assert e["off"] == 4
    assert e["off_max"] == 2
    assert e["histogram"] == {-2: 2, -1: 1, 2: 1}
    assert e["toward_previous"] == 4


def test_error_away_from_previous_not_counted():
    vd = np.array([-0.30, 0.025])        # ideal 2, 8
    e = code_errors(vd, [2, 9])           # 9 moves away from the previous code 2
    assert e["off"] == 1 and e["toward_previous"] == 0


def test_first_code_off_has_no_previous():
    e = code_errors([0.025, 0.025], [9, 8])
    assert e["off"] == 1 and e["toward_previous"] == 0


@pytest.mark.parametrize("vd, codes", [
    ([0.0, 0.1], [8]),            # lengths differ
    ([0.0], [16]),                # out of range
    ([0.0], [8.5]),               # not an integer
    ([np.nan], [8]),              # NaN
    ([], []),                     # empty
])
def test_refused(vd, codes):
    with pytest.raises(MeasureError):
        code_errors(vd, codes)


def clocked_record(codes, vdd=1.2, tclk=4e-9, ready_from=3):
    """A synthetic transient: CLK's rising edge s crosses vdd/2 at 1 ns + s x 4 ns (50 ps edges); the code of
    the sample taken on edge s is on D from the falling edge after rising edge s + 1 (the back end's latency),
    and READY is high with it for s >= ready_from."""
    n = len(codes) + 2
    t = np.arange(0.0, 1e-9 + n * tclk, 5e-12)
    ph = (t - 1e-9 + 25e-12) % tclk
    clk = np.clip(np.where(ph < tclk / 2, ph / 50e-12, (tclk / 2 + 50e-12 - ph) / 50e-12), 0, 1) * vdd
    clk[t < 1e-9 - 25e-12] = 0.0
    bits = [np.zeros_like(t) for _ in range(4)]
    ready = np.zeros_like(t)
    for s, code in enumerate(codes):
        sel = t >= 1e-9 + (s + 1) * tclk + tclk / 2
        for j in range(4):
            bits[j][sel] = vdd * ((code >> (3 - j)) & 1)
        ready[sel] = vdd if s >= ready_from else 0.0
    return t, clk, bits, ready


def test_conversions_read_codes_two_edges_late():
    codes = [3, 7, 1, 15, 0, 9, 8, 2, 4, 11]
    t, clk, bits, ready = clocked_record(codes)
    c = conversions(t, clk, bits, ready, np.zeros_like(t), 1.2)
    assert c["code"].tolist() == codes[:c["code"].size]
    assert c["ready"].tolist() == [m >= 3 for m in range(c["code"].size)]
    assert c["t_sample"][0] == pytest.approx(1e-9, abs=1e-12)


def test_conversions_refuse_a_bit_between_levels():
    t, clk, bits, ready = clocked_record([3] * 10)
    bits[0][:] = 0.6
    with pytest.raises(MeasureError):
        conversions(t, clk, bits, ready, np.zeros_like(t), 1.2)


def test_sampling_delay_found():
    """Codes of a fast sine sampled 80 ps after the edges: many differ from the quantiser at the edges,
    none at the delay found, which is 80 ps to the grid's step."""
    from measure.conversions import sampling_delay
    fs, fin, amp = 250e6, 63 / 128 * 250e6, 0.3776
    t = np.arange(0.0, 600e-9, 1e-12)
    vd = amp * np.sin(2 * np.pi * fin * t + 0.3)
    ts = 20e-9 + np.arange(128) / fs
    codes = quantise(amp * np.sin(2 * np.pi * fin * (ts + 80e-12) + 0.3))
    assert code_errors(np.interp(ts, t, vd), codes)["off"] > 10
    tau, e = sampling_delay(t, vd, ts, codes)
    assert e["off"] == 0
    assert abs(tau - 80e-12) <= 8e-12


def test_sampling_delay_keeps_real_errors():
    """A code 2 LSB off stays off at the best delay."""
    from measure.conversions import sampling_delay
    t = np.arange(0.0, 100e-9, 1e-12)
    vd = 0.3 * np.sin(2 * np.pi * 20e6 * t)
    ts = 10e-9 + np.arange(20) * 4e-9
    codes = quantise(np.interp(ts, t, vd))
    codes[7] = min(codes[7] + 2, 15)
    tau, e = sampling_delay(t, vd, ts, codes)
    assert e["off"] >= 1 and e["off_max"] == 2


def test_sampling_delay_refuses_short_record():
    from measure.conversions import sampling_delay
    t = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        sampling_delay(t, np.zeros_like(t), [9.9e-9], [8])


# ---- the power row: the deck's analog power plus the routed back end's (measure.conversions.total_power)

def power_files(tmp_path, analog="4.48055", backend="1.1066", report=True):
    log = tmp_path / "run.log"
    log.write_text(f"Note: some ngspice output\nanalog_power_mw = {analog}\n")
    rpt = tmp_path / "power_typ.txt"
    if report:
        rpt.write_text(f"# gf_backend power at typical\nbackend_power_mw = {backend}\ninternal_mw = 0.75\n")
    return log, rpt


def test_total_power_is_the_sum(tmp_path):
    from measure.conversions import total_power
    log, rpt = power_files(tmp_path)
    analog, backend, total = total_power(log, rpt, rtl=None)
    assert analog == pytest.approx(4.48055) and backend == pytest.approx(1.1066)
    assert total == pytest.approx(5.58715)


def test_total_power_refuses_a_missing_report(tmp_path):
    from measure.conversions import total_power
    log, rpt = power_files(tmp_path, report=False)
    with pytest.raises(MeasureError, match="make flow"):
        total_power(log, rpt, rtl=None)


@pytest.mark.parametrize("backend", ["", "nan", "1.1 mW", "-0.2"])
def test_total_power_refuses_an_unparsed_report(tmp_path, backend):
    from measure.conversions import total_power
    log, rpt = power_files(tmp_path, backend=backend)
    with pytest.raises(MeasureError, match="backend_power_mw"):
        total_power(log, rpt, rtl=None)


def test_total_power_refuses_a_report_older_than_the_rtl(tmp_path):
    import os
    from measure.conversions import total_power
    log, rpt = power_files(tmp_path)
    rtl = tmp_path / "gf_backend.sv"
    rtl.write_text("module gf_backend; endmodule\n")
    os.utime(rpt, (1e9, 1e9))
    with pytest.raises(MeasureError, match="older"):
        total_power(log, rpt, rtl=rtl)


def test_total_power_needs_the_decks_analog_power(tmp_path):
    from measure.conversions import total_power
    log, rpt = power_files(tmp_path)
    log.write_text("no power here\n")
    with pytest.raises(MeasureError, match="analog_power_mw"):
        total_power(log, rpt, rtl=None)


def test_sine_post_fails_without_the_report(tmp_path, monkeypatch, capsys):
    """The post step on a sine record: with the report it prints the total, without it it exits 2 and
    prints no total."""
    from measure.conversions import main
    fs, fin, amp = 250e6, 63 / 128 * 250e6, 0.3776
    ts = 1e-9 + np.arange(132) / fs
    vd = amp * np.sin(2 * np.pi * fin * ts + 0.3)
    t, clk, bits, ready = clocked_record(quantise(vd).tolist(), ready_from=0)
    vdw = np.interp(t, ts, vd)
    cols = np.column_stack([t, clk, 0.8 + vdw / 2, 0.8 - vdw / 2] + bits + [ready])
    with open(tmp_path / "sine.txt", "w") as f:
        f.write(" ".join(["time", "v(clk)", "v(inp)", "v(inn)", "v(d3)", "v(d2)", "v(d1)", "v(d0)",
                          "v(ready)"]) + "\n")
        np.savetxt(f, cols)
    log, rpt = power_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    args = ["sine", "--dir", str(tmp_path), "--vdd", "1.2"]
    assert main(args + ["--backend-power", str(rpt)]) == 0
    out = capsys.readouterr().out
    assert "total_power_mw = 5.5872" in out and "backend_power_mw = 1.1066" in out
    rpt.unlink()
    assert main(args + ["--backend-power", str(rpt)]) == 2
    captured = capsys.readouterr()
    assert "total_power_mw" not in captured.out and "make flow" in captured.err
