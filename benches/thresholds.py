#!/usr/bin/env python3
"""thresholds: the 15 transition levels of the whole core, clocked, by a bisection of all 15 at once.

Definition (benches.md): T_k is the DC Vd = v(INP) - v(INN) at which comparator k's output Tk changes,
found to 0.01 LSB (0.5 mV) on the whole core with its ladder, clocked at 250 MS/s, at the corner and seed.

Method (DR10): each pass is one ngspice transient (benches/thresholds_pass.sp) that starts from an
operating point with PD and CLK low, runs a warm-up cycle and then one cycle per comparator still being
searched, cycle j holding Vd at that comparator's current estimate. In every cycle all fifteen outputs are
read, and each reading bounds its comparator: Tk low at Vd means T_k >= Vd (lower bound L_k), Tk high means
T_k < Vd (upper bound U_k). Each comparator starts in a window of +- 1.875 mV about its level as the behavioural
model predicts it from block simulations of the same netlist and seed (model/blocks.py, predict_levels: the
core's preamplifier zero crossings from an operating point and a .dc sweep with CLK low, plus each latch's offset
from a copy of its slice outside the core), moved by the prediction's measured bias at the corner (PREDICT_BIAS),
so three passes of 16 cycles halve 3.75 mV to 0.47 mV. A window
edge is a guess, not a bound: a comparator whose proven bracket is not yet 0.5 mV wide after that (its level
at or beyond an edge) gets short further passes, which test the edge and, once the level is proven outside,
widen the window by twice the start window's half width (3.75 mV) at a time. T_k is the middle of its final bracket, within 0.25 mV: the prediction only
places the search, every level is proven by readings on both sides of it. With --ideal-window the search
starts as it did before the model existed, at ideal T_k +- 25 mV with seven main passes (a check of the
prediction's effect: the same levels within the 0.5 mV resolution).

Prints (bare names; signoff adds the bench's name) t1 .. t15 (V), e1_mv .. e15_mv (T_k minus the ideal (k - 8) x 50 mV,
in mV), offset_mv (the mean of e1 .. e15: the comparators' common offset), dnl_max_lsb, inl_max_lsb, offset_lsb, gain_error_pct (measure.ramp.dnl_inl),
out_of_window (comparators whose level lies outside the start window), predict_err_max_mv (largest |T_k -
predicted T_k|), predict_err_mean_mv (mean of T_k - predicted T_k), passes and cycles (cost).
Exits non-zero when an ngspice run fails, a reading is missing or unparsed, or a level is not found.

Environment (the sign-off tool's): SIGNOFF_DIR (work there), SIGNOFF_HEADER and SIGNOFF_NETLIST (each a file
to include, or its text), SIGNOFF_VDD, SIGNOFF_CORNER, SIGNOFF_SEED. Run from the project root.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.ramp import dnl_inl, ideal_transitions  # noqa: E402
from model.blocks import corner_env, predict_levels  # noqa: E402
from model.extract import ExtractError, retries, run_ngspice_retry  # noqa: E402

N = 15                  # comparators
LSB = 0.05              # V (architecture.md, section 1)
HALF_WINDOW = 1.875e-3  # start window: the model's level plus its bias (below) +- 1.875 mV
RES = 0.5e-3            # a level is found when its proven bracket is at most this wide (0.01 LSB)
MAIN_PASSES = 3         # 3.75 mV / 2^3 = 0.47 mV
# The model's levels sit under this bench's by a corner-dependent bias: T_k - predicted T_k over the 8 seeds and 15
# comparators of the CI run of commit 78ec85c (design notes, "CI cost"): tt +1.05 mV (sd 0.49, +0.08 to +2.47),
# ss_cold +2.22 mV (sd 0.67, -0.39 to +3.76), ff_hot +0.5 mV (sd 0.6, -1.0 to +1.6); with the latch's CLK coupling
# mirrored (CI run at 9100943, predict_err_mean_mv over the 8 seeds) tt +0.77, ss_cold +2.22, ff_hot +0.58 mV, every
# level inside its window and 3 passes in 23 of 24 runs. The copies that give the model
# its latch offsets decide once from reset, while the staircase's cycles follow a cycle 1 LSB below (the comparator's
# memory, largest at ss_cold). The window is centred on the predicted level plus this bias; a level outside it is
# still found (short passes widen the window), at a cost of a few cycles.
PREDICT_BIAS = {"tt": 0.8e-3, "ss_cold": 2.2e-3, "ff_hot": 0.55e-3}
WIDEN = 2 * HALF_WINDOW  # a window edge beyond which the level is proven moves out by this
IDEAL_HALF_WINDOW, IDEAL_MAIN_PASSES = 0.5 * LSB, 7   # --ideal-window: ideal T_k +- 25 mV, 50 mV / 2^7 = 0.39 mV
MAX_PASSES = 24         # main passes plus the short passes of levels found at or beyond a window edge
TMAX = 50e-12           # step ceiling of a pass (a larger one moves levels by up to 0.4 mV at 200 ps; design notes, "CI cost")
VD_LIMIT = 0.8          # no level is sought beyond +-0.8 V (twice full scale)
TOLERATED = 1e-3        # a reading that contradicts a proven bound by at most this is noted and dropped

T0 = 1e-9               # rising edge j begins at T0 + j x TCLK (j = 0 is the warm-up cycle)
TCLK = 4e-9
T_STEP = 2.35e-9        # Vd steps 0.3 ns after the falling edge (which begins 2 ns after the rising edge)
T_RAMP = 50e-12
T_READ = 50e-12         # Tk is read this long before the next rising edge begins

TEMPLATE = ROOT / "benches" / "thresholds_pass.sp"
MEAS_RE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    pass


class NotSingleThreshold(BenchError):
    """A comparator's readings contradict a proven bracket: its output is not a single DC threshold."""

    def __init__(self, msg, k, vd, lo, hi):
        super().__init__(msg)
        self.k, self.vd, self.lo, self.hi = k, vd, lo, hi


