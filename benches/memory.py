#!/usr/bin/env python3
"""memory: how far a comparator's transition level moves with the previous cycle's input (RR3; docs/design-notes.md,
"The comparator's memory").

Definition: memory_mv = L_above - L_below. L_above is the DC Vd = v(INP) - v(INN) at which slice K's output flips in
a test cycle whose previous cycle held Vd 1 LSB (50 mV) above the test; L_below the same after a cycle 1 LSB below.
A comparator without memory gives 0; a lag (some of the previous input still in the comparator) gives a negative
figure, since a history above makes the test look higher.

Method: copies of gf_slice K outside the core, as model/decks.py's replica copies (bias lines, reference taps, the
clock through a gf_clkbuf that also gives PDI and PDB), no mismatch, clocked at 250 MS/s with the threshold bench's
timing (benches/thresholds.py: rising edge j begins at T0 + j x TCLK, Vd steps 0.3 ns after the falling edge, 1.65
ns before the next rising edge begins). Each copy starts from an operating point with CLK low and Vd at its history
value, decides H_CYCLES times there (a warm-up and the history cycle), then Vd steps to its test value and the next
rising edge decides the test. A copy's history is its own test value +- 1 LSB, so that at the level found the
history is exactly 1 LSB above or below it. The levels are found by clocked decisions in parallel: each run gives
every (variant, history) M_BRANCH copies at test values spread over its bracket, and the bracket shrinks to the
interval between the highest test that stayed low and the lowest that went high; the first run's tests include the
window's edges, so every bracket is proven by readings on both sides. RUNS runs leave brackets of 0.08 mV (the
bench refuses one wider than RES, 0.1 mV); a level is the middle of its bracket. Every copy has its own inputs
and taps, so that histories do not mix; a gf_clkbuf drives at most fifteen copies, with the rest of the core's
clock load as capacitance.

Variants, so that the cause is isolated:
  ideal   taps from ideal sources (tap j = vrefn + j x 25 mV); ideal VBN and VBP (gf_bias's operating point, from a
          run of gf_bias alone); the inputs driven by ideal sources at the pins;
  taps    as ideal, with the core's kind of taps: each copy has its own string (gf_ladder_lo, gf_ladder_hi, the fifteen units
          with their cap_cmim, the copy's own unit being the one in its slice, the core's 5 fF of wiring on each tap);
  legs    as taps, with the inputs behind the core's 100 ohm legs and its 60 fF of input wiring a leg: the core's
          circumstances, less the other fourteen slices (whose pairs also kick each tap).
The sign-off runs ideal and legs (taps is a trace step: it gave the legs' figure within one bracket where both ran).
Probes (figures of the trace, judged by no row), each taken where the latch starts to sample (CLKI crossing vdd/2
at the test edge) and given as the history above minus the history below, referred to the input:
  preamp_lag   the preamplifier's differential output over its gain (the gain from run 2's test values);
  tap_lag      the reference's error v(LO) - v(RN) from its operating point (taps and legs);
  pin_lag      the pins' Vd against the source's (legs);
  step_lag, preamp_tau_ps   two copies of the ideal variant with the clock stopped (no latch activity) in the last
               run: the preamplifier's settling from the Vd step alone, and the single-pole time constant that
               leaves that residue;
  latch_reset_short_mv, latch_reset_diff_mv   the latch's internal nodes 50 ps before the test edge: how far the
               lowest of XN, XP, XNS, XPS is from VDD, and how far XNS - XPS differs between the histories;
  clki_delay_ns  the test edge's CLKI crossing after the bench clock's edge begins.

Prints (bare names; signoff adds "memory."): memory_mv, level_above_mv, level_below_mv (the legs variant; levels
relative to the ideal (K - 8) x 50 mV), the same with _ideal (and _taps when run), the probes, runs, copies and
solver_retries.
Exits non-zero when a simulation fails, a reading is missing, a history decision is not the intended one, a test
is undecided at its read, the decisions of one history are not monotonic in Vd, or a level lies outside the window.

Command bench (signoff/gimlet_flash.toml, bench memory): SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_TEMP. Options for trace runs (not used by the sign-off): --slice K, --history H, --hist-mv (the history's
distance, 50), --step-before (ns from the Vd step to the test edge, 1.65), --variants, --reltol, --tmax, --wave
(the last run's waveforms in memory_wave.txt).
"""

