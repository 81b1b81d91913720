#!/usr/bin/env python3
"""skew: the clock skew among the fifteen latches of the drawn, extracted core (row clk_skew; signoff/gf_core.toml).

A command bench: signoff runs it from the project's root once per corner, with SIGNOFF_DIR (work folder),
SIGNOFF_HEADER (the corner's models, .temp and params), SIGNOFF_NETLIST (gf_core extracted by Magic with resistance,
parasitics = "rc": the CLKI spine is split into RC nodes, so the latches' gates see the line's delay) and SIGNOFF_VDD.
One ngspice run; a run that fails, a node that can't be found or an edge that is not seen ends the bench with an error
(exit 1), never a zero.

Where the clock is read: in the extraction every device is renumbered, but its nodes keep the slice's prefix. Slice
k's latch tail M0 (ip/gf_latch.spice: XM0 T CLK VSS, ng=2) is each NMOS whose drain or source is xs<k>_xl_t (or one of
its RC pieces xs<k>_xl_t__*), whose other terminal is VSS and whose gate is a piece of the clock net (clki*). Its two
fingers give two gate nodes; the latch's crossing is their mean (they drive the one tail together), and the
difference between the two is printed too. A slice with no such finger fails the bench.

The core is driven as the converter's benches drive it (benches/gf_fixture.inc): VDD, VREFP and VREFN from the
corner, IREF 50 uA from a source that cannot rise above VDD, INP and INN at vcm through 100 ohm each, PD low
throughout, CLK at 250 MHz, 0 to vdd with 50 ps edges. The transient starts from the operating point with CLK low
and PD low, where the bias is already settled (no wake); the figure is read on rising edge 3 (about 9 ns), after
two whole cycles have put every latch and SR through a decision and a reset. T1..T15 drive nothing (the back end's
d_cosim inputs load them with no capacitance either).

Step ceiling: 5 ps over the whole run (10 ns): the gate nodes rise in about 100 ps, so a crossing is interpolated
between points at most 5 ps apart; the simulator takes shorter steps on the edges anyway.

Figures (stdout, 'name = value'):
  clk_skew_ps         latest minus earliest of the fifteen latches' CLK crossings (vdd/2, rising edge 3)
  delay<k>_ps         CLK pin (vdd/2) to slice k's tail gate (vdd/2), mean of its two fingers, k = 1..15
  finger_spread_ps    the largest difference between the two fingers of one tail
  late_slice          the slice whose crossing is latest; early_slice the earliest
"""

import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError  # noqa: E402
from measure.wake import first_crossing  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

N = 15
T_CLK = 4e-9
T_E1 = 1e-9                 # rising edge 1 of CLK crosses vdd/2 here; edge m at T_E1 + (m - 1) T_CLK
EDGE = 3                    # the edge the figure is read on
T_STOP = T_E1 + (EDGE - 1) * T_CLK + 1e-9
TMAX = "5p"


def subckt_lines(path, name):
    """The device lines of .subckt NAME in an extracted netlist, continuation lines joined."""
    lines, inside = [], False
    with open(path) as f:
        for raw in f:
            s = raw.rstrip("\n")
            low = s.strip().lower()
            if low.startswith(".subckt"):
                inside = low.split()[1] == name.lower()
                continue
            if low.startswith(".ends"):
                inside = False
                continue
            if not inside or not low or low.startswith("*"):
                continue
            if low.startswith("+") and lines:
                lines[-1] += " " + s.strip()[1:]
            else:
                lines.append(s.strip())
    if not lines:
        raise RuntimeError(f"{path}: no .subckt {name} (or an empty one)")
    return lines


def tail_gates(lines):
    """{k: [gate node, ...]} of slice k's latch tail fingers (see the module's docstring)."""
    gates = {k: [] for k in range(1, N + 1)}
    for ln in lines:
        p = ln.split()
        if len(p) < 5 or not p[0].lower().startswith("x") or not any(t.endswith("nmos") for t in p[5:7]):
            continue
        d, g, s = (x.lower() for x in p[1:4])
        if not g.startswith("clki"):
            continue
        for k in range(1, N + 1):
            t = f"xs{k}_xl_t"
            for a, b in ((d, s), (s, d)):
                if (a == t or a.startswith(t + "__")) and b.startswith("vss"):
                    gates[k].append(g)
    missing = [k for k in gates if not gates[k]]
    if missing:
        raise RuntimeError(f"no clocked tail device found for slices {missing}")
    return gates


