#!/usr/bin/env python3
"""wake: the converter's wake from full power-down (rows wake_taps and wake_decode; benches.md, wake).

A command bench: signoff runs it from the project's root once per corner, with SIGNOFF_DIR (work
folder), SIGNOFF_HEADER (the corner's models, .temp, seed and params), SIGNOFF_NETLIST (the leaf
cells) and SIGNOFF_VDD.  Each case is its own ngspice run (the warm case a chain of three), in its
own folder SIGNOFF_DIR/<case>; the four cases run at once, four ngspice processes of one thread
each (the operating point 'final' runs first, in SIGNOFF_DIR).  A run that fails, or a waveform
that can't be read, ends the bench with an error (exit 1), never a zero.

Runs, each with the whole gf_core and the back end in d_cosim, IREF on throughout:
  final      operating point with PD low (CLK low): v_final of taps 9..23.
  cold_c1    cold wake, DC input at the centre of code 1  (Vd = -0.325 V): every tap capacitor
  cold_c8    ...                         code 8  (Vd = +0.025 V)    starts at 0 V (.ic), the bias
  cold_c14   ...                         code 14 (Vd = +0.325 V)    and all else from PD high.
  warm_c8    warm wake, code 8, after 10 us of sleep, in three segments, each its own run:
    warm_c8_run    from the operating point with PD low, the converter runs 3 cycles, PD rises at
                   12.5 ns and CLK stops low; to 40 ns.
    warm_c8_sleep  the sleep, PD high and CLK low throughout, from the state at the end of _run.
    warm_c8        the wake, from the state at the end of _sleep, timed as the cold cases.
    A segment starts from the previous one's last node voltages: every node of the netlist (not
    those held by a source or a bridge) gets an .ic, so its operating point is that state; each
    boundary lies in the sleep, where nothing moves faster than the leakage.  The sleep lasts
    10 us from PD's rise (12.5 ns into _run) to PD's fall (4.975 ns into the wake).
In each wake PD falls 50 ps before a rising CLK edge (edge 1 of the back end's count; the earliest
READY), and the run goes on to the read instant of the 8th conversion after READY's rise. A wake run
whose READY is still low 0.5 ns after edge 25 (a cycle late) stops there: the case is judged on what
ran, and scores as a READY that never rises (8 conversions missing; the tap error at edge 24). Under
the planted fault ready_held_low a case then costs 25 cycles instead of 35 (wake fault rerun at tt:
594 against 811 CPU-s, the same figures: design notes, "CI cost").

Step ceilings (every transient has its TMAX): 50 ps while the clock runs (the wake runs and
warm_c8_run), 20 ns in warm_c8_sleep, where PD is high and CLK is stopped.  Checks at tt (schematic,
no mismatch): cold_c8 with a 20 ps ceiling (--tmax-active 20p) against 50 ps: taps within 0.018 mV
over the wake, READY's rise within 0.01 ps, the same figures (0.0057 LSB, 0 errors, 92.095 and
92.096 ns), 91 s against 73 s; and the segmented warm case against one run at 50 ps, on a 300 ns
sleep (--sleep 300n [--continuous] warm_c8): taps within 2 uV, 0.0060 LSB and 0 errors in both.
The sleep's 20 ns ceiling against the former 2 ns (extracted slice, seed of the unsampled row; the
sleep deck run again with only its TMAX changed): at the end of the 10 us sleep the taps within
0.35 uV (tt) and 16 nV (ff_hot), every node within 18 uV (tt) and 0.32 mV (ff_hot, xbi.na, a bias
node parked by PD); the warm wake from that state at ff_hot: 0.007933 against 0.007932 LSB, 0
errors in both, READY 92.092 against 92.098 ns; the sleep in 11 s against 72 to 79 s.

Figures (stdout, 'name = value'):
  tap_error_lsb   worst over the four cases of: max over taps 9..23 of |v - v_final|, and max over
                  comparators k of |e(8+k) - e(24-k)|, in LSB (50 mV), at READY's rise and at the
                  sampling edge of the first conversion READY flags valid (two rising edges before
                  READY's).  If READY never rises, the 24th rising edge after PD falls stands for
                  it (the spec's 96 ns), and the case's code errors say the rest.
  code_errors     over the four cases: wrong codes in the first 8 conversions READY flags valid,
                  plus 8 minus the conversions seen (a READY that never rises scores 8 a case).
  ready_ns        worst time from PD falling to READY rising (absent if READY never rose).
  <case>_tap_error_lsb, <case>_code_errors, <case>_ready_ns for each case.
The three totals are printed only when all four cases ran (the bench); a run of some cases
(`python3 benches/wake.py cold_c8`) prints those cases' figures alone.

Check options (not used by signoff): --tmax-active T (ceiling while the clock runs), --sleep T
(sleep length), --continuous (the warm case as one run at the active ceiling, to check the
segments against it on a short sleep).
"""