import argparse
import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.blocks import corner_env, include_file  # noqa: E402
from model.decks import core_wiring  # noqa: E402
from model.extract import ExtractError, retries, run_ngspice, run_ngspice_retry, values  # noqa: E402
from thresholds import T0, T_RAMP, T_STEP, TCLK, TMAX  # noqa: E402  (the threshold bench's clock and input timing)

LSB = 0.05
K_DEFAULT = 12            # slice 12: the comparator whose level broke a bracket at ss_cold (design notes)
H_CYCLES = 2              # decisions at the history value: a warm-up and the history cycle
M_BRANCH = 4              # copies a (variant, history) a run
WIN = (-0.015, 0.015)     # first window about (K - 8) x 50 mV: slice 12's levels lay at +0.2 to +9 mV there before the latch's
                          # CLK coupling was made symmetric (its offset 6 to 9 mV lower since)
RUNS = 4                  # 30 mV over 3 intervals (first run, window edges included), then / 5 three times: 0.08 mV
RES = 0.1e-3              # the bench refuses a bracket wider than this at the end
T_READ_AFTER = 1.9e-9     # the test's Q is read this long after its rising edge begins (CLK falls at 2.0 ns)
T_HREAD_BEFORE = 50e-12   # the history decision and the latch's nodes are read this long before the test edge begins
VARIANTS = ("ideal", "taps", "legs")
DEFAULT_VARIANTS = "ideal,legs"   # the sign-off's: taps alone (the trace's middle step) gave legs' figure within 0.08 mV
SUFFIX = {"legs": "", "taps": "_taps", "ideal": "_ideal"}
RELTOL = 1e-5             # the default 1e-3 put decisions 0.05 to 0.5 mV apart out of order at ff_hot; 1e-4 moved a
                          # level by 0.05 mV against 1e-5; 1e-6, or a 20 ps ceiling, moved no memory figure
CLK_LATCHES = 15          # each gf_clkbuf is loaded as the core's: its copies, and the rest as capacitance
C_LATCH_CLK = 10e-15      # a latch's CLK load (M0 4 um and the reset PMOS 3 um at about 1.5 fF/um; gf_clkbuf's comment)


class BenchError(Exception):
    pass