def env(name):
    v = os.environ.get(name)
    if v is None or v.strip() == "":
        raise BenchError(f"environment variable {name} is not set")
    return v


def include_file(value, workdir, name):
    """The path to .include: the value itself if it names an existing file, else the value's text written
    to a file in the work folder."""
    v = value.strip()
    if "\n" not in v and Path(v).is_file():
        return str(Path(v).resolve())
    p = workdir / name
    p.write_text(value if value.endswith("\n") else value + "\n")
    return str(p)


def pwl_points(vds):
    """PWL time-value pairs of Vd/2 for cycles 1..n holding vds[0..n-1] (cycle 1 holds vds[0] from t = 0,
    through the warm-up)."""
    pts = [(0.0, vds[0] / 2)]
    for j in range(2, len(vds) + 1):
        t = T0 + (j - 1) * TCLK + T_STEP
        pts.append((t, vds[j - 2] / 2))
        pts.append((t + T_RAMP, vds[j - 1] / 2))
    return " ".join(f"{t:.6e} {v:.9g}" for t, v in pts)


def make_deck(npass, vds, header, netlist, tmax=TMAX):
    n = len(vds)
    meas = []
    for j in range(1, n + 1):
        t_edge = T0 + j * TCLK
        t_read = T0 + (j + 1) * TCLK - T_READ
        meas.append(f".meas tran vp{j} FIND v(INP) AT={t_edge:.6e}")
        meas.append(f".meas tran vn{j} FIND v(INN) AT={t_edge:.6e}")
        for k in range(1, N + 1):
            meas.append(f".meas tran q{j}_{k} FIND v(T{k}) AT={t_read:.6e}")
    fields = {
        "PASS": str(npass), "NCYC": str(n), "HEADER": header, "NETLIST": netlist, "ROOT": str(ROOT),
        "PWL": pwl_points(vds), "TSTOP": f"{T0 + (n + 1) * TCLK:.6e}", "MEAS": "\n".join(meas),
        "TMAX": f"{tmax * 1e12:.0f}p",
    }
    text = TEMPLATE.read_text()
    for key, val in fields.items():
        text = text.replace(f"@{key}@", val)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"template fields not filled: {left}")
    return text