import argparse
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError  # noqa: E402
from measure.conversions import conversions  # noqa: E402
from measure.wake import crossings, value_at  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model.decks import FIXTURE  # noqa: E402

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
TMAX_ACTIVE = "50p"   # step ceiling while the clock runs
TMAX_SLEEP = "20n"    # step ceiling while PD is high and CLK is stopped (2 ns before: the same state within 0.35 uV on the taps)
T_E1 = 5.025e-9       # rising edge 1 of a wake run crosses vdd/2 here; PD falls 50 ps before
T_PD_RISE = 12.5e-9   # warm_c8_run: PD rises (mid-point) here
T_RUN_END = 40e-9     # warm_c8_run ends here, 27.5 ns into the sleep
N_CYCLES = 24 + 8 + 3  # READY at edge 24; 8 conversions read up to edge 32 + 1.9 ns
# READY rises just after edge 24 (92.1 ns after PD's fall). A wake run whose READY is still low 0.5 ns after edge 25
# has missed its edge by a cycle: the run stops there (ngspice's stop, both conditions at once), and the case is
# judged on what ran: the tap error at edge 24 and 8 conversions missing, as for a READY that never rises in a full
# run. A run whose READY rose in time never meets the condition and runs to its end unchanged.
T_MISS = 24 * T_CLK + 0.5e-9      # after edge 1 (T_E1): edge 25 is at T_E1 + 24 T_CLK
# nodes held by a source or a bridge: no .ic
HELD = {"vdd", "vrefp", "vrefn", "irs", "clk", "pd", "inps", "inns", "d0", "d1", "d2", "d3", "ready"}

# the fixture of every whole-converter bench (model/decks.py: the same files in the same order), and a DC input
COMMON = FIXTURE + """\
VINP INPS 0 {{vcm + {vd}/2}}
VINN INNS 0 {{vcm - {vd}/2}}
"""

SAVE = ("v(CLK) v(PD) v(INP) v(INN) v(D3) v(D2) v(D1) v(D0) v(READY) "
        + " ".join(f"v(XCORE.TAP{j})" for j in TAPS))


def seconds(s):
    """'50p' -> 5e-11 (SPICE suffixes f p n u m)."""
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    s = s.strip().lower()
    if s and s[-1] in mult:
        return float(s[:-1]) * mult[s[-1]]
    return float(s)


def common(hdr, net, vd):
    return COMMON.format(root=ROOT, header=hdr, netlist=net, vd=vd).rstrip()


def deck_final(hdr, net, vd):
    return (f"* wake: v_final, operating point with PD low\n"
            + common(hdr, net, vd)
            + "\nVCLK CLK 0 0\nVPD PD 0 0\n.control\nop\n"
            + "".join(f'echo "tap{j} = $&v(XCORE.TAP{j})"\n' for j in TAPS)
            + ".endc\n.end\n")


def ic_lines(state):
    """.ic lines (a few nodes a line) for a dict node -> volts, after an .options line that selects the
    Sparse 1.3 solver for this deck: KLU (the configuration's solver) cannot place an .ic on a node that
    has no matrix element of its own ("KLU mode cannot create a new element") and the run aborts."""
    items = [f"v({n})={v:.9g}" for n, v in sorted(state.items())]
    return (["* every node restored: Sparse 1.3, not KLU (see ic_lines in benches/wake.py)", ".options sparse"]
            + [".ic " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)])


