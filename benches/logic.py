#!/usr/bin/env python3
"""logic: the back end's logic bench (rows logic_failures, ready_clocks and reset_unknowns).

A command bench with no corners: signoff runs it once from the project's root with SIGNOFF_DIR
(its work folder; every build and log goes there).  It compiles the RTL as it stands in this
copy of the project (rtl/gf_backend.sv next to this script, so that a planted fault reaches it)
with two Icarus Verilog benches (iverilog -g2012, 4-state) and runs both at once:

  benches/logic_tb.sv  self-checking bench against its own reference model: every 15-bit
                       thermometer word twice (Gray order, then a many-bit permutation), PD
                       sequences mid-stream (42), and PD's fall swept over the clock cycle outside
                       the synchroniser's window in 1 ps steps (1599 phases), counting the
                       rising edges from PD's fall to READY's rise.
  benches/reset_tb.sv  reset from an unknown state: five instances whose registers start X,
                       inputs X or Z, PD asserted from X, 0 or Z, clock X, stopped or running.

Figures (stdout, 'name = value'; signoff adds 'logic.'):
  failures               D and READY mismatches against the model, plus outputs that read a
                         known 1 while PD is high in the reset test (reset_mismatches)
  ready_clocks           of ready_clocks_least and _greatest, the one farther from 24 (both rows'
                         bounds judge it); a phase whose READY never rose within 64 edges counts 65
  ready_clocks_least, ready_clocks_greatest, pd_phases, window_before_ps, window_after_ps,
  window_ps              the sweep and the window it leaves out
  reset_unknowns         output bit-samples X or Z after PD was asserted (reset test)
  words_checked, pd_sequences, checks, ready_never, seq_ready_least, seq_ready_greatest,
  reset_mismatches, reset_checks, reset_start_unknowns
The bench exits 1 (and prints no figures) when a tool is missing, a compile or simulation
fails, a line it expects is missing or unparsed, or the benches did not cover what they claim
(fewer than 32768 words compared, a phase count other than the window's, a start that was not
unknown).  Runs in about 12 s on one core (the reset test in well under a second beside it).

  python3 benches/logic.py               (SIGNOFF_DIR set: the bench)
"""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "gf_backend.sv")
BENCHES = os.path.join(ROOT, "benches")

WAKE = 24            # the specification's count of rising edges from PD's fall to READY
T_CLK_PS = 4000      # 250 MS/s
PHASE_STEP_PS = 1    # PD fall phase step of the sweep (Icarus resolution)
WAIT_EDGES = 64      # a wake with no READY by then counts WAIT_EDGES + 1
NWORDS = 1 << 15

# ---- The synchroniser's window: READY rises after exactly WAKE edges when PD falls outside
# [rising edge - SYNC_WINDOW_PS[0], rising edge + SYNC_WINDOW_PS[1]], at the macro's pins.
# sync1 is sg13g2_dfrbpq_1 (what yosys' dfflibmap picks from the kit's Liberty for every flop of
# gf_backend; sg13g2_dfrbp_1 has the same RESET_B arcs within 3 ps), its RESET_B driven from PD
# through an inverter: PD's fall is RESET_B's rise, judged by the arcs recovery_rising and
# removal_rising against CLK. Worst of sg13g2_stdcell_slow_1p08V_125C and _fast_1p32V_m40C (the
# 1.2 V +-10 % libraries) over slews up to 0.52 ns on both pins (the tables' second index;
# tests/test_logic_window.py reads them again):
#   recovery  399 ps slow (197 ps fast)       -> T_REC_PS = 400
#   removal   -83 ps slow (-20 ps fast): negative, so the window reaches the edge: T_REM_PS = 0
# PD and CLK reach sync1 through their own buffer trees; their skew (PD's path minus CLK's)
# moves the flop's window at the pins by as much, either way. Allowance: +-1 ns, the back end's
# clock insertion budget (architecture.md, section 3: < 1 ns), with PD's path held to the same
# bound; the flow's recovery/removal check at sync1 with PD's input delay can narrow it.
T_REC_PS = 400
T_REM_PS = 0
T_SKEW_PS = 1000
SYNC_WINDOW_PS = (T_REC_PS + T_SKEW_PS, T_REM_PS + T_SKEW_PS)   # (before, after) the edge

FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")

LOGIC_KEYS = ["failures", "checks", "words_checked", "pd_sequences", "pd_phases",
              "ready_clocks_least", "ready_clocks_greatest", "ready_never",
              "seq_ready_least", "seq_ready_greatest", "logic_tb_done"]
RESET_KEYS = ["reset_unknowns", "reset_mismatches", "reset_checks", "reset_start_unknowns",
              "reset_instances", "reset_tb_done"]


class BenchError(Exception):
    pass


def parse_figures(text, keys, done_key):
    """The 'name = integer' lines of a simulator's output, as a dict of the keys asked for.
    Every key must appear exactly once, and done_key (= 1) must be the last figure line;
    a figure line that names a key but does not read as an integer is an error."""
    figs = {}
    last = None
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            name = line.split(" = ")[0].strip() if " = " in line else None
            if name in keys:
                raise BenchError(f"unparsed figure line: {line!r}")
            continue
        name, value = m.group(1), int(m.group(2))
        if name in figs:
            raise BenchError(f"figure {name} printed twice")
        figs[name] = value
        last = name
    missing = [k for k in keys if k not in figs]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    if last != done_key or figs[done_key] != 1:
        raise BenchError(f"the simulation did not finish ({done_key} = 1 is not the last figure)")
    return {k: figs[k] for k in keys}


