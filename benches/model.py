#!/usr/bin/env python3
"""model: the behavioural model's ENOB from block simulations at the corner and seed (row enob; benches.md, model).

A command bench: signoff runs it from the project's root for each corner and mismatch sample, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER and SIGNOFF_SEED.  It runs the block
simulations of model/decks.py (the whole core with CLK stopped; copies of the fifteen slices with the core's draws
for the latches' offsets; the preamplifiers' noise), builds the model (model/converter.py) and converts:
  - 4096 samples of a -0.5 dBFS sine at 1983/4096 of 250 MS/s (121.03 MHz) from the 200 ohm source, sampled on
    the rising edges from edge 22 after PD's fall on (the sine bench's timing), the model's wake included;
  - the transistor sine bench's own stimulus (benches/sine.sp: 63/128 of 250 MS/s, -0.5 dBFS, edges 22 .. 149):
    its SNDR, to set beside sine.sndr_db (DR9; docs/review.md).
No transistor conversion runs here: the model's parameters never come from the clocked threshold search or the ramp
(DR8).

Prints (bare names; signoff adds "model."): enob_bits, sndr_db, sfdr_db (4096 points), sine_stimulus_sndr_db,
sine_stimulus_enob_bits (128 points), levels_out_of_order and, when it is 0, the levels' dnl_max_lsb and
inl_max_lsb, the parameters' summaries
(latch_offset_mean_mv, latch_offset_sd_mv, preamp_offset_sd_mv, gain_min, delay_min_ps, delay_max_ps, tau_in_ps,
tau_wake_ns, noise_estimate_mv: the largest comparator noise sigma, an estimate), tap9_v, tap16_v, tap23_v (the same
operating point as every whole-converter bench), replica_zc_err_uv (each slice copy's zero crossing against the
core's: the draws carried over), rppd_noise_uv (the rppd check, sqrt(kT/C) on 1 pF).  Exits 1 when a simulation
fails or a figure is missing.
"""

import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.ramp import dnl_inl  # noqa: E402
from measure.sndr import analyse  # noqa: E402
from model.blocks import bench_main, corner_env, extract  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.extract import ExtractError, retries  # noqa: E402

FS = 250e6
T_CLK0 = 1.025e-9            # rising edge m crosses vdd/2 at T_CLK0 + m / FS (benches/sine.sp, ramp.sp)
T_PD = T_CLK0 + 4e-9 - 50e-12  # PD falls 50 ps before edge 1
FIRST_EDGE = 22              # first conversion that READY flags valid
AMP = 0.4 * 10 ** (-0.5 / 20)  # -0.5 dBFS, V of Vd at the source (full scale 0.8 V p-p)


def edges(first, n):
    return T_CLK0 + (first + np.arange(n)) / FS


def main():
    t0 = time.time()
    env = corner_env()
    p, info = extract(ROOT, env)
    conv = Converter(p)

    # the enob row: 4096 points at 1983/4096 fs
    n, m = 4096, 1983
    f = m / n * FS
    codes = conv.convert(lambda t: AMP * np.sin(2 * np.pi * f * t), edges(FIRST_EDGE, n), T_PD)
    r = analyse(codes.astype(float))
    if r.signal_bin != m:
        raise ExtractError(f"the 4096-point record's signal sits in bin {r.signal_bin}, not {m}")

    # the transistor sine's stimulus: 63/128 fs, edges 22 .. 149 (benches/sine.sp)
    f2 = 63 / 128 * FS
    codes2 = conv.convert(lambda t: AMP * np.sin(2 * np.pi * f2 * t), edges(FIRST_EDGE, 128), T_PD)
    r2 = analyse(codes2.astype(float))

    # the records, for the datasheet's plots (docs/plots.py): one code a line
    np.savetxt(os.path.join(env["dir"], "model_sine4096.txt"), codes, fmt="%d",
               header="model codes, 4096 samples at 1983/4096 fs, -0.5 dBFS (benches/model.py)")
    np.savetxt(os.path.join(env["dir"], "model_sine128.txt"), codes2, fmt="%d",
               header="model codes on the sine bench's stimulus, edges 22 .. 149 (benches/model.py)")
    levels = p.levels()
    out_of_order = int(np.sum(np.diff(levels) <= 0))
    vos = p.vos_latch_in * 1e3
    print(f"enob_bits = {r.enob:.4f}")
    print(f"sndr_db = {r.sndr_db:.3f}")
    print(f"sfdr_db = {r.sfdr_db:.3f}")
    print(f"sine_stimulus_sndr_db = {r2.sndr_db:.3f}")
    print(f"sine_stimulus_enob_bits = {r2.enob:.4f}")
    # the levels' own linearity, where they are in order (a comparator wired to the wrong tap can put them out of it)
    print(f"levels_out_of_order = {out_of_order}")
    if out_of_order == 0:
        lin = dnl_inl(levels)
        print(f"dnl_max_lsb = {lin.dnl_max_lsb:.4f}")
        print(f"inl_max_lsb = {lin.inl_max_lsb:.4f}")
    else:
        print(f"model: {out_of_order} transition levels are not above the one before: no DNL or INL printed",
              file=sys.stderr)
    for k, t in enumerate(p.levels(), 1):
        print(f"t{k} = {t:.6f}")
    print(f"latch_offset_mean_mv = {np.mean(vos):.3f}")
    print(f"latch_offset_sd_mv = {np.std(vos, ddof=1):.3f}")
    print(f"preamp_offset_sd_mv = {np.std(p.vos_pre() * 1e3, ddof=1):.3f}")
    print(f"gain_min = {np.min(p.gain):.4f}")
    print(f"delay_min_ps = {np.min(p.delays) * 1e12:.1f}")
    print(f"delay_max_ps = {np.max(p.delays) * 1e12:.1f}")
    print(f"tau_in_ps = {p.tau_in * 1e12:.2f}")
    print(f"tau_wake_ns = {p.tau_wake * 1e9:.3f}")
    print(f"noise_estimate_mv = {np.max(p.sigma_noise) * 1e3:.4f}")
    for j in (9, 16, 23):
        print(f"tap{j}_v = {p.taps[j]:.6f}")
    print(f"replica_zc_err_uv = {np.max(np.abs(info['zc_rep_err'])) * 1e6:.2f}")
    print(f"rppd_noise_uv = {info['rppd_check'] * 1e6:.2f}")
    print(f"solver_retries = {len(retries)}")
    print(f"model: corner {p.corner}, seed {p.seed}: ENOB {r.enob:.3f} bits ({r.sndr_db:.2f} dB); on the sine "
          f"bench's stimulus {r2.sndr_db:.2f} dB; latch offsets {np.mean(vos):+.2f} +- {np.std(vos, ddof=1):.2f} mV at "
          f"the input; delays {np.min(p.delays) * 1e12:.0f} to {np.max(p.delays) * 1e12:.0f} ps; noise (estimate) "
          f"{np.max(p.sigma_noise) * 1e3:.3f} mV; {time.time() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench_main(main, "model")