def deck_wake(hdr, net, vd, title, ic, tmax, t_stop=None):
    """The wake: PD high from t = 0 and falls 50 ps before rising edge 1 (T_E1); the clock's first
    rising edge is edge 1.  ic: the .ic lines of the start (cold: taps at 0 V; warm: the state at the
    end of the sleep).  Rising edge m crosses vdd/2 at T_E1 + (m - 1) T_CLK."""
    t_stop = t_stop if t_stop is not None else T_E1 + N_CYCLES * T_CLK
    lines = [f"* wake: {title}, Vd = {vd:g} V", common(hdr, net, vd),
             f"VCLK CLK 0 PULSE(0 {{vdd}} {T_E1 - 25e-12:.6e} 50p 50p 1.95n 4n)",
             f"VPD PD 0 PWL(0 {{vdd}} {T_E1 - 75e-12:.6e} {{vdd}} {T_E1 - 25e-12:.6e} 0)"]
    lines += ic
    lines += [f".save {SAVE}", f".tran 5p {t_stop:.6e} 0 {tmax}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"stop when time > {T_E1 + T_MISS:.6e} when v(ready) < 0.3", "run",
              f"wrdata wake.txt {SAVE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_segment(hdr, net, vd, title, sources, ic, tstep, t_stop, tmax):
    """A segment of the warm case whose only product is its last state: every node saved, output
    interpolated on the TSTEP grid (.options interp; the steps themselves are not changed), all
    written to state.txt."""
    lines = [f"* wake: {title}, Vd = {vd:g} V", common(hdr, net, vd)] + sources + ic
    lines += [".options interp", ".save all", f".tran {tstep} {t_stop:.6e} 0 {tmax}",
              ".control", "set wr_vecnames", "run", "wrdata state.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_warm_run(hdr, net, vd, tmax, t_stop, continuous_wake=None):
    """From the operating point with PD low: three clock cycles (rising edges at 1, 5 and 9 ns),
    PD rises at 12.5 ns, CLK stays low.  continuous_wake (check only): the wake's edge 1 time,
    with the clock restarting there and the whole warm case in this one run."""
    if continuous_wake is None:
        src = ["VCLK CLK 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n 3)",
               "VPD PD 0 PWL(0 0 12.475n 0 12.525n {vdd})"]
        return deck_segment(hdr, net, vd, "warm_c8_run (3 cycles, then PD high)", src, [],
                            "1n", t_stop, tmax)
    t_e1 = continuous_wake
    src = ["VCLK1 CLK CK1 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n 3)",
           f"VCLK2 CK1 0 PULSE(0 {{vdd}} {t_e1 - 25e-12:.6e} 50p 50p 1.95n 4n)",
           f"VPD PD 0 PWL(0 0 12.475n 0 12.525n {{vdd}} {t_e1 - 75e-12:.6e} {{vdd}} "
           f"{t_e1 - 25e-12:.6e} 0)"]
    lines = [f"* wake: warm_c8 in one run (check), Vd = {vd:g} V", common(hdr, net, vd)] + src
    lines += [f".save {SAVE}", f".tran 5p {t_e1 + N_CYCLES * T_CLK:.6e} 0 {tmax}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata wake.txt {SAVE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, text, wd):
    path = os.path.join(wd, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(wd, name + ".log")
    t0 = time.time()
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=wd, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        out = f.read()
    bad = [b for b in ("simulation(s) aborted", "imestep too small") if b in out]
    if r.returncode != 0 or "\nError" in out or out.startswith("Error") or bad:
        raise RuntimeError(f"ngspice failed on {name} (exit {r.returncode}{', ' + bad[0] if bad else ''}); "
                           f"see {log}")
    print(f"wake: {name}: {time.time() - t0:.0f} s", file=sys.stderr)
    return out


def last_state(path):
    """Node voltages at the last row of a 'wrdata ... all' file: every column whose name is a node
    (not the scale, a branch current or a device's internal node, which hold a '#', nor a node
    held by a source or a bridge)."""
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"{path}: no data rows")
    names = lines[0].split()
    row = lines[-1].split()
    if len(row) != len(names):
        raise RuntimeError(f"{path}: last row has {len(row)} columns, the header {len(names)}")
    state = {}
    for n, v in zip(names, row):
        n = n.lower()
        if n == "time" or "#" in n or n in HELD:
            continue
        if n.startswith("v(") and n.endswith(")"):
            n = n[2:-1]
        x = float(v)
        if not np.isfinite(x):
            raise RuntimeError(f"{path}: {n} is {v} at the end")
        state[n] = x
    if not any(n.startswith("xcore.tap") for n in state):
        raise RuntimeError(f"{path}: no tap node among the {len(state)} nodes read")
    return state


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


def judge(d, vf, vdd, t_e1, code_exp):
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
    if not rdy.size and d.t[-1] < t_e1 + (N_CYCLES - 1) * T_CLK:
        print(f"wake: READY still low {(T_MISS - 24 * T_CLK) * 1e9:.1f} ns after edge 25: the run stopped at "
              f"{d.t[-1] * 1e9:.2f} ns, the case scores 8 conversions missing", file=sys.stderr)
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
    te = max(tap_error(d, vf, t_r), tap_error(d, vf, t_s))
    c = conversions(d.t, d["v(clk)"], [d["v(d3)"], d["v(d2)"], d["v(d1)"], d["v(d0)"]],
                    d["v(ready)"], d["v(inp)"] - d["v(inn)"], vdd)
    idx = np.flatnonzero(c["ready"] & (c["t_sample"] > t_e1 - 1e-9))[:8]
    wrong = int(np.sum(c["code"][idx] != code_exp))
    return te, wrong + (8 - idx.size), ready_ns


def run_case(name, start, vd, hdr, net, wd, a):
    """Runs one case; returns its wake waveform's file and the time of its edge 1."""
    tmax = a.tmax_active
    if start == "cold":
        ic = [".ic " + " ".join(f"v(XCORE.TAP{j})=0" for j in range(9, 25))]
        run(name, deck_wake(hdr, net, vd, "cold start", ic, tmax), wd)
        t_e1 = T_E1
    elif a.continuous:
        t_e1 = T_PD_RISE + a.sleep + 50e-12 - 25e-12    # PD's fall (mid) at 12.5 ns + sleep
        run(name, deck_warm_run(hdr, net, vd, tmax, None, continuous_wake=t_e1), wd)
    else:
        t_sleep_seg = a.sleep - (T_RUN_END - T_PD_RISE) - (T_E1 - 50e-12)
        if t_sleep_seg <= 0:
            raise RuntimeError(f"sleep {a.sleep:g} s is shorter than the run and wake segments' share")
        run(name + "_run", deck_warm_run(hdr, net, vd, tmax, T_RUN_END), wd)
        s1 = last_state(os.path.join(wd, "state.txt"))
        os.replace(os.path.join(wd, "state.txt"), os.path.join(wd, name + "_run.state.txt"))
        src = ["VCLK CLK 0 0", "VPD PD 0 {vdd}"]
        tstep = f"{t_sleep_seg / 100:.6e}"
        run(name + "_sleep", deck_segment(hdr, net, vd, "warm_c8_sleep (PD high, CLK stopped)", src,
                                          ic_lines(s1), tstep, t_sleep_seg, TMAX_SLEEP), wd)
        s2 = last_state(os.path.join(wd, "state.txt"))
        os.replace(os.path.join(wd, "state.txt"), os.path.join(wd, name + "_sleep.state.txt"))
        run(name, deck_wake(hdr, net, vd, f"warm start after {a.sleep:g} s of sleep",
                            ic_lines(s2), tmax), wd)
        t_e1 = T_E1
    os.replace(os.path.join(wd, "wake.txt"), os.path.join(wd, name + ".txt"))
    return os.path.join(wd, name + ".txt"), t_e1


def main():
    p = argparse.ArgumentParser(description="wake bench (see the module's docstring)")
    p.add_argument("cases", nargs="*", help="run only these cases (check runs)")
    p.add_argument("--tmax-active", default=TMAX_ACTIVE, help="step ceiling while the clock runs")
    p.add_argument("--sleep", default="10u", help="sleep of the warm case (check runs)")
    p.add_argument("--continuous", action="store_true", help="warm case in one run (check runs)")
    a = p.parse_args()
    a.sleep = seconds(a.sleep)
    wd = os.environ.get("SIGNOFF_DIR")
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (wd and hdr and net and vdd):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    unknown = [c for c in a.cases if c not in [x[0] for x in CASES]]
    if unknown:
        print(f"error: unknown cases {unknown}", file=sys.stderr)
        return 2
    check = bool(a.cases) or a.tmax_active != TMAX_ACTIVE or abs(a.sleep - T_SLEEP) > 1e-12 or a.continuous
    if check:
        print(f"wake: check run (cases {a.cases or 'all'}, active ceiling {a.tmax_active}, sleep {a.sleep:g} s"
              f"{', warm case in one run' if a.continuous else ''}): not the bench's figures", file=sys.stderr)
    vdd = float(vdd)
    t_bench = time.time()
    try:
        vf = parse_final(run("final", deck_final(hdr, net, 0.025), wd))
        worst_te, errors, worst_rdy, ran = 0.0, 0, None, []
        jobs = [c for c in CASES if not a.cases or c[0] in a.cases]
        # The cases are independent: all of them run at once (a fixed count, one ngspice process and one thread
        # each), each in its own folder, since every run writes wake.txt and state.txt where it runs.
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {}
            for name, start, vd, code in jobs:
                cwd = os.path.join(wd, name)
                os.makedirs(cwd, exist_ok=True)
                futures[name] = pool.submit(run_case, name, start, vd, hdr, net, cwd, a)
        for name, start, vd, code in jobs:
            path, t_e1 = futures[name].result()
            te, ce, rn = judge(read_wrdata(path), vf, vdd, t_e1, code)
            print(f"{name}_tap_error_lsb = {te:.4f}")
            print(f"{name}_code_errors = {ce}")
            if rn is not None:
                print(f"{name}_ready_ns = {rn:.3f}")
                worst_rdy = rn if worst_rdy is None else max(worst_rdy, rn)
            else:
                print(f"wake: {name}: READY never rose", file=sys.stderr)
            worst_te = max(worst_te, te)
            errors += ce
            ran.append(name)
            sys.stdout.flush()
    except (RuntimeError, MeasureError, OSError, KeyError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    if len(ran) == len(CASES) and not check:
        print(f"tap_error_lsb = {worst_te:.4f}")
        print(f"code_errors = {errors}")
        if worst_rdy is not None:
            print(f"ready_ns = {worst_rdy:.3f}")
    print(f"wake: corner {os.environ.get('SIGNOFF_CORNER', '?')}: {len(ran)} cases in "
          f"{time.time() - t_bench:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
