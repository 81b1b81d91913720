#!/usr/bin/env python3
"""wake: the converter's wake from full power-down (rows wake_taps and wake_decode; benches.md, wake).

A command bench: signoff runs it from the project's root once per corner, with SIGNOFF_DIR (work
folder), SIGNOFF_HEADER (the corner's models, .temp, seed and params) and SIGNOFF_NETLIST (the leaf
cells).  Each case below is its own ngspice run (DR6); a run that fails, or a waveform that can't
be read, ends the bench with an error (exit 1), never a zero.

Runs, each with the whole gf_core and the back end in d_cosim, IREF on throughout (issue 4):
  final      operating point with PD low (CLK low): v_final of taps 9..23.
  cold_c1    cold wake, DC input at the centre of code 1  (Vd = -0.325 V): every tap capacitor
  cold_c8    ...                         code 8  (Vd = +0.025 V)    starts at 0 V (.ic), the bias
  cold_c14   ...                         code 14 (Vd = +0.325 V)    and all else from PD high.
  warm_c8    warm wake, code 8: the converter runs 3 cycles, sleeps 10 us (PD high, CLK stopped
             low), then wakes with the clock running.
In each wake PD falls 50 ps before a rising CLK edge (edge 1 of the back end's count; the earliest
READY, DR7), and the run goes on to the read instant of the 8th conversion after READY's rise.

Figures (stdout, 'name = value'):
  wake.tap_error_lsb  (only with the warm case, see main) worst over the runs of: max over taps 9..23 of |v - v_final|, and max over
                      comparators k of |e(8+k) - e(24-k)|, in LSB (50 mV), at READY's rise and at
                      the sampling edge of the first conversion READY flags valid (two rising edges
                      before READY's).  If READY never rises, the 24th rising edge after PD falls
                      stands for it (the spec's 96 ns), and the case's code errors say the rest.
  wake.code_errors    over the three inputs (cold runs) and the warm run: wrong codes in the first
                      8 conversions READY flags valid, plus 8 minus the conversions seen (a READY
                      that never rises scores 8 a run).
  wake.ready_ns       worst time from PD falling to READY rising (absent if READY never rose).
  also <case>_tap_error_lsb, <case>_code_errors, <case>_ready_ns for each case.
"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError  # noqa: E402
from measure.conversions import conversions  # noqa: E402
from measure.wake import crossings, value_at  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

LSB = 0.05
TAPS = list(range(9, 24))          # used taps
CASES = [  # name, start, Vd, expected code
    ("cold_c1", "cold", -0.325, 1),
    ("cold_c8", "cold", 0.025, 8),
    ("cold_c14", "cold", 0.325, 14),
    ("warm_c8", "warm", 0.025, 8),
]
T_CLK = 4e-9
T_SLEEP = 10e-6

COMMON = """\
.param iref = 50u
.model gf_backend_lib d_cosim simulation="{root}/build/rtl/gf_backend_cosim.so" delay=10p
.include {header}
.include {netlist}
.include {root}/benches/gf_backend.inc
.include {root}/ip/gf_slice.spice
.include {root}/ip/gf_core.spice
.include {root}/benches/gf_fixture.inc
VINP INPS 0 {{vcm + {vd}/2}}
VINN INNS 0 {{vcm - {vd}/2}}
"""

SAVE = ("v(CLK) v(PD) v(INP) v(INN) v(D3) v(D2) v(D1) v(D0) v(READY) "
        + " ".join(f"v(XCORE.TAP{j})" for j in TAPS))


def deck_final(hdr, net, vd):
    return (f"* wake: v_final, operating point with PD low\n"
            + COMMON.format(root=ROOT, header=hdr, netlist=net, vd=vd)
            + "VCLK CLK 0 0\nVPD PD 0 0\n.control\nop\n"
            + "".join(f'echo "tap{j} = $&v(XCORE.TAP{j})"\n' for j in TAPS)
            + ".endc\n.end\n")


def deck_wake(hdr, net, vd, start):
    """Rising edge m of the wake clock crosses vdd/2 at t_e1 + (m - 1) T_CLK; PD falls 50 ps before
    edge 1.  Cold: PD high from t = 0, taps held at 0 V by .ic during the operating point, edge 1 at
    5.025 ns.  Warm: PD low from t = 0 (the operating point is the running state), the clock runs
    three cycles, PD rises at 12.5 ns and CLK stops low; after T_SLEEP the clock restarts and edge 1
    comes 8 ns later."""
    n_cycles = 24 + 8 + 3   # READY at edge 24; 8 conversions read up to edge 32 + 1.9 ns
    lines = ["* wake: %s start, Vd = %g V" % (start, vd),
             COMMON.format(root=ROOT, header=hdr, netlist=net, vd=vd).rstrip()]
    if start == "cold":
        t_e1 = 5.025e-9
        lines += [f"VCLK CLK 0 PULSE(0 {{vdd}} {t_e1 - 25e-12:.6e} 50p 50p 1.95n 4n)",
                  f"VPD PD 0 PWL(0 {{vdd}} {t_e1 - 75e-12:.6e} {{vdd}} {t_e1 - 25e-12:.6e} 0)",
                  ".ic " + " ".join(f"v(XCORE.TAP{j})=0" for j in range(9, 25))]
        tmax = "50p"
    else:
        t_wake = 12.5e-9 + T_SLEEP
        t_e1 = t_wake + 8.025e-9
        # two series pulse sources: three cycles at the start, then the wake clock
        lines += ["VCLK1 CLK CK1 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n 3)",
                  f"VCLK2 CK1 0 PULSE(0 {{vdd}} {t_e1 - 25e-12 - 4e-9:.6e} 50p 50p 1.95n 4n)",
                  f"VPD PD 0 PWL(0 0 12.475n 0 12.525n {{vdd}} {t_e1 - 75e-12:.6e} {{vdd}} "
                  f"{t_e1 - 25e-12:.6e} 0)"]
        tmax = "0"     # long sleep: let the step grow; the edges are breakpoints of the sources
    t_stop = t_e1 + n_cycles * T_CLK
    lines += [f".save {SAVE}",
              f".tran 5p {t_stop:.6e} 0 {tmax}" if tmax != "0" else f".tran 5p {t_stop:.6e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata wake.txt {SAVE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_e1


def run(name, text, wd):
    path = os.path.join(wd, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(wd, name + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=wd, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        out = f.read()
    if r.returncode != 0 or "\nError" in out or out.startswith("Error"):
        raise RuntimeError(f"ngspice failed on {name} (exit {r.returncode}); see {log}")
    return out


def parse_final(out):
    vf = {}
    for line in out.splitlines():
        p = line.split("=")
        if len(p) == 2 and p[0].strip().startswith("tap"):
            vf[int(p[0].strip()[3:])] = float(p[1])
    missing = [j for j in TAPS if j not in vf]
    if missing:
        raise RuntimeError(f"final operating point: no value for taps {missing}")
    return vf


def tap_error(d, vf, t_at):
    err = {j: value_at(d.t, d[f"v(xcore.tap{j})"], t_at) - vf[j] for j in TAPS}
    single = max(abs(e) for e in err.values())
    pair = max(abs(err[8 + k] - err[24 - k]) for k in range(1, 16))
    return max(single, pair) / LSB


def judge(d, vdd, t_e1, code_exp):
    edges = crossings(d.t, d["v(clk)"], vdd / 2, "rise")
    e_wake = edges[edges > t_e1 - 1e-9]
    if e_wake.size < 24:
        raise MeasureError(f"only {e_wake.size} rising edges after the wake, 24 needed")
    pdf = crossings(d.t, d["v(pd)"], vdd / 2, "fall")
    pdf = pdf[pdf > t_e1 - 1e-9]
    if pdf.size != 1:
        raise MeasureError(f"{pdf.size} falls of PD in the wake, one expected")
    rdy = crossings(d.t, d["v(ready)"], vdd / 2, "rise")
    rdy = rdy[rdy > pdf[0]]
    if rdy.size:
        t_r = rdy[0]
        i_edge = int(np.searchsorted(e_wake, t_r)) - 1      # READY's rising edge
        ready_ns = (t_r - pdf[0]) * 1e9
    else:
        i_edge = 23
        t_r = e_wake[i_edge]
        ready_ns = None
    if i_edge < 2:
        raise MeasureError(f"READY rose {t_r:.4g} s, before the third edge of the wake")
    t_s = e_wake[i_edge - 2]
    te = max(tap_error(d, vf_g, t_r), tap_error(d, vf_g, t_s))
    c = conversions(d.t, d["v(clk)"], [d["v(d3)"], d["v(d2)"], d["v(d1)"], d["v(d0)"]],
                    d["v(ready)"], d["v(inp)"] - d["v(inn)"], vdd)
    idx = np.flatnonzero(c["ready"] & (c["t_sample"] > t_e1 - 1e-9))[:8]
    wrong = int(np.sum(c["code"][idx] != code_exp))
    return te, wrong + (8 - idx.size), ready_ns


vf_g = None


def main():
    global vf_g
    wd = os.environ.get("SIGNOFF_DIR")
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (wd and hdr and net and vdd):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    vdd = float(vdd)
    # The warm case (10 us of sleep) ran past 40 minutes of ngspice in the issue 2 run, so it runs only when
    # asked (`python3 benches/wake.py warm_c8`, or WAKE_WARM=1); without it tap_error_lsb is not printed, only
    # cold_tap_error_lsb, and the wake_taps row stays open on signoff/pending.
    only = sys.argv[1:]
    warm = os.environ.get("WAKE_WARM") == "1" or "warm_c8" in only
    try:
        vf_g = parse_final(run("final", deck_final(hdr, net, 0.025), wd))
        worst_te, errors, worst_rdy = 0.0, 0, None
        for name, start, vd, code in CASES:
            if only and name not in only:
                continue
            if start == "warm" and not warm:
                continue
            text, t_e1 = deck_wake(hdr, net, vd, start)
            run(name, text, wd)
            os.replace(os.path.join(wd, "wake.txt"), os.path.join(wd, name + ".txt"))
            d = read_wrdata(os.path.join(wd, name + ".txt"))
            te, ce, rn = judge(d, vdd, t_e1, code)
            print(f"{name}_tap_error_lsb = {te:.4f}")
            print(f"{name}_code_errors = {ce}")
            if rn is not None:
                print(f"{name}_ready_ns = {rn:.3f}")
                worst_rdy = rn if worst_rdy is None else max(worst_rdy, rn)
            else:
                print(f"{name}: READY never rose", file=sys.stderr)
            worst_te = max(worst_te, te)
            errors += ce
            sys.stdout.flush()
    except (RuntimeError, MeasureError, OSError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    if warm:
        print(f"tap_error_lsb = {worst_te:.4f}")
    else:
        print(f"cold_tap_error_lsb = {worst_te:.4f}")
        print("wake: the warm case was not run, so tap_error_lsb is not given", file=sys.stderr)
    print(f"code_errors = {errors}")
    if worst_rdy is not None:
        print(f"ready_ns = {worst_rdy:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