def run_pass(workdir, npass, vds, header, netlist, vdd):
    """One ngspice transient; returns per cycle the measured Vd at its sampling edge and the 15 readings.

    Run by model.extract.run_ngspice_retry (stdout to passNN.log, stderr to passNN.err): a transient that stops on
    "Timestep too small" runs once more as passNN_retry with the step ceiling TMAX x RETRY_CEILING (40 ps; seen
    twice in 24 runs at ff_hot, at a latch's regeneration, and both passes ran through at 40 ps). Any other
    failure, or a second one, ends the bench."""
    name = f"pass{npass:02d}"
    try:
        text = run_ngspice_retry(name, lambda c: make_deck(npass, vds, header, netlist, TMAX * c), str(workdir),
                                 "thresholds")
    except ExtractError as e:
        raise BenchError(f"pass {npass}: {e}") from None
    log = workdir / (f"{name}_retry.log" if (workdir / f"{name}_retry.log").exists() else f"{name}.log")
    notes = "".join(p.read_text(errors="replace") for p in workdir.glob(f"{name}*.err"))
    if "ransient op started" in notes:
        print(f"thresholds: pass {npass}: the operating point failed and became a transient one", file=sys.stderr)
    vals = {}
    for line in text.splitlines():
        m = MEAS_RE.match(line.lower())
        if m:
            vals[m.group(1)] = float(m.group(2))
    cycles = []
    for j in range(1, len(vds) + 1):
        names = [f"vp{j}", f"vn{j}"] + [f"q{j}_{k}" for k in range(1, N + 1)]
        miss = [x for x in names if x not in vals]
        if miss:
            raise BenchError(f"pass {npass}: measures missing or unparsed: {miss[:5]} (see {log})")
        q = [vals[f"q{j}_{k}"] for k in range(1, N + 1)]
        for k, v in enumerate(q, 1):
            if not (-0.1 * vdd <= v <= 1.1 * vdd):
                raise BenchError(f"pass {npass}, cycle {j}: v(T{k}) at {v:g} V, outside 0..vdd")
            if 0.3 * vdd < v < 0.7 * vdd:
                print(f"thresholds: pass {npass}, cycle {j}: v(T{k}) at {v:.3f} V, undecided at the read "
                      f"(Vd {vds[j - 1]:.6f} V); taken as {'high' if v > vdd / 2 else 'low'}", file=sys.stderr)
        cycles.append((vals[f"vp{j}"] - vals[f"vn{j}"], [v > vdd / 2 for v in q]))
    return cycles


class Search:
    """Bounds and window of each comparator; L_k <= T_k < U_k once proven."""

    def __init__(self, centre=None, half_window=HALF_WINDOW, widen=WIDEN):
        self.ideal = ideal_transitions(4, LSB)
        self.centre = list(centre) if centre is not None else list(self.ideal)
        self.half, self.widen = half_window, widen
        self.lo = [-math.inf] * N       # proven lower bounds (Tk low there)
        self.hi = [math.inf] * N        # proven upper bounds (Tk high there)
        self.wlo = [t - half_window for t in self.centre]   # window edges (guesses)
        self.whi = [t + half_window for t in self.centre]
        self.elo = [0.0] * N            # pin Vd minus set Vd at the readings that set lo and hi
        self.ehi = [0.0] * N
        self.dropped = 0

    def observe(self, k, vd, high, pin_err):
        if high:
            if vd <= self.lo[k]:
                self._contradiction(k, vd, high, self.lo[k] - vd)
            elif vd < self.hi[k]:
                self.hi[k], self.ehi[k] = vd, pin_err
        else:
            if vd >= self.hi[k]:
                self._contradiction(k, vd, high, vd - self.hi[k])
            elif vd > self.lo[k]:
                self.lo[k], self.elo[k] = vd, pin_err

    def level(self, k):
        """T_k at the pins: the middle of the bracket of set values, moved by the mean pin error (the drop
        across the 100 ohm legs) of the two readings that bound it."""
        return 0.5 * (self.lo[k] + self.hi[k]) + 0.5 * (self.elo[k] + self.ehi[k])

    def _contradiction(self, k, vd, high, by):
        msg = (f"comparator {k + 1}: T{k + 1} {'high' if high else 'low'} at Vd {vd * 1e3:.3f} mV against "
               f"the proven bracket [{self.lo[k] * 1e3:.3f}, {self.hi[k] * 1e3:.3f}] mV")
        if by > TOLERATED:
            raise NotSingleThreshold(msg + ": the output is not a single DC threshold", k, vd,
                                     self.lo[k], self.hi[k])
        self.dropped += 1
        print(f"thresholds: {msg} (by {by * 1e3:.3f} mV): reading dropped", file=sys.stderr)

    def found(self, k):
        return self.hi[k] - self.lo[k] <= RES

    def next_test(self, k):
        """Next Vd for comparator k: the middle of its bracket, where a window edge stands in for a bound
        not yet proven; an edge is tested itself once the bracket against it is narrow; an edge beyond
        which the level is proven moves out by self.widen."""
        lo, hi = self.lo[k], self.hi[k]
        if hi <= self.wlo[k]:
            self.wlo[k] = hi - self.widen
        if lo >= self.whi[k]:
            self.whi[k] = lo + self.widen
        a = max(lo, self.wlo[k])
        b = min(hi, self.whi[k])
        if b - a <= RES:
            if lo < self.wlo[k]:
                return self.wlo[k]
            if hi > self.whi[k]:
                return self.whi[k]
        v = 0.5 * (a + b)
        if abs(v) > VD_LIMIT:
            raise BenchError(f"comparator {k + 1}: no transition found within +-{VD_LIMIT} V "
                             f"(bracket [{lo:g}, {hi:g}] V)")
        return v


