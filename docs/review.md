# Gimlet-Flash review table

The project's own table of review findings: each finding of the plan's reviews (the design review of the plan, DR1
to DR11; its second review, case 1; the review of the first landing, LR1 to LR7; the review of the drawn-slice and
model issues, NR1 to NR5; the review of the drawn slice and the model, RR1 to RR8; the review of the issues beyond the
specification, BR1 to BR6), the fix in this project, and the run that shows it. In the sections up to NR5, "CI run"
is `.ci/run` on a clean clone with an empty HOME at commit a50daa8 (`signoff run signoff/gimlet_flash.toml` and `signoff run signoff/gf_slice.toml`;
reports in `build/signoff/gimlet_flash/report.json` and `build/signoff/gf_slice/report.json`). "Work run" is a
`signoff sim` of one bench on the work tree that became that commit.

## Review of the drawn slice and the model (RR1 to RR8)

"CI run" in this section is `.ci/run` on a clean clone with an empty HOME at commit 77acf9b (design notes, "CI
cost"); "the run before" is the same at commit 78ec85c.

| id | finding (short) | fix here | run that shows it | result |
|---|---|---|---|---|
| RR1 | the sign-off costs 401 to 485 CPU-min, 56 to 78 min on eight cores, of CI's 120; more drawn blocks would take it past | shorted dummies out of the simulated netlist (layout/pex_trim.py, the `extracted` key); the threshold start window centred on the model's level plus its measured bias, three main passes; a wake run that stops once READY has missed edge 25 (the fault's reruns); the slice bench judged on edges 6 to 21; the preamp's .dc in 2 mV steps | per-bench table of the run before, each lever's ratio on the same machine, and the CI run's table (design notes, "CI cost") | levers kept, each by its ratio on the same machine: dummies 0.86 to 0.88, threshold window 0.78, wake fault 0.73, slice bench 0.85, preamp sweep 0.67; weighed by the run before's per-bench table, 20.2 % less CPU time for the same work (every row, corner, seed and cycle of the specification kept; figures within their resolution). Whole runs: 512 CPU-min before, 380.5 and 415.1 CPU-min in the two runs after (the machine's speed moved 8 % between them). Open: CI took 54.2 and 60.4 min, so the 60-minute bound does not hold with a fifth to spare (`signoff/pending`, ci:wall_time); the budget for the next issues is in the design notes |
| RR2 | the drawn latch couples CLK 1.60 fF to xn and 0.84 fF to xp: every threshold about +7 mV high | every latch drop a mirror pair about the axis, M0's CLK track on the CLK line, CLK's Metal4 track above the PMOS rows, XN and XP on two tracks that swap at the axis (layout/gf_slice.py; design notes, "The drawn slice", item 6) | the extraction's couplings before and after; the thresholds bench's offset_mv and the project's row offset_systematic (mean over the 8 seeds within +-2 mV at every corner); the transistor sine at tt | fixed: CLK-XN / XP 0.777 / 0.738 fF (was 1.601 / 0.838), CLK-XNS / XPS 0.403 / 0.403 (1.590 / 1.334), CLK-OUTN / OUTP 0.072 / 0.036 (0.103 / 0.041); the model's common latch offset -0.15 to -0.94 mV (was +5.6 at tt, +8.2 to +9.0 at ff_hot); offset_systematic +1.00 / +1.23 / +0.40 mV at tt / ss_cold / ff_hot (CI run), the ramp's offset -0.002 LSB (+0.118 before); the transistor sine at tt 3.893 bits with 9 codes off (3.864 and 17 before). What stays is written down with its weight (design notes, "The drawn slice", item 6): both output inverters right of the latch (XP-OP2 0.360 against XN-ON2 0.002 fF), the pair's middle fingers under the CLK line, and the preamp's outputs (OUTN 18.81 against OUTP 17.84 fF; SB-ON1 3.37 against SB-OP1 1.92 fF) |
| RR3 | a level moves about 2 mV with the previous cycle's input; cause not traced | the bench memory (copies of slice 12, ideal and core-like taps and inputs, clocked at 250 MS/s) and its trace (design notes, "The comparator's memory"): a linear lag of the preamplifier (tau 327 to 435 ps extracted against 222 to 298 ps on the schematic: the drawn wiring on its outputs) and the Vd step's kick on the taps; no node left unreset, no part that follows the decision, so no circuit change | the memory bench at every corner, in the CI run through the stretch row memory_stretch (gates nothing) | traced: memory_mv -1.28 / -1.28 / -0.88 mV at tt / ss_cold / ff_hot (CI run; the slice alone -0.80 to -0.88 at tt and ss_cold, the taps about 0.3); the stretch row's goal of 0.5 mV is missed and printed. Lowering it is a layout matter (less wiring on the preamp's outputs: 0.16 mV with none), not a defect; not done |
| RR4 | preamp gain 3.03 against 3: a 1 % margin | three attempts (design notes, "gf_bias at its final power and the preamp's gain"): rppd loads 0.5 x 41 um (least gain 3.53 at ff_hot, but the slower outputs read as a 2.18 mV common offset at ss_cold against the 2 mV row: undone); input devices at L = 0.25 um (the end comparators' high pair left with too little VDS: dropped); the drawn bias's tighter common-mode spread, kept | the preamp bench, 8 seeds at every corner, with the drawn bias; the threshold bench's offset_systematic | partly met: least gain 3.16 at ff_hot (sample 2) on work runs, against 3.09 before and the 3.3 aimed for (5 % margin, not 10 %; `signoff/pending`, review:preamp_gain_margin); common mode 0.768 to 0.864 V at ff_hot; CI figures in the results table |
| RR5 | power 5.587 mW against 6; gf_bias 0.99 mW against 0.45 | the x4 taken in the PMOS mirror at 50 uA (M1 = M0, MP1 : MP2 = 4 : 13 into MB, ten of the preamp tail's fingers, 162.5 uA), the replica two units (was four) (design notes, "gf_bias at its final power"); an OTA with output mirrors of 1.5 was tried for phase margin and undone ("The drawn bias") | bias_start (current, settling), servo_loop (phase margin) at every corner; the sine bench's total power at tt | met on work runs: gf_bias 490 uA with IREF at tt (0.588 mW, was 0.99); VBN and VBP within 1 % by 11.2 and 16.9 ns at the worst corners, phase margin 66.9 degrees at the worst (ff_hot), ROUT - REF within 3.1 mV, on the drawn block; CI figures (power) in the results table |
| RR6 | only the slice is drawn | every leaf block drawn (gf_bias, gf_clkbuf, gf_ladder_lo, gf_ladder_hi: one gdstk script each, `layout/`, each with its own configuration, a row on the block alone and a planted layout fault); then the core's top level (`layout/gf_core.py`: the blocks placed by abutment and wired, pins at the edge), listed as the converter's one drawn cell and checked by `signoff/gf_core.toml` (drc, lvs, pex with resistance, row clk_skew, layout fault core_t_outputs_crossed) | `signoff run` of each configuration; the converter's benches on the extracted core | drawn: gf_core drc and lvs clean, clk_skew 2.1 / 2.3 ps at tt / ff_hot (work runs on the tree that became d17e093); the view of every transistor row is the extracted core (CI figures in the results table) |
| RR7 | the preamp's loads depart from "triode PMOS loads" | accepted as a measured design decision; the README states it; the architecture describes the loads as built | none further (as the review wrote it) | accepted |
| RR8 | `make` and `make test` fail on a fresh clone | the Makefile makes the venv from requirements.txt itself (`make venv`, which `.ci/run` uses), checks the tools and the kit (`make tools`), and builds the drawn slice and its netlist before the ramp | a fresh clone of commit 9100943 with an empty HOME and nothing set but PATH, PDK_ROOT and FLOW_HOME: `make`, then `make test`, no step before them; `make tools` with ngspice off PATH, with PDK_ROOT unset and with PDK_ROOT=/nokit | fixed: `make` made the venv, the back end, the slice's GDS and its netlist, converted the ramp (codes_seen 16) and wrote build/ramp_tt.png, exit 0 in 1,070 s; `make test` 189 passed, exit 0 in 13 s; the three `make tools` runs stop naming ngspice, PDK_ROOT and the missing kit. `.ci/run` makes the venv with `make venv` and calls `make test` as the README writes it |

## Review of the three issues beyond the specification (BR1 to BR6)

| id | finding (short) | fix here | result |
|---|---|---|---|
| BR1 | a flat netlist of a drawn gf_core would hide the slices from the model's decks | gf_core is simulated through the `extracted` key as `build/layout/gf_core_pex.spice`, built by `make layout` (`layout/core_pex.py`): each block's own extraction called as in `ip/gf_core.spice`, plus the top level's wiring and coupling from Magic's flat extraction (net pair by net pair, less the blocks' own); the script stops if the devices differ or the capacitance is off by more than 5 % | done: 4.126 pF against Magic's flat 4.106 pF (+0.5 %), 1401 devices in both; the model bench at tt gave enob 3.945 to 3.967 bits on it (work run, design notes "The core's top level drawn") |
| BR2 | gf_bias's loop-break source VLB cannot be drawn | VBPR, the replica load's gate, is a port of gf_bias; gf_core joins it to VBP; `benches/servo_loop.sp` puts its own 0 V source VLB between the two | done: servo_pm measured on the drawn block, 68.1 / 69.6 / 66.9 degrees at tt / ss_cold / ff_hot (work runs; CI figures in the results table) |
| BR3 | a skew row between the end latches reads zero | row clk_skew in `signoff/gf_core.toml`: the latest minus the earliest of all fifteen latches' CLK crossings (their tail gates' nodes in the extraction), on gf_core extracted with `parasitics = "rc"` (`benches/skew.py`) | done: the first drawing measured 13 to 15 ps (a 0.24 um Metal3 spine); with a Metal5 strap tied at every block boundary 2.1 ps at tt and 2.3 ps at ff_hot (work runs; CI figures in the results table) |
| BR4 | circuit faults that patch only schematics stop reaching the benches once a block is drawn | `mirror_switch_bypassed` patches `ip/gf_bias.spice` and `layout/gf_bias.py` alike; `reference_taps_swapped` patches `ip/gf_core.spice` and `layout/gf_core.py` alike (RN of comparators 4 and 12 to their own LO taps, in the X lines and in the RN tracks, so LVS still matches); both `build = "make layout"` | mirror_switch_bypassed: pd_current at ff_hot 50.64 uA with it against 0.640 uA without (work runs on a patched copy); reference_taps_swapped: lvs of the patched copy matches (work run); caught by enob in the CI run at 9ee81af (3.085 to 3.278 bits in 24 runs against 3.5) |
| BR5 | the cost target must be same-machine ratios, figures within their resolution | each lever judged as a ratio of the changed bench at one corner, old and new side by side, figures compared within their resolution; the budget left for the drawn blocks written down (design notes, "CI cost") | done: the ratios, the per-bench tables before and after and the budget are in the design notes, "CI cost" |
| BR6 | the ladder's end block must be split into a low and a high end | `ip/gf_ladder_lo.spice` and `ip/gf_ladder_hi.spice`, one end a file, each drawn (`layout/gf_ladder_lo.py`, `layout/gf_ladder_hi.py`) to abut the slice column's ends; gf_core instantiates both (XLL, XLH); `signoff/gf_ladder.toml` checks them (row switch_r) | done: drc and lvs clean for both, switch_r 22.6 ohm at worst (ss_cold) against 32 ohm, the planted fault ladder_unit_head_open caught by lvs (`signoff run signoff/gf_ladder.toml`, work tree at 661ffd9 + changes) |

## Review of the first landing (LR1 to LR7)

| id | finding (short) | fix | run that shows it | result |
|---|---|---|---|---|
| LR7 | comparators lose their threshold at ss_cold under mismatch: "triode" PMOS loads saturated, output common mode floating on tail-to-load current mismatch | gf_preamp's loads are an rppd (0.5 x 29 um) in parallel with a saturated PMOS current source on VBP; the resistor sets the output impedance and never saturates. Tails 16/0.5 (4x the area). gf_bias: replica of four preamp half-units, REF 0.80 V at every corner from an rppd divider on a PMOS diode foot, cascoded servo OTA (ROUT - REF within 3 mV). Attempts in `docs/design-notes.md` | preamp bench, all fifteen preamps at their own thresholds, 8 seeds x 3 corners (rows preamp_gain, preamp_cm_low, preamp_cm_high); threshold bench at ss_cold; sine at every corner (row enob_tran) | fixed: preamp_gain 3.03 (ff_hot sample 6) to 4.48, output common mode 0.737 V (ss_cold sample 6) to 0.827 V (tt sample 3) over 24 runs; at ss_cold all 8 seeds give fifteen single thresholds (dnl 0.145 to 0.322 LSB, inl 0.087 to 0.250 LSB); enob_tran 3.84 (ss_cold), 3.86 (tt), 3.90 (ff_hot); CI run, extracted slice. The gain margin at ff_hot is thin (0.03) |
| LR1 | wake_taps had no figure: the warm case had no TMAX | every long transient has its TMAX; the warm case runs as three chained runs (3 cycles at 50 ps, 10 us of sleep with the clock stopped at 2 ns, the wake at 50 ps); `tap_error_lsb` is the worst of the warm and the three cold cases | cold_c8 at tt with a 20 ps and a 50 ps ceiling (outside signoff, the tt header): 0.0057 LSB both, READY 92.095 / 92.096 ns, 91 s / 73 s; CI run, wake at every corner | met: tap_error_lsb 0.0061 / 0.0058 / 0.0093 LSB (tt / ss_cold / ff_hot; worst of warm and cold), 0 code errors, READY 92.09 to 92.10 ns after PD at every corner (CI run, extracted slice) |
| LR2 | stability and start-up not shown | benches `servo_loop` (Middlebrook loop gain at VLB, two load states, the fifteen preamps as load) and `bias_start` (cold and warm wake of gf_bias), and the preamp bench, as the project's `[[spec]]` rows at every corner: servo_pm >= 60 degrees, bias_vbn_settle and bias_vbp_settle <= 20 ns, preamp_gain >= 3, 0.7 V <= output common mode <= 0.9 V | CI run | met: servo_pm 75.8 / 76.7 / 74.7 degrees, VBN settles in 6.4 / 6.4 / 7.1 ns and VBP in 12.5 / 14.9 / 11.8 ns (tt / ss_cold / ff_hot, schematic); preamp rows as LR7 (CI run) |
| LR3 | dnl and inl had no figure | `benches/thresholds.py` is the `thresholds` command bench (bare names), 3 corners x 8 seeds, kit resistor and MOS mismatch | CI run | met: dnl 0.138 to 0.322 LSB (worst ss_cold sample 5), inl 0.076 to 0.281 LSB (worst ff_hot sample 6), 24 runs, extracted slice (CI run) |
| LR4 | no README | README with block diagram and results table | `README.md` | written |
| LR5 | role words and foreign issue numbers in project files | `signoff/pending` and `docs/` rewritten in the project's terms | reading `signoff/pending`, `docs/` | done |
| LR6 | CI time and t_c not in the design notes | `docs/design-notes.md`, section "CI cost" | CI run | written: t_c 5.5 s a cycle on the extracted core; CI wall time in the same section |

## Review of the drawn-slice and model issues (NR1 to NR5)

| id | finding (short) | fix here | result |
|---|---|---|---|
| NR1 | the model's circuit slip must lie outside the slice and aim at enob | planted fault `reference_taps_swapped` (`tests/faults/`): in gf_core the RN taps of slices 4 and 12 are swapped, so both compare Vd with 0 V; the model's taps and zero crossings come from that netlist, so the model bench sees it (`[[fault]]` on row enob). A single misplaced comparator was not enough: the back end's majority hides most of it (3.27 to 3.47 bits on hand-made parameters, `docs/design-notes.md`) | caught at every corner and seed: the model's enob with the slip 3.057 to 3.230 bits (24 of 24 below 3.5; worst tt sample 5), without it 3.880 to 3.982 bits (CI run at a50daa8, `spec/model` and `faults/reference_taps_swapped`). One slip run (ff_hot sample 6) ran its slice-copy deck a second time after "Timestep too small" (`docs/design-notes.md`, model item 11) |
| NR2 | goals never run a bench | the stability, start-up and preamp figures are `[[spec]]` rows of `signoff/gimlet_flash.toml` | see LR2 |
| NR3 | CI time never added up | budget of cycles and runs per bench and fault, and t_c on the extracted core, in `docs/design-notes.md` ("CI cost"); the threshold bench starts from the model's predicted levels (+-3.75 mV, four main passes instead of seven); `signoff/gf_slice.toml` runs beside the flow and the tests | CI run at a50daa8: 3,388 s (56.5 min; 401 CPU-min) against the 60-minute bound: set-up, build, flow and tests about 3.5 min, the spec check of `signoff/gimlet_flash.toml` 2,492 s, its four faults 724 s, `signoff/gf_slice.toml` inside that time. Open (`signoff/pending`, ci:wall_time): the CI runs at 12564bc and 10d4d2b (the same benches and figures) took 4,075 s (67.9 min; 476 CPU-min) and 4,160 s (69.3 min; 485 CPU-min): the same work ran 19 to 21 % slower, so the bound holds only on faster days. Merging the slices' fingers (CI run at 2c9a69b: 2,579 s) was dropped: the kit draws w and l once an m-instance, which raised the threshold spread from 3.8 to 4.9 mV. Earlier runs and the budget in "CI cost" |
| NR4 | a slice bench printing only decision_errors shows no mismatch | `benches/slice.sp` also prints, per judged slice, the preamp's differential output at the sampling edge (pa_out_k_mv, which mismatch moves), its step for a 1 LSB input step (pa_step_k_mv) and CLKI-to-Q (tcq_k_ps); no seed in the deck | the 24 runs print different figures: comparator 8's pa_out_8_mv -27.8 to +27.4 mV, pa_step_8_mv 218 to 235 mV at ss_cold and 169 to 175 mV at ff_hot, tcq_8_ps 593 to 617 ps at ss_cold; 0 decision errors in all 24 (CI run, `signoff/gf_slice.toml`) |
| NR5 | the report cannot say "extracted" while undrawn cells are in a bench | the view is named "extracted slice (bias, clock buffer and ladder ends schematic)"; the report's note lists only gf_bias, gf_clkbuf and the ladder's ends (then one block) as schematics | the report's notes name only gf_bias, gf_clkbuf and the ladder's ends (then one block) as simulated from the SPICE netlist (CI run); the tool still labels the rows "on the schematic", so the README's table names the view |

## Design review of the plan (DR1 to DR11)

| id | finding (short) | test or run that answers it | result |
|---|---|---|---|
| DR1 | preamp gain and output common mode against corners | preamp bench (all fifteen, 8 seeds, 3 corners); gf_bias's replica servo | see LR7 |
| DR2 | pairing INP/RP and INN/RN; W L >= 3.8 um^2 | `ip/gf_preamp.spice`; threshold bench over 8 seeds a corner | see LR3 |
| DR3 | ladder wake rule R x C / 5.75 | wake bench, cold cases (every tap capacitor at 0 V) at every corner | see LR1 |
| DR4 | bias wake: IREF >= 40 uA and a x4 stage | `bias_start` (cold and warm wake) at every corner | see LR2 |
| DR5 | PD leakage: stacked minimum-length switches, no long NMOS off in PD | pdcur at every corner, IREF on through sleep | met: 0.055 / 0.037 / 0.646 uA (tt / ss_cold / ff_hot) against 5 uA, and the stretch bar of 1 uA; the fault mirror_switch_bypassed is caught (CI run) |
| DR6 | wake_decode must not pass when READY never rises | wake bench counts each missing conversion; planted fault `ready_held_low` | met: 0 code errors at every corner; the fault ready_held_low is caught (CI run) |
| DR7 | taps judged at READY and at the first flagged sampling edge; PD 50 ps before an edge | wake bench; the logic bench's sweep of PD's fall over the whole cycle in 1 ps steps outside the synchroniser's window (1.4 ns before to 1.0 ns after a rising edge at the pins) | met: READY 92.10 ns after PD at every corner in the wake bench (PD 50 ps before an edge), tap_error_lsb at most 0.0093 LSB (ff_hot); the logic bench counts 24 rising edges, least and greatest, over 1,599 PD phases (CI run at a50daa8) |
| DR8 | model_match must compose T_k from block parameters | the model (`model/`): taps from the core's operating point, each preamplifier's zero crossing and gain from a .dc sweep with CLK low, each latch's offset from a copy of its slice outside the core with the core's mismatch draws written in, the delays from fast ramps; `model_ramp` runs the ramp bench's own deck beside it and prints that the draws are the same | met: model_match 0.078 to 0.085 LSB (6 runs, worst ff_hot sample 1) against 0.2 LSB; in every run the 24 draws printed by both the ramp deck and the core deck are equal (draw_check_max 0) and the taps agree within 0.31 to 0.49 mV (CI run at a50daa8) |
| DR9 | slope-dependent delay; sine >= 160 cycles, 128 conversions after READY | `benches/sine.sp` (160 cycles, samples 22 to 149); the model carries each comparator's delay at 0.1 and 0.3 mV/ps, each direction, and prints its SNDR on the sine bench's own stimulus | model's SNDR on the sine bench's own stimulus: 24.98 to 25.73 dB at tt, 25.36 to 25.69 dB at ss_cold, 25.00 to 25.62 dB at ff_hot (8 seeds each); the transistor sine bench (no mismatch): 25.02 / 24.86 / 25.26 dB (tt / ss_cold / ff_hot), enob_tran 3.86 / 3.84 / 3.90 bits (CI run at a50daa8) |
| DR10 | measure t_c before fixing bench lengths | `docs/design-notes.md`, "CI cost" | see LR6 |
| DR11 | three issues; faults with their parts | circuit and back-end faults (first landing), layout fault `quad_dummy_via_missing` (drawn slice, caught by lvs), the model's circuit slip `reference_taps_swapped` and the logic fault `bubble_fill_missing` (caught by logic_failures: 180,948 mismatches) | all five faults caught: mirror_switch_bypassed, ready_held_low, reference_taps_swapped and bubble_fill_missing by `signoff/gimlet_flash.toml`, quad_dummy_via_missing by `signoff/gf_slice.toml` (CI run) |

## Second review of the plan

That review asked for its cases in `doc/design_review.rst`; the project keeps all its review tables in this one file,
so the case is entered here.

| case | finding (in our words) | shortest simulation that shows it | resolution |
|---|---|---|---|
| 1 | a bench that turns IREF off in sleep hides a mirror input that PD fails to cut, and assumes a second control and a reference that restarts in nanoseconds | `benches/pdcur.sp` at ff_hot with IREF on through sleep (a source that cannot rise above its supply; its current counts in idd_pd_ua); planted fault `mirror_switch_bypassed` | fixed: every bench keeps IREF on through sleep and wake; the fault is caught by pd_current (CI run) |
