"""The converter's conversions, read off a whole-converter transient.

Timing of the back end (rtl/gf_backend.sv): the comparators sample on CLK's
rising edge m; the back end captures T on the falling edge after it and
registers the code into D on the next falling edge.  So D, read just before
the falling edge that follows rising edge m (at edge m + ``read_ns``), holds
the sample of rising edge m - 2, and READY read at that instant says whether
that conversion is flagged valid.

``conversions(t, clk, dbits, ready, vd, vdd)`` returns, for every rising edge
m >= 2 that has a read instant inside the record: the sampling instant (edge
m - 2), Vd at that instant, the code (D3..D0, most significant first) and
READY (True or False).  A bit between 0.3 and 0.7 vdd at a read instant is
refused (it was switching when it should hold).

CLI (a bench's post step; files are read from $SIGNOFF_DIR or --dir):
    python3 -m measure.conversions ramp    ramp.txt: the first 200 valid
        conversions -> codes_seen, t1..t15, DNL, INL, offset, gain error
    python3 -m measure.conversions sine    sine.txt: the 128 valid conversions
        from --skip on -> sndr_db, enob_tran_bits (transistors), code_off_at_edge,
        sampling_delay_ps, code_off, code_off_max, code_off_toward_previous;
        at tt (or with no $SIGNOFF_CORNER) also backend_power_mw and
        total_power_mw = analog_power_mw (the deck's, from run.log) +
        backend_power_mw (the routed back end's OpenROAD report at typical,
        build/flow/reports/power_typ.txt, made by `make flow`); a missing,
        unparsed or stale report is an error (exit 2), never a total without it
Figures are printed with bare names (signoff adds the bench's name).
A record with fewer valid conversions than asked prints the figures it can
(codes_seen counts what there is) and exits 2: a short record is never a pass.

``code_errors(vd, codes)`` sets each code beside the ideal 4-bit quantiser's
code of Vd at its sampling instant (transitions at (k - 8) x 50 mV): how many
are off, by how much, and how many of those are moved toward the previous
conversion's code.  ``sampling_delay`` finds the delay after the clock pin's
edges at which the codes match that quantiser best (a pure delay of the
comparators' sampling costs no SNDR, but moves codes of a fast input).  The
sine's post step prints code_off_at_edge (at the pin's edges),
sampling_delay_ps, and at that delay code_off, code_off_max and
code_off_toward_previous, with histograms of code - ideal on stderr.
"""

import argparse
import os
import sys

import numpy as np

from . import MeasureError, as_scalar, as_vector, same_length
from .ramp import MissingCodeError, codes_from_bits, dnl_inl, ideal_transitions, transitions_from_ramp
from .sndr import analyse
from .wake import crossings
from .wrdata import read_wrdata


def conversions(t, clk, dbits, ready, vd, vdd, read_ns=1.9):
    """Conversions of a transient; see the module docstring.  Returns a dict of
    arrays: t_sample, vd, code, ready."""
    vdd = as_scalar(vdd, "vdd", positive=True)
    t = as_vector(t, "time", min_len=2)
    clk = as_vector(clk, "clk")
    ready = as_vector(ready, "ready")
    vd = as_vector(vd, "vd")
    for name, v in (("clk", clk), ("ready", ready), ("vd", vd)):
        same_length(t, v, "time", name)
    edges = crossings(t, clk, vdd / 2, "rise")
    if edges.size < 3:
        raise MeasureError(f"clk: {edges.size} rising edges, need at least 3")
    t_read = edges[2:] + read_ns * 1e-9
    keep = t_read <= t[-1]
    t_read = t_read[keep]
    t_samp = edges[:-2][keep]
    if t_read.size == 0:
        raise MeasureError("no read instant inside the record")
    bits = []
    for j, b in enumerate(dbits):
        b = as_vector(b, f"d{3 - j}")
        same_length(t, b, "time", f"d{3 - j}")
        bits.append(np.interp(t_read, t, b))
    code = codes_from_bits(bits, vdd, "D")
    rdy = np.interp(t_read, t, ready)
    mid = np.flatnonzero((rdy > 0.3 * vdd) & (rdy < 0.7 * vdd))
    if mid.size:
        raise MeasureError(f"ready: {rdy[mid[0]]:.4g} V at read instant {t_read[mid[0]]:.6g} s "
                           f"is neither 0 nor 1")
    return {"t_sample": t_samp, "vd": np.interp(t_samp, t, vd), "code": code,
            "ready": rdy >= 0.7 * vdd}