DIAG = """* thresholds: operating point of comparator {k} at Vd = {vd:.6f} V (PD low, CLK low), after a failed search
.include {header}
.include {netlist}
.param iref = 50u
VVDD   VDD   0 {{vdd}}
VVREFP VREFP 0 {{vrefp}}
VVREFN VREFN 0 {{vrefn}}
VIRS   IRS   0 {{vdd}}
BIREF  IRS IREF I = {{iref}} * (1 - exp(-max(v(IRS) - v(IREF), 0) / 0.05))
RSP INPS INP 100
RSN INNS INN 100
XCORE VDD 0 INP INN VREFP VREFN IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 gf_core
VCLK CLK 0 0
VPD  PD  0 0
VINP INPS 0 {{vcm + {vd:.9g}/2}}
VINN INNS 0 {{vcm - {vd:.9g}/2}}
.options method=gear
.control
op
echo "diag_outp = $&v(xcore.xs{k}.op1)"
echo "diag_outn = $&v(xcore.xs{k}.on1)"
echo "diag_vbp = $&v(xcore.vbp)"
echo "diag_vbn = $&v(xcore.vbn)"
echo "diag_lo = $&v(xcore.tap{lo_tap})"
echo "diag_rn = $&v(xcore.tap{rn_tap})"
echo "diag_sa = $&v(xcore.xs{k}.xpa_sa)"
echo "diag_sb = $&v(xcore.xs{k}.xpa_sb)"
.endc
.end
"""


def diagnose(workdir, header, netlist, e):
    """After a search that found no single DC threshold: the comparator's preamp outputs, its taps and
    tails, VBP and VBN at an operating point with PD and CLK low, at the Vd of the reading that
    contradicted and at the ends of its bracket; printed on stderr (the bench still fails)."""
    k = e.k + 1
    for tag, vd in (("reading", e.vd), ("bracket low", e.lo), ("bracket high", e.hi)):
        if not math.isfinite(vd):
            continue
        name = f"diag_{tag.replace(' ', '_')}"
        deck = workdir / f"{name}.sp"
        deck.write_text(DIAG.format(k=k, vd=vd, header=header, netlist=netlist, root=ROOT,
                                    lo_tap=8 + k, rn_tap=24 - k))
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
        vals = {}
        for line in r.stdout.splitlines():
            m = MEAS_RE.match(line.lower())
            if m:
                vals[m.group(1)] = float(m.group(2))
        if len(vals) < 8:
            print(f"thresholds: diagnosis at {tag}: operating point failed (see {deck})", file=sys.stderr)
            continue
        v = {x[5:]: vals[x] for x in vals}
        print(f"thresholds: diagnosis, comparator {k}, {tag} Vd {vd * 1e3:.3f} mV, operating point PD low, "
              f"CLK low: preamp OUTP {v['outp']:.4f} V, OUTN {v['outn']:.4f} V (diff {(v['outp'] - v['outn']) * 1e3:.2f} mV, "
              f"cm {(v['outp'] + v['outn']) / 2:.4f} V), VBP {v['vbp']:.4f} V, VBN {v['vbn']:.4f} V, "
              f"tap LO {v['lo']:.4f} V, tap RN {v['rn']:.4f} V, tails SA {v['sa']:.4f} V, SB {v['sb']:.4f} V",
              file=sys.stderr)