def latch_node(netlist_text):
    """A function (instance, node) -> the latch's internal node: the extraction names them xl_xn ..., the schematic
    xl.xn ..."""
    m = re.search(r"^\.subckt\s+gf_slice\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise BenchError("no subckt gf_slice in the cells' netlist")
    if re.search(r"\bxl_xn\b", m.group(0), re.I):
        return lambda inst, n: f"{inst}.xl_{n}"
    return lambda inst, n: f"{inst}.xl.{n}"


def bias_deck(header, netlist):
    """gf_bias alone, PD low, IREF 50 uA from the fixture's source: VBN and VBP for the copies' ideal bias."""
    return "\n".join([
        "* memory: gf_bias alone, PD low: its VBN and VBP for the slice copies (benches/memory.py)",
        f".include {header}",
        f".include {netlist}",
        ".param iref = 50u",
        "VVDD VDD 0 {vdd}",
        "VIRS IRS 0 {vdd}",
        "BIREF IRS IREF I = {iref} * (1 - exp(-max(v(IRS) - v(IREF), 0) / 0.05))",
        "VPD PD 0 0",
        "VPDB PDB 0 {vdd}",
        "XBI VDD 0 IREF PD PDB VBN VBP VBP gf_bias",
        "XCWVBN VBN 0 cparasitic c=60f",
        "XCWVBP VBP 0 cparasitic c=60f",
        ".control",
        "op",
        'echo "vbn = $&v(vbn)"',
        'echo "vbp = $&v(vbp)"',
        ".endc",
        ".end",
    ]) + "\n"


def copy_lines(c, variant, taps, g):
    """Netlist lines of copy c of the slice in one variant, on clock buffer g; returns (lines, LO node, RN node,
    INP pin, INN pin)."""
    lo, hi, rn = taps
    lines = [f"* copy {c}: {variant}"]
    if variant == "ideal":
        tap = {j: f"T{j}" for j in taps}
    else:
        # its own string, as in gf_core: gf_ladder_lo, gf_ladder_hi and the units 9..23 (the copy's own unit
        # LO -> LO+1 is the one in its slice, with its cap_cmim), and the core's 5 fF of wiring on every tap
        tap = {j: f"L{c}_{j}" for j in range(9, 25)}
        lines.append(f"XLL{c} VREFN PDB{g} L{c}_9 0 gf_ladder_lo")
        lines.append(f"XLH{c} VREFP PDI{g} L{c}_24 0 gf_ladder_hi")
        lines += [f"XU{c}_{j} L{c}_{j} L{c}_{j + 1} 0 gf_tap" for j in range(9, 24) if j != lo]
        lines += [f"XCWT{c}_{j} L{c}_{j} 0 cparasitic c=5f" for j in range(9, 25)]
    if variant == "legs":
        inp, inn = f"INP{c}", f"INN{c}"
        lines += [f"RSP{c} INPS{c} {inp} 100", f"RSN{c} INNS{c} {inn} 100",
                  f"XCWP{c} {inp} 0 cparasitic c=60f", f"XCWN{c} {inn} 0 cparasitic c=60f"]
    else:
        inp, inn = f"INPS{c}", f"INNS{c}"
    lines.append(f"XC{c} VDD 0 {inp} {inn} {tap[lo]} {tap[hi]} {tap[rn]} VBN VBP CLKI{g} PDI{g} PDB{g} Q{c} gf_slice")
    return lines, tap[lo], tap[rn], inp, inn


def input_lines(c, vh, vt, t_step):
    """The copy's source: Vd/2 about vcm in each leg, vh until t_step, then vt (50 ps ramp)."""
    pwl = f"0 {vh / 2:.9g} {t_step:.6e} {vh / 2:.9g} {t_step + T_RAMP:.6e} {vt / 2:.9g}"
    return [f"VP{c} INPS{c} CM PWL({pwl})", f"VN{c} CM INNS{c} PWL({pwl})"]


class Timing:
    def __init__(self, h_cycles, step_before):
        self.edge = T0 + h_cycles * TCLK                  # the test's rising edge begins
        self.step = self.edge - step_before               # Vd steps from the history to the test value
        self.q = self.edge + T_READ_AFTER                 # the test's Q
        self.h = self.edge - T_HREAD_BEFORE               # the history's Q, the latch's nodes
        self.stop = self.q + 50e-12
        self.rise = h_cycles + 1                          # the test edge is CLKI's rise number h_cycles + 1


def run_deck(run, copies, probes, t_ck, o, k, taps, vb, header, netlist, node, need_tap, vdd, ceiling=1.0):
    """One transient of every copy. copies: [(variant, hist, vd_test)]; probes: [(hist, vd_test)], copies of the
    ideal variant on a clock buffer whose CLK stays low; t_ck: the test edge's CLKI crossing (from run 1)."""
    tm = Timing(o.history, o.step_before)
    lines = [f"* memory run {run}: copies of gf_slice {k} outside the core, clocked at 250 MS/s (benches/memory.py)",
             f".include {header}", f".include {netlist}"]
    if need_tap:
        lines.append(f".include {ROOT}/ip/gf_tap.spice")
    lines += ["VVDD VDD 0 {vdd}", "VVREFP VREFP 0 {vrefp}", "VVREFN VREFN 0 {vrefn}",
              f"VVBN VBN 0 {vb['vbn']:.9g}", f"VVBP VBP 0 {vb['vbp']:.9g}", "VPDX PDX 0 0", "VCM CM 0 {vcm}",
              f"VCLK CLK 0 PULSE(0 {{vdd}} {T0:.6e} 50p 50p 1.95n {TCLK:.6e})", "VCLK0 CLK0 0 0"]
    lines += [f"VT{j} T{j} 0 {{vrefn + {j} * 0.025}}" for j in sorted(set(taps))]
    groups = {}
    for c, (variant, _, _) in enumerate(copies):
        groups.setdefault(variant, []).append(c)
    gid = {}
    for variant, cs in groups.items():
        for i in range(0, len(cs), CLK_LATCHES):
            g = f"{variant}{i // CLK_LATCHES}"
            part = cs[i:i + CLK_LATCHES]
            lines += [f"XCB{g} VDD 0 CLK PDX CLKI{g} PDI{g} PDB{g} gf_clkbuf",
                      f"XCWCLKI{g} CLKI{g} 0 cparasitic c={60e-15 + (CLK_LATCHES - len(part)) * C_LATCH_CLK:.4g}"]
            gid.update({c: g for c in part})
    nodes = {}
    for c, (variant, hist, vt) in enumerate(copies):
        lines += input_lines(c, vt + hist * o.hist_mv * 1e-3, vt, tm.step)
        cl, *nodes[c] = copy_lines(c, variant, taps, gid[c])
        lines += cl
    if probes:
        lines += ["XCBS VDD 0 CLK0 PDX CLKIS PDIS PDBS gf_clkbuf", "XCWCLKIS CLKIS 0 cparasitic c=60f"]
        for i, (hist, vt) in enumerate(probes):
            lines += input_lines(f"S{i}", vt + hist * o.hist_mv * 1e-3, vt, tm.step)
            lines += copy_lines(f"S{i}", "ideal", taps, "S")[0]
    save, meas = [], []
    half = vdd / 2
    for c, (variant, _, _) in enumerate(copies):
        x = f"xc{c}"
        lo_n, rn_n, inp, inn = nodes[c]
        at_ck = f"WHEN v(clki{gid[c]})={half:.6g} RISE={tm.rise}"
        save += [f"v(q{c})", f"v({x}.op1)", f"v({x}.on1)"] + [f"v({node(x, n)})" for n in ("xn", "xp", "xns", "xps")]
        meas += [f".meas tran q{c} FIND v(q{c}) AT={tm.q:.6e}",
                 f".meas tran qh{c} FIND v(q{c}) AT={tm.h:.6e}",
                 f".meas tran vop{c} FIND v({x}.op1) {at_ck}",
                 f".meas tran von{c} FIND v({x}.on1) {at_ck}"]
        meas += [f".meas tran {n}{c} FIND v({node(x, n)}) AT={tm.h:.6e}" for n in ("xn", "xp", "xns", "xps")]
        if variant != "ideal":
            save += [f"v({lo_n})", f"v({rn_n})"]
            meas += [f".meas tran lo{c} FIND v({lo_n}) {at_ck}", f".meas tran rn{c} FIND v({rn_n}) {at_ck}",
                     f".meas tran lo0{c} FIND v({lo_n}) AT=1e-12", f".meas tran rn0{c} FIND v({rn_n}) AT=1e-12"]
        if variant == "legs":
            save += [f"v({inp})", f"v({inn})", f"v(inps{c})", f"v(inns{c})"]
            meas += [f".meas tran pp{c} FIND v({inp}) {at_ck}", f".meas tran pn{c} FIND v({inn}) {at_ck}",
                     f".meas tran sp{c} FIND v(inps{c}) {at_ck}", f".meas tran sn{c} FIND v(inns{c}) {at_ck}"]
    for i in range(len(probes)):
        x = f"xcs{i}"
        save += [f"v({x}.op1)", f"v({x}.on1)"]
        for tag, t in (("svo", t_ck), ("svs", tm.step)):
            meas += [f".meas tran {tag}p{i} FIND v({x}.op1) AT={t:.6e}",
                     f".meas tran {tag}n{i} FIND v({x}.on1) AT={t:.6e}"]
    if o.wave:
        save += [f"v({node(f'xc{c}', 't')})" for c in range(len(copies))]
    g0 = gid[0]
    save.append(f"v(clki{g0})")
    meas.append(f".meas tran tck WHEN v(clki{g0})={half:.6g} RISE={tm.rise}")
    lines += [".save " + " ".join(save)] + meas
    lines += [f".options method=gear reltol={o.reltol:.3g}", f".tran 5p {tm.stop:.6e} 0 {o.tmax * ceiling:.4g}"]
    if o.wave and probes:
        lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
                  "wrdata memory_wave.txt " + " ".join(save), ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def readings(m, copies, probes, vdd, run, check_history):
    """Checks a run's measures (the history decisions where check_history: a history nearer its test than the window
    is wide may lie on either side of the level in the first runs); returns per copy a dict of its readings."""
    out = []
    for c, (variant, hist, vt) in enumerate(copies):
        names = ["q", "qh", "vop", "von", "xn", "xp", "xns", "xps"]
        names += ["lo", "rn", "lo0", "rn0"] if variant != "ideal" else []
        names += ["pp", "pn", "sp", "sn"] if variant == "legs" else []
        miss = [f"{n}{c}" for n in names if f"{n}{c}" not in m]
        if miss:
            raise BenchError(f"run {run}: readings missing: {miss[:6]}")
        r = {n: m[f"{n}{c}"] for n in names}
        if 0.3 * vdd < r["q"] < 0.7 * vdd:
            raise BenchError(f"run {run}, copy {c} ({variant}, history {hist:+d}, Vd {vt * 1e3:.4f} mV): Q at "
                             f"{r['q']:.3f} V, undecided at its read")
        if check_history and (r["qh"] > vdd / 2) != (hist > 0):
            raise BenchError(f"run {run}, copy {c} ({variant}, history {hist:+d}): the history decision came out "
                             f"{'high' if r['qh'] > vdd / 2 else 'low'}")
        r["vo"] = r["vop"] - r["von"]
        out.append(r)
    miss = [f"{x}{i}" for i in range(len(probes)) for x in ("svop", "svon", "svsp", "svsn") if f"{x}{i}" not in m]
    if miss or "tck" not in m:
        raise BenchError(f"run {run}: readings missing: {(miss + ['tck'])[:6]}")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--slice", type=int, default=K_DEFAULT)
    ap.add_argument("--history", type=int, default=H_CYCLES)
    ap.add_argument("--hist-mv", type=float, default=LSB * 1e3)
    ap.add_argument("--step-before", type=float, default=(TCLK - T_STEP) * 1e9)
    ap.add_argument("--variants", default=DEFAULT_VARIANTS)
    ap.add_argument("--reltol", type=float, default=RELTOL)
    ap.add_argument("--tmax", type=float, default=TMAX)
    ap.add_argument("--wave", action="store_true")
    o = ap.parse_args()
    o.step_before *= 1e-9
    t_start = time.time()
    env = corner_env()
    wd = os.path.abspath(env["dir"])
    os.makedirs(wd, exist_ok=True)
    header = include_file(env["header"], wd, "memory_header.inc")
    netlist = include_file(env["netlist"], wd, "memory_netlist.inc")
    vdd = env["vdd"]
    with open(netlist) as f:
        text = f.read()
    node = latch_node(text)
    need_tap = re.search(r"^\.subckt\s+gf_tap\b", text, re.M | re.I) is None
    k = o.slice
    variants = [v for v in o.variants.split(",") if v]
    if not variants or any(v not in VARIANTS for v in variants):
        raise BenchError(f"--variants {o.variants}: each must be one of {VARIANTS}")
    if o.history < 1 or not 0.4e-9 <= o.step_before <= TCLK - 0.4e-9:
        raise BenchError("--history must be at least 1, --step-before within 0.4 ns of the cycle's ends")
    taps = core_wiring(ROOT)[k]

    vb = values(run_ngspice("bias", bias_deck(header, netlist), wd, "memory"))
    if "vbn" not in vb or "vbp" not in vb:
        raise BenchError("the bias run printed no VBN or VBP")
    if vb["vbn"] < 0.2 or not 0.1 < vb["vbp"] < vdd - 0.2:
        raise BenchError(f"gf_bias is not in its powered state (VBN {vb['vbn']:.3g} V, VBP {vb['vbp']:.3g} V)")

    ideal = (k - 8) * LSB
    keys = [(v, h) for v in variants for h in (+1, -1)]
    br = {key: [ideal + WIN[0], ideal + WIN[1]] for key in keys}
    rows, ncopies, t_ck = {}, 0, None
    for run in range(1, RUNS + 1):
        tests = {}
        for key in keys:
            a, b = br[key]
            n = M_BRANCH - 1 if run == 1 else M_BRANCH + 1
            tests[key] = [a + (b - a) * i / n for i in (range(n + 1) if run == 1 else range(1, n))]
        copies = [(v, h, vt) for (v, h) in keys for vt in tests[(v, h)]]
        probes = []
        if run == RUNS and "ideal" in variants:
            mid = 0.25 * (sum(br[("ideal", 1)]) + sum(br[("ideal", -1)]))
            probes = [(+1, mid), (-1, mid), (0, mid)]
        ncopies += len(copies) + len(probes)
        out = run_ngspice_retry(f"run{run}", lambda c: run_deck(run, copies, probes, t_ck, o, k, taps, vb, header,
                                                               netlist, node, need_tap, vdd, c), wd, "memory")
        m = values(out)
        rd = readings(m, copies, probes, vdd, run, run == RUNS or o.hist_mv * 1e-3 > WIN[1] - WIN[0])
        t_ck = m["tck"]
        for key in keys:
            cs = [c for c, cp in enumerate(copies) if cp[:2] == key]
            highs = [copies[c][2] for c in cs if rd[c]["q"] > vdd / 2]
            lows = [copies[c][2] for c in cs if rd[c]["q"] <= vdd / 2]
            if highs and lows and min(highs) < max(lows):
                raise BenchError(f"run {run}, {key[0]}, history {key[1]:+d}: high at {min(highs) * 1e3:.4f} mV "
                                 f"but low at {max(lows) * 1e3:.4f} mV: not a single threshold")
            if run == 1 and (not highs or not lows):
                raise BenchError(f"{key[0]}, history {key[1]:+d}: the level lies outside the window "
                                 f"[{br[key][0] * 1e3:.2f}, {br[key][1] * 1e3:.2f}] mV")
            if lows:
                br[key][0] = max(lows)
            if highs:
                br[key][1] = min(highs)
            rows[(run, key)] = sorted(((copies[c][2], rd[c]) for c in cs), key=lambda row: row[0])
        print(f"memory: run {run}: " + "; ".join(f"{v} {h:+d} [{br[(v, h)][0] * 1e3:.4f}, {br[(v, h)][1] * 1e3:.4f}] mV"
                                                  for v, h in keys), file=sys.stderr)

    for key in keys:
        if br[key][1] - br[key][0] > RES:
            raise BenchError(f"{key}: bracket {(br[key][1] - br[key][0]) * 1e3:.4f} mV wide after {RUNS} runs")
    lvl = {key: 0.5 * sum(br[key]) for key in keys}
    for v in variants:
        s = SUFFIX[v]
        print(f"memory{s}_mv = {(lvl[(v, 1)] - lvl[(v, -1)]) * 1e3:.4f}")
        print(f"level_above{s}_mv = {(lvl[(v, 1)] - ideal) * 1e3:.4f}")
        print(f"level_below{s}_mv = {(lvl[(v, -1)] - ideal) * 1e3:.4f}")

    # probes at the test edge (CLKI crossing vdd/2), above minus below, referred to the input
    gains = {}
    for v in variants:
        s = SUFFIX[v]
        mid = 0.5 * (lvl[(v, 1)] + lvl[(v, -1)])
        at, g = {}, []
        for h in (1, -1):
            # the gain from run 2's test values (1.4 mV apart), the output at the mean level from the last run's
            (x0, r0), (x1, r1) = rows[(2, (v, h))][0], rows[(2, (v, h))][-1]
            g.append((r1["vo"] - r0["vo"]) / (x1 - x0))
            x2, near = min(rows[(RUNS, (v, h))], key=lambda row: abs(row[0] - mid))
            at[h] = {**near, "vo": near["vo"] + g[-1] * (mid - x2)}
        gains[v] = sum(g) / 2
        print(f"gain_sampled{s} = {gains[v]:.4f}")
        print(f"preamp_lag{s}_mv = {(at[1]['vo'] - at[-1]['vo']) / gains[v] * 1e3:.4f}")
        if v != "ideal":
            err = {h: (at[h]["lo"] - at[h]["rn"]) - (at[h]["lo0"] - at[h]["rn0"]) for h in (1, -1)}
            print(f"tap_lag{s}_mv = {(err[1] - err[-1]) * 1e3:.4f}")
        if v == "legs":
            pe = {h: (at[h]["pp"] - at[h]["pn"]) - (at[h]["sp"] - at[h]["sn"]) for h in (1, -1)}
            print(f"pin_lag_mv = {(pe[1] - pe[-1]) * 1e3:.4f}")
        if v == "ideal":
            short = max(vdd - at[h][n] for h in (1, -1) for n in ("xn", "xp", "xns", "xps"))
            diff = (at[1]["xns"] - at[1]["xps"]) - (at[-1]["xns"] - at[-1]["xps"])
            print(f"latch_reset_short_mv = {short * 1e3:.4f}")
            print(f"latch_reset_diff_mv = {diff * 1e3:.4f}")
    if "ideal" in variants:
        # clock stopped: probe 0 had its history above, 1 below, 2 none (its output is the settled one)
        so = [m[f"svop{i}"] - m[f"svon{i}"] for i in range(3)]
        ss = [m[f"svsp{i}"] - m[f"svsn{i}"] for i in range(3)]
        print(f"step_lag_mv = {(so[0] - so[1]) / gains['ideal'] * 1e3:.4f}")
        r = (so[0] - so[1]) / (ss[0] - ss[1])
        if not 0 < r < 1:
            raise BenchError(f"clock-stopped probe: residue ratio {r:.4g}, not between 0 and 1")
        dt = t_ck - (Timing(o.history, o.step_before).step + T_RAMP / 2)
        print(f"preamp_tau_ps = {dt / math.log(1 / r) * 1e12:.2f}")
        print(f"clki_delay_ns = {(t_ck - Timing(o.history, o.step_before).edge) * 1e9:.4f}")
    print(f"runs = {RUNS}")
    print(f"copies = {ncopies}")
    print(f"solver_retries = {len(retries)}")
    print(f"memory: slice {k}, corner {env['corner']}: {time.time() - t_start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ExtractError, OSError, ValueError) as e:
        print(f"memory: error: {e}", file=sys.stderr)
        sys.exit(1)