def deck(hdr, net, gates):
    nodes = [f"v(xcore.{g})" for k in range(1, N + 1) for g in gates[k]]
    save = "v(clk) " + " ".join(nodes)
    lines = [
        "* skew: clock skew among the fifteen latches of the extracted gf_core (benches/skew.py)",
        f".include {hdr}",
        f".include {net}",
        "VVDD   VDD   0 {vdd}",
        "VVREFP VREFP 0 {vrefp}",
        "VVREFN VREFN 0 {vrefn}",
        "VIRS   IRS   0 {vdd}",
        "BIREF  IRS IREF I = 50u * (1 - exp(-max(v(IRS) - v(IREF), 0) / 0.05))",
        "VCM    CM    0 {vcm}",
        "RSP CM INP 100",
        "RSN CM INN 100",
        "VPD    PD    0 0",
        f"VCLK   CLK   0 PULSE(0 {{vdd}} {T_E1 - 25e-12:.6e} 50p 50p 1.95n {T_CLK:.6e})",
        "XCORE VDD 0 INP INN VREFP VREFN IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 gf_core",
        f".save {save}",
        f".tran 1p {T_STOP:.6e} 0 {TMAX}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
    ]
    # wrdata takes a long line badly: the vectors go in a few at a time into one file each
    files = []
    vecs = ["v(clk)"] + nodes
    for i in range(0, len(vecs), 8):
        fn = f"skew{i // 8}.txt"
        lines.append(f"wrdata {fn} {' '.join(vecs[i:i + 8])}")
        files.append(fn)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def run(wd, text):
    with open(os.path.join(wd, "skew.sp"), "w") as f:
        f.write(text)
    log = os.path.join(wd, "skew.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", "skew.sp"], cwd=wd, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        out = f.read()
    bad = [b for b in ("simulation(s) aborted", "imestep too small", "no such vector") if b in out]
    if r.returncode != 0 or "\nError" in out or out.startswith("Error") or bad:
        raise RuntimeError(f"ngspice failed (exit {r.returncode}{', ' + bad[0] if bad else ''}); see {log}")


def main():
    wd = os.environ.get("SIGNOFF_DIR")
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (wd and hdr and net and vdd):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    vh = float(vdd) / 2
    t0 = time.time()
    try:
        gates = tail_gates(subckt_lines(net, "gf_core"))
        text, files = deck(hdr, net, gates)
        run(wd, text)
        data = {}
        t = None
        for fn in files:
            d = read_wrdata(os.path.join(wd, fn))
            for n in d.names:
                data[n.lower()] = d[n]
            if t is None:
                t = d.t
            elif d.t.size != t.size or np.max(np.abs(d.t - t)) > 0:
                raise MeasureError(f"{fn}: time points differ from the first file's")
        after = T_E1 + (EDGE - 1) * T_CLK - 0.5e-9
        t_clk = first_crossing(t, data["v(clk)"], vh, "rise", after=after)
        delay, spread = {}, 0.0
        for k in range(1, N + 1):
            tc = [first_crossing(t, data[f"v(xcore.{g})"], vh, "rise", after=t_clk) for g in gates[k]]
            if max(tc) - t_clk > 1e-9:
                raise MeasureError(f"slice {k}: its tail gate crosses {(max(tc) - t_clk) * 1e12:.0f} ps after CLK, "
                                   "not on this edge")
            delay[k] = float(np.mean(tc)) - t_clk
            spread = max(spread, max(tc) - min(tc))
    except (RuntimeError, MeasureError, OSError, KeyError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    late = max(delay, key=delay.get)
    early = min(delay, key=delay.get)
    for k in range(1, N + 1):
        print(f"delay{k}_ps = {delay[k] * 1e12:.3f}")
    print(f"finger_spread_ps = {spread * 1e12:.3f}")
    print(f"late_slice = {late}")
    print(f"early_slice = {early}")
    print(f"clk_skew_ps = {(delay[late] - delay[early]) * 1e12:.3f}")
    print(f"skew: corner {os.environ.get('SIGNOFF_CORNER', '?')}: {sum(len(v) for v in gates.values())} tail fingers, "
          f"{time.time() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