def code_errors(vd, codes, nbits=4, lsb=0.05):
    """Codes against the ideal quantiser of vd (same length, one per conversion, in order).

    Returns a dict: ``ideal`` (codes), ``diff`` (code - ideal), ``off`` (count
    of diff != 0), ``off_max`` (max |diff|, 0 if none), ``histogram`` ({diff:
    count} over the codes that are off), ``toward_previous`` (codes off, from
    the second on, whose error has the sign of the previous code minus this
    ideal code: pulled toward the previous conversion's output)."""
    vd = as_vector(vd, "vd")
    codes = as_vector(codes, "codes")
    same_length(vd, codes, "vd", "codes")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 2 ** nbits - 1:
        raise MeasureError(f"codes: not integers in 0..{2 ** nbits - 1}")
    t = ideal_transitions(nbits, lsb)
    ideal = np.sum(vd[:, None] > t[None, :], axis=1)
    diff = codes.astype(int) - ideal
    off = np.flatnonzero(diff != 0)
    hist = {int(d): int(np.sum(diff == d)) for d in sorted(set(diff[off].tolist()))}
    toward = 0
    for i in off[off >= 1]:
        pull = int(codes[i - 1]) - int(ideal[i])
        if pull != 0 and np.sign(pull) == np.sign(diff[i]):
            toward += 1
    return {"ideal": ideal, "diff": diff, "off": int(off.size),
            "off_max": int(np.max(np.abs(diff))) if off.size else 0,
            "histogram": hist, "toward_previous": toward}


def sampling_delay(t, vd, t_sample, codes, lo=-200e-12, hi=500e-12, step=2e-12):
    """The delay tau, after the clock pin's edges, at which the codes best match the ideal quantiser:
    tau on a grid from lo to hi that minimises sum |code - ideal(vd(t_sample + tau))| (the smallest
    |tau| among ties).  Returns (tau, code_errors at tau).  A pure delay of the comparators' sampling
    (the clock buffer's) moves codes near a transition of a fast input without costing SNDR; the codes
    that stay off at the best delay are the converter's errors."""
    t = as_vector(t, "time", min_len=2)
    vd = as_vector(vd, "vd")
    same_length(t, vd, "time", "vd")
    ts = as_vector(t_sample, "t_sample")
    if ts.min() + lo < t[0] or ts.max() + hi > t[-1]:
        raise MeasureError("sampling instants plus the delay range fall outside the record")
    taus = np.arange(lo, hi + step / 2, step)
    best = None
    for tau in sorted(taus, key=abs):
        e = code_errors(np.interp(ts + tau, t, vd), codes)
        cost = int(np.sum(np.abs(e["diff"])))
        if best is None or cost < best[0]:
            best = (cost, float(tau), e)
    return best[1], best[2]


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BACKEND_POWER = os.path.join(ROOT, "build", "flow", "reports", "power_typ.txt")
BACKEND_RTL = os.path.join(ROOT, "rtl", "gf_backend.sv")