def main():
    t_start = time.time()
    workdir = Path(env("SIGNOFF_DIR")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = include_file(env("SIGNOFF_HEADER"), workdir, "thresholds_header.inc")
    netlist = include_file(env("SIGNOFF_NETLIST"), workdir, "thresholds_netlist.inc")
    try:
        vdd = float(env("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "?")

    ideal_window = "--ideal-window" in sys.argv[1:]
    if ideal_window:
        s = Search(None, IDEAL_HALF_WINDOW, LSB)
        main_passes = IDEAL_MAIN_PASSES
        predicted = None
    else:
        try:
            predicted = predict_levels(str(ROOT), corner_env(), who="thresholds")
        except (ExtractError, ValueError) as e:
            raise BenchError(f"the start window's prediction failed: {e}")
        bias = PREDICT_BIAS.get(corner)
        if bias is None:
            bias = PREDICT_BIAS["tt"]
            print(f"thresholds: corner {corner} has no measured prediction bias: the window is centred as at tt",
                  file=sys.stderr)
        s = Search([x + bias for x in predicted])
        main_passes = MAIN_PASSES
    npass = 0
    ncycles = 0
    while True:
        todo = [k for k in range(N) if not s.found(k)]
        if not todo:
            break
        if npass >= MAX_PASSES:
            raise BenchError(f"levels not found after {npass} passes: comparators {[k + 1 for k in todo]}")
        npass += 1
        tests = [(s.next_test(k), k) for k in todo]
        vds = [v for v, _ in tests]
        judged = [True] * len(vds)
        if npass > main_passes:
            # short pass: each test preceded by a cycle 1 LSB below, as in the staircase of the main passes. The lead
            # cycle itself follows a different history (the warm-up at its own Vd, or a far jump) and is not judged:
            # at ss_cold the previous cycle's Vd moves a level by about 2 mV (CI run at e9e00a8, seeds 4 and 6; the
            # preamplifier's lag, bench memory and design notes, "The comparator's memory")
            vds, judged = [], []
            for v, _ in sorted(tests):
                if not vds or not (0.8 * LSB <= v - vds[-1] <= 1.2 * LSB):
                    vds.append(v - LSB)
                    judged.append(False)
                vds.append(v)
                judged.append(True)
        cycles = run_pass(workdir, npass, vds, header, netlist, vdd)
        ncycles += len(vds) + 1
        err = max(abs(vd_meas - vd) for (vd_meas, _), vd in zip(cycles, vds))
        print(f"thresholds: pass {npass}: {len(vds)} cycles, {len(todo)} levels open, "
              f"input error at the sampling edges {err * 1e6:.1f} uV", file=sys.stderr)
        if err > 1e-3:
            raise BenchError(f"pass {npass}: Vd at a sampling edge is {err * 1e3:.2f} mV from its set value")
        try:
            for vd, ok, (vd_pin, highs) in zip(vds, judged, cycles):
                if not ok:
                    continue
                for k in range(N):
                    s.observe(k, vd, highs[k], vd_pin - vd)
        except NotSingleThreshold as e:
            diagnose(workdir, header, netlist, e)
            raise

    t = [s.level(k) for k in range(N)]
    corr = max(abs(0.5 * (s.elo[k] + s.ehi[k])) for k in range(N))
    print(f"thresholds: levels moved from set to pin Vd by at most {corr * 1e6:.1f} uV", file=sys.stderr)
    try:
        lin = dnl_inl(t, LSB, 4)
    except MeasureError as e:
        raise BenchError(f"levels {['%.5f' % x for x in t]}: {e}")
    oow = sum(1 for k in range(N) if abs(t[k] - s.centre[k]) > s.half)
    for k in range(N):
        print(f"t{k + 1} = {t[k]:.6f}")
    # each comparator's threshold error against the ideal level (k - 8) x 50 mV, in mV: ladder and comparator together
    for k in range(N):
        print(f"e{k + 1}_mv = {(t[k] - s.ideal[k]) * 1e3:.3f}")
    # the systematic part of the errors: their mean over the fifteen, in mV (the project's row offset_systematic
    # judges its mean over the 8 seeds); the ladder's end losses cancel in it (comparators 1 and 15 move oppositely)
    print(f"offset_mv = {sum((t[k] - s.ideal[k]) for k in range(N)) / N * 1e3:.3f}")
    print(f"dnl_max_lsb = {lin.dnl_max_lsb:.4f}")
    print(f"inl_max_lsb = {lin.inl_max_lsb:.4f}")
    print(f"offset_lsb = {lin.offset_lsb:.4f}")
    print(f"gain_error_pct = {lin.gain_error_pct:.4f}")
    print(f"out_of_window = {oow}")
    if predicted is not None:
        print(f"predict_err_max_mv = {max(abs(t[k] - predicted[k]) for k in range(N)) * 1e3:.3f}")
        print(f"predict_err_mean_mv = {sum(t[k] - predicted[k] for k in range(N)) / N * 1e3:.3f}")
    print(f"passes = {npass}")
    print(f"cycles = {ncycles}")
    print(f"solver_retries = {len(retries)}")  # the passes and the start window's block runs
    print(f"thresholds: corner {corner}, seed {seed}: {npass} passes, {ncycles} cycles, "
          f"{time.time() - t_start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"thresholds: error: {e}", file=sys.stderr)
        sys.exit(1)
