"""The model's parameters, read off the block simulations of model/decks.py.

Every function refuses what it cannot judge with ``ExtractError`` (a missing vector, a preamplifier that never
crosses zero, a tap that does not settle): a parameter is never guessed.
"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from measure.wrdata import read_wrdata

from . import decks

N = decks.N
VAL_RE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
DRAW_RE = re.compile(r"^@n\.([a-z0-9_.]+?)\.(x\d+)\.n\w+\[(\w+)\]\s*=\s*([-+0-9.eE]+)\s*$")


class ExtractError(Exception):
    pass


def run_ngspice(name, text, wd, who="model"):
    """One ngspice run of deck ``text`` in folder wd: stdout to NAME.log, stderr to NAME.err (kept apart, so that
    ngspice's notes never split a printed value).  A non-zero exit, an error or an aborted analysis raises."""
    path = os.path.join(wd, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log, err = os.path.join(wd, name + ".log"), os.path.join(wd, name + ".err")
    t0 = time.time()
    with open(log, "w") as fo, open(err, "w") as fe:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=wd, stdout=fo, stderr=fe)
    out = open(log).read()
    errtext = open(err).read()
    both = out + errtext
    bad = [b for b in ("simulation(s) aborted", "imestep too small", "doAnalyses:", "no such vector",
                       "Error:", "ERROR") if b in both]
    if r.returncode != 0 or bad:
        raise ExtractError(f"ngspice failed on {name} (exit {r.returncode}"
                           f"{', ' + repr(bad[0]) if bad else ''}); see {log} and {err}")
    print(f"{who}: {name}: {time.time() - t0:.1f} s", file=sys.stderr)
    return out


RETRY_CEILING = 0.8   # step ceilings of a run again after "Timestep too small"
retries = []          # names of the runs that ran again (the benches print how many as solver_retries)


def run_ngspice_retry(name, make_deck, wd, who="model"):
    """run_ngspice of make_deck(1.0); a run that stops on "Timestep too small" runs once more as NAME_retry with its
    step ceilings times RETRY_CEILING (another step sequence through the same circuit: seen at a clock edge of
    the slice copies, ff_hot sample 6). Any other failure, or a second one, raises."""
    try:
        return run_ngspice(name, make_deck(1.0), wd, who)
    except ExtractError:
        both = "".join(open(os.path.join(wd, f"{name}.{x}"), errors="replace").read() for x in ("log", "err"))
        m = re.search(r"imestep too small; time = ([-+0-9.eE]+)", both)
        if not m:
            raise
    print(f"{who}: {name}: ngspice stopped, timestep too small at {m.group(1)} s; run again with the step "
          f"ceilings x {RETRY_CEILING}", file=sys.stderr)
    retries.append(name)
    return run_ngspice(name + "_retry", make_deck(RETRY_CEILING), wd, who)


def values(out):
    vals = {}
    for line in out.splitlines():
        m = VAL_RE.match(line.lower())
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def draws(out, prefix):
    """{(slice k, device, parameter): value} of every draw printed for instances prefix<k> ('xcore.xs')."""
    d = {}
    pre = re.compile(re.escape(prefix) + r"(\d+)$")
    for line in out.splitlines():
        m = DRAW_RE.match(line.strip().lower())
        if not m:
            continue
        mk = pre.match(m.group(1))
        if mk:
            d[(int(mk.group(1)), m.group(2), m.group(3))] = float(m.group(4))
    return d


def zero_crossings(x, y):
    """Every x where y changes sign, by linear interpolation, with the direction (+1 rising)."""
    s = np.sign(y)
    idx = np.flatnonzero((s[:-1] <= 0) & (s[1:] > 0) | (s[:-1] >= 0) & (s[1:] < 0))
    res = []
    for i in idx:
        if y[i] == y[i + 1]:
            continue
        f = y[i] / (y[i] - y[i + 1])
        res.append((x[i] + f * (x[i + 1] - x[i]), 1 if y[i + 1] > y[i] else -1))
    return res


def preamp_dc(path):
    """From the core's .dc sweep: each preamplifier's zero crossing zc_k (V of Vd), its gain g_k (dVo/dVd there, by
    a cubic through the four nearest points) and its output common mode there."""
    d = read_wrdata(path)
    vd = d.scale
    zc, g, cm = [], [], []
    for k in range(1, N + 1):
        vo = d[f"v(xcore.xs{k}.op1)"] - d[f"v(xcore.xs{k}.on1)"]
        vc = 0.5 * (d[f"v(xcore.xs{k}.op1)"] + d[f"v(xcore.xs{k}.on1)"])
        zx = [z for z, direc in zero_crossings(vd, vo) if direc > 0]
        if len(zx) != 1:
            raise ExtractError(f"preamp {k}: {len(zx)} rising zero crossings of its output over the sweep")
        i = int(np.searchsorted(vd, zx[0]))
        lo = max(0, min(i - 2, vd.size - 4))
        p = np.polyfit(vd[lo:lo + 4] - zx[0], vo[lo:lo + 4], 3)
        root = [r.real for r in np.roots(p) if abs(r.imag) < 1e-12 and abs(r.real) < 2 * decks.DC_STEP]
        if not root:
            raise ExtractError(f"preamp {k}: no root of the cubic near the crossing")
        z = zx[0] + min(root, key=abs)
        zc.append(z)
        g.append(float(np.polyval(np.polyder(p), z - zx[0])))
        cm.append(float(np.interp(z, vd, vc)))
    return np.array(zc), np.array(g), np.array(cm)


def wake_tau(path, v_final):
    """The ladder's wake with the clock stopped: v_final from the operating point with PD low; returns (tau1, e0,
    t_fit): the slowest mode's time constant from a straight-line fit of log(max over taps |v - v_final|) over the
    last half of the run, and the largest tap error at PD's fall."""
    d = read_wrdata(path)
    t = d.scale
    err = np.zeros_like(t)
    for j, vf in zip(decks.TAPS, v_final):
        err = np.maximum(err, np.abs(d[f"v(xcore.tap{j})"] - vf))
    e0 = float(np.interp(decks.T_WAKE_PD, t, err))
    sel = (t > 0.5 * decks.T_WAKE_STOP) & (err > 1e-5)
    if np.count_nonzero(sel) < 5:
        raise ExtractError("wake: too few points to fit the taps' settling (the error is under 10 uV)")
    slope, _ = np.polyfit(t[sel], np.log(err[sel]), 1)
    if slope >= 0:
        raise ExtractError("wake: the taps' error does not decay over the last half of the run")
    return -1.0 / slope, e0, float(t[sel][0])


def ramp_delays(path, zc):
    """From the fast ramps: the input network's delay tau_in (source Vd to pin Vd, mean over the ramps' middles) and,
    for each comparator and each ramp, the delay from the pin Vd crossing zc_k to its preamplifier's output crossing
    zero.  Returns tau_in and delays[k][r] for ramp r of decks.ramp_segments()."""
    d = read_wrdata(path)
    t = d.scale
    vs = d["v(inps)"] - d["v(inns)"]
    vp = d["v(inp)"] - d["v(inn)"]
    segs, _ = decks.ramp_segments()
    lags = []
    delays = np.zeros((N, len(segs)))
    for r, (t0, t1, v0, v1, s) in enumerate(segs):
        # input network: at the ramp's middle, the time the pin reaches the source's value
        tm = 0.5 * (t0 + t1)
        sel = (t >= t0) & (t <= t1 + decks.T_HOLD)
        vm = float(np.interp(tm, t, vs))
        cross = [x for x, _ in zero_crossings(t[sel], vp[sel] - vm)]
        if len(cross) != 1:
            raise ExtractError(f"ramp {r}: the pin voltage crosses the source's mid value {len(cross)} times")
        lags.append(cross[0] - tm)
        for k in range(1, N + 1):
            vo = d[f"v(xcore.xs{k}.op1)"] - d[f"v(xcore.xs{k}.on1)"]
            cz = [x for x, direc in zero_crossings(t[sel], vo[sel]) if direc == (1 if s > 0 else -1)]
            cp = [x for x, _ in zero_crossings(t[sel], vp[sel] - zc[k - 1])]
            if len(cz) != 1 or len(cp) != 1:
                raise ExtractError(f"ramp {r}, comparator {k}: {len(cz)} output and {len(cp)} input crossings")
            delays[k - 1, r] = cz[0] - cp[0]
    return float(np.mean(lags)), delays
