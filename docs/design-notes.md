# Gimlet-Flash design notes

One entry per design failure (what was seen, the cause, the fix, the run) and per attempt at a limit. Runs are named
by their command. "CI run" means `.ci/run` on a clean clone with an empty HOME at commit 8589e5a (both
configurations; the run at 7eb00f0, before the solver change, gave the same figures); "work run" means one `signoff sim signoff/CONFIG BENCH --corner C` on the work tree that became that
commit; "probe" means a plain ngspice deck outside the sign-off tool, with the kit's corner libraries, whose figures
are a designer's aid and judge no row.

## CI cost (DR10, NR3)

- **t_c, one whole-core clock cycle at tt**, first landing (schematic slices, back end in d_cosim, one thread):
  `.tran 5p T 0 10p` with `reltol=1e-4` took about 9.7 s a cycle; `.options method=gear` with the default reltol and
  a 50 ps ceiling about 3.5 to 4 s a cycle in plain ngspice and about 2 s under `signoff sim` (ramp, 225 cycles,
  about 7.5 min a corner). The clock and PD edges are breakpoints, so the bridges see every edge at its time.
- **t_c on the extracted core** (the drawn slice's extraction in all fifteen positions): 5.5 s a cycle under the sign-off
  tool with eight runs at once (ramp, 225 cycles, 1,240 s at the slowest corner; CI run at commit 2176aac, see below), against about
  2 s with schematic slices; each slice's extraction has 79 devices (10 of them shorted dummies) against 36 in the
  schematic, and about 200 wiring capacitors. A threshold run (112 cycles, no back end) took 4.2 s a cycle.
- **Budget of the configuration** (runs x cost; a sampled row runs 8 seeds at each of 3 corners; a fault reruns its
  row's bench at every corner). Run times from the spec check of a CI run at commit 2176aac, eight runs at once; that run
  was stopped in its fault reruns once it showed that bias_start and servo_loop had lost gf_preamp (no longer a listed
  cell once the slice is drawn; they now include its schematic as their load model):

  | bench | runs | cost a run | CPU time in all |
  |---|---|---|---|
  | ramp | 3 | 225 cycles, 17 to 21 min | 60 min |
  | thresholds | 24 | 112 cycles (7 passes of 16), 5 to 8 min | 170 min |
  | wake | 3, and 3 more for the fault ready_held_low | 3 cold runs of 35 cycles; warm: 3 cycles, 10 us of sleep at a 2 ns ceiling, a 35-cycle wake; 12 to 14 min of CPU, about 5 min of wall time since its four cases run at once | 85 min |
  | sine | 3 | 160 cycles, 15 to 16 min | 46 min |
  | pdcur | 3, and 3 more for the fault mirror_switch_bypassed | 5 cycles and 1.5 us of sleep, 1 min | 6 min |
  | preamp | 24 | one .dc sweep of 841 points, 20 s | 7 min |
  | bias_start, servo_loop | 3 each | 1 to 1.5 min | 8 min |
  | slice (`signoff/gf_slice.toml`) | 24 | 26 cycles with fifteen extracted slices, about 95 s | 38 min |

  About 420 CPU-minutes: a little under an hour on eight cores, with the ramp's and the sine's single runs (about 20
  minutes each) as the longest poles. The thresholds, at 40 % of it, are where a shorter CI would come from (fewer
  passes by a tighter start window), never from fewer rows, corners or seeds.
- **What the model and the back end's flow will add** (not built; an estimate from the costs above): the `model` bench,
  under a minute a run, 24 runs and 24 more for its fault, about 48 CPU-min; `model_ramp`, 2 seeds x 3 corners, each a
  200-cycle ramp of the extracted core (about 18 min at 5.5 s a cycle) plus its block extraction, about 115 CPU-min;
  the flow and the logic bench, one run each, a few minutes. That is about 590 CPU-min, some 75 minutes on eight
  cores: past 60. What closes it, rows, corners and seeds kept: the thresholds' start window from the ladder's own
  operating point (three passes of 16 instead of seven, about 100 CPU-min saved), and the ramp bench's 225 cycles
  cut to the 200 that `model_ramp` uses (one ramp deck for both).
- **CI wall time.** CI run at commit 7eb00f0: 3,780 s (63 min; 395 CPU-min), over the 60-minute bound: set-up,
  build and tests about 4 min, `signoff/gf_slice.toml` 4.4 min (its spec check 262 s), the spec check of
  `signoff/gimlet_flash.toml` 2,540 s (42 min, eight runs at once throughout: CPU-bound) and its faults 954 s. The
  faults took 16 min because the fault ready_held_low reruns the wake bench at every corner, and the bench ran its
  four cases one after another (14.7 min a corner: three cold cases of about 190 s and the warm chain of 28 + 77 +
  198 s). Fix: the four cases run at once, each in its own folder (four ngspice processes of one thread each; work
  run at tt: 4 min 16 s, the same figures to the last digit). CI run at commit f97cf48 (that
  fix alone): 4,315 s (72 min; 485 CPU-min), worse. Its faults took about 8 min (two check runs outside CI ran
  beside them), but its spec check 3,457 s: every run is slower when more run at once (a threshold pass of 16 cycles
  takes 39 s alone and about 70 s among eight ngspice runs), the wake's extra processes added to that, and the sine,
  which the tool starts after the thresholds and the wake, ran its 16 minutes last, nearly alone.
- **Solver.** KLU in place of Sparse 1.3 (`[spice] options = "method=gear klu"` in both configurations): the same
  threshold pass of the extracted core in 26.3 s against 39.1 s, its 256 measures equal to 1e-10 V; the threshold
  bench at tt, seed 1 (outside signoff, the CI run's header and cells with `klu` added): the same fifteen levels to
  the last digit, dnl 0.1426 LSB in both. A larger step ceiling buys nothing: the same pass with TMAX 100 ps took
  41.9 s (the local-error control sets the steps), and at 200 ps levels moved by up to 0.4 mV. KLU cannot place an
  `.ic` on a node with no matrix element of its own ("KLU mode cannot create a new element"; the warm sleep segment
  aborted), so the wake bench's two decks that restore every node select Sparse 1.3 themselves. CI run at commit
  8589e5a: 3,251 s (54 min; 375 CPU-min), inside 60: set-up, build and tests about 4 min, `signoff/gf_slice.toml`
  its spec check 248 s, the spec check of `signoff/gimlet_flash.toml` 2,486 s (the ramp 16.5 min a corner against
  21 to 23), its faults 490 s. Every figure of both configurations equals that of the CI run at 7eb00f0 except
  pd_current in its sixth digit. What the model and the flow add (above) must still be paid for.

- **With the model, the flow and the logic bench.** CI run at commit e9e00a8: 3,706 s (62 min; 424 CPU-min), over 60,
  and SIGNOFF FAIL (three threshold and model runs at ss_cold, notes below): the spec check of
  `signoff/gimlet_flash.toml` 2,549 s and its faults 780 s, `signoff/gf_slice.toml` about 4.5 min after it. Measured
  costs: a `model` run 47 to 60 s among eight (24 runs, and 24 more for its fault), a `model_ramp` run about 15 min
  (6 runs), a threshold run 200 to 390 s with four passes of 16 cycles (seven before the model's start window), the
  flow 141 s (`make flow`, before the sign-off), the logic bench 10 s. Fix of the time: `.ci/run` starts
  `signoff/gf_slice.toml`, which reads only the slice's GDS, right after `make layout`, beside the flow and the tests,
  which leave most cores idle. CI run at commit 43082a7: 3,346 s (55.8 min): set-up, build, flow and tests 3.6 min,
  the spec check 2,479 s, the faults 694 s (in parallel with one another: the wake fault's three runs hold twelve
  ngspice processes, and the model fault's 24 runs then ran about two at a time), `signoff/gf_slice.toml` finished
  inside the spec check. It ended SIGNOFF FAIL on three runs that ngspice stopped with "Timestep too small" (model
  notes, item 11). CI run at commit a50daa8 (that fix): green, 3,388 s (56.5 min; 401 CPU-min): set-up, build,
  flow and tests about 3.5 min, the spec check 2,492 s, the faults 724 s; `signoff/gimlet_flash.toml` SIGNOFF PASS,
  `signoff/gf_slice.toml` SIGNOFF OPEN on its two pending rows; three runs ran a deck again (solver_retries 1).
  CI run at commit 12564bc (documents and plot scripts changed, no bench): green, the same values.csv of both
  configurations line for line, but 4,075 s (67.9 min; 476 CPU-min against 401), over 60: every run took more CPU
  time for the same work (the threshold run at tt sample 1: the same 4 passes and 64 cycles in 337 s against 294
  s), the spec check 2,984 s and the faults 916 s, with the sine's ff_hot run again last and nearly alone. So the
  bound holds only with the margin of the faster run: 56.5 min leaves 3.5 min, and a machine 19 % slower loses it.
  Still open: more margin, rows, corners and seeds kept. Candidates: the threshold search's main passes (four of
  16 cycles, about 30 % of the CPU time), and the faults' packing (the wake fault's twelve ngspice processes hold
  the cores while the model fault's 24 runs wait).
- **Merged fingers: tried and dropped (mismatch).** Magic's extraction gives one MOS a finger: 75 in a slice,
  against 36 devices in the schematic, and a step's time is nearly all device evaluation (a 12-cycle ramp deck at
  tt: 41.0 of 45.1 s in the matrix load, `rusage all`). Tried: the netlist that signoff/gimlet_flash.toml simulates
  (its `extracted` key) made from Magic's with the fingers in parallel merged into m-instances (mean junction
  areas; exact for currents and charges, JUNCAP2 being linear in area and perimeter): 42 instances; mismatch off
  (mm_ok=0), the core's operating point within 12 uV on 449 nodes and a 40-cycle ramp deck in 124 s against
  196 s. CI run at commit 2c9a69b (clean clone, empty HOME): green, 2,579 s (43.0 min; 310 CPU-min), the spec check
  1,953 s and the faults 432 s. But the mismatch was not the drawn one: the kit's wrapper draws w and l
  (sg13g2_lv_*_dw_mm 4 nm, dl_mm 2 nm) once an instance whatever its m, where only delvto and factuo scale as
  1/sqrt(m w l), so a merged device of four fingers gets twice the fingers' averaged dl and dw. That CI run's
  threshold spread was 4.8 to 5.0 mV a comparator (mean over the fifteen, 8 seeds) against 3.8 mV with the
  fingers (run at 8589e5a), dnl up to 0.457 LSB (ff_hot sample 3, the model agreeing at 0.437); the preamp bench
  at ff_hot, 8 seeds (work runs, the same sources otherwise): zero-crossing spread 4.77 mV merged against 3.81 mV
  with the fingers. Fingers are separate gates whose length varies on its own, so the finger-by-finger netlist is
  the drawn circuit's mismatch; the merge was reverted and both configurations simulate Magic's netlist as it is.
- **The warm wake's sleep at a 20 ns ceiling** (was 2 ns). Nothing switches while PD is high and the clock is
  stopped, and the local-error control sets the steps: the sleep deck run again with only its TMAX changed ends
  with the taps within 0.35 uV (tt) and 16 nV (ff_hot) of the 2 ns run, every node within 18 uV (tt) and 0.32 mV
  (ff_hot, a bias node that PD parks); the warm wake from that state at ff_hot gives 0.007933 against 0.007932 LSB,
  0 errors in both, READY 92.092 against 92.098 ns (work runs outside signoff, decks of `signoff sim ... wake`).
  The sleep takes 11 s against 72 to 79 s, on the warm chain that is the longest path of the wake fault's reruns.
- **CI run at commit 10d4d2b** (Magic's netlist again, the 20 ns sleep ceiling; clean clone, empty HOME): green,
  4,160 s (69.3 min; 485 CPU-min), over 60: set-up, build, flow and tests about 3.5 min, the spec check of
  `signoff/gimlet_flash.toml` 3,115 s and its faults 868 s, `signoff/gf_slice.toml` (spec 442 s) inside that time.
  Every figure of the report equals that of the run at a50daa8 to its printed digits (codes, dnl 0.3218, inl 0.2808,
  wake_taps 0.0093, pd_current 0.6458 uA, power 5.587 mW, enob 3.880, model_match 0.0845, the flow's slacks).
  It did the work of the run at a50daa8 (401 CPU-min, 56.5 min) in 21 % more CPU time: the three CI runs of the
  same benches took 56.5, 67.9 and 69.3 min, and the landing's own run at 47b93db 4,675 s. So the bound is met
  only on the machine's faster days; it stays open on `signoff/pending` (ci:wall_time). What is left, rows,
  corners, seeds and cycles kept: about 80 % of the CPU time is whole-core transients whose steps are nearly all
  PSP103 evaluations of the slices' fingers (ramp 3 x 225 cycles and model_ramp 6 x 225, thresholds 24 x 64,
  wake 6 x 4 cases, sine 3 x 160); the smaller savings not yet taken are a wake case that stops once READY has
  missed its edge (the fault's reruns only), fewer settling cycles in the slice bench, and a threshold start window
  that knows the staircase's 1.2 mV history effect (the model's levels sit 1.18 mV under the search's on average,
  sd 0.94 mV, CI run at 2c9a69b).
- **Shorted dummies out of the simulated netlist.** Magic's netlist of the slice holds 75 MOS, ten of them shorted
  dummies (drain, gate and source on one net): eight NMOS on the preamplifier's SA, TA, TB and the latch's tail T
  (bulk VSS), two PMOS with all four terminals on VDD; 150 PSP103 evaluations a step in the core that carry no
  current. `make layout` now also writes build/layout/gf_slice_pex.spice (layout/pex_trim.py; the `extracted` key of
  gf_slice in both configurations): Magic's netlist (`signoff extract` of a copy of signoff/gf_slice.toml without
  the key) with the ten dropped and every other line as Magic wrote it; each NMOS dummy is replaced in place by a
  capacitor from its net to VSS holding the charge that the device itself, as written, takes over the net's range at
  tt (mismatch off): 54.75 fF a slice, 14.25 fF on SA (0.25 to 0.55 V), 15.44 fF on each of TA and TB (10 to 30 mV),
  9.61 fF on T (0 to 0.75 V, its swing each cycle). `python3 layout/pex_trim.py --corners
  build/layout/magic/gf_slice.spice` (work tree at 78ec85c + changes): each capacitor moves by -4.6 to +5.0 % at
  ss_cold and ff_hot (54.75 fF in all at tt, 56.54 at ss_cold, 53.30 at ff_hot), and C(V) over a net's range stays
  within +-4.7 % of it on SA and +-0.3 % on TA and TB; on T it runs from +14 to -10 %, but T swings over its whole
  range each cycle, where the charge is the device's. The ranges come from probes (plain ngspice, the core at tt,
  mismatch off, Magic's netlist): op with PD low at Vd = -0.4, 0 and +0.4 V, SA 0.24 to 0.55 V over the fifteen
  slices; TA and TB 21 to 25 mV at all three corners; a 3-cycle transient, T from -30 mV to 0.64 to 0.85 V.
  Checks, all at the same work tree:
  `signoff run signoff/gf_slice.toml --only drc,lvs,pex`: PASS, 38 devices and 13 ports match; the tool's reduced
  netgen netlist of the new file is byte for byte the one of Magic's (the ten are exactly what LVS drops: the 65
  kept MOS fall into its 34 parallel groups); pex 232.0 fF against Magic's 177.3 fF of wiring (the 54.75 fF counted
  as wiring). `signoff run signoff/gf_slice.toml --only faults`: quad_dummy_via_missing caught by lvs (its build is now
  `make build/layout/gf_slice.gds`, the GDS alone: the netlist's rule stops on any extraction failure, and a
  layout that does not match its schematic is one). Mismatch off,
  old netlist (a copy of signoff/gimlet_flash.toml without the key) against new: the core's op at tt (probe, PD low,
  CLK low, Vd = 0), 474 nodes equal to ngspice's printed digits except the fifteen latch tails, which float in reset
  on leakage (+13 to +14 uV at 1.0 V); `signoff sim signoff/gimlet_flash.toml sine --corner tt -j 1`, both at once:
  enob_tran_bits 3.8641 and 3.8641, sndr_db 25.022 both, the same 128 codes (code_off 17, code_off_max 1), analog
  power 4.4806 against 4.4805 mW, total_power_mw 5.5872 against 5.5871; the threshold bench's command at tt with
  the header's mismatch sections taken out (probe, both at once): 12 of 15 levels within 1 uV, t6 0.469 mV lower,
  t14 and t15 0.157 mV higher, each within one final bracket (0.47 mV), dnl 0.0268 against 0.0265 LSB; `signoff
  sim signoff/gimlet_flash.toml pdcur --corner ff_hot`: idd_pd_ua 0.64583 against 0.64600. With mismatch the seeds
  draw other samples (dropped devices move the kit's draw order), so the statistics are compared, 8 seeds at tt
  (`signoff sim ... preamp --corner tt --samples 8` and `... thresholds --corner tt --samples 8`): the preamp's zero
  crossing, spread within a comparator over the seeds 3.57 against 3.40 mV (mean over the fifteen; pooled about each
  comparator's mean 3.72 against 3.50 mV), gain 3.935 against 3.935 mean, gain_min 3.801 against 3.809, output
  common mode 0.748 to 0.827 against 0.751 to 0.831 V; the threshold errors e1..e15, spread within a comparator
  3.81 against 3.85 mV (mean over the fifteen), their mean 6.32 +- 0.46 against 7.27 +- 0.24 mV (over the seeds),
  dnl_max 0.321 against 0.346 LSB (mean over the seeds 0.2286 against 0.2588), inl_max 0.254 against 0.290 LSB
  (0.1872 against 0.2012; the old means are the typical figures of the CI run at a50daa8).
  The model still sees the ramp's draws: `signoff sim signoff/gimlet_flash.toml model_ramp --corner tt -j 2` (its
  two seeds; `--samples 1` is refused), draw_check_max 0 in both (24 draws checked), ramp_match_lsb 0.0800 and
  0.0811 (the CI run at a50daa8: 0.0783 to 0.0845 over its six runs), no solver retries.
  Cost, the same bench on both netlists at once on the shared machine (load average 12 to 17 on 8 cores), user plus
  system time of `signoff sim` and its ngspice from /usr/bin/time: the sine at tt 843.1 s against 744.1 s (0.88); the threshold
  bench at tt, 8 seeds one after another, 2,005.3 s against 1,727.0 s (0.86; the same 4 passes and 64 cycles a run, no
  solver retries). On the CI run at 10d4d2b's 485 CPU-min, of which about 80 % whole-core transients, that is about
  50 CPU-min, some 6 minutes on eight cores; not yet checked by a CI run.

- **The sign-off a fifth cheaper (RR1): the run before.** `.ci/run` on a clean clone of commit 78ec85c with an empty
  HOME (this machine, 8 cores): green, `signoff/gimlet_flash.toml` SIGNOFF PASS (22 rows, 4 faults),
  `signoff/gf_slice.toml` SIGNOFF OPEN on its two pending rows; 30,742 s of CPU time (512 CPU-min, user plus system
  of `.ci/run` and all it started, /usr/bin/time) and 6,957 s of wall time, of which the spec check of
  `signoff/gimlet_flash.toml` 5,799 s and its faults 912 s. The wall time is not that of a quiet machine: other
  simulations of this work ran beside it for most of its length (load average 12 to 20 on 8 cores), so only its CPU
  time is used below (the review's run of the same commit: 481 CPU-min, 4,098 s). Each ngspice process's CPU time
  was read from /proc every 2 s while it ran, with its folder (a sampler outside the project); the processes that
  ended in the first seven minutes were missed (16 of the slice bench's 24 runs, counted at the mean of the 8 seen,
  and the first five threshold runs' start-window decks, about 4 CPU-min). Per bench and fault:

  | bench or fault (configuration) | runs | cycles of the whole core a run (what else) | CPU-min | share |
  |---|---|---|---|---|
  | model_ramp | 6 | 225 (the ramp), after the model's block runs | 114.0 | 22.9 % |
  | thresholds | 24 | 64 in 18 runs, 67 to 84 in 6 (short passes), 1,578 in all; the start window's op, .dc and slice copies | 110.8 | 22.3 % |
  | ramp | 3 | 225 | 54.4 | 10.9 % |
  | sine | 3 | 160 | 40.0 | 8.0 % |
  | wake | 3 | 3 cold cases of 35 and a warm chain (3, a 10 us sleep, 35), four at once | 37.3 | 7.5 % |
  | fault ready_held_low (wake) | 3 | as wake | 35.3 | 7.1 % |
  | slice (gf_slice.toml) | 24 | 26, fifteen slices with the bias and clock buffer | 36.8 | 7.4 % |
  | model | 24 | none clocked: the core's op, .dc, wake and ramps with the clock stopped, fifteen slice copies, noise | 27.7 | 5.6 % |
  | fault reference_taps_swapped (model) | 24 | as model | 23.1 | 4.6 % |
  | preamp | 24 | a .dc of 841 points | 7.3 | 1.5 % |
  | bias_start, servo_loop | 3 each | bias alone | 6.2 | 1.2 % |
  | pdcur, and its fault mirror_switch_bypassed | 3 + 3 | 5 and a sleep | 5.0 | 1.0 % |
  | ngspice in all | | | 497.9 | 100 % |

  The rest of the 512 CPU-min is the back end's build, its flow, the tests and the tool.
- **The levers, each judged on the same machine** (the changed bench at one corner, the old and the new form run
  side by side so that both see the same load; CPU time from /usr/bin/time of `signoff sim`; figures side by side):

  | lever | run | CPU time old / new | ratio | figures |
  |---|---|---|---|---|
  | shorted dummies out of the simulated netlist (item above) | sine at tt; thresholds at tt, 8 seeds | 843 / 744 s; 2,005 / 1,727 s | 0.88; 0.86 | mismatch off: the same 128 codes and enob 3.8641; other draws with mismatch, statistics as above |
  | threshold start window: the model's level plus its bias at the corner (PREDICT_BIAS, from the run before: +1.05 / +2.2 / +0.5 mV at tt / ss_cold / ff_hot; tt 0.8 and ff_hot 0.55 mV since, next item), +-1.875 mV, three main passes (was +-3.75 mV about the model's level, four) | thresholds at tt, samples 1 and 2 | 506 / 394 s | 0.78 | levels within 0.36 mV (the bracket is 0.47 mV), dnl 0.1488 / 0.1488 and 0.2178 / 0.2273 LSB, inl within 0.0095 LSB; at ss_cold samples 1 to 3 (against the run before) 3, 3 and 7 passes and 48, 48 and 64 cycles against 5, 5 and 4 passes and 67, 69 and 64 cycles, levels within 0.33 mV |
  | wake: a run whose READY has missed edge 25 stops there | the fault ready_held_low's wake at tt | 811 / 594 s | 0.73 | the same: tap_error_lsb 0.0061, code_errors 32 |
  | slice bench: judged edges 6 to 21 (22 cycles) instead of 10 to 25 (26) | slice at ss_cold, samples 1 and 2 | 175 / 149 s | 0.85 | 0 errors; gain_sampled_min 4.5786 / 4.5807 and 4.3715 / 4.3791, tcq equal, pa_out within 0.17 mV |
  | preamp bench: its .dc in 2 mV steps (was 1 mV) | preamp at ff_hot, 8 seeds | 146 / 97 s | 0.67 | gain within 0.0002 V/V, common mode within 1 uV |

  Weighed by the table of the run before (the dummies' 0.87 on every bench that simulates the extracted slices,
  times each bench's own lever): thresholds 110.8 x 0.78 x 0.86, the wake fault 35.3 x 0.73 x 0.87, the slice bench
  36.8 x 0.85 x 0.87, the preamp 7.3 x 0.67 x 0.87, the sine 40.0 x 0.88, model_ramp, ramp, wake, model, its fault
  and pdcur x 0.87, bias_start and servo_loop (no slice) x 1: 397 of 498 CPU-min, 20.2 % less for the same work.
  Added work: the memory bench (three runs of copies of one slice, about 6.5 CPU-min) and the row offset_systematic
  (the threshold runs' own figure, no run of its own).
  Dropped, with their figures: ngspice's reltol 2e-3 in place of 1e-3 (a threshold pass at tt: 0.92 of the CPU
  time) and trtol 14 in place of 7 (0.94): each loosens every bench's accuracy for little, where the threshold
  bench resolves 0.5 mV; the model bench's transients kept as they are (its wake time constant is fitted over the
  run's last half, so a shorter run moves the figure); the threshold search in two passes (+-0.94 mV): the model's
  error spreads 2.4 to 4.1 mV within a corner (the run before), so most runs would need short passes.
- **The first run after: a preamp operating point that did not converge.** `.ci/run` on a clean clone of commit
  9100943 (every lever, the mirrored latch and the memory bench): 3,254 s (54.2 min) and 380.5 CPU-min (22,713 s
  user, 117 s system; the machine quiet but for a fresh-clone `make` in its last 10 minutes), and SIGNOFF FAIL:
  the preamp bench at ss_cold sample 5 gave no value ("Transient op failed, timestep too small ... vd = -0.42:
  trouble with node iref"). Cause: the netlist without the dummies draws other mismatch samples, and at this one
  the operating point at the sweep's first point (Vd = -0.42 V) failed by Newton, gmin and source stepping, and
  ngspice's transient fall-back stopped on the bias mirror's input IREF, whose source is an exponential of
  v(IRS) - v(IREF). Fix: `.nodeset v(IREF)=0.6` (the mirror diode's voltage) in the preamp bench: that run then
  converges (gain_min 4.41319, the same as the sweep run from +0.42 V down, a check deck), and the other 23 runs
  give the same figures within 42 uV and 0.00001 V/V (`signoff sim signoff/gimlet_flash.toml preamp --samples 8`
  against the CI run). Every other row of that run was met: offset_systematic +0.42 to +1.23 mV (mean over 8
  seeds), dnl 0.3506 and inl 0.3089 LSB at worst, enob 3.929 to 4.009 bits, enob_tran 3.836 to 3.926 bits, power
  5.557 mW; all five faults caught. Its start window's bias at tt was +0.77 mV over the 8 seeds (+1.05 in the run
  before, with the latch's old coupling), so PREDICT_BIAS at tt is now 0.8 mV (ff_hot 0.55 mV).
- **The run after, green.** `.ci/run` on a clean clone of commit 77acf9b with an empty HOME: green, 3,625 s (60.4
  min) and 415.1 CPU-min (24,775 s user, 130 s system); `signoff/gimlet_flash.toml` SIGNOFF PASS (23 rows, the
  spec check 2,611 s; 4 of 4 faults, 779 s), `signoff/gf_slice.toml` SIGNOFF OPEN on its two pending rows (spec
  373 s). A fresh-clone `make` (the ramp at tt, one ngspice run) ran beside its first 10 minutes. The same sampler
  read every ngspice process; before (78ec85c) and after (77acf9b), CPU-min:

  | bench or fault | before | after | after / before |
  |---|---|---|---|
  | model_ramp | 114.0 | 91.0 | 0.80 |
  | thresholds | 110.8 | 72.6 | 0.66 |
  | ramp | 54.4 | 47.5 | 0.87 |
  | sine | 40.0 | 32.9 | 0.82 |
  | wake | 37.3 | 36.7 | 0.98 |
  | fault ready_held_low (wake) | 35.3 | 24.3 | 0.69 |
  | slice (gf_slice.toml) | 36.8 | 28.9 | 0.79 |
  | model | 27.7 | 23.3 | 0.84 |
  | fault reference_taps_swapped (model) | 23.1 | 22.9 | 0.99 |
  | preamp | 7.3 | 3.4 | 0.47 |
  | bias_start, servo_loop | 6.2 | 6.1 | 0.98 |
  | pdcur, and its fault | 5.0 | 5.1 | 1.02 |
  | memory (new) | | 5.7 | |
  | ngspice in all | 497.9 | 400.3 | 0.80 (0.79 without the memory bench) |
  | `.ci/run` in all (CPU-min; wall time) | 512.4; 6,957 s | 415.1; 3,625 s | 0.81 |

  The two whole runs are not on one day's machine: the run at 9100943 did the same benches (but for the preamp's
  one failed run) in 380.5 CPU-min and 3,254 s, 8 % less CPU time than the run at 77acf9b an hour later, and the
  run before had other simulations beside it. So the figure of this issue is the same-machine one above: 20.2 %
  less for the same work, the two whole runs 0.74 and 0.81 of the run before. Figures, the CI run at 77acf9b
  against the run before (other mismatch samples, since the netlist without dummies draws in another order): dnl
  0.1865 to 0.3506 LSB (was 0.1375 to 0.3218), inl 0.1397 to 0.3089 (0.0761 to 0.2808), enob 3.929 to 4.009 bits
  (3.880 to 3.982), model_match 0.0027 to 0.0808 LSB, preamp_gain 3.093 at worst (3.032), power 5.557 mW (5.587),
  wake_taps 0.0093 LSB and pd_current 0.646 uA (the same), offset_systematic +0.40 / +1.00 / +1.23 mV at ff_hot /
  tt / ss_cold (the mean of the fifteen errors was about +7 mV), the ramp's offset -0.002 LSB at tt (+0.118), the
  transistor sine 3.893 / 3.836 / 3.926 bits at tt / ss_cold / ff_hot (3.864 / 3.837 / 3.904) with 9 / 8 / 7 of its
  128 codes one off the ideal quantiser's (17 / 15 / 22), 9 / 7 / 5 of them toward the previous conversion's code
  (the memory, next section).
- **The leaves drawn: CI run at ff8c373** (`.ci/run`, clean clone, empty HOME): green, 3,957 s (66.0 min), ngspice 447.8
  CPU-min (sampled from every ngspice process, /proc), against 400.3 at 77acf9b (x 1.12, inside the +15 % budget); every
  block configuration ran beside the flow. Per bench and fault:

  | configuration | bench or fault | runs | ngspice processes | CPU-min | share |
  |---|---|---|---|---|---|
  | gimlet_flash | model_ramp | 6 | 23 | 102.6 | 22.9 % |
  | gimlet_flash | thresholds | 24 | 132 | 82.7 | 18.5 % |
  | gimlet_flash | ramp | 3 | 3 | 49.7 | 11.1 % |
  | gimlet_flash | wake | 3 | 21 | 37.3 | 8.3 % |
  | gimlet_flash | sine | 3 | 3 | 37.1 | 8.3 % |
  | gf_slice | slice | 24 | 26 | 36.1 | 8.1 % |
  | gimlet_flash | model | 24 | 68 | 24.3 | 5.4 % |
  | gimlet_flash | fault ready_held_low (wake) | 3 | 21 | 23.6 | 5.3 % |
  | gimlet_flash | fault reference_taps_swapped (model) | 24 | 68 | 21.4 | 4.8 % |
  | gimlet_flash | memory | 3 | 13 | 7.1 | 1.6 % |
  | gf_bias | bias_start | 3 | 3 | 6.8 | 1.5 % |
  | gimlet_flash | bias_start | 3 | 3 | 6.0 | 1.3 % |
  | gimlet_flash | preamp | 24 | 24 | 4.0 | 0.9 % |
  | gimlet_flash | pdcur | 3 | 4 | 3.5 | 0.8 % |
  | gimlet_flash | servo_loop | 3 | 3 | 3.1 | 0.7 % |
  | gimlet_flash | fault mirror_switch_bypassed (pdcur) | 3 | 3 | 2.1 | 0.5 % |
  | gf_clkbuf | clkbuf | 3 | 3 | 0.5 | 0.1 % |
  | gf_ladder | ladder_switch | 3 | 3 | 0.0 | 0.0 % |
  | all | | | | 447.8 | |
- **The 60-minute bound and the budget left.** The bound of benches.md is not met with a fifth to spare: the runs
  after took 54.2 and 60.4 min, so `ci:wall_time` stays on `signoff/pending`. CI's own limit is 120 minutes. What the
  next two issues add, an estimate from the costs above: the drawn gf_bias, gf_clkbuf and gf_ladder_end in the
  benches in place of their 91 schematic devices (their extraction, finger by finger, perhaps 150 to 200 MOS and
  rppd against the slices' 975 MOS a step: 8 to 12 % more a step), and the core's top-level wiring (capacitors in
  the converter's configuration, resistance only in gf_core's own): whole-core benches about 10 to 15 % longer: on the two runs
  after (380 and 415 CPU-min), about 430 to 500 CPU-min with the three leaves' and the core's own configurations (a
  short bench each at three corners, about 10 to 20 CPU-min), 60 to 72 minutes on eight cores on this machine: inside CI's 120, past the 60 of
  benches.md. The budget per issue: the leaves at most +15 % of the run after's CPU time, the top level at most +10 %
  more, so that CI stays under 80 minutes; past that, the cost is paid first (fingers only where matching needs
  them in the new blocks, the model bench's block runs, the wake's cold cases' length).

## First landing: failures and fixes

1. **Figures printed with the bench's prefix were not read.** `pdcur.idd_pd_ua = ...` gave "no line
   'idd_pd_ua = number'". Cause: the sign-off tool prefixes the bench's name itself. Fix: every deck, post step and
   command bench prints bare names (`idd_pd_ua = ...`); the bias, threshold and wake benches were changed the same way.
2. **`.meas ... par('...')` with `.save` lists failed** ("no such vector as 'v(pa_00)'"). Cause: ngspice makes the
   par() expression a hidden node, which a `.save` list drops. Fix: currents summed with `let` in `.control`.
3. **The planned circuit fault could not be caught.** A preamp tail's power-down switch bypassed moves nothing: in PD,
   gf_bias pulls VBN to VSS and VBP to VDD, so each branch has an off load and an off tail above its switch stack.
   Fix: the planted fault bypasses the bias mirror's input stack (XS0a/XS0b in gf_bias): with IREF kept on through
   sleep (second review of the plan, case 1), that slip puts the reference and the x4 stage's current into VDD and
   IREF in PD, and pd_current catches it. No switch of the design was weakened.
4. **The warm wake ran past 40 minutes** (first landing's CI, commit 5851c62). Cause: its `.tran 5p T` had no TMAX, so
   ngspice capped the step at 5 ps for all 10 us of sleep (two million points). Fix (LR1): the warm case is three
   chained runs: 3 cycles with a 50 ps ceiling ending with PD high, the 10 us sleep with the clock stopped and a 2 ns
   ceiling, and the wake with a 50 ps ceiling; each starts from the previous run's node voltages (`.ic`). Check of the
   ceiling on cold_c8 at tt (outside signoff, the tt header): 20 ps and 50 ps gave the same tap error (0.0057 LSB), 0
   code errors and READY at 92.095 / 92.096 ns, in 91 s and 73 s; a chained and a single run over a 300 ns sleep
   agreed within 2 uV on every tap. Work runs of the wake bench: tap_error_lsb 0.0055 / 0.0062 / 0.0081 LSB, 0 code
   errors, READY 92.10 ns, 334 / 350 / 338 s at tt / ss_cold / ff_hot.
5. **Ladder gain error of -1.2 % (tt) to -2.3 % (ss_cold)** (first landing's ramp bench): the string's ends lose
   about 4 mV to the end switches and the units' heads. It moves neither DNL nor INL (terminal-based); the model
   will carry it as ladder error.

## Corners and mismatch: the preamplifier's loads (LR7)

The review of the first landing found comparators that lose their threshold at ss_cold under mismatch: the PMOS
loads, meant to be triode, were saturated with VBP near its floor, so the output common mode floated on the
mismatch between tail and load currents. Attempts, each with its run:

1. **Triode PMOS loads with margin (the review's suggestion) cannot exist in this kit.** A triode load must carry
   its branch current with saturation current to spare; the tables give Id(VDS 0.6 V) / Id(VDS 0.3 V) <= 1.28 for
   sg13_lv_pmos at ss_cold at any gate voltage down to 0 (`sizing/tables/pmos_ss_cold_vds0.3.csv` against
   `_vds0.6.csv`), so at the 0.28 V of drop that ss_cold leaves over a 0.8 V output there is no gate voltage that
   gives twice the branch current in saturation. Fix: each load is an rppd resistor (the linear part: it sets the
   output impedance for common and differential mode and never saturates) in parallel with a PMOS current source
   on VBP that carries the rest of the branch current; the servo sets the PMOS's share.
2. **Resistor 0.5 x 19 um (about 10 kOhm)**: DC gain 2.985 at ff_hot, under the gain budget of 3 (probe with
   comparators 1, 8 and 15 and ideal taps, no mismatch). Cause: the input devices' gm/gds of about 13.5 halves the
   resistor's gain. Fix: 0.5 x 29 um (14.9 kOhm at tt): DC gain 3.85 / 4.42 / 3.42 (tt / ss_cold / ff_hot, same probe).
3. **Output common mode over 8 seeds** (preamp bench, all fifteen preamps at their own thresholds, work runs):
   0.747 to 0.874 V at tt, 0.692 to 0.818 V at ss_cold, 0.825 to 0.937 V at ff_hot: outside 0.7 to 0.9 V at two
   corners. Causes, from the per-seed means and spreads: (a) within a seed, each tail's current mismatch times the
   resistor (8/0.3 tails, 15 mV sigma); (b) between seeds, the replica's single tail moved all fifteen together
   (per-seed means 0.716 to 0.788 V at ss_cold); (c) between corners, the servo left ROUT 48 mV over REF at ff_hot
   and REF itself moved with the corner. Fixes: tails 16/0.5 (8 um^2, gm/ID 14: 10 mV sigma, and a lower vdsat under
   comparator 1's low pair) with gf_bias's VBN diode, replica and OTA tails at the same L and density; a replica of
   four preamp half-units in parallel; REF at 0.80 V at every corner and a cascoded servo OTA (next section). Result
   (work runs, 8 seeds): gain 3.82 to 3.95 / 4.38 to 4.50 / 3.09 to 3.31, common mode 0.752 to 0.834 / 0.742 to 0.823 /
   0.756 to 0.831 V at tt / ss_cold / ff_hot. CI run, extracted slice: gain 3.80 to 3.95 / 4.38 to 4.48 / 3.03 to 3.32, common mode 0.748 to 0.827 / 0.737 to
   0.821 / 0.753 to 0.823 V. The extracted slice's wiring takes 0.06 off the least gain at ff_hot (3.03 against the
   limit of 3): met, with the thinnest margin of any row.
4. **Threshold bench at ss_cold** (work run, 8 seeds, the revised loads with 8/0.3 tails, then with 16/0.5 tails): all
   15 levels found in 7 passes at every seed (the review's seeds 2, 4, 5 and 7 had stopped), dnl 0.149 to 0.297 LSB,
   inl 0.165 to 0.352 LSB with the final circuit.
5. **Sine at every corner** (work runs): SNDR 25.70 / 25.52 / 25.75 dB, ENOB 3.98 / 3.95 / 3.98 bits; codes off 6 / 6 / 2
   of 128, all by one code (the review saw 114 of 128 off by up to 4 at ss_cold). CI run, extracted slice: SNDR 25.02 /
   24.86 / 25.26 dB, ENOB 3.86 / 3.84 / 3.90 bits, 17 / 15 / 22 codes off, all by one code.

## Threshold errors against the budget (CI run at 8589e5a, threshold bench, 8 seeds a corner, extracted slice)

Each comparator's threshold error e_k = T_k - (k - 8) x 50 mV (the bench's e1_mv .. e15_mv), over the 8 seeds:

| corner | sigma over the seeds, per comparator | mean of the 15 sigmas | mean error, comparator 1 .. 15 | dnl / inl, worst seed |
|---|---|---|---|---|
| tt | 1.7 to 6.4 mV | 3.8 mV | +11.4 .. +2.1 mV | 0.327 / 0.254 LSB |
| ss_cold | 1.5 to 6.4 mV | 3.8 mV | +11.9 .. -1.5 mV | 0.322 / 0.252 LSB |
| ff_hot | 2.1 to 6.2 mV | 3.8 mV | +13.8 .. +5.2 mV | 0.320 / 0.272 LSB |

The architecture budgets 4.5 mV of offset sigma at the latch's own input and 4.2 mV at the preamp's input; the
spread of the whole comparator with its ladder taps, 3.8 mV on average (8 seeds give each sigma to about +-25 %), sits
inside them. The means show a common offset of about +7 mV (tt) and a gain error of about -1.3 % (comparator 1 at
+11.4 mV, comparator 15 at +2.1 mV): the ladder's end losses (first landing, note 5) and a common offset that came
from the drawn latch's uneven CLK coupling (1.60 fF to xn, 0.84 fF to xp; mirrored since, "The drawn slice", item 6,
and the row offset_systematic holds its mean within +-2 mV); neither moves DNL or INL, which are terminal-based.

**A level that depends on the previous cycle** (CI run at e9e00a8, ss_cold seeds 4 and 6: "T12 low at Vd 202.064
mV against the proven bracket [199.453, 199.828] mV: the output is not a single DC threshold"). The reading that
broke the bracket was the lead cycle of a short pass, the first cycle after the warm-up or after a jump of several
LSB, while every reading that made the bracket followed a cycle 1 LSB below (the main passes' staircase). At ss_cold
the previous cycle's Vd moves a level by about 2 mV (0.04 LSB); its cause is now traced (section "The comparator's
memory" below: the preamplifier's output settling from the previous Vd, slowed by the drawn wiring on its outputs,
and the Vd step's kick on the taps). Fix in the bench, not the circuit: a short pass's lead cycle (1 LSB
below its test, to give the test the staircase's history) is not judged, so every level is measured with the same
history as the ramp and sine see for a slowly moving input. The start window grew from +-3 mV to +-3.75 mV about the
model's predicted level, since the prediction's error reached 3.4 mV at ss_cold (same CI run): four passes halve 7.5
mV to 0.47 mV. `signoff sim signoff/gimlet_flash.toml thresholds --corner ss_cold --samples 8` (commit 43082a7's
sources): all eight seeds measured, dnl 0.146 to 0.322 LSB, inl 0.087 to 0.250 LSB, four passes and 64 cycles at
seeds 4 and 6 (190 and 193 s). The memory is a figure of the circuit (bench memory, the stretch row
memory_stretch): the specification has no row for it, and it is inside the 0.5 LSB DNL limit by a wide margin.

## The comparator's memory (RR3; bench memory)

**What was seen.** At ss_cold a level read on the lead cycle of a threshold pass sat about 2 mV above the
staircase's (above, "A level that depends on the previous cycle"), and of the transistor sine's 17 wrong codes at tt,
13 lie toward the previous conversion's code. The threshold bench works round it (the lead cycle is not judged).

**The bench** (`benches/memory.py`, command bench `memory` of `signoff/gimlet_flash.toml`; its figure is the
stretch row memory_stretch, |memory_mv| under 0.5 mV, which gates nothing and makes the sign-off run the bench): copies of slice
12 outside the core, without mismatch, clocked at 250 MS/s with the threshold bench's timing (Vd steps 0.3 ns after
the falling edge, 1.65 ns before the next rising edge begins). Each copy starts from an operating point at its
history Vd, decides twice there (a warm-up and the history cycle), then decides its test Vd. memory_mv = the level
after a history 1 LSB above minus the level after a history 1 LSB below; a lag gives a negative figure. The levels
come from four runs of clocked decisions in parallel (four copies a history a run; brackets of 0.08 mV). Variants:
`ideal` (ideal taps, VBN and VBP from gf_bias's operating point, ideal sources at the pins), `taps` (each copy its
own string: the ladder's two ends, now gf_ladder_lo and gf_ladder_hi, the fifteen units with their cap_cmim, the
core's 5 fF a tap), `legs` (as taps, behind the 100 ohm legs with 60 fF a leg: memory_mv). Probes, each at the test edge's CLKI crossing, history above minus
below, referred to the input: the preamplifier's output over its gain (preamp_lag), the reference v(LO) - v(RN)
(tap_lag), the pins' Vd (pin_lag), the same preamplifier with the clock stopped (step_lag, and preamp_tau_ps, the
single-pole time constant that leaves that residue), the latch's nodes 50 ps before the test edge.
First failure of the bench itself: at ff_hot, with ngspice's default reltol (1e-3) and the 50 ps ceiling, decisions
0.05 to 0.5 mV apart came out of order ("not a single threshold"); reltol 1e-4 moved a level by 0.05 mV against
1e-5, and 1e-6 or a 20 ps ceiling moved no memory figure (trace runs at ff_hot, ideal variant, with the bench's
first form: five copies a history, 0.046 mV brackets). The bench runs at reltol 1e-5.

**Figures at every corner** (`signoff sim signoff/gimlet_flash.toml memory --corner C -j 1 --out
build/signoff/memory-C`, and the same with `--schematic`; work tree at 78ec85c + this bench; mV at the input):

| corner | memory_mv (legs) | memory_ideal_mv | tap_lag_mv | pin_lag_mv | preamp_lag_ideal_mv | step_lag_mv | preamp_tau_ps | schematic slice: memory_mv / memory_ideal_mv / preamp_tau_ps |
|---|---|---|---|---|---|---|---|---|
| tt | -1.20 | -0.88 | -0.28 | 0.012 | 1.01 | 0.71 | 381 | -0.40 / -0.16 / 260 |
| ss_cold | -1.28 | -0.80 | -0.31 | 0.012 | 1.05 | 0.99 | 435 | -0.40 / -0.16 / 298 |
| ff_hot | -0.88 | -0.56 | -0.22 | 0.008 | 0.66 | 0.37 | 327 | -0.32 / -0.08 / 222 |

Levels relative to 200 mV (extracted): after a history above / below +3.04 / +4.24 mV at tt, +0.24 / +1.52 at
ss_cold, +6.08 / +6.96 at ff_hot (the slice's own +4 to +9 mV offset, "The drawn slice"). 124 to 134 s a corner,
two runs at once.

**The trace** (trace runs: `python3 benches/memory.py OPTIONS` with SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _TEMP
set to the header and cells of the tt or ss_cold run above; work tree at 78ec85c + this bench):

1. *Where it sits* (`--variants ideal,taps,legs`): the slice alone -0.88 mV at tt, with its own string -1.20, with
   the legs -1.20 (ss_cold, taps alone: -1.20 against -1.28 with legs). The inputs add nothing (pin_lag 0.01 mV);
   the taps add 0.3 mV (tap_lag -0.22 to -0.31 mV); two thirds are the slice's own.
2. *A lag of the input, not of the decision*: with histories 20 mV from the test (`--hist-mv 20`, the same
   decisions) the figures fall to -0.40 (ideal) and -0.56 mV (legs), 0.45 times those at 50 mV: proportional within
   one bracket, so a part that follows the decision, if any, is under 0.1 mV. Six history cycles in place of two
   (`--history 6`) give the same figures to the last digit: only the last cycle counts (no slow tail on the taps).
3. *Its time constant*: moving the Vd step earlier (`--step-before 2.0`, `2.65` ns, against 1.65) gives -0.40 and
   -0.08 mV (ideal, tt), step_lag 0.71, 0.28, 0.05 mV: the memory falls as exp(-t / 0.40 to 0.44 ns), the clock-
   stopped preamplifier as exp(-t / 381 ps). A 4 LSB history at ss_cold (`--hist-mv 200`): -2.56 (ideal) and
   -3.76 mV (legs), 2.9 times the 1 LSB figure (the preamplifier limits); the level after a history 4 LSB below
   sits 1.44 mV above the one after 1 LSB below: the size of the CI run's lead-cycle reading (2.2 mV, with mismatch).
4. *The latch and the SR are reset*: 50 ps before the test edge XN, XP, XNS and XPS sit within 1.8 / 2.5 / 1.3 mV
   of VDD (tt / ss_cold / ff_hot, latch_reset_short_mv); XNS - XPS differs by 0.65 / 1.24 / 0.26 mV between the
   histories, driven by the preamplifier's outputs, which are still settling; every copy's SR held its history's
   decision until the test (checked in every run). The latch does add to the lag: 1.01 mV on the preamplifier's
   outputs at the edge against 0.71 with the clock stopped (tt). In a probe deck (the last deck of a tt trace run
   of the bench's first form, `--wave`, with both histories set to one test Vd), the reset lifts OP1/ON1 by 0.2 V in common mode and the input pair charges the tail T,
   which no device holds in reset, from 0 to 0.68 V; the outputs' differential time constant is 436 ps over the
   first 0.6 ns after the falling edge against 379 ps with the clock stopped, 387 ps later. On the schematic the
   slice's whole memory is 0.16 mV, so this share is small once the outputs are fast.
5. *What sets the time constant: the wiring on the preamplifier's outputs.* preamp_tau_ps is 381 extracted against
   260 on the schematic at tt (a gain of 4 with gm 0.68 mS a device, gm/ID 20.9 at 32.5 uA: R_out about 6 kOhm, so
   about 44 fF of devices and 20 fF of wiring, counted differentially, on each output), and e^(-1.65 ns / tau) goes from 0.17 % to 1.3 %. Deleting
   groups of gf_slice's extracted capacitors from the cells netlist (ideal variant, tt): all 45 on OP1/ON1 (17.8 /
   18.8 fF): -0.16 mV, tau 265 ps (all 265 of the slice: the same -0.16 mV, 268 ps); the 12 to static nets (PD 3.8 /
   3.2 fF, VSS 3.1 / 3.7, VBN, VDD, VBP, PDB; 8.7 / 9.2 fF): -0.48 mV, 332 ps; the 4 to the pairs' sources SA and SB
   (3.9 fF on OP1, 5.4 on ON1: SB-ON1 3.37 fF against SB-OP1 1.92): -0.56 mV, 356 ps; OP1-ON1 (2.6 fF): -0.56 mV,
   353 ps. At ss_cold: all OP1/ON1 wiring -0.08 mV (ideal) and -0.48 (legs), the static nets' -0.32 and -0.72.
6. *The taps' share*: the Vd step moves each pair's common source, which kicks LO and RN through the input devices'
   gate capacitance (about 20 fF against the tap's 0.94 pF), in the direction that lags (history above: LO - RN
   lower); 0.2 to 0.3 mV remains at the edge at every corner, on the schematic too (-0.24 mV at tt).

**Cause.** A plain lag: the preamplifier settles from the previous Vd with tau = 327 to 435 ps (extracted) in the
1.65 ns between the input's step and the sampling edge, and the Vd step's kick on the taps recovers through the
string; both are linear in the step. No node is left unreset, and no part follows the decision. **No circuit
change:** the load resistance is set by the gain (3.03 at the worst seed against the limit of 3, "Corners and
mismatch"), the latch's input pair by its offset. Neither the specification nor the architecture has a row or a
budget line for it: at 1 LSB it is 0.018 to 0.026 LSB, after a 4 LSB jump 0.075 LSB at ss_cold, and the transistor
sine, which carries it, gives 3.84 to 3.90 bits (CI run at a50daa8, limit 3.5); the model does not carry it. CI run
at 77acf9b (the latch's CLK coupling mirrored, the netlist without dummies; the bench's first window +-15 mV about the
ideal level, since the slice's offset fell by 6 to 9 mV): memory_mv -1.28 / -1.28 / -0.88 mV at tt / ss_cold / ff_hot
(memory_stretch, goal 0.5 mV, missed and printed); of the transistor sine's 9 / 8 / 7 codes off by one, 9 / 7 / 5 lie
toward the previous conversion's code. The way to a smaller memory is less wiring on the preamplifier's outputs
(item 5: 0.16 mV with none on the schematic's devices), a layout change for a later issue. The
threshold bench keeps its lead cycle unjudged, so that its levels are the staircase's.

**What the layout can do** (layout/gf_slice.py; not changed here): five sixths of the slice's share at tt (0.72 of
0.88 mV) is the drawn wiring on OUTP and OUTN. The 9 fF a side to static nets alone take it to 0.48 mV (0.32 at
ss_cold): no static line beside the outputs (the PD shield between the two Metal4 tracks, 3.2 to 3.8 fF; keep
OP1-ON1 at 2.6 fF or less by spacing instead), less VSS around them (3.1 to 3.7 fF; the cap_cmim's Metal5 bottom
plate, on VSS, lies over the Metal4 tracks), and shorter tracks from the load heads to the latch's pair. SB couples
3.37 fF to ON1 and 1.92 fF to OP1: a route that passes one output and not the other, to be made symmetric.

**Open.** The copies' taps carry only their own slice's kick; in the core each tap is also RN of a second slice,
whose pair B follows INN, the other way, and the bias lines are shared: the core's taps' share may be smaller or
larger than these 0.2 to 0.3 mV. The threshold bench's passes run at the default reltol with a 50 ps ceiling, where
this bench saw single decisions out of order by up to 0.5 mV at ff_hot (its resolution is 0.5 mV); not checked there.

## gf_bias: the VBP servo and its start-up (LR2)

1. **48 mV of servo error at ff_hot** (probe): the uncascoded L=0.3 NMOS output mirror's VDS followed VBP (0.53 V
   above its diode's), 10 uA of error, and the slew assist leaked 4.4 uA at balance. Fix: cascoded mirrors (PMOS
   cascodes on GP, a self-biased NMOS cascode mirror) and that assist removed: ROUT - REF +0.5 / -1.3 / +3.1 mV.
2. **Phase margin 37 to 41 degrees** (servo_loop, old design, ideal 0.7 pF on VBP): the crossover at 150 to 185 MHz sat
   near the replica pole and the mirror poles, and the real load on VBP is about 1.9 pF (the load gates' Miller part).
   Fix: a degenerated OTA input pair (Gm 0.2 mS): crossover 40 to 46 MHz, PM 74.7 to 76.7 degrees (work runs).
3. **VBP's wake took 30 ns at tt and 45 ns at ss_cold** with the real load. Fix: a pull-down (XHD) that a VBP sensor (XK)
   switches off 0.16 to 0.18 V above VBP's final value, so it carries no current at balance. A first assist comparing
   the OTA's currents oscillated at ff_hot and was dropped. VBP within 1 % in 12.5 / 14.9 / 11.8 ns, VBN in 6.4 / 6.4 /
   7.1 ns (work runs, worse of a cold and a warm wake).
4. **Output common mode 20 mV under REF at ss_cold**: REF was 0.751 V, so the replica tail's VDS was 40 mV lower than a
   preamp tail's. Fix: REF from an rppd divider on a minimum-length PMOS diode foot, 0.797 to 0.801 V at every corner.
5. **Power**: gf_bias takes 0.99 mW at tt (821 uA with IREF), over the architecture's 0.45 mW: the replica's four
   units (260 uA) buy the common-mode spread of LR7, and the x4 stage spends 150 uA that a 4:1 PMOS mirror would save.
   The converter's analog power is 4.24 mW at tt on schematics (sine work run) and 4.48 mW with the extracted slice
   (CI run), inside the 6 mW row with the back end still to add.
6. In PD the IREF pin is high impedance (the mirror's input stack is open): in the wake bench's sleep it floated to
   1.47 to 1.49 V at tt, above VDD, fed by nothing but charge; on silicon the pad's protection clamps it.

## gf_bias at its final power and the preamp's gain (RR4, RR5)

Work runs on the tree at 661ffd9 with these changes (commit e92acde), gf_bias and its load as schematics, the slice
extracted: `signoff sim signoff/gimlet_flash.toml bias_start|servo_loop --corner C`, `... preamp --corner C
--samples 8`, `signoff sim signoff/gf_slice.toml slice --corner ff_hot --samples 8`.

1. **Power, step 1: the x4 in the PMOS mirror.** The first cut's M1 sank 200 uA (4 x M0) into a 1 : 1 PMOS mirror.
   Now M1 = M0 (50 uA) and MP1 : MP2 = 4 : 13 in 2 um fingers (the same 6.25 uA/um, so GP, which also biases the OTA's
   cascodes, does not move); MB is ten of the preamp tail's 4/0.5 fingers, 162.5 uA (a 4 : 16 mirror would give 200 uA,
   12.3 tail fingers, which no drawing with the tail's own fingers can hold). 187.5 uA less.
2. **Power, step 2: the replica two units (was four).** 130 uA less. Its loop gain gm(XRL) x R(ROUT) does not change
   with the number of units (half the gm, twice the resistance), so neither does the servo's crossover.
3. **Result:** 490 / 434 / 545 uA with IREF (0.588 / 0.468 / 0.720 mW) at tt / ss_cold / ff_hot, against 821 / 734 /
   908 uA; VBN within 1 % in 9.0 / 9.1 / 10.0 ns (was 6.4 / 6.4 / 7.1: MB's diode is 19 % weaker), VBP in 12.5 / 14.1 /
   12.6 ns; ROUT - REF +0.4 / -1.4 / +2.9 mV; PM 67.3 / 69.2 / 65.4 degrees (was 75.8 / 76.7 / 74.7: the longer load
   resistors of item 4 raise the replica's gain, so the crossover moved from 40 to 46 MHz to 45 to 58 MHz).
4. **The preamp's gain, attempt 1 (dropped, item 8): longer rppd loads.** At the worst seed (ff_hot sample 6) the gain was 3.09.
   The gain is gm x (R || ro/2): the input devices' own output resistance (gm/gds 12.4 at ff_hot, L = 0.2) takes more
   of it than the 13.5 kOhm load. Loads of 0.5 x 41 um (were 29; 19 kOhm at ff_hot) give a least gain of 3.33 at
   ff_hot (sample 1, comparator 15) and 4.48 at ss_cold; at the sampling instant on the extracted slice 3.42 at ff_hot
   (was 3.24), with 0 wrong decisions in 8 seeds. The slice grew from 53.8 to 58.5 um wide.
5. **Attempt 2 (dropped): input devices at L = 0.25 um (W 20 um, W L 5 um^2, about 35 fF a leg).** The middle
   comparators gained (3.58 to 3.82 at ff_hot sample 1) but the end ones lost (comparator 1: 3.38 to 3.20): their high
   pair sits at 0.975 V, so with the output common mode near 0.75 V its input devices are left with 50 to 60 mV of VDS
   at ff_hot, and the longer device's higher VGS takes it into triode. The least gain is set there, by the output
   common mode and the high pair's headroom, not by ro.
6. **What limits the margin now: the common-mode spread.** Per seed, the fifteen preamps' mean common mode follows the
   servo's own offset (ROUT - REF from -25.6 to +14.6 mV over 8 seeds at ss_cold) and the replica's mismatch: 0.741 to
   0.842 V mean at ss_cold. With two replica units and the longer loads the rows' extremes are 0.721 V (ss_cold
   sample 1) and 0.867 V (ff_hot sample 7), against 0.740 and 0.831 V before, inside 0.7 to 0.9 V. The servo's offset
   is mostly its mirrors' mismatch divided by the degenerated pair's Gm (0.1 mS a side): a smaller offset needs larger
   mirrors, whose poles then approach the crossover; not done.
7. **What the longer loads cost: the comparator's memory.** The memory bench at tt (work run on the tree at e0e4283,
   with the drawn clock buffer, whose CLKI now comes 147 ps earlier) gives memory_mv -2.24 mV against -1.28 in the CI
   run at 77acf9b, preamp_tau_ps 428 against 381: the preamplifier's output resistance rose by about the gain's 12 %,
   with the loads' own longer bodies on OUTP and OUTN. The stretch row memory_stretch (0.5 mV) was missed before and
   is missed by more; the gain row was the margin that the review asked for. The way back is the one the memory's trace
   names: less wiring capacitance on the preamplifier's outputs (section "The comparator's memory").

8. **Attempt 1 undone: the threshold budget.** With every leaf block drawn, the threshold bench gave offset_systematic
   1.91 mV at tt and 2.18 mV at ss_cold (8 seeds each; `signoff sim signoff/gimlet_flash.toml thresholds --corner C
   --samples 8 -j 4`, work tree at 30dd976: loads 0.5 x 41 um, the OTA's mirrors at 1.5, item 4 of "The drawn bias")
   against the row's 2 mV and 1.00 / 1.23 mV in the CI run at 77acf9b. The bench's staircase rises 1 LSB a cycle, so a
   lag of the preamplifier reads as a positive common offset of about half the memory. Taken apart on the same netlist
   (work tree wt at 8a1d687 + changes): loads 0.5 x 29 um with B = 1.5 gave 1.81 mV at ss_cold (8 seeds) and memory_mv
   -1.60 at tt (-2.24 with 41 um; -1.28 before the drawn clock buffer, whose CLKI comes 147 ps earlier); 29 um with
   the OTA's mirrors back at 2 gave 1.20 mV at ss_cold. The issue asked the gain to rise with the threshold budget
   kept; the loads are 0.5 x 29 um again (the slice 53.8 um wide again). With the drawn bias, the least gain is 3.16 at ff_hot (sample 2, 8 seeds,
   common mode 0.768 to 0.864 V; `... preamp --corner ff_hot --samples 8 -j 2`, same tree) against 3.09 before and the
   3.3 aimed for: 5 % of margin on the row, not 10 %. What is left to try, not done: a faster preamplifier at the same
   gain needs less capacitance on its outputs (section "The comparator's memory": the drawn wiring is five sixths of
   the slice's share) or more current (power); the end comparators' gain is set by the high pair's VDS at the output
   common mode (item 5), so a tighter common-mode spread (a servo with less offset) would raise the least gain.

## The drawn slice

1. **Three slices alone were not enough load for gf_bias.** The first slice bench (three extracted slices with gf_bias
   and gf_clkbuf) gave 9 decision errors at tt; VBP wandered between 0.42 and 1.08 V. Cause: the servo saw a fifth of
   the core's load on VBP. Fix: the bench carries all fifteen slices (three judged) and gf_core's wire loads.
2. **CLKI to Q was 665 ps at tt extracted against 253 ps on the schematic.** Cause: the SR's NMOS sat on the bottom
   rail, so Q and QB ran about 16 um of Metal3 (Q 14.9 fF, Q-QB 7.6 fF). Fix: a second substrate-tie rail under the
   PMOS band for the SR and the output inverters: 481 ps at tt.
3. **First DRC pass**: M1.c1 on the dummy gate bars, M1.d on narrow devices' strips, Via3 width where two drops of a
   net overlapped, M4.c at a track end. Each was fixed in the script.
4. **Extracted gain at the sampling instant 2.7 at ss_cold** (slice bench, 8 seeds: pa_step 135 to 191 mV for a 50 mV
   step, against 214 to 225 mV on the schematic; CLKI to Q 747 to 786 ps against 387 to 407 ps). First suspect, the
   fingers' diffusions, was wrong: neighbouring fingers share diffusion and Magic splits it between them, so each
   output's total (7.6 um^2, 43 um) equals the kit wrapper's for ng=4 (an AC probe at ss_cold gave 12.2 fF against
   12.9 fF). Found by deleting groups of wiring capacitors from the extraction, one ss_cold seed each: removing all
   wiring restored 199 mV / 355 ps; op1/on1 alone 182 mV, CLK alone 192 mV / 709 ps, the SR's nets alone 454 ps.
   Cause: wire on the weak nodes (SR Q/QB/op2, latch xn/xp), 25 um of CLK beside PD, PDB and VBN, and 8.3 fF between
   op1 and on1 (adjacent Metal4 tracks, resistor heads side by side). Fix: the latch at the preamp's outputs, the
   output inverters beside the SR, the inverter and SR NMOS facing their PMOS on a second tie rail, the CLK bus line on
   the latch's axis, op1/on1 1 um apart with PD (static while converting) between them. Extraction: wiring 188.5 to
   177.3 fF, op1-on1 8.3 to 2.6 fF, CLK 23.6 to 11.5 fF, Q 6.1 to 4.8 fF; 1462 um^2 (53.7 x 27.2 um). Slice bench,
   8 seeds (work runs): pa_step 208 to 235 mV at ss_cold (schematic 218 to 231), 196 to 205 mV at tt; CLKI to Q 576 to
   623 ps at ss_cold and 364 to 396 ps at tt, still about 1.5 times the schematic's (385 to 403, 245 to 256 ps), inside
   the slice's 1.2 ns budget. The rest sits in the cross-coupled pairs' wiring (one Metal4 track a net with Metal3 drops
   from every pin); a hand-wired latch core and SR would close it. CLK coupled 1.60 fF to xn and 0.84 fF to xp (drops
   placed unevenly about the axis): the latch's common offset of +5.6 mV, mirrored since (item 6).
5. **t_c on the extracted core**: the ramp bench at tt took 20.5 min for its 225 cycles with the first drawn slice
   (work run), about 5.5 s a cycle against about 2 s with schematic slices: each slice's extraction has 79 devices
   (10 of them shorted dummies) against 36 in the schematic, and about 200 wiring capacitors.
6. **A common latch offset of +5.6 mV at tt (+8.2 to +8.6 mV at ff_hot) from the drawn CLK wiring** (RR2). Seen:
   in the slice's extraction (`signoff extract signoff/gf_slice.toml gf_slice`, work tree at 78ec85c) CLK coupled
   unevenly into the two halves of the latch, and the model bench's latch offset referred to Vd had a common part
   of +5.6 mV (`signoff sim signoff/gimlet_flash.toml model --corner tt --samples 2 -j 1`, samples 1 and 2:
   +5.646 and +5.562 mV; `--corner ff_hot`: +8.562 and +8.229 mV; `--samples 1` is refused by the tool, "0, or 2
   or more"). Cause, from Magic's run on copies of the flat GDS with the CLK line and the XN and XP tracks cut
   into labelled pieces (each piece's coupling to each half): the router's greedy drops. M0's CLK drop ran 12 um
   up beside the CLK line, 0.455 um left of it (5 nm off the line's centre was no candidate), 0.22 um from XN's M5
   drop; XN's M5 and M6 drops sat 0.92 and 1.56 um from the line, their XP mirrors 2.06 and 1.97 um; CLK's Metal4 track
   (16.0 um) crossed the drops of XN and XP; XN's Metal4 track lay 0.75 um nearer the CLK gate tracks of M7 to
   M10 than XP's and ran under M7 too, where XP's ended short; M10's CLK gate track ended 0.4 um from
   M11's XN gate track; XPS's drop from the input pair was 1.45 um shorter beside the line than XNS's. Fix
   (layout/gf_slice.py): every drop of the latch placed as a mirror pair about the axis (one table, the other
   side's by sign); M0's CLK track lands on the CLK line (no drop) and spans the input pair's eight fingers; CLK's
   Metal4 track above the PMOS rows, where no latch drop comes; XN and XP on two tracks (14.05 and 14.55 um) that
   swap at the axis, so that each net's left half is the mirror image of the other's right half (XN crosses on
   Metal4 over the CLK line, XP on Metal2 under it; the same 67.2 aF/um2 either side), both running as far left
   as XN's inverter drop is right, with XP dummy stubs mirroring that drop and M11's gate track end beside M9;
   M9's, M10's and M11's tracks end at their rows on the sides that face across (M10's CLK and M11's XN now
   1.0 um apart); XPS's drop stub down to XNS's track; the CLK line on Metal4 where it crosses the input pair
   (the pair's middle four fingers are OUTN's). Area, ports and pitch unchanged (53.74 x 27.20 um); `signoff run
   signoff/gf_slice.toml --only drc,lvs,pex` passes; slice wiring 177.3 to 178.5 fF, CLK's own 11.45 to 9.49 fF.
   A first cut (mirrored drops with the router's XN and XP tracks, not committed) gave +1.15 and +0.85 mV at tt;
   the same with XN's and XP's tracks exchanged -1.44 and -1.52 mV: the two tracks alone weighed about +-1.3 mV,
   hence the swapping tracks. Extraction before and after (fF; work tree at 78ec85c, then with this change):

   | coupling | before | after |
   |---|---|---|
   | CLK-XN / CLK-XP | 1.601 / 0.838 | 0.777 / 0.738 |
   | CLK-XNS / CLK-XPS | 1.590 / 1.334 | 0.403 / 0.403 |
   | CLK-OUTP (op1) / CLK-OUTN (on1) | 0.041 / 0.103 | 0.036 / 0.072 |
   | CLK-OP2 / CLK-ON2 | 0.001 / 0.000 | 0.000 / 0.000 |
   | XN-XNS / XP-XPS | 0.393 / 0.893 | 0.717 / 0.693 |
   | XN-XPS / XP-XNS | 0.247 / 0.311 | 0.306 / 0.284 |
   | XN total / XP total | 8.23 / 8.49 | 10.00 / 10.36 |
   | XNS total / XPS total | 6.12 / 5.82 | 5.40 / 5.40 |

   Offsets and figures after (same commands, this change): latch offset -0.146 and -0.438 mV at tt, -0.813 mV at
   ff_hot sample 2; ff_hot sample 1 stopped the bench ("replica 8: its threshold lies at the edge of the window
   [2.81, 22.81] mV"): model/decks.py's REP_WIN (-2, +18) mV about each zero crossing was sized for the old +5.7 mV
   and now leaves slices with an offset under -2 mV outside. A probe (the model bench outside signoff, on that
   run's header and cells, in a scratch copy with REP_WIN (-10, +10) mV) gave -0.646 mV (sd 1.53 mV), ENOB 3.973
   bits. Fixed with the layout (commit 9100943): REP_WIN is (-10, +10) mV, the same 20 mV and five steps; `signoff
   sim signoff/gimlet_flash.toml model --corner ff_hot --samples 2 -j 2` then gave latch offsets -0.65 and -0.94 mV,
   enob 3.973 and 3.992 bits.
   Slice bench (`signoff sim signoff/gf_slice.toml slice --corner tt --samples 2 -j 1`, before and after): 0
   decision errors in both; tcq 368.8 to 381.5 ps before, 364.3 to 376.5 ps after; pa_step 198.0 to 205.2 mV
   before, 197.8 to 205.0 mV after; gain_sampled_min 3.960 / 4.033 and 3.957 / 4.029. Sine at tt (`signoff sim
   signoff/gimlet_flash.toml sine --corner tt -j 1`): enob_tran_bits 3.8641 before (its post step, which needs
   `make flow`'s power report, run again with `python3 -m measure.conversions sine` on the same run) and 3.8929
   after; SNDR 25.02 to 25.20 dB; codes off by one at the clock edge 20 (19 low, 1 high) before, 21 (11 low, 10
   high) after: the one-sided error of the +7 mV thresholds is gone.

   What stays (extraction after, each pair as mirrored halves): CLK-XN 0.039 fF over CLK-XP (5 %; M10 and M11
   beside each other, 0.018 of it); CLK-OUTN 0.036 fF over CLK-OUTP (the common-centroid pair's middle fingers
   under the CLK line, halved by the Metal4 piece); XP-OP2 0.360 against XN-ON2 0.002 and XN-OP2 0.548 against
   XP-ON2 0.400 fF (both output inverters right of the latch: OP2's track to the SR passes XP's inverter drop);
   XNS-T 1.463 against XPS-T 1.323 and XNS-VSS 1.202 against XPS-VSS 1.306 fF (in the input pair's row XNS's
   track lies next to T's, XPS's next to the gate tracks); OUTN 18.81 against OUTP 17.84 fF in all (the
   preamplifier's drawn wiring: PD 3.17 / 3.84, VSS 3.66 / 3.06 fF; and its pair B's common source SB couples 3.37
   fF to OUTN against 1.92 fF to OUTP, where pair A's SA couples 2.00 / 1.96 fF: Magic's netlist at commit 9100943,
   build/layout/magic/gf_slice.spice, open). Their weights, from probes (the model
   bench outside signoff on an intermediate layout's cells with one capacitor added, tt sample 1, base +0.771
   mV; a mean over fifteen five-step bisections, about 0.1 mV resolution): CLK-XP +0.05 fF -0.25 mV; CLK-OUTP
   +0.05 fF -0.21 mV; XP-VSS +0.34 fF -0.54 mV; XN-ON2 +0.41 fF +0.83 mV; XNS-VSS +0.11 fF +0.25 mV; OUTP-VSS
   +0.95 fF -0.33 mV. So the residual terms are each worth 0.1 to 0.8 mV and partly cancel; the inverters' is the
   largest drawn asymmetry left. Its fix is mirrored inverters (M11 | M12 left of M9, OP2 across the latch to
   the SR), which the floorplan has no room for left of M9 (preamp tail B and loads) without widening the slice:
   not done.

## The ladder's two ends (gf_ladder_lo, gf_ladder_hi; BR6)

Runs named here: "row" is `signoff run signoff/gf_ladder.toml` (bench ladder_switch, DC, the drawn ends' extraction,
capacitance only), "probe" a plain ngspice deck of the switches alone at the corners' MOS sections with 3.2 kOhm of
string, work tree at 661ffd9 + changes.

1. **The split.** gf_ladder_end held both ends; the core's floorplan puts them at the two ends of the slice column,
   so each is its own block: `ip/gf_ladder_lo.spice` (VREFN, XSN, units 1 to 9 up to tap 9) and
   `ip/gf_ladder_hi.spice` (tap 24, units 1 to 8, XSP at VREFP), XLL and XLH in gf_core, two copies a string in the
   memory bench. Same devices, same nets; only the switches' fingers changed (items 2 and 3).
2. **XSN met its 32 ohm with no margin.** Probe: 160 um in 32 fingers of 5 um gave 32.8 ohm at ss_cold (its comment
   said 32 ohm), over the budget (1 % of R_string). Cause: at VGS 0.68 V with 0.4 V of body bias the switch is near
   its threshold at ss_cold, and the narrow 5 um finger has the higher threshold in the kit's model: the same 160
   um gives 24.0 ohm in 10 fingers of 16 um and 22.7 ohm in 8 of 20 um. Fix: 8 fingers of 20 um (a quarter of the
   devices a simulated step). Row: 22.65 / 8.81 / 6.15 ohm at ss_cold / tt / ff_hot.
3. **XSP goes the other way.** Probe at ss_cold: 100 um gives 22.4 ohm in 10 fingers of 10 um and 26.0 ohm in 5 of
   20 um (72 um in 12 of 6 um, as it was, 30.9 ohm): the PMOS's threshold rises with the finger's width. Fix: 120 um
   in 6 fingers of 20 um, fewer devices than the 12 before. Row: 21.62 / 19.53 / 16.43 ohm. Its leakage in PD stays
   small: I(VREFP) 4.95 nA at ff_hot (`signoff sim signoff/gimlet_flash.toml pdcur --corner ff_hot -j 1`).
4. **The row does not see the wiring's resistance** (capacitance-only extraction). Probe of it: a copy of
   signoff/gf_ladder.toml with `parasitics = "rc"` on both cells (not committed), `signoff sim ... ladder_switch`:
   XSN 27.5 ohm at ss_cold (22.6 without) and 13.7 at tt, XSP 23.2 (21.6) and 21.1 at tt. Magic's network feeds
   each finger's source and drain at one point of its 20 um strip, the pessimistic side of what the Metal2 straps
   (every 1 um across the row, VREFN or VREFP and the drain in turn) leave; the worse switch is still 4.5 ohm under
   the limit at ss_cold.
5. **The dummy units.** Each far end has a dummy unit (the same PCell, both heads and the body on VSS through Metal1
   to the substrate tie), so that units 1 of the low end and 8 of the high end are not the array's edge. LVS drops
   it as a shorted device (both ends match their schematics, which have no dummy); Magic's netlist keeps it (`rppd` with all three terminals on VSS), which the benches simulate: no current, one
   resistor's evaluation a step.
6. **Abutment.** The ends read the slice's pitch, its unit's origin and its Metal3 pins (LO, VSS, PDB, PD) from the
   slice's GDS (`layout/gfl.py`, edge_frame), so TAP9 and TAP24 continue the slice's tap column and VSS, PDB and PD
   its bus lines. Check (a scratch test cell, not committed: gf_ladder_lo, one slice above it, gf_ladder_hi above
   that, with the slice's LO on TAP9 and HI on TAP24): DRC clean and LVS matched by `signoff run ... --only
   drc,lvs`, the string continuous across both boundaries and PDB, PD and VSS joined by abutment alone.
7. **Area.** 14.0 x 272.0 um (gf_ladder_lo, 3,808 um2) and 14.0 x 244.8 um (gf_ladder_hi, 3,427 um2): the units keep
   the slice's 27.2 um pitch, so that the string is one array, and each end is as tall as ten and nine slices; the
   column of slices and ends is 925 um tall, with 39.7 um beside each end free for the core's other blocks.
8. **Cost in the whole-core benches.** Magic's extraction puts 14 MOS (8 + 6 fingers, against 2 schematic
   instances) and 19 rppd (17 and the two dummies) into every whole-core bench, with about 100 wiring capacitors:
   about 1.4 % more MOS than the fifteen slices' 975. pdcur at ff_hot ran in 57 s (`signoff sim
   signoff/gimlet_flash.toml pdcur --corner ff_hot -j 1`): 0.641 uA (CI run at 77acf9b: 0.646 uA). The memory bench at
   tt (`signoff sim signoff/gimlet_flash.toml memory --corner tt -j 2`): memory_mv -1.28 (the same as the CI run).

## The drawn bias

gf_bias is drawn by `layout/gf_bias.py` (45.0 x 56.5 um, 2,542 um^2) and checked by `signoff/gf_bias.toml`. Its
schematic changed with it: the REF divider is thirteen identical rppd units of 0.5 x 11.85 um (XR1 nine over XR2
four; REF 0.8007 / 0.7969 / 0.7971 V against 0.8009 / 0.7971 / 0.7974 V with the two resistors, probe: the divider,
XRD and its stack alone, op at tt / ss_cold / ff_hot); the OTA's PMOS mirrors in 6 um fingers (XPA 2, XPAO 4, XPB 2,
XPBO 2) and its cascodes in 8 um fingers (XPAC 4, XPBC 2), XNB and XNO in 1 um fingers (2 and 4), so that each mirror
is one interdigitated row. On the schematic that re-fingering moved servo_loop's phase margin at ff_hot from 65.4 to
65.2 degrees (`signoff sim signoff/gimlet_flash.toml servo_loop --corner ff_hot --schematic -j 1`, work tree at
be6418c).

1. **LVS, first pass: 35 NMOS in the layout against 31.** The four-finger stacks (XSBa/XSBb, XSRa/XSRb: VSS b m a S
   a m b VSS) have their middle node in two diffusions, which nothing joined. Fix: a Metal2 track of the row's own
   joins the two.
2. **DRC, first pass**: pSD.b and EXTB.b between divider units drawn end to end (0.30 um against 0.31; their slot pitch
   is now the unit's length + 1.62 um), M1.b at XRD's well tie, M2.b between two rows' track ends (the placement loop
   of the stacks ignored the widened tracks of narrow rows). Each was fixed in the script.
3. **The servo loop lost 5 degrees of phase margin to the drawn wiring.** With the first floorplan (the OTA's NMOS
   between the mirror's band and the PMOS band, XRSO on top, 15 to 25 um from its mirror): servo_loop's pm_deg 62.5 /
   64.8 / 60.3 degrees at tt / ss_cold / ff_hot against 67.3 / 69.2 / 65.4 with the schematic bias (`signoff sim
   signoff/gimlet_flash.toml servo_loop --corner C -j 1`, work tree at be6418c).
   Found by deleting the wiring capacitors of groups of nets from the run's netlist (probe: that run's deck at ff_hot
   in plain ngspice): all of gf_bias's wiring gave 64.8 degrees back; ROUT's alone +1.7, DA and DB +1.5, NA and NB
   +1.4, AX and BX +0.5, the pair's sources +0.2. ROUT's 11 fF to RS (XRI's two tracks along its row) weigh nothing
   (RS follows ROUT: deleting that capacitor alone left 60.98 degrees as it was). Fix (commit aacc6df and 30712cb):
   the OTA's NMOS between its PMOS and its resistors (XRSO beside the NMOS mirror), the replica's XRI and XRL at the
   left under the pair; each diode's gate and drain tracks joined across its row by a Metal3 jumper (one drop, not
   two); ROUT, DA, DB, NA and NB routed first, other nets' drops kept 0.68 um from theirs and other Metal4 tracks 1 um
   from theirs. ROUT to DA coupling 3.8 to 1.5 fF, DA 16.1 to 11.5 fF, NA 11.4 to 9.0 fF, NB 9.3 to 5.2 fF. Phase
   margin 63.1 / 65.3 / 60.9 degrees at 50.8 / 43.8 / 55.0 MHz (same commands, work tree at 30712cb). What is left
   (ff_hot): ROUT's wiring (27 fF, 6 of it to VSS, the drops from the replica's three bands to the loads on top) about
   2.7 degrees, DA and DB 2.2, NA, NB, AX and BX 1.5. Closing it needs the replica's devices, the pair and the loads
   in one place, which the bands (NMOS, PMOS, resistors) keep apart: not done.
4. **The margin taken back in the circuit: the OTA's output mirrors 1.5 instead of 2 (undone, item 5).** A 60.9-degree margin at ff_hot
   left 1.5 % on the row servo_pm, where the loop on the schematic bias had 65 degrees (and 75 before the preamp's
   longer loads raised the replica's gain, section "gf_bias at its final power"). Tried on the schematic first
   (`signoff sim signoff/gimlet_flash.toml servo_loop --corner ff_hot --schematic -j 1`, work tree at 1bb884a): a 25 %
   smaller OTA tail (XOT 6 um) 64.9 degrees (the mirror poles fall with the current: no gain); B = 1.5 (XPAO 3 fingers
   against XPA's 2, XNO 3 against XNB's 2, XPAC and XNOC at 3/4 of their width) 72.9 degrees at 44 MHz. Longer
   degeneration resistors (the divider's 11.85 um unit) were dropped: the slot they need is the divider's. Drawn (XPA
   AO AO | AO XPA as two diffusions; the NMOS row NO NB NB NO NO shifted by one finger pitch so that its neighbours keep
   their tracks; the first try, without the shift, left the router no Metal4 slot for RD1): PM 70.4 / 72.2 / 68.9
   degrees at 39 / 34 / 43 MHz on the drawn block; the slower loop and the OTA's +-49 uA (was +-65) settle VBP within
   1 % in 14.7 / 18.7 / 14.6 ns (was 13.4 / 15.1 / 14.2); ROUT - REF -0.2 / -2.0 / +2.4 mV; 483 uA at tt (0.579 mW)
   (`signoff sim signoff/gimlet_flash.toml servo_loop|bias_start --corner C -j 1`, work tree at 30dd976).
   Making the wake pull-down trip closer to VBP's final value (XK 2 um, XKS 1.2 um) gave 18.4 ns at ss_cold instead of
   18.7: the linear tail of the settling, not the slew, sets it; not kept. `signoff run signoff/gf_bias.toml`: SIGNOFF
   PASS. The preamp at ff_hot with this bias, 8 seeds (`... preamp --corner ff_hot --samples 8 -j 2`): gain_min 3.53,
   common mode 0.765 to 0.841 V.

5. **Undone with the preamp's longer loads.** With the loads back at 0.5 x 29 um (section "gf_bias at its final power",
   item 8) the replica's gain fell back, and with B = 1.5 the loop crossed at 30 to 35 MHz: VBP took 21.1 ns to settle
   at ss_cold against the 20 ns row. With B = 2 again (the drawing of commit 1bb884a) and the 29 um loads: PM 68.1 /
   69.6 / 66.9 degrees at 44 / 39 / 45 MHz, VBP within 1 % by 15.1 / 16.9 / 15.9 ns, VBN by 9.5 / 9.6 / 11.2 ns,
   ROUT - REF +0.5 / -1.4 / +3.1 mV, 490 uA with IREF at tt (0.588 mW) (`signoff sim signoff/gimlet_flash.toml
   servo_loop|bias_start --corner C -j 1`, work tree at 8a1d687 with these changes, commit 26f7211).

Figures of the drawn block against the schematic bias (brackets; e92acde's header, work tree at 661ffd9 with these
sizes), work tree at 30712cb: `signoff run signoff/gf_bias.toml` passes (DRC, LVS, extraction with 263 fF of wiring,
the row, the fault); bias_start vbp_settle_ns 13.37 / 15.05 / 14.16 ns (12.5 / 14.1 / 12.6), vbn_settle_ns 9.52 / 9.90
/ 11.06 ns (9.0 / 9.1 / 10.0), rout_ref_mv +0.30 / -1.51 / +2.82 mV (+0.4 / -1.4 / +2.9), idd_ua 489.9 / 433.4 / 544.9
uA (490 / 434 / 545); pdcur at ff_hot 0.640 uA (`signoff sim signoff/gimlet_flash.toml pdcur --corner ff_hot -j 1`),
50.64 uA with mirror_switch_bypassed applied (a copy of the tree with the patch and `make layout`); preamp at ff_hot
over 8 seeds (`... preamp --corner ff_hot --samples 8 -j 2`): gain_min 3.52 (sample 5), common mode 0.769 to 0.870 V
(the seeds draw other values once gf_bias is extracted: draws follow the netlist's order).

## The behavioural model (model/, benches model and model_ramp; DR8, DR9)

Figures in this section are from work runs of `python3 benches/model.py` outside the sign-off tool with the CI
run's header and cells at tt sample 1 (commit 8589e5a's extracted slice), unless a line names a `signoff sim`.

1. **The latch's offset could not be taken from the core without a clocked search of the core** (DR8 forbids it),
   and a schematic gf_latch bench would miss what the drawn slice adds. Fix: copies of slice k outside the core,
   each given the mismatch draws that the core's slice k drew. ngspice reads every draw back from the devices
   (`@n.xcore.xs3.x12.nsg13_lv_nmos[delvto]`, factuo, w, l; rppd nsmm_rsh, nsmm_w, nsmm_l: 4,635 values) and writes
   them into the copies with `alter`. Check: each copy's preamplifier crosses zero within 0.61 uV of the core's slice
   k. Each copy's threshold, found by five bisection steps of single clocked decisions, minus its zero crossing is
   the latch's offset referred to Vd: +5.66 mV mean, 1.00 mV sd over the fifteen at tt (ff_hot, `signoff sim ...
   model --corner ff_hot`, 8 seeds: +8.19 to +9.02 mV mean). The common offset that the threshold bench shows
   (about +7 mV at tt, LR3's table) is the slice's own: the copies see it with ideal taps and bias. It was the drawn latch's
   uneven CLK coupling (1.60 fF to xn, 0.84 fF to xp): mirrored, the common part is -0.1 to -0.9 mV ("The drawn
   slice", item 6); it moves no DNL or INL.
2. **The model against the clocked core** (tt sample 1, the copies' thresholds against the CI run's threshold bench):
   the core's levels lie 0.27 to 1.84 mV above the model's (mean 0.9 mV): what the core adds (the neighbours' kickback
   on the shared inputs and taps, the previous cycle's decision) and the copies do not see.
3. **The preamplifier's delay depends on the slope** (DR9): from the pins' Vd crossing zc_k to the preamplifier's
   output crossing zero, 368 to 409 ps at 0.1 mV/ps and 295 to 345 ps at 0.3 mV/ps. First ramps from -0.42 V gave
   comparator 1 (up) and 15 (down) 277 and 273 ps at 0.3 mV/ps against about 320 ps for their neighbours: 70 mV is
   only 0.23 ns of lead-in at that slope, less than the preamplifier's time constant. Fix: ramps from -0.5 V to +0.5 V
   (313 and 321 ps). A 50 ps step ceiling moves the delays by at most 0.38 ps against 25 ps.
4. **Input network**: tau_in = 97.7 ps from the source to the pins, about 1 pF a leg behind 100 ohm, against the
   architecture's 0.7 pF (70 ps); the model carries it.
5. **Noise, an estimate**: the preamplifier's integrated differential output noise (`.noise` of copies of slices 1,
   8, 15 at their zero crossings, the 100 ohm legs included) is 1.05 mV rms, 0.27 mV at the input over the gain; the
   latch's, from its integration phase (4 k T gamma / ((gm/ID) C_X DV), gamma 1, gm/ID 6, C_X 15 fF, DV 0.4 V), 0.59
   mV at its own input, 0.15 mV at Vd. The rppd check (one 0.5 x 29 um unit on 1 pF) gives 64.3 uV against
   sqrt(kT/C) = 64.4 uV: the kit's rppd makes its noise. KLU breaks `.noise`, so that deck selects Sparse 1.3.
6. **ngspice's control language**: `let lo1 = ...` read back the node LO1's vector, and vectors made by `let`
   vanished once a `tran` made a new current plot, so the bisection's bounds came out empty. Fix: the bounds are
   `set` variables (strings) with distinct names.
7. **The model bench failed under its own planted fault**: DNL of the model's levels refuses levels out of order, and
   two comparators wired to the wrong taps put them out of order; the bench exited 1, which the sign-off tool would
   not count as a caught fault. Fix: `levels_out_of_order` is printed and DNL/INL only when it is 0. Also the slice
   copies first took their taps by the plan (LO = 8+k, RN = 24-k), so under that fault a copy's zero crossing sat
   0.2 V from the core's slice; the copies now take each slice's taps from `ip/gf_core.spice` itself.
8. **The planted circuit fault** (`tests/faults/reference_taps_swapped.patch`, RN of slices 4 and 12 swapped in
   gf_core): the back end's majority hides most of a single misplaced comparator. On hand-made parameters (8
   seeds, latch offsets 5 and 9 mV) the model gave 3.27 to 3.47 bits for one reference wired to the far end of the
   string, too close to 3.5; two swapped references gave 3.08 to 3.26 bits. Work run at tt sample 1: 3.151 bits
   with the slip, 3.945 without.
9. **Cost** (work runs alone at tt): the core's op, draws, .dc, wake and ramps 35 s; the slice copies 16 s (five
   bisection steps, each from the operating point, 1.3 ns of clocked transient); noise 2 s. First cut 83 s (2 mV
   .dc steps, a 10 ps step ceiling on the ramps, seven bisection steps); a cubic through four points of a 10 mV .dc
   gives each zero crossing within 0.05 uV of 2 mV steps.
10. **ss_cold seed 7: the model bench found the core powered down** (CI run at e9e00a8: "replica 1: 0 zero
    crossings"; every tap at 33 mV, VBN 0.3 uV, PDB 6 nV). Cause: the core's operating point does not converge at
    that seed by Newton, gmin or source stepping, and ngspice 45 then falls back to a transient op, which takes each
    source's PWL value at time 0; the core deck's PD was `DC 0 PWL(0 {pdv0} ...)` with pdv0 = VDD for the wake run
    that follows, so the fall-back solved the circuit with PD high. A first fix drove the slice copies' PDI and PDB
    from ideal sources, on the wrong diagnosis that the copies' own clock buffer had come out low; a `signoff sim
    ... model --corner ss_cold --samples 8` with it failed at seed 7 as before, and an op-only deck printing v(pd)
    showed 1.08 V. Fix: the op and the .dc run with pdv0 = 0 (PD low in its DC value and its PWL, so both routes
    reach the powered state), then `alterparam pdv0 = VDD` and `reset` before the wake run; the bench refuses an
    operating point with PDB below 0.9 VDD, VBN below 0.2 V or the used taps spanning less than 0.2 V. The copies
    take PDI and PDB from their gf_clkbuf again. `signoff sim signoff/gimlet_flash.toml model --corner ss_cold
    --samples 8` at commit 43082a7's sources: enob 3.908 to 3.982 bits, all eight seeds measured. The threshold
    bench shares the deck (its start window) and failed at the same seed the same way; the same run of it after the
    fix measured all eight seeds.
11. **"Timestep too small" at a clock edge** (CI run at 43082a7): two threshold runs (ff_hot samples 3 and 8, pass 4,
    29.36 ns, "trouble with node iref") and one slice-copy run of the model under its planted fault (ff_hot sample
    6, 0.53 ns, "trouble with node xcb.cb") stopped. Each is a transient through a latch's regeneration at a CLK
    edge; each of the three decks ran through with a 40 ps step ceiling in place of 50 ps (the threshold pass also when
    stopped at 29.4 ns instead of 65 ns), so it is the step sequence, not the circuit: a 50 fF capacitor on IREF, the
    Sparse solver and gmin 1e-12 each left the failure where it was. Fix: a run that stops on "Timestep too small"
    runs once more with its step ceilings x 0.8 (`model/extract.py`, run_ngspice_retry, for the core and copy decks and
    the threshold passes, 40 ps), with a note on stderr; the benches print `solver_retries`. A second
    stop, or any other failure, still ends the run. `signoff sim signoff/gimlet_flash.toml thresholds --corner
    ff_hot --samples 8`: both passes ran again at 40 ps, all eight seeds measured (dnl 0.150 to 0.309 LSB, inl
    0.086 to 0.281 LSB).

## The back end: logic bench, reset test and flow

1. **PD events collapsed in Icarus** (logic bench): PD edges were first scheduled as one fork per event inside an
   automatic task; Icarus shared the task's variables between the forks, so two edges scheduled at the same instant
   merged and the 0.5 ns pulses never happened. Fix: one process applies PD edges from a time-ordered queue, and the
   bench stops if the PD rises it sees differ from those it planned.
2. **A fault read as a crash**: words counted as covered only when D matched, so the planted bubble fault left most
   words "uncovered" and the script exited 1. Fix: a word counts once its code is compared with PD low; mismatches
   count in `failures` (180,948 under the fault `bubble_fill_missing`).
3. **The reference's self-test was wrong near the edge**: flipping the bit next to the 1-0 edge makes a double
   bubble; the self-test now flips only bits with both neighbours on their own side of the edge.
4. **The synchroniser's window**: 1,400 ps before to 1,000 ps after a rising CLK edge at the pins: recovery 399 ps
   (slow library, 0.52 ns slews), removal below 0, and a PD-to-CLK skew allowance of +-1 ns (the back end's clock
   insertion budget). The flow's clock insertion delay is 0.31 to 0.37 ns at the slow corner; the window could be
   narrowed to that, which is not done yet.
5. **Back-end power from a toggle rate alone was 2.49 mW** (6.97 mW in all, over 6): OpenSTA took the fifteen
   thermometer bits as independent, which they cannot be. Fix: the activity of a gate-level run of the routed
   netlist (typical SDF) on the sine bench's input: 1.107 mW, 0.11 mW over the architecture's 1.0 mW (0.45 mW of it
   the 27 flops' clock pins). `write_sdf` left the typical value empty (Icarus read no delays): `-include_typ`.
   Icarus 13's `$countones` of a 15-bit XOR was wrong: the bench counts bit by bit.
6. **PD's max-delay bound credited the capture clock's latency**: `set_max_delay -ignore_clock_latency`, so the
   bound is the pin-to-reset delay plus recovery, at most 1.0 ns. `sta::max_fanout_violation_count` crashed a fresh
   openroad session until a check report had run. `benches/flow.py` accepted `INF` as a slack: it now refuses any
   value that is not finite.

## gf_clkbuf: the drawn clock and power-down buffer

Row clkbuf_delay (signoff/gf_clkbuf.toml, CLK to CLKI <= 0.2 ns, the worse edge, into the core's clock load: fifteen
gf_latch, the drawn slice's CLK wiring of 9.49 fF a slice and the 60 fF spine; benches/clkbuf.sp).

1. **The first cut missed its budget by nearly two.** `signoff sim signoff/gf_clkbuf.toml clkbuf --corner C
   --schematic` (work tree at 661ffd9 + the bench): 0.248 ns at tt, 0.378 ns at ss_cold, 0.181 ns at ff_hot (rising
   366, falling 379 ps at ss_cold); the header's "about 100 ps" was an estimate of the last stage alone. Stage by
   stage at ss_cold: 61 ps (input inverter, 0.5 um NMOS into the NOR's 5 um), 89 ps (the NOR's two series 4 um PMOS
   into 9 um), 92 and 124 ps (the two inverters). Cause: four stages carrying an effort of about 180 from a 2 fF
   input, one of them a NOR with series PMOS. Fix (ip/gf_clkbuf.spice): CLKI = NOT NAND(CLK, PB0) with PB0 = NOT PD,
   already made by the PD chain; the CLK pin now sees about 30 fF (12 um PMOS, 10 um NMOS; the datasheet's CLK row
   names no input capacitance, and the benches drive CLK from an ideal source); NAND 12 / 2 um PMOS, two 10 um NMOS
   in series; last stage 48 / 30 um. Schematic 0.098 / 0.145 / 0.077 ns (tt, ss_cold, ff_hot), rising and falling
   within 5 ps. XP2 went from 1 / 0.5 um to 4 / 2 um: PD falling to PDB at 90 % took 1.07 ns at ss_cold (a 0.5 um
   NMOS into XP3's 48 um of gate), 0.64 ns after.
2. **One wide PMOS finger is not its width in this kit's model.** A trial with the last stage's PMOS as one 36 um
   finger gave 279 ps rising at ss_cold, against 148 ps with the same width in 6 um fingers. Probe (ngspice on the
   kit's models, VGS = VDS = -1.2 V, tt, one finger): 0.67 mA at 4 um, 1.98 mA at 12 um, then 2.52 mA at 16 um,
   2.66 mA at 20 um and 2.89 mA at 36 um; at ss_cold (VGS -1.08 V, VDS -0.6 V) 1.24 mA at 12 um, 1.55 mA at 16 and
   20 um, 1.38 mA at 36 um, and 3.78 mA for 36 um in 12 fingers. sg13_lv_nmos stays linear to 36 um (tt: 1.59 mA at
   4 um, 16.8 mA at 36 um). So a PMOS finger of this kit stays at 12 um or less; the buffer's are at most 8 um.
3. **First DRC pass**: pSD.b between XA1 and XA2 (two pSD islands 0.14 um apart); one pSD covers both.
4. **Power-down current rises by 74 nA at ff_hot.** In PD the last stage's PMOS is off with the whole supply across
   it, 48 um against the first cut's 24 um. `signoff sim signoff/gimlet_flash.toml pdcur --corner ff_hot -j 1`:
   0.646 uA on the unchanged tree (661ffd9, schematic buffer), 0.720 uA with the drawn buffer (work tree at 458d77c);
   at tt 0.0557 against 0.0575 uA. Limit 5 uA, stretch 1 uA. A PMOS header would not help (DR5): CLKI must be
   driven low in PD.
5. **Extracted against schematic**: 0.093 / 0.139 / 0.072 ns extracted against 0.098 / 0.145 / 0.077 ns on the
   schematic (`signoff run signoff/gf_clkbuf.toml`, work tree at 458d77c); the drawn fingers share their diffusions,
   which the schematic's junction areas (the kit's wrapper, from w and ng) do not, and the cell's wiring is 48.6 fF in
   all, about 10 fF of it on CLKI. CI cost: Magic gives the buffer 29 MOS (one a finger) against 18 schematic
   instances, so the whole core goes from 1040 to 1051 MOS evaluations a step (about 1 %).

## The core's top level drawn (gf_core; RR6, BR1, BR3, BR4)

`layout/gf_core.py` places the drawn blocks and wires between them (floorplan and reasons in its opening comment):
115.3 x 945.4 um, the fifteen slices in one column by abutment with the ladder's ends at its ends, gf_clkbuf as a
band between slices 7 and 8, gf_bias left of the column beside the band, the RN channel between them, Metal5 supply
trunks. `signoff/gf_core.toml` checks it (drc, lvs, pex with resistance, the skew row, a layout fault).

1. **First LVS: VDD and VSS shorted.** The first cut tied the bus's VSS line to the VSS trunk with Metal4 at the same
   height as the VDD line's via stack, whose Metal4 pad lay on that route. Fix: the VSS ties at 5 and 17 um up a slice,
   the VDD ties at 6 and 18 um. The same first DRC pass found a Metal3 notch between the VBP and VBPR via pads (the
   line now as wide as its pads), two via pads 0.19 um apart at the bias's PD lines (PDB moved to x 0.4), and M5.f
   (0.6 um beside a Metal5 line wider than 5 um): the VDD trunk ends 0.7 um short of the VSS trunk. `signoff run
   signoff/gf_core.toml --only drc,lvs` then passed.
2. **The clock skew was 13 to 15 ps against the architecture's 10 ps** (`signoff run signoff/gf_core.toml`, work
   tree at 2d944ea, benches/skew.py on the extraction with resistance): 13.9 ps at tt, 12.9 at ss_cold, 15.1 at
   ff_hot, slice 8 earliest, slice 15 latest (tt: 98.4 to 112.4 ps from the CLK pin). Cause: the spine was the slices'
   own CLK line alone, one 0.24 um Metal3 line about 470 um long each way from the band (about 390 ohm from the
   buffer to slice 15 over the extracted resistors). The slice's cap_cmim plates (Metal5 and TopMetal1) cover the
   line, so no strap can lie over it. Fix: a Metal5 strap 3 um wide beside the VSS trunk (0.7 um from it), tied to the
   CLK line by Metal4 at every block boundary of the column, where the slices leave Metal4 free over the line; each
   latch is then at most half a slice of Metal3 from a tie. The strap puts 99.8 fF of top-level wiring on CLKI
   (build/layout/gf_core_pex.spice), which benches/clkbuf.sp now loads the buffer with (60 fF were estimated).
   Figures after the fix: see item 5.
3. **The hierarchical extraction** (`layout/core_pex.py`, `make layout`; BR1): each block's own extraction called as in
   ip/gf_core.spice, plus the top level's own wiring: for every pair of the core's nets, Magic's flat extraction of
   the core less the blocks' own extractions between the same nets (inner nets matched by the instance prefix;
   Magic's unnamed nets net_<x>_<y> moved by the instance's origin). At fe2a650 + the strap: 4.126 pF against 4.106
   pF flat (+0.5 %); 42.6 fF between a core net and a block's inner net went to VSS from the core net's side (a
   subcircuit's inner node is out of reach), 1.2 fF between two blocks' inner nets and -21.9 fF of negative
   differences (a neighbour shielding a block's own wire) dropped; 1401 devices in both. The model's decks read it
   as before: `signoff sim signoff/gimlet_flash.toml model --corner tt --samples 2` (work tree at 5409d6e) gave enob
   3.945 to 3.967 bits; thresholds at tt (2 samples) offset 0.694 mV, inl 0.196 LSB; wake at tt wake_taps 0.0056 LSB,
   0 code errors; pdcur at tt 0.056 uA; memory at tt -1.6 mV (stretch row, as before).
4. **The bias benches' loads were light.** benches/servo_loop.sp and bias_start.sp loaded VBN and VBP with the 60 fF
   that ip/gf_core.spice estimated, but the drawn slices' bus lines alone hold 19.3 fF (VBN) and 13.0 fF (VBP) a slice
   (gf_slice's extraction), so the drawn core puts 320 fF on VBN and 225 fF on VBP with the top level's 30.1 and 27.6
   fF. Both benches now carry those figures (and include gf_bias's extraction themselves: with gf_core the one listed
   cell, the tool gives a deck only the cells it instantiates). servo_pm rose: 69.6 degrees at tt and 68.4 at ff_hot
   (`signoff sim signoff/gimlet_flash.toml servo_loop --corner C -j 1`, work tree at 981927c), against 68.1 and 66.9.
5. **After the strap** (`signoff run signoff/gf_core.toml -j 3`, work tree that became d17e093: SIGNOFF PASS, drc, lvs,
   pex, the fault core_t_outputs_crossed caught by lvs): clk_skew 2.139 ps at tt, 1.984 at ss_cold, 2.26 at ff_hot;
   slice 8 earliest and 15 latest at every corner (tt: 112.4 to 114.5 ps from the CLK pin to the tail gates; 98.4 to
   112.4 ps before, so the strap's capacitance costs the nearest latches 14 ps of delay and the farthest 2 ps). The
   whole gf_core configuration took 177 s on three jobs.
6. **VBP's settling with the drawn load.** With 225 fF on VBP (item 4) bias_vbp_settle at ss_cold is 19.35 ns against
   its 20 ns row (16.9 ns with 60 fF), bias_vbn_settle 10.70 ns (`signoff sim signoff/gimlet_flash.toml bias_start
   --corner ss_cold -j 1`, work tree at 981927c): met, with 3 % margin. The wake rows, on the whole extracted core,
   hold (wake at tt: wake_taps 0.0056 LSB, 0 code errors, work tree at 5409d6e); the CI run has all three corners.
7. **The CI run at 9ee81af lost the preamp rows.** `.ci/run` on a clean clone of 9ee81af: preamp_gain, preamp_cm_low
   and preamp_cm_high gave no value in 24 of 24 runs: "no such vector as v(xcore.xbi_rout)". The deck reads gf_bias's
   servo nodes as `v(xcore.xbi.rout)`; with gf_core listed through the `extracted` key, signoff rewrites a literal
   probe path into that cell to the flat netlist's names (x1/n becomes x1_n), while the project's extracted core is
   hierarchical. The slices' probes were untouched: the deck builds them from variables at run time. Fix
   (benches/preamp.sp, 6eee293): the two bias probes built from variables too. The command benches (model, thresholds,
   wake, memory) write their own decks and were not affected.
8. **CI cost with the core drawn** (`.ci/run`, clean clone of 9ee81af, empty HOME): 5,076 s (84.6 min), ngspice
   522.5 CPU-min against 447.8 at ff8c373 (x 1.17; the budget for the top level was +10 %). The same machine speed:
   the slice bench, which does not use the core, took 36.1 CPU-min in both runs. Per bench against ff8c373: model_ramp
   122.6 (102.6), thresholds 92.5 (82.7), ramp 55.6 (49.7), sine 44.7 (37.1), wake 42.0 (37.3), model 25.6 (24.3),
   fault ready_held_low 29.2 (23.6), fault reference_taps_swapped 29.3 (21.4; it now rebuilds the layout), skew 7.2
   (new). The whole-core benches grew 12 to 20 %. The cause is not traced: gf_core's own subcircuit adds only 204
   capacitors (101 of them under 0.1 fF) and no device, and the time steps did not grow: the sine at tt wrote
   25,288 points against 25,149 and the ramp at tt 33,869 against 33,681 (the runs' ramp.txt and sine.txt). So the
   cost is per step: likely the matrix, where those couplings join nets that reach every slice (INP, INN, the taps,
   CLKI) to each other; not tested. Not yet paid back: the levers left are lumping the smallest couplings to VSS in
   layout/core_pex.py (keeping the total within its 5 %
   check) and the earlier list of this section. ci:wall_time and ci:green_run stay on signoff/pending.
9. **First green CI run with the core drawn** (`.ci/run`, clean clone of dbcc4da, empty HOME, the lock check
   passed): green, 4,423 s (73.7 min; 507.2 CPU-min of user time for the whole run, from `time`): SIGNOFF PASS on
   gimlet_flash (23 rows in 3,363 s, 4 faults in 860 s), gf_core, gf_slice, gf_bias, gf_clkbuf and gf_ladder; `make
   test` 189 passed. ngspice's CPU time was not sampled and no per-bench table was made for this run (its build
   folder was removed unread), so the per-bench table of item 8 is the latest. ci:green_run is closed; ci:wall_time
   stays on signoff/pending (over the 60 minutes, the cost not paid back).
