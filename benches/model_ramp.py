#!/usr/bin/env python3
"""model_ramp: the model's transition levels against the transistors' on the ramp bench's stimulus (row model_match;
benches.md, model_ramp; DR8).

A command bench, run by signoff for each corner and mismatch sample (2 seeds x 3 corners).  In one run:
  1. the model's block simulations and parameters, as the model bench (model/blocks.py);
  2. the transistors' 200-cycle ramp: benches/ramp.sp itself (the ramp bench's deck, the same files in the same order
     around one gf_core), with a few of the core's mismatch draws and tap voltages printed beside it;
  3. the model converts the same stimulus (the 200 ohm source's PWL ramp, sampled on the same rising edges 22 .. 221);
     both records go through the same measurement (measure.ramp.transitions_from_ramp: t_k half-way between the
     last sample below transition k and the first at or above it).
ramp_match_lsb = max over k of |t_k(model) - t_k(transistors)| / 50 mV.

Same seed, same draws (benches.md): the bench prints draw_check_max (the largest difference between a device's
draw in the ramp run and in the model's core run, over the devices checked: 0 when the netlists match) and
tap_check_max_mv (taps 9, 16 and 23 in the ramp run, just before its ramp starts, against the model's operating
point: the wake's residue and the clocked core's kickback, well under a millivolt).

Prints (bare names; signoff adds "model_ramp."): ramp_match_lsb, t1 .. t15 (transistors), m1 .. m15 (model, from
its ramp), level_match_lsb (the model's exact levels against the transistors' ramp levels), draw_check_max,
tap_check_max_mv, conversions.  Exits 1 when a simulation fails or a figure is missing.
"""

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import decks  # noqa: E402
from model.blocks import bench_main, corner_env, extract, include_file  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.extract import ExtractError, draws, retries, run_ngspice, values  # noqa: E402

FS = 250e6
T_CLK0 = 1.025e-9
T_PD = T_CLK0 + 4e-9 - 50e-12
TR0, TR1 = T_CLK0 + 22 * 4e-9, T_CLK0 + 221 * 4e-9   # benches/ramp.sp: tr0, tr1
LSB = 0.05
CHECK_SLICES = (1, 8, 15)      # slices whose first devices' draws are printed in the ramp run
CHECK_TAPS = (9, 16, 23)
T_TAP_CHECK = T_CLK0 + 21 * 4e-9   # edge 21: the ramp has not started


def ramp_deck(header, netlist, devs):
    text = open(os.path.join(ROOT, "benches", "ramp.sp")).read().replace("$ROOT", ROOT)
    lines = text.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    refs = []
    for k in CHECK_SLICES:
        refs += [r for _, _, r in decks.draw_refs(f"xcore.xs{k}", devs)[:8]]
    taps = " ".join(f"v(xcore.tap{j})" for j in CHECK_TAPS)
    saw_save = saw_wrdata = False
    for ln in lines[1:]:
        if ln.startswith(".save"):
            ln = ln + " " + taps
            saw_save = True
        out.append(ln)
        if ln.startswith("wrdata ramp.txt"):
            saw_wrdata = True
            out += [f"meas tran tapchk{j} find v(xcore.tap{j}) at={T_TAP_CHECK:.6e}" for j in CHECK_TAPS]
            out += [f'echo "tapchk{j} = $&tapchk{j}"' for j in CHECK_TAPS]
            out += [f"print {r}" for r in refs]
    if not (saw_save and saw_wrdata):
        raise ExtractError("benches/ramp.sp: its .save or wrdata line is not where this bench expects it")
    return "\n".join(out) + "\n"


def main():
    t0 = time.time()
    env = corner_env()
    wd = os.path.abspath(env["dir"])
    p, info = extract(ROOT, env, who="model_ramp")
    header = include_file(env["header"], wd, "model_header.inc")
    netlist = include_file(env["netlist"], wd, "model_netlist.inc")
    with open(netlist) as f:
        devs = decks.slice_devices(f.read())

    # the transistors' ramp (the ramp bench's deck) and its own measurement
    out = run_ngspice("ramp", ramp_deck(header, netlist, devs), wd, "model_ramp")
    r = subprocess.run([sys.executable, "-m", "measure.conversions", "ramp", "--dir", wd, "--vdd", str(env["vdd"])],
                       cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise ExtractError(f"the ramp's measurement failed: {r.stderr.strip()[-400:]}")
    figs = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    miss = [f"t{k}" for k in range(1, 16) if f"t{k}" not in figs]
    if miss:
        raise ExtractError(f"the ramp's measurement gave no {miss} (a missing code?): {r.stderr.strip()[-300:]}")
    t_tr = np.array([float(figs[f"t{k}"]) for k in range(1, 16)])

    # same netlist, same draws
    ramp_draws = draws(out, "xcore.xs")
    if not ramp_draws:
        raise ExtractError("the ramp run printed no draws")
    dmax = max(abs(v - info["draws"][key]) for key, v in ramp_draws.items())
    vr = values(out)
    miss = [j for j in CHECK_TAPS if f"tapchk{j}" not in vr]
    if miss:
        raise ExtractError(f"the ramp run printed no tap check for taps {miss}")
    tmax_mv = max(abs(vr[f"tapchk{j}"] - p.taps[j]) for j in CHECK_TAPS) * 1e3

    # the model on the same stimulus
    conv = Converter(p)
    t_edges = T_CLK0 + (22 + np.arange(200)) / FS
    t_mod = conv.ramp_levels(-0.4, 0.4, TR0, TR1, t_edges, T_PD)
    match = np.max(np.abs(t_mod - t_tr)) / LSB
    exact = np.max(np.abs(p.levels() - t_tr)) / LSB
    print(f"ramp_match_lsb = {match:.4f}")
    print(f"level_match_lsb = {exact:.4f}")
    for k in range(15):
        print(f"t{k + 1} = {t_tr[k]:.6f}")
    for k in range(15):
        print(f"m{k + 1} = {t_mod[k]:.6f}")
    print(f"draw_check_max = {dmax:.3g}")
    print(f"draws_checked = {len(ramp_draws)}")
    print(f"solver_retries = {len(retries)}")
    print(f"tap_check_max_mv = {tmax_mv:.4f}")
    print(f"conversions = {figs.get('conversions', 'nan')}")
    print(f"model_ramp: corner {p.corner}, seed {p.seed}: model against transistors {match:.3f} LSB at most "
          f"(exact model levels {exact:.3f} LSB); {len(ramp_draws)} draws equal to {dmax:.2g}; taps within "
          f"{tmax_mv:.3f} mV; {time.time() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench_main(main, "model_ramp")
