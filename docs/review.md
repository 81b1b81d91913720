# Gimlet-Flash review table

The project's own table of review findings: each finding of the plan's review (DR1 to DR11, `design-review.md` of
the plan, by its title "Gimlet-Flash design review of the plan") and of the second review (issue 4), with the test
or run that answers it and its result so far. "issue 2 run" is `.ci/run` (`signoff run signoff/gimlet_flash.toml`)
on a clean clone at the commit that carries this file; its figures are in `README.md`.

## First review (DR1 to DR11)

| id | finding (short) | test or run that answers it | result so far |
|---|---|---|---|
| DR1 | preamp gain and output common mode against corners | VBP servo in gf_bias holds a replica half-preamp at 2/3 vdd (`ip/gf_bias.spice`); `benches/bias_start.sp` prints the replica's and a gf_preamp's output common mode at each corner; comparators 1, 8, 15 probed at the three corners (design notes) | first cut: DC gain 4.7 / 5.3 / 4.2 at comparators 1 and 15, output CM 0.81 / 0.73 / 0.89 V (tt / ss_cold / ff_hot) in the lead's probe with VBP swept; a preamp bench as its own signoff [[bench]] with gain at the sampling instant is still open |
| DR2 | pairing INP/RP and INN/RN; W L >= 3.8 um^2 | `ip/gf_preamp.spice` (pairs as decided, W L = 4 um^2); threshold bench over 8 seeds a corner (dnl, inl rows) | built; mismatch closure is issue 5's |
| DR3 | ladder wake rule R x C / 5.75 | wake bench, cold start at ss_cold (`benches/wake.py`, cold_c1/c8/c14) | R_string 3.2 kOhm, about 1 pF a tap: tap error at READY 0.005 LSB at ss_cold (issue 2 run) |
| DR4 | bias wake: IREF >= 40 uA and a x4 stage | gf_bias (IREF 50 uA, x4 to 200 uA, VBN diode 200 uA); `benches/bias_start.sp` (cold start at ss_cold, VBN and VBP within 1 % by 20 ns) | see design notes (gf_bias) |
| DR5 | PD leakage: stacked minimum-length switches, no long NMOS off in PD | pdcur at every corner | 0.55 uA at ff_hot (limit 5, stretch 1), issue 2 run |
| DR6 | wake_decode must not pass when READY never rises | wake bench counts each missing conversion (8 a run), each input its own ngspice run, a failed run ends the bench with an error; planted fault `ready_held_low` | fault entry in `signoff/gimlet_flash.toml`; caught in the issue 2 run (see README) |
| DR7 | judge the taps at READY and at the first flagged sampling edge, PD 50 ps before an edge | wake bench: PD falls 50 ps before edge 1; tap error at READY's rise and two edges before it | READY 92.1 ns after PD (edge 24), tap error <= 0.01 LSB cold (issue 2 run); the logic bench's PD-phase sweep is issue 3's (pending) |
| DR8 | model_match must compose T_k from block parameters | the model (issue 3) | not built: `gimlet_flash:spec:model_match` on signoff/pending |
| DR9 | slope-dependent delay; sine >= 160 cycles, 128 conversions after READY | `benches/sine.sp` runs 160 cycles, record = samples 22..149 | sndr_db printed at tt (issue 2 run); the model's SNDR beside it is issue 3's |
| DR10 | measure t_c before fixing bench lengths | design notes, section "CI cost" | t_c about 3.5 to 4 s a cycle at tt; CI wall time recorded there |
| DR11 | three issues, faults with their parts | this issue: the circuit fault (moved to the bias mirror's input stack, design notes 3) and the back-end fault | both entries in the configuration |

## Second review (issue 4)

The issue asked for these cases in `doc/design_review.rst`; the project keeps its review table here, in
`docs/review.md`, so the case is entered below.

| case | finding (in our words) | shortest simulation that shows it | resolution |
|---|---|---|---|
| 4.1 | A bench that turns IREF off in sleep hides a mirror input that PD fails to cut, and assumes a second control and a reference that restarts in nanoseconds | `benches/pdcur.sp` at ff_hot with IREF on through sleep (the fixture's source cannot rise above its supply, and its current counts in idd_pd_ua); the planted fault `mirror_switch_bypassed` | fixed: every bench keeps IREF on through sleep and wake (`benches/gf_fixture.inc`, `benches/wake.py`); pdcur counts I(IREF's supply); the fault that bypasses the mirror's input stack is planted and pd_current must catch it |