def expected_phases(window=SYNC_WINDOW_PS, step=PHASE_STEP_PS, period=T_CLK_PS):
    """Phases strictly between window[1] after one rising edge and window[0] before the next."""
    return len(range(window[1] + step, period - window[0], step))


def farthest(least, greatest, target=WAKE):
    """The one of least and greatest farther from target (greatest on a tie)."""
    return least if abs(least - target) > abs(greatest - target) else greatest


def run(cmd, cwd, log):
    with open(log, "w") as f:
        return subprocess.Popen(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, text=True)


def compile_bench(work, top, tb, params):
    out = os.path.join(work, top + ".vvp")
    if os.path.exists(out):
        os.remove(out)
    cmd = ["iverilog", "-g2012", "-Wall", "-o", out, "-s", top]
    cmd += [f"-P{top}.{k}={v}" for k, v in params.items()]
    cmd += [RTL, os.path.join(BENCHES, tb)]
    log = os.path.join(work, top + ".compile.log")
    r = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    # Icarus says 'sorry' for a construct it cannot model (and may go on without it).
    if r.returncode != 0 or not os.path.exists(out) or "sorry" in (r.stdout + r.stderr).lower():
        raise BenchError(f"{top}: compile failed (see {log}):\n{r.stdout}{r.stderr}")
    return out


def main():
    t0 = time.time()
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("SIGNOFF_DIR is not set")
    os.makedirs(work, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not os.path.isfile(RTL):
        raise BenchError(f"{RTL} is missing")

    logic_vvp = compile_bench(work, "logic_tb", "logic_tb.sv", {
        "WIN_BEFORE_PS": SYNC_WINDOW_PS[0], "WIN_AFTER_PS": SYNC_WINDOW_PS[1],
        "PHASE_STEP_PS": PHASE_STEP_PS, "WAKE": WAKE, "WAIT_EDGES": WAIT_EDGES})
    reset_vvp = compile_bench(work, "reset_tb", "reset_tb.sv", {})

    logs = {n: os.path.join(work, n + ".log") for n in ("logic_tb", "reset_tb")}
    procs = {"logic_tb": run(["vvp", "-n", logic_vvp], work, logs["logic_tb"]),
             "reset_tb": run(["vvp", "-n", reset_vvp], work, logs["reset_tb"])}
    for name, p in procs.items():
        rc = p.wait(timeout=600)
        if rc != 0:
            raise BenchError(f"{name}: vvp exited {rc} (see {logs[name]})")
    texts = {n: open(logs[n]).read() for n in logs}
    lg = parse_figures(texts["logic_tb"], LOGIC_KEYS, "logic_tb_done")
    rs = parse_figures(texts["reset_tb"], RESET_KEYS, "reset_tb_done")

    # What the benches claim to cover, or nothing is printed.
    if lg["words_checked"] != NWORDS:
        raise BenchError(f"only {lg['words_checked']} of {NWORDS} words compared")
    if lg["pd_phases"] != expected_phases():
        raise BenchError(f"{lg['pd_phases']} phases swept, {expected_phases()} expected")
    if rs["reset_start_unknowns"] != 5 * rs["reset_instances"]:
        raise BenchError(f"the reset test did not start unknown "
                         f"({rs['reset_start_unknowns']} of {5 * rs['reset_instances']} bits X)")

    for line in texts["logic_tb"].splitlines() + texts["reset_tb"].splitlines():
        if line.startswith(("MISMATCH", "UNKNOWN", "NONZERO")):
            print(line, file=sys.stderr)

    figs = {
        "failures": lg["failures"] + rs["reset_mismatches"],
        "ready_clocks": farthest(lg["ready_clocks_least"], lg["ready_clocks_greatest"]),
        "ready_clocks_least": lg["ready_clocks_least"],
        "ready_clocks_greatest": lg["ready_clocks_greatest"],
        "pd_phases": lg["pd_phases"],
        "window_before_ps": SYNC_WINDOW_PS[0],
        "window_after_ps": SYNC_WINDOW_PS[1],
        "window_ps": SYNC_WINDOW_PS[0] + SYNC_WINDOW_PS[1],
        "reset_unknowns": rs["reset_unknowns"],
        "words_checked": lg["words_checked"],
        "pd_sequences": lg["pd_sequences"],
        "checks": lg["checks"],
        "ready_never": lg["ready_never"],
        "seq_ready_least": lg["seq_ready_least"],
        "seq_ready_greatest": lg["seq_ready_greatest"],
        "logic_mismatches": lg["failures"],
        "reset_mismatches": rs["reset_mismatches"],
        "reset_checks": rs["reset_checks"],
        "reset_start_unknowns": rs["reset_start_unknowns"],
    }
    for k, v in figs.items():
        print(f"{k} = {v}")
    print(f"logic: {time.time() - t0:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as e:
        print(f"logic: {e}", file=sys.stderr)
        sys.exit(1)
