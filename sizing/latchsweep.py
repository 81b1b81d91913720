#!/usr/bin/env python3
"""Delay, offset, power and power-down tables of gf_latch + gf_sr at the three locked corners.

Runs ngspice (batch, one thread a run, at most --jobs runs at once) on decks made from
sizing/latchsweep.sp with ip/gf_latch.spice and ip/gf_sr.spice, and writes:

  <out>/latch_delay_<corner>.csv  per differential input vd = +-0.1 .. 100 mV:
      t_latch_ps  CLK rise (50 % of vdd) to the winning latch output (OP for vd > 0,
                  ON for vd < 0) crossing 50 %  (the "decision");
      t_sr_ps     that crossing to Q crossing 50 % (Q rises for vd > 0, falls for vd < 0);
      t_clkq_ps   CLK rise to Q;  lose_mv  peak of the losing latch output;
      kick_cm_mv, kick_dm_mv  peak common-mode and differential disturbance at the latch
                  input behind 5 kOhm during the decision cycle (the preamp's output impedance).
      Each run first sets Q the other way with a -50 mV (or +50 mV) cycle, then decides vd.
  <out>/latch_offset.csv  input-referred offset of gf_latch (+ gf_sr load) for --seeds fixed
      seeds at each corner, kit mismatch sections mos_*_mismatch, .option seed = 1..N;
      bisection of vd to 20 uV, one decision per run from the reset state.
  <out>/latch_summary.csv  per corner: offset mean and sigma over the seeds, CLK->Q at 3 mV,
      supply current (vdd) averaged over 8 cycles with vd alternating +-3 mV (Q toggling every
      cycle, worst case) and with vd fixed at +3 mV, the charge the CLK pin draws (as a current
      at 250 MHz, for gf_clkbuf), and the PD leakage of latch + SR from a transient (PD high,
      CLK low, inputs at 0.8 V and at vdd), and whether Q fell to 0 on entering PD.

Usage:  python3 sizing/latchsweep.py --out sizing/tables [--seeds 20] [--jobs 2]
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from corners import CORNERS, lib_lines, prepare_rundir, ngspice_env  # noqa: E402

VD_MV = [0.1, 0.3, 1, 3, 10, 30, 100]
T = 4e-9            # 250 MHz
EDGE = 50e-12
T0 = 1e-9           # first CLK rise


def clk_pulse(vdd, n=None):
    return f"pulse(0 {vdd} {T0} {EDGE} {EDGE} {T/2 - EDGE} {T})"


def pwl_cycles(values):
    """vd per cycle k (decision at CLK rise k), changed 1 ns before each rise (CLK low)."""
    pts = [f"0 {values[0]:.6g}"]
    for k in range(1, len(values)):
        t = T0 + k * T - 1e-9
        pts += [f"{t:.6g} {values[k-1]:.6g}", f"{t + 0.1e-9:.6g} {values[k]:.6g}"]
    return "pwl(" + " ".join(pts) + ")"


class Runner:
    def __init__(self, rundir):
        self.rundir = prepare_rundir(rundir)
        self.n = 0
        self.lock = threading.Lock()

    def run(self, corner, mode, control, dm, pd="0", seed=None, clk=None):
        c = CORNERS[corner]
        with self.lock:
            self.n += 1
            tag = f"r{self.n}"
        with open(os.path.join(HERE, "latchsweep.sp")) as f:
            tpl = f.read()
        out = os.path.join(self.rundir, tag + ".txt")
        deck = tpl.format(corner=corner, mode=mode, libs=lib_lines(corner, seed is not None),
                          seedline=f".option seed={seed}" if seed is not None else "",
                          ip=os.path.join(ROOT, "ip"), vdd=c["vdd"],
                          clk=clk or clk_pulse(c["vdd"]), pd=pd, dm=dm,
                          control=control.replace("OUT", out))
        path = os.path.join(self.rundir, tag + ".sp")
        with open(path, "w") as f:
            f.write(deck)
        p = subprocess.run(["ngspice", "-b", path], cwd=self.rundir, env=ngspice_env(),
                           capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError(f"{path}: ngspice failed\n{p.stdout[-1500:]}{p.stderr[-1500:]}")
        return p.stdout, out


def load(out):
    """wrdata with wr_singlescale and wr_vecnames: dict of columns."""
    with open(out) as f:
        names = f.readline().split()
    d = np.loadtxt(out, skiprows=1)
    return {n: d[:, i] for i, n in enumerate(names)}


def cross(t, y, level, after, rising):
    s = (y > level) if rising else (y < level)
    idx = np.nonzero((t > after) & s)[0]
    if len(idx) == 0:
        return np.nan
    i = idx[0]
    if i == 0:
        return t[0]
    return t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1])


def delay_row(r, corner, vd):
    vdd = CORNERS[corner]["vdd"]
    ctl = ("tran 1p {t}\nset wr_singlescale\nset wr_vecnames\n"
           "wrdata OUT v(clk) v(op) v(on) v(q) v(inp) v(inn)").format(t=T0 + 1.9 * T)
    pre = -np.sign(vd) * 50e-3
    _, out = r.run(corner, f"delay vd={vd*1e3:g} mV", ctl, pwl_cycles([pre, vd]))
    d = load(out)
    t = d["time"]
    t1 = T0 + T                                     # decision cycle's CLK rise
    tc = cross(t, d["v(clk)"], vdd / 2, t1 - 0.1e-9, True)
    win, lose = (d["v(op)"], d["v(on)"]) if vd > 0 else (d["v(on)"], d["v(op)"])
    td = cross(t, win, vdd / 2, t1, True)
    tq = cross(t, d["v(q)"], vdd / 2, t1, vd > 0)
    w = (t > t1) & (t < t1 + T / 2)
    cm = (d["v(inp)"] + d["v(inn)"]) / 2 - 0.8
    dm = d["v(inp)"] - d["v(inn)"] - vd
    return [vd * 1e3, (td - tc) * 1e12, (tq - td) * 1e12, (tq - tc) * 1e12,
            lose[w].max() * 1e3, np.abs(cm[w]).max() * 1e3, np.abs(dm[w]).max() * 1e3]


def decide(r, corner, vd, seed):
    ctl = ("tran 5p 2.2n\n"
           "print v(op)[length(v(op))-1]-v(on)[length(v(on))-1]")
    so, _ = r.run(corner, "offset", ctl, f"dc {vd:.9g}", seed=seed,
                  clk=f"pulse(0 {CORNERS[corner]['vdd']} 0.3n {EDGE} {EDGE} 10n 20n)")
    m = re.findall(r"=\s*([-+0-9.eE]+)\s*$", so, re.M)
    return float(m[-1])


def offset(r, corner, seed, lo=-0.04, hi=0.04, res=2e-5):
    """vd at which the decision flips (OP wins above it)."""
    if decide(r, corner, lo, seed) > 0 or decide(r, corner, hi, seed) < 0:
        return np.nan
    while hi - lo > res:
        mid = (lo + hi) / 2
        if decide(r, corner, mid, seed) > 0:
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


def power(r, corner, vds):
    vdd = CORNERS[corner]["vdd"]
    n = len(vds)
    ctl = (f"tran 2p {T0 + n * T}\n"
           f"meas tran qdd integ i(vdd) from={T0 + 2 * T} to={T0 + n * T}\n"
           f"meas tran qclk integ i(vclk) from={T0 + 2 * T - 10e-12} to={T0 + 2 * T + T / 2 - 10e-12}")
    so, _ = r.run(corner, "power", ctl, pwl_cycles(vds))
    q = {k: float(v) for k, v in re.findall(r"^(qdd|qclk)\s*=\s*([-+0-9.eE]+)", so, re.M)}
    span = (n - 2) * T
    return -q["qdd"] / span, -q["qclk"] / T          # CLK: charge of one rising half-cycle


def pd_leak(r, corner, vin_mode):
    """PD rises at 6 ns with Q = 1 and CLK stopped low; leakage averaged over 1.5..2 us, after the
    tail node has charged to its leakage balance (it takes about a microsecond at ss_cold)."""
    vdd = CORNERS[corner]["vdd"]
    clk = f"pwl(0 0 {T0} 0 {T0 + EDGE} {vdd} {T0 + T/2} {vdd} {T0 + T/2 + EDGE} 0)"
    pd = f"pwl(0 0 6n 0 6.05n {vdd})"
    dm = "dc 50m" if vin_mode == "vcm" else "dc 0"
    ctl = ("tran 10p 2u 0 1n\n"
           "meas tran ileak avg i(vdd) from=1.5u to=2u\n"
           "meas tran q_before find v(q) at=5.5n\n"
           "meas tran q_pd find v(q) at=2u")
    so, _ = r.run(corner, f"pd leakage inputs {vin_mode}", ctl, dm, pd=pd, clk=clk)
    v = {k: float(x) for k, x in re.findall(r"^(ileak|q_before|q_pd)\s*=\s*([-+0-9.eE]+)", so, re.M)}
    return -v["ileak"], v["q_before"], v["q_pd"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.path.join(HERE, "tables"))
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    cmd = f"python3 sizing/latchsweep.py --out sizing/tables --seeds {a.seeds}"
    r = Runner(os.path.abspath(a.rundir) if a.rundir else tempfile.mkdtemp(prefix="latchsweep_"))
    corners = a.corners.split(",")
    jobs = max(1, min(a.jobs, 2))
    vds = [-v * 1e-3 for v in VD_MV[::-1]] + [v * 1e-3 for v in VD_MV]
    summary = {}
    offs_rows = []
    with ThreadPoolExecutor(jobs) as ex:
        for corner in corners:
            rows = list(ex.map(lambda v: delay_row(r, corner, v), vds))
            c = CORNERS[corner]
            with open(os.path.join(a.out, f"latch_delay_{corner}.csv"), "w") as f:
                f.write(f"# generated by sizing/latchsweep.py ({cmd}); do not edit. ip/gf_latch.spice + "
                        f"ip/gf_sr.spice, corner {corner} ({c['mos']}, {c['vdd']} V, {c['temp']} C), "
                        "no mismatch; input vcm 0.8 V behind 5 kOhm and 10 fF per leg; Q load 5 fF; "
                        "CLK 250 MHz 50 ps edges; times from 50 % crossings\n")
                f.write("vd_mv,t_latch_ps,t_sr_ps,t_clkq_ps,lose_mv,kick_cm_mv,kick_dm_mv\n")
                for row in rows:
                    f.write(",".join(f"{x:.4g}" for x in row) + "\n")
            row3 = [x for x in rows if abs(x[0] - 3) < 1e-9][0]
            rowm3 = [x for x in rows if abs(x[0] + 3) < 1e-9][0]
            seeds = list(range(1, a.seeds + 1))
            vos = list(ex.map(lambda s: offset(r, corner, s), seeds))
            offs_rows += [(corner, s, v) for s, v in zip(seeds, vos)]
            i_tog, q_clk = power(r, corner, [3e-3 * (-1) ** k for k in range(10)])
            i_fix, _ = power(r, corner, [3e-3] * 10)
            leaks = list(ex.map(lambda m: pd_leak(r, corner, m), ["vcm", "vdd"]))
            v = np.array(vos) * 1e3
            summary[corner] = dict(
                n_seeds=len(v), vos_mean_mv=np.nanmean(v), vos_sigma_mv=np.nanstd(v, ddof=1),
                vos_maxabs_mv=np.nanmax(np.abs(v)),
                t_latch_3mv_ps=max(row3[1], rowm3[1]), t_sr_3mv_ps=max(row3[2], rowm3[2]),
                t_clkq_3mv_ps=max(row3[3], rowm3[3]),
                i_vdd_toggle_ua=i_tog * 1e6, i_vdd_fixed_ua=i_fix * 1e6, i_clk_ua=q_clk * 1e6,
                pd_leak_vcm_na=leaks[0][0] * 1e9, pd_leak_vdd_na=leaks[1][0] * 1e9,
                q_before_pd_v=leaks[0][1], q_in_pd_v=max(leaks[0][2], leaks[1][2]))
            print(corner, {k: round(float(x), 3) for k, x in summary[corner].items()}, flush=True)
    with open(os.path.join(a.out, "latch_offset.csv"), "w") as f:
        f.write(f"# generated by sizing/latchsweep.py ({cmd}); do not edit. Input-referred offset of "
                "gf_latch loaded by gf_sr, kit mismatch sections mos_<corner>_mismatch, .option seed=N "
                "(same netlist, so the same seed gives the same draw at every corner), bisection to 20 uV\n")
        f.write("corner,seed,vos_mv\n")
        for corner, s, vv in offs_rows:
            f.write(f"{corner},{s},{vv * 1e3:.4g}\n")
    keys = list(next(iter(summary.values())).keys())
    with open(os.path.join(a.out, "latch_summary.csv"), "w") as f:
        f.write(f"# generated by sizing/latchsweep.py ({cmd}); do not edit. Per corner: offset over "
                "the seeds of latch_offset.csv; delays at |vd| = 3 mV (worse sign) from latch_delay_*.csv; "
                "vdd current over 8 cycles at 250 MHz, vd alternating +-3 mV (toggle) or fixed +3 mV; "
                "i_clk = charge drawn from the CLK pin in one rising half-cycle x 250 MHz (for gf_clkbuf's budget); PD leakage of latch + SR with PD high, "
                "CLK low, inputs at 0.8 V or at vdd; q_in_pd_v = Q after PD rose with Q = 1\n")
        f.write("corner," + ",".join(keys) + "\n")
        for corner, s in summary.items():
            f.write(corner + "," + ",".join(f"{float(s[k]):.4g}" for k in keys) + "\n")


if __name__ == "__main__":
    main()