def read_figure(path, name):
    """The number on the last ``name = number`` line of a text file (a deck's log, a flow report)."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"{name}: cannot read {path} ({e.strerror})") from None
    value = None
    for line in lines:
        key, eq, rest = line.partition("=")
        if eq and key.strip() == name:
            value = rest.strip()
    if value is None:
        raise MeasureError(f"{name}: no '{name} = ...' line in {path}")
    try:
        return as_scalar(value, name)
    except MeasureError:
        raise MeasureError(f"{name}: {value!r} in {path} is not a number") from None


def total_power(run_log, backend_report=BACKEND_POWER, rtl=BACKEND_RTL):
    """(analog, backend, total) in mW: the deck's analog_power_mw from its run log plus the back end's
    backend_power_mw from the flow's power report, which must not be older than the back end's RTL."""
    analog = read_figure(run_log, "analog_power_mw")
    if not os.path.isfile(backend_report):
        raise MeasureError(f"backend_power_mw: no report {backend_report} (run `make flow`)")
    if rtl is not None and os.path.getmtime(backend_report) < os.path.getmtime(rtl):
        raise MeasureError(f"backend_power_mw: {backend_report} is older than {rtl} (run `make flow`)")
    backend = read_figure(backend_report, "backend_power_mw")
    if backend <= 0:
        raise MeasureError(f"backend_power_mw: {backend} mW in {backend_report} is not a power")
    return analog, backend, analog + backend


def _load(path, vdd, with_wave=False):
    d = read_wrdata(path)
    need = ["v(clk)", "v(inp)", "v(inn)", "v(d3)", "v(d2)", "v(d1)", "v(d0)", "v(ready)"]
    v = {n: d[n] for n in need}
    c = conversions(d.t, v["v(clk)"], [v["v(d3)"], v["v(d2)"], v["v(d1)"], v["v(d0)"]],
                    v["v(ready)"], v["v(inp)"] - v["v(inn)"], vdd)
    if with_wave:
        return c, d.t, v["v(inp)"] - v["v(inn)"]
    return c


def _valid(c, skip, n, what):
    idx = np.flatnonzero(c["ready"])
    if idx.size and np.any(np.diff(idx) != 1):
        raise MeasureError(f"{what}: READY fell after rising")
    idx = idx[skip:skip + n]
    return idx


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.conversions", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("bench", choices=["ramp", "sine"])
    p.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    p.add_argument("--vdd", type=float, default=None,
                   help="default: $SIGNOFF_VDD")
    p.add_argument("--skip", type=int, default=0, help="valid conversions to skip first")
    p.add_argument("--backend-power", default=BACKEND_POWER,
                   help="the back end's power report (sine; default: build/flow/reports/power_typ.txt)")
    a = p.parse_args(argv)
    vdd = a.vdd if a.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("error: no vdd (give --vdd or set SIGNOFF_VDD)", file=sys.stderr)
        return 2
    path = os.path.join(a.dir, f"{a.bench}.txt")
    try:
        c, t_w, vd_w = _load(path, vdd, with_wave=True)
        if a.bench == "ramp":
            idx = _valid(c, a.skip, 200, "ramp")
            codes = c["code"][idx]
            print(f"conversions = {idx.size}")
            print(f"codes_seen = {len(set(codes.tolist()))}")
            if idx.size < 200:
                print(f"error: ramp: {idx.size} valid conversions, 200 needed", file=sys.stderr)
                return 2
            try:
                tk = transitions_from_ramp(c["vd"][idx], codes)
            except MissingCodeError as e:
                print(f"ramp: {e}", file=sys.stderr)
                return 0
            lin = dnl_inl(tk)
            for k, x in enumerate(tk, 1):
                print(f"t{k} = {x:.6g}")
            print(f"dnl_max_lsb = {lin.dnl_max_lsb:.4f}")
            print(f"inl_max_lsb = {lin.inl_max_lsb:.4f}")
            print(f"offset_lsb = {lin.offset_lsb:.4f}")
            print(f"gain_error_pct = {lin.gain_error_pct:.4f}")
        else:
            idx = _valid(c, a.skip, 128, "sine")
            print(f"conversions = {idx.size}")
            if idx.size < 128:
                print(f"error: sine: {idx.size} valid conversions after skipping {a.skip}, "
                      f"128 needed", file=sys.stderr)
                return 2
            r = analyse(c["code"][idx].astype(float))
            print(f"sndr_db = {r.sndr_db:.4f}")
            print(f"enob_tran_bits = {r.enob:.4f}")
            print(f"t_first_ns = {c['t_sample'][idx[0]] * 1e9:.4f}")
            e0 = code_errors(c["vd"][idx], c["code"][idx])
            tau, e = sampling_delay(t_w, vd_w, c["t_sample"][idx], c["code"][idx])
            print(f"code_off_at_edge = {e0['off']}")
            print(f"sampling_delay_ps = {tau * 1e12:.1f}")
            print(f"code_off = {e['off']}")
            print(f"code_off_max = {e['off_max']}")
            print(f"code_off_toward_previous = {e['toward_previous']}")
            for what, x in (("at the clock pin's edge", e0), (f"{tau * 1e12:.0f} ps after it (best fit)", e)):
                hist = ", ".join(f"{d:+d}: {n}" for d, n in x["histogram"].items()) or "none"
                print(f"sine: {x['off']} of {idx.size} codes differ from the ideal quantiser of Vd {what} "
                      f"(code - ideal {hist}); {x['toward_previous']} of them toward the previous "
                      f"conversion's code", file=sys.stderr)
            # The power row (tt only): the deck's analog power plus the routed back end's at typical.
            if os.environ.get("SIGNOFF_CORNER", "tt") == "tt":
                _, backend, total = total_power(os.path.join(a.dir, "run.log"), a.backend_power)
                print(f"backend_power_mw = {backend:.4f}")
                print(f"total_power_mw = {total:.4f}")
    except (MeasureError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
