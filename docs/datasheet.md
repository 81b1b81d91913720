# Gimlet-Flash datasheet

Gimlet-Flash is a 4-bit, 250 MS/s flash analog-to-digital converter hard macro on IHP SG13G2 (sg13_lv devices, one
1.2 V supply) for the impulse-radio UWB receiver of a wearable patch. It wakes from full power-down in 24 clocks
(96 ns at 250 MHz): one PD pin cuts every preamplifier tail, the bias and the reference ladder's current, in sleep the
open string shares the tap capacitors' charge among the taps and the string recharges them on every wake, and the
back end raises READY after a fixed count of clocks.

How to read this datasheet. Limits are the specification's (`signoff/gimlet_flash.limits.toml`, locked) and the
project's own rows (`signoff/gimlet_flash.toml`, `signoff/gf_slice.toml`). Every measured figure is in one of three
generated parts, each naming the run it came from: the results table (`make results COMMIT=...`,
`docs/results_table.py`, from the run's `spec/values.csv`), the run figures (the same generator, from the same run's
bench logs) and the plots (`make plots COMMIT=...`, `docs/plots.py`). A figure the run did not make is written "not
measured". Each row names its view: transistors (the drawn slice's extracted netlist in all fifteen positions, the
other analog blocks as schematics, or schematics alone), the behavioural model, the back end's RTL, or the routed back
end. Values in the prose below are design values, bench conditions or budgets, and are called so.

## 1. Status

- Drawn: every leaf block of the analog core, each with its own configuration that checks zero DRC errors, an LVS
  match and its extraction in every run, and one row on the block alone: the comparator slice gf_slice
  (`layout/gf_slice.py`, `signoff/gf_slice.toml`), the bias gf_bias (`layout/gf_bias.py`, `signoff/gf_bias.toml`),
  the clock and power-down buffer gf_clkbuf (`layout/gf_clkbuf.py`, `signoff/gf_clkbuf.toml`) and the string's two
  ends gf_ladder_lo and gf_ladder_hi (`layout/gf_ladder_lo.py`, `layout/gf_ladder_hi.py`, `signoff/gf_ladder.toml`);
  their plots are `docs/gf_slice_layout.png` and `docs/gf_leaves_layout.png`. Every whole-converter bench simulates
  their extractions (the slice's with its ten shorted dummies dropped and the eight on signal nets kept as capacitors:
  `layout/pex_trim.py`; the others as Magic writes them). The core's top level is drawn too (`layout/gf_core.py`,
  `signoff/gf_core.toml`, plot `docs/gf_core_layout.png`; section 2a), and every whole-converter bench simulates the
  extracted core: each block's own extraction called as in `ip/gf_core.spice` plus the top level's drawn wiring and
  its coupling (`layout/core_pex.py`), so the view of every transistor row is "extracted core"; the results table
  names the view of the run it comes from.
- The back end (`rtl/gf_backend.sv`) is placed and routed on its own by the kit's stock OpenROAD flow (`make flow`);
  the macro's top level (core beside back end) is not assembled.
- The sign-off verdict of a run is the last line of `signoff run`: SIGNOFF PASS, SIGNOFF OPEN (everything that
  failed is on `signoff/pending`, with its reason) or SIGNOFF FAIL.

## 2. Pins

| pin | direction | level | function |
|---|---|---|---|
| INP, INN | analog in | common mode 0.8 V (vcm, from the bench); Vd = v(INP) - v(INN) from -0.4 V to +0.4 V | differential input, driven from a 200 ohm differential source (100 ohm in each leg) |
| VREFP | analog in | 1.2 V | top of the reference ladder; the ladder's current flows from it (opened in PD) |
| VREFN | analog in | 0.4 V | bottom of the reference ladder (opened in PD) |
| IREF | current in | 50 uA into the pin (design value; 40 to 50 uA by design, architecture DR4) | bias reference; its source must stay on through sleep and wake and must not rise above VDD: in PD the core cuts the mirror's input and the pin floats towards the source's supply |
| CLK | digital in | 0 to VDD; 250 MHz, 50 % duty, 50 ps edges (the benches' clock) | sampling clock: the comparators sample on its rising edge; may stop (low) while PD is high |
| PD | digital in | 0 to VDD, active high, asynchronous to CLK | power-down of the whole macro; low: converting |
| VDD | supply | 1.2 V (1.08 to 1.32 V) | analog and back-end supply |
| VSS | supply | 0 V | ground |
| D[3:0] | digital out | 0 to VDD; the flow assumes 10 fF of load | output code, straight binary, 0 = most negative input; D changes after CLK falling |
| READY | digital out | 0 to VDD; the flow assumes 10 fF of load | high: D holds a valid conversion; changes after CLK rising |

Inside the macro the core (`ip/gf_core.spice`: VDD VSS INP INN VREFP VREFN IREF CLK PD T1..T15) hands the thermometer
T1..T15 to the back end (`rtl/gf_backend.sv`: clk pd t[15:1] d[3:0] ready); T is not a pin.

## 2a. The analog core as drawn

`layout/gf_core.py` (`make layout`), 115.3 x 945.4 um = 0.109 mm^2 (`gf_core.area_um2` = 1.0904e+05 um^2, signoff
run signoff/gf_core.toml): one column of the fifteen slices by abutment with gf_ladder_lo below slice 1 and
gf_ladder_hi above slice 15, gf_clkbuf as a band between slices 7 and 8 (the clock spine from the middle), gf_bias
left of the column beside the band, the RN channel between them. Pin map (the core's edge; every pin labelled on its
metal):

| pin | edge | metal | place |
|---|---|---|---|
| INP, INN | left | Metal4 | y 465.2 and 466.0 um, a pair between VSS guard lines, at the column's middle |
| IREF | left | Metal4 | y 500.75 um (gf_bias's pin) |
| CLK, PD | right | Metal4 | y 470.9 and 473.9 um (gf_clkbuf's pins, at the band) |
| T1 .. T15 | right | Metal4 | slice k's Q at 18.0 um up its slice: T1 at y 290.0, T7 at 453.2, T8 at 501.0, T15 at 691.4 um (27.2 um apart within each half) |
| VREFN | bottom | Metal3 | x 61.3 to 63.3 um (gf_ladder_lo's pin) |
| VREFP | top | Metal3 | x 61.3 to 62.8 um (gf_ladder_hi's pin) |
| VDD | bottom and top | Metal5 | the VDD trunk, x 67.6 to 73.7 um |
| VSS | bottom and top | Metal5 | the VSS trunk, x 74.4 to 100.6 um (it joins the slices' cap_cmim bottom plates) |

Transfer: transition k (k = 1 .. 15) lies ideally at Vd = (k - 8) x 50 mV, and D is the number of transitions below
Vd (0 .. 15). The ladder is one rppd string of 32 equal units from VREFN to VREFP (tap j = VREFN + j x 25 mV); the
fifteen comparators use taps 9 to 23, comparator k between tap 8+k (positive reference) and tap 24-k (negative).

## 3. Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.2 V typical, 1.08 to 1.32 V (the corners) |
| temperature | -20 to 85 C (the corners) |
| reference | VREFP = 1.2 V, VREFN = 0.4 V: 0.8 V across the ladder, centred on vcm |
| input common mode | 0.8 V |
| full scale | Vd from -0.4 V to +0.4 V (0.8 V p-p differential), 16 codes; 1 LSB = 50 mV |
| input source | 200 ohm differential (100 ohm in each leg) |
| bias current | IREF = 50 uA (every bench) |
| clock | 250 MHz, 50 % duty, 50 ps edges |

Corners of every sign-off run (process, supply, temperature; resistor, capacitor and HBT corners):

| corner | process | VDD | temperature | rppd, cap_cmim, HBT |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -20 C | worst case (wcs) |
| ff_hot | fast | 1.32 V | 85 C | best case (bcs) |

The corners pair slow process with low supply and cold, and fast process with high supply and heat; other pairings
(slow and hot, say) are not simulated. Rows that depend on matching run 8 fixed mismatch seeds (the kit's MOS and
resistor mismatch) at each corner (the model_match row 2 seeds).

## 4. Block diagram

```
 INP,INN (200 ohm diff.) --------------------------+---------- ... ---------+
 VREFN o--[switch, 9 units]--tap9--u--tap10-- ... --tap23--u--tap24--[8 units, switch]--o VREFP   (gf_ladder_lo, gf_tap, gf_ladder_hi)
                               |          |             |    (cap_cmim on every used tap)
 IREF --[gf_bias]-- VBN, VBP ---> [gf_slice 1] [gf_slice 2] ... [gf_slice 15]   preamp > latch > SR
 CLK, PD --[gf_clkbuf]-- CLKI, PDI, PDB --->  T1 ... T15
                                                        v
 CLK, PD -------------------------------------> [gf_backend (rtl/)] --> D[3:0], READY
```

gf_slice (one comparator: NMOS differential-difference preamplifier, regenerative latch, SR output stage, PD
switches and its ladder unit with its tap capacitor) is repeated fifteen times. gf_bias makes VBN from a 1 : 3.25 mirror
of IREF (162.5 uA in ten of the preamp tail's fingers) and VBP from a servo on a two-unit replica half-preamplifier
(0.59 mW at tt with IREF); gf_clkbuf buffers CLK to the fifteen latches and PD to every switch;
gf_ladder_lo (VREFN, its switch and the 9 units up to tap 9) and gf_ladder_hi (the 8 units from tap 24 and the switch
at VREFP) hold the unused units and the switches that open the string in PD. The back end corrects single
bubbles (3-input majority), encodes the corrected thermometer as its number of ones, and counts the wake.

## 5. Timing

Rising edge n of CLK is sampling edge n: the fifteen latches decide on it (through gf_clkbuf).
Their clock CLKI follows CLK at the pin by 0.093 ns at tt, 0.139 ns at ss_cold and 0.072 ns at ff_hot, the rising
and falling edges within 6 ps of each other (row clkbuf_delay, at most 0.2 ns: the drawn buffer's extraction into the
core's clock load, `benches/clkbuf.sp`); in PD it is held low. PDB rises through 90 % of VDD 0.42, 0.62 and 0.31 ns
after PD falls, into about 1 pF (the same runs: `signoff run signoff/gf_clkbuf.toml`, work tree at 458d77c). The CLK pin
sees about 30 fF of gate in the buffer, besides the back end's clock pins.
With the clock load as drawn (the spine's Metal5 strap puts 100 fF on CLKI) the ss_cold delay is 0.144 ns (`signoff sim
signoff/gf_clkbuf.toml clkbuf --corner ss_cold`, work tree that became d17e093). The fifteen latches take the clock
from a spine fed at the column's middle: the latest minus the earliest of their CLK crossings is 2.1 ps at tt and 2.3
ps at ff_hot on the core extracted with resistance (row clk_skew of `signoff/gf_core.toml`, at most 10 ps, the
architecture's budget; work runs on the same tree; CI figures in the results table), CLK pin to the latches' tail
gates about 114 ps at tt.

| step | when | source |
|---|---|---|
| T1..T15 of sample n valid | at most 1.2 ns after rising edge n (budget at ss_cold; the back end's constraint) | architecture, section 3; `flow/gf_backend.sdc` |
| T captured by the back end | CLK falling edge n (2 ns after rising edge n) | `rtl/gf_backend.sv` |
| D registered | CLK falling edge n+1 (6 ns after rising edge n) | `rtl/gf_backend.sv` |
| D holds sample n | from falling edge n+1 to falling edge n+2 (6 to 10 ns after rising edge n), plus the back end's clock-to-output delay | `rtl/gf_backend.sv`; delay: run figures (flow) |
| latency | 2 clocks: a receiver registering on CLK rising reads sample n on rising edge n+2, the middle of D's window | `flow/gf_backend.sdc` (D settles 0.5 ns before that edge at the pins) |

Wake and READY:

- PD high (asynchronous): every back-end flop is held in reset; D = 0 and READY = 0 while PD is high; the core's
  thermometer reads 0. CLK may stop.
- PD falls: edge 1 is the first rising CLK edge after PD's fall at the pins. READY rises after exactly 24 rising
  edges (just after edge 24) when PD falls outside the synchroniser's window, from 1.4 ns before to 1.0 ns after a
  rising edge at the pins; the logic bench sweeps PD's fall over the rest of the cycle in 1 ps steps (row
  ready_clocks, run figures). So READY rises 23 clock periods after edge 1, plus READY's clock-to-output delay: 93.4 to
  95.0 ns after PD's fall at 250 MHz, outside the window.
- Inside the window READY rises after 23 to 25 edges: the first flop of the synchroniser (sg13g2_dfrbpq_1 from the
  kit's library, its reset released by PD) needs 0.4 ns of recovery before an edge in the slow library (its removal
  time is negative), and the skew between PD's and CLK's paths to it inside the macro, held within 1.0 ns by the flow's
  constraint from the PD pin to every reset pin, moves that window at the pins by up to 1.0 ns either way; the second
  flop absorbs the first one's metastability (`benches/logic.py`, `rtl/gf_backend.sv`). This bound comes from the
  library's recovery and removal tables and the flow's constraint; no simulation with the cells' timing covers the
  window.
- PD's minimum pulse: 1 ns (the reset flop's minimum reset pulse is 0.85 ns at 0.52 ns slews in the slow and fast
  libraries; the logic bench's PD sequences use no shorter pulse). A new PD pulse during the count restarts it.
- The first conversion READY flags valid: READY rises just after edge 24 while D holds the sample of edge 22 (read in
  the clock's high phase, as the benches read it), and at the next falling edge D takes the sample of edge 23. A
  receiver that registers D and READY on CLK rising sees READY high first at edge 25, with the sample of edge 23. The
  wake_taps row judges the ladder at READY's rise and at the sampling edge of the sample of edge 22, so both readings
  are covered. The data path runs from PD's fall on: D may carry codes before READY rises, and they are not valid.
- The wake bench drops PD 50 ps before a rising edge (the earliest READY, inside the window: the co-simulation of the
  RTL counts 24 there); a READY one edge early (23) would flag the sample of edge 21; the wake plot shows each tap's
  error at every rising edge of the wake.
- The ladder in sleep: PD opens the string at its two ends only and the units still join the taps, so within about the
  string's R x C of PD rising the tap capacitors share their charge and every tap sits at one common voltage. After a
  long sleep, leakage of the open VREFP switch pulls every tap towards VREFP, which leaves each tap nearer its final
  value than a cold start does. Every wake recharges the string from VREFP and VREFN through the closed switches.
  The wake bench measures a cold start (every tap capacitor at 0 V) and a warm start after 10 us of sleep; shorter
  and longer sleeps are not measured in this run.

## 6. Power and power-down

- Active power (row power): the current into VDD, VREFP and IREF's supply over the sine bench's 128 conversions,
  times VDD, plus the routed back end's OpenROAD power at typical and 250 MHz. The analog and back-end parts are in the
  run figures; the total and its limit (6 mW at tt) in the results table. Budget by block (architecture, section 3, a
  design budget, not a measurement): preamplifiers 15 x 130 uA, latches, SR and clock <= 0.6 mW, bias <= 0.45 mW (as built 0.59 mW, with IREF),
  ladder 0.8 V over at least 3.2 kOhm, back end <= 1.0 mW. The routed back end's power in the run figures is over
  its share of that budget (about 0.45 mW of it the 27 flip-flops' clock pins); the total stays inside the limit.
- Power-down (row pd_current): the current into VDD, VREFP and IREF with PD high and the clock stopped low, at every
  corner, binding at ff_hot (limit 5 uA; stretch 1 uA). In PD the preamplifier tails open through stacked
  minimum-length switches, VBN goes to VSS and VBP to VDD, the latches park and T reads 0, the string opens at both
  ends and the mirror's input is cut, so IREF's pin rises towards its source's supply.
- Wake (rows wake_taps and wake_decode): the rows require every used tap within 0.25 LSB of its final value at
  READY's rise and at the sampling edge of the first conversion READY flags valid, and no wrong code in the 8
  conversions from READY's rise for DC inputs at the centres of codes 1, 8 and 14, at every corner; the results table
  gives the figures, the wake plot one cold wake.

## 7. Back end

`rtl/gf_backend.sv` through the kit's stock OpenROAD flow (`make flow`, `flow/config.mk`) on sg13g2_stdcell, with the
constraints of `flow/gf_backend.sdc`: a 4 ns clock at the CLK pin; a 5 % derate on cells and nets, early and late;
T's input delay 1.2 ns (max) and 0.1 ns (min) after CLK rising; D and READY settled 0.5 ns before the receiver's
rising edge, 10 fF of load; PD asynchronous (no setup or hold check from it), with PD's delay to every reset pin
within 1.0 ns. Static timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries on the routed netlist's
extracted parasitics; power at typical from a gate-level run of 1024 conversions of a sine. The rows route_violations,
setup_slack and hold_slack are in the results table; the other figures of the flow (cells, area, each corner's slack,
clock insertion delay, power) in the run figures. The logic bench (Icarus Verilog) checks the RTL against its own
reference model over every 15-bit thermometer word and 42 PD sequences, sweeps PD's phase, and a reset test from an
unknown state fails on any X or Z output (rows logic_failures, ready_clocks, reset_unknowns).

## 8. Plots

<!-- plots: generated by docs/plots.py (make plots); do not edit by hand -->

![code against input, ramp bench at tt](plot_ramp_tt.png)

*Figure 1.* Code against input: the ramp bench at tt, the 200 conversions that READY flags valid, whole converter with the back end in d_cosim; the levels, DNL and INL in the box are the ramp's (200 steps: +-0.04 LSB). View: extracted core. Made by `make plots` from the run `.ci/run` at commit 9ee81af (`spec/ramp/tt/ramp.txt`).

![spectra of the transistor sine and the model](plot_sine_spectrum.png)

*Figure 2.* Spectrum of the transistor sine bench at tt (128 conversions from READY's rise) beside the model's on the same stimulus at tt, mismatch sample 1 (the transistor sine has no mismatch). View: extracted core; model (parameters from block simulations of the extracted core). Made by `make plots` from the run `.ci/run` at commit 9ee81af (`spec/sine/tt/sine.txt`, `spec/model/tt_sample_1/model_sine128.txt`).

![cold wake at tt: tap errors and READY](plot_wake_tt.png)

*Figure 3.* Cold wake at tt (every tap capacitor at 0 V, PD falling 50 ps before a rising edge, DC input at the centre of code 8): each used tap's distance to its final value (the operating point with PD low), and READY. The dotted lines are the sampling edge of the first conversion READY flags valid and READY's rise, the two instants the wake_taps row judges. View: extracted core. Made by `make plots` from the run `.ci/run` at commit 9ee81af (`spec/wake/tt/cold_c8/cold_c8.txt`, `spec/wake/tt/final.log`).

![DNL and INL over seeds and corners](plot_linearity.png)

*Figure 4.* DNL and INL of the 15 transition levels from the threshold bench (whole core with its ladder, untrimmed), every mismatch seed at every corner; endpoint definitions (measure/ramp.py). View: extracted core. Made by `make plots` from the run `.ci/run` at commit 9ee81af (`spec/thresholds/CORNER_sample_N/command.log`).

![model against transistors, ramp levels](plot_model_match.png)

*Figure 5.* The model's transition levels against the transistors' on the same 200-cycle ramp, same corner and seed (row model_match); the model's levels come from block simulations, never from the ramp. Both records go through the same ramp measurement, so a difference comes in steps of the ramp's 4 mV (0.08 LSB). View: model against the extracted core's ramp. Made by `make plots` from the run `.ci/run` at commit 9ee81af (`spec/model_ramp/CORNER_sample_N/command.log`).

<!-- end of plots -->

![the drawn comparator slice](gf_slice_layout.png)

The drawn slice gf_slice, written by `layout/gf_slice.py` (`make layout`) from the slice's GDS; 53.7 x 27.2 um
(1462 um^2) as `docs/design-notes.md` ("The drawn slice") records it.

## 9. Results

The table is the README's, from the same run's `spec/values.csv`. Limit: the row's bound; typical and worst as the
legend says; margin: the worst run's distance to its limit; view: what the bench simulated.

<!-- results table: generated by docs/results_table.py; do not edit by hand -->

Run: `.ci/run` at commit 9ee81af.

Typical: the value at tt, or the mean over the tt mismatch samples for a row that has them. Worst: the run nearest its limit (or furthest past it), with its corner and seed; margin: its distance to the limit.

| row | figure | limit | typical | worst (where) | margin | range over runs | view |
|---|---|---|---|---|---|---|---|
| codes | `ramp.codes_seen` | >= 16 codes | 16 | 16 (tt) | 0 | 16 to 16 (3 runs) | extracted core |
| dnl | `thresholds.dnl_max_lsb` | <= 0.5 LSB | 0.2636 | 0.384 (ff_hot sample 6) | 0.116 | 0.1896 to 0.384 (24 runs) | extracted core |
| inl | `thresholds.inl_max_lsb` | <= 0.5 LSB | 0.2075 | 0.2595 (ss_cold sample 3) | 0.2405 | 0.1709 to 0.2595 (24 runs) | extracted core |
| wake_taps | `wake.tap_error_lsb` | <= 0.25 LSB | 0.0034 | 0.0091 (ss_cold) | 0.2409 | 0.0034 to 0.0091 (3 runs) | extracted core |
| wake_decode | `wake.code_errors` | <= 0 codes | 0 | 0 (tt) | 0 | 0 to 0 (3 runs) | extracted core |
| pd_current | `pdcur.idd_pd_ua` | <= 5 uA | 0.05602 | 0.7082 (ff_hot) | 4.292 | 0.03786 to 0.7082 (3 runs) | extracted core |
| power | `sine.total_power_mw` | <= 6 mW | 5.195 | 5.195 (tt) | 0.8049 | 5.195 to 5.195 (1 run) | extracted core, plus the routed back end's OpenROAD power at typical |
| enob | `model.enob_bits` | >= 3.5 bits | 3.945 | 3.906 (ss_cold sample 4) | 0.4057 | 3.906 to 3.97 (24 runs) | model (parameters from block simulations of the extracted core) |
| model_match | `model_ramp.ramp_match_lsb` | <= 0.2 LSB | 0.0801 | 0.0812 (ss_cold sample 1) | 0.1188 | 0.0795 to 0.0812 (6 runs) | model against the extracted core's ramp |
| logic_failures | `logic.failures` | <= 0 mismatches | 0 | 0 (tt) | 0 | 0 to 0 (1 run) | RTL (Icarus Verilog) |
| ready_clocks | `logic.ready_clocks` | >= 24 and <= 24 clocks | 24 | 24 (tt) | 0 | 24 to 24 (1 run) | RTL (Icarus Verilog) |
| reset_unknowns | `logic.reset_unknowns` | <= 0 bits | 0 | 0 (tt) | 0 | 0 to 0 (1 run) | RTL (Icarus Verilog) |
| route_violations | `flow.route_violations` | <= 0 violations | 0 | 0 (tt) | 0 | 0 to 0 (1 run) | routed back end (OpenROAD, slow and fast libraries) |
| setup_slack | `flow.setup_slack_ns` | >= 0 ns | 0.1733 | 0.1733 (tt) | 0.1733 | 0.1733 to 0.1733 (1 run) | routed back end (OpenROAD, slow and fast libraries) |
| hold_slack | `flow.hold_slack_ns` | >= 0 ns | 0.1154 | 0.1154 (tt) | 0.1154 | 0.1154 to 0.1154 (1 run) | routed back end (OpenROAD, slow and fast libraries) |
| pd_current_stretch (stretch) | `pdcur.idd_pd_ua` | <= 1 uA | 0.05602 | 0.7082 (ff_hot) | 0.2918 | 0.03786 to 0.7082 (3 runs) | extracted core |
| enob_stretch (stretch) | `model.enob_bits` | >= 3.7 bits | 3.945 | 3.906 (ss_cold sample 4) | 0.2057 | 3.906 to 3.97 (24 runs) | model (parameters from block simulations of the extracted core) |
| enob_tran | `sine.enob_tran_bits` | >= 3.5 bits | 3.907 | 3.821 (ss_cold) | 0.3212 | 3.821 to 3.907 (3 runs) | extracted core |
| preamp_gain | `preamp.gain_min` | >= 3 V/V | | not measured (not in this run) | | | |
| preamp_cm_low | `preamp.cm_min_v` | >= 0.7 V | | not measured (not in this run) | | | |
| preamp_cm_high | `preamp.cm_max_v` | <= 0.9 V | | not measured (not in this run) | | | |
| offset_systematic | `thresholds.offset_mv` | >= -2 and <= 2 mV | 0.7587 | 1.161 (ss_cold, mean of 8 samples) | 0.8389 | 0.06837 to 1.161 (3 runs) | extracted core |
| memory_stretch (stretch) | `memory.memory_mv` | >= -0.5 and <= 0.5 mV | -1.6 | -1.84 (ss_cold) | -1.34 | -1.84 to -1.12 (3 runs) | extracted blocks: copies of slice 12 outside the core, each with its own string of the extracted ladder ends (bias lines at the extracted gf_bias's operating point) |
| servo_pm | `servo_loop.pm_deg` | >= 60 degrees | 69.63 | 68.42 (ff_hot) | 8.417 | 68.42 to 71.13 (3 runs) | extracted gf_bias (gf_preamp's schematic and the drawn core's wiring as its load) |
| bias_vbn_settle | `bias_start.vbn_settle_ns` | <= 20 ns | 10.34 | 11.6 (ff_hot) | 8.4 | 10.34 to 11.6 (3 runs) | extracted gf_bias (gf_preamp's schematic and the drawn core's wiring as its load) |
| bias_vbp_settle | `bias_start.vbp_settle_ns` | <= 20 ns | 16.44 | 19.35 (ss_cold) | 0.6504 | 16.44 to 19.35 (3 runs) | extracted gf_bias (gf_preamp's schematic and the drawn core's wiring as its load) |
| slice_decide | `slice.decision_errors` | <= 0 decisions | 0 | 0 (tt sample 1) | 0 | 0 to 0 (24 runs) | extracted blocks (slices, bias, clock buffer; shared lines' wiring estimated) |
| preamp_gain_sampled | `slice.gain_sampled_min` | >= 3 V/V | 3.957 | 3.285 (ff_hot sample 5) | 0.2849 | 3.285 to 4.471 (24 runs) | extracted blocks (slices, bias, clock buffer; shared lines' wiring estimated) |
| vbp_settle | `bias_start.vbp_settle_ns` | <= 20 ns | 16.44 | 19.35 (ss_cold) | 0.6504 | 16.44 to 19.35 (3 runs) | extracted gf_bias (gf_preamp's schematic and the drawn core's wiring as its load) |
| clkbuf_delay | `clkbuf.delay_ns` | <= 0.2 ns | 0.09636 | 0.1436 (ss_cold) | 0.05642 | 0.07381 to 0.1436 (3 runs) | extracted gf_clkbuf (fifteen gf_latch schematics and the drawn core's CLKI wiring as its load) |
| switch_r | `ladder_switch.r_max_ohm` | <= 32 ohm | 19.53 | 22.65 (ss_cold) | 9.353 | 16.43 to 22.65 (3 runs) | extracted ladder ends alone (DC; the rest of the string as one resistor) |
| clk_skew | `skew.clk_skew_ps` | <= 10 ps | 2.14 | 2.261 (ff_hot) | 7.739 | 1.985 to 2.261 (3 runs) | extracted core with resistance (signoff/gf_core.toml) |

<!-- end of results table -->

### Run figures

Figures of the same run that judge no row: the power split, the spectra's SNDR, the ramp's offset and gain error,
READY's time in the wake bench, the logic bench's sweep and window, and the back end's flow.

<!-- run figures: generated by docs/results_table.py; do not edit by hand -->

From the bench logs of the run of the results table (`.ci/run` at commit 9ee81af; each figure's log under its run folder `build/signoff/gimlet_flash/spec/`). These figures judge no row.

| figure | value | where | log |
|---|---|---|---|
| analog power: VDD, VREFP and IREF's supply, sine bench (128 conversions at 250 MS/s) | 4.088 mW | tt | `sine/tt/run.log`: `analog_power_mw` |
| back-end power, routed (OpenROAD at typical, 250 MHz, activity of a sine's codes) | 1.107 mW | no corner | `flow/tt/command.log`: `backend_power_mw` |
| back-end power, vectorless bound | 2.493 mW | no corner | `flow/tt/command.log`: `backend_power_vectorless_bound_mw` |
| SNDR, transistors, sine bench (63/128 fs = 123.05 MHz, -0.5 dBFS, 128 conversions) | 25.28 dB | tt | `sine/tt/post.log`: `sndr_db` |
| SNDR, transistors, sine bench (63/128 fs = 123.05 MHz, -0.5 dBFS, 128 conversions) | 24.76 dB | ss_cold | `sine/ss_cold/post.log`: `sndr_db` |
| SNDR, transistors, sine bench (63/128 fs = 123.05 MHz, -0.5 dBFS, 128 conversions) | 25.24 dB | ff_hot | `sine/ff_hot/post.log`: `sndr_db` |
| SNDR, model, the sine bench's stimulus (128 conversions) | 25.51 dB | tt sample 1 | `model/tt_sample_1/command.log`: `sine_stimulus_sndr_db` |
| SNDR, model (1983/4096 fs = 121.03 MHz, -0.5 dBFS, 4096 conversions) | 25.51 dB | tt sample 1 | `model/tt_sample_1/command.log`: `sndr_db` |
| SFDR, model (4096 conversions) | 37.82 dB | tt sample 1 | `model/tt_sample_1/command.log`: `sfdr_db` |
| comparator noise, model's estimate (largest sigma of the fifteen, from .noise) | 0.3201 mV rms | tt sample 1 | `model/tt_sample_1/command.log`: `noise_estimate_mv` |
| offset, ramp bench (mid-point of T1 and T15) | -0.0021 LSB | tt | `ramp/tt/post.log`: `offset_lsb` |
| offset, ramp bench (mid-point of T1 and T15) | -0.0021 LSB | ss_cold | `ramp/ss_cold/post.log`: `offset_lsb` |
| offset, ramp bench (mid-point of T1 and T15) | -0.0022 LSB | ff_hot | `ramp/ff_hot/post.log`: `offset_lsb` |
| gain error, ramp bench | -1.211 % | tt | `ramp/tt/post.log`: `gain_error_pct` |
| gain error, ramp bench | -1.215 % | ss_cold | `ramp/ss_cold/post.log`: `gain_error_pct` |
| gain error, ramp bench | -1.193 % | ff_hot | `ramp/ff_hot/post.log`: `gain_error_pct` |
| PD falling to READY rising, wake bench (PD falls 50 ps before a rising edge) | 92.09 ns | tt | `wake/tt/command.log`: `ready_ns` |
| PD falling to READY rising, wake bench (PD falls 50 ps before a rising edge) | 92.1 ns | ss_cold | `wake/ss_cold/command.log`: `ready_ns` |
| PD falling to READY rising, wake bench (PD falls 50 ps before a rising edge) | 92.1 ns | ff_hot | `wake/ff_hot/command.log`: `ready_ns` |
| rising CLK edges from PD falling to READY, least over the PD phase sweep | 24 clocks | no corner | `logic/tt/command.log`: `ready_clocks_least` |
| rising CLK edges from PD falling to READY, greatest over the PD phase sweep | 24 clocks | no corner | `logic/tt/command.log`: `ready_clocks_greatest` |
| PD phases swept (1 ps steps outside the window) | 1599 phases | no corner | `logic/tt/command.log`: `pd_phases` |
| synchroniser window before a rising edge (at the pins) | 1400 ps | no corner | `logic/tt/command.log`: `window_before_ps` |
| synchroniser window after a rising edge (at the pins) | 1000 ps | no corner | `logic/tt/command.log`: `window_after_ps` |
| setup slack, slow library (1.08 V, 125 C) | 0.1733 ns | no corner | `flow/tt/command.log`: `setup_slack_slow_ns` |
| setup slack, fast library (1.32 V, -40 C) | 0.66 ns | no corner | `flow/tt/command.log`: `setup_slack_fast_ns` |
| hold slack, slow library | 0.2781 ns | no corner | `flow/tt/command.log`: `hold_slack_slow_ns` |
| hold slack, fast library | 0.1154 ns | no corner | `flow/tt/command.log`: `hold_slack_fast_ns` |
| PD to every reset pin within 1 ns: slack, slow library | 0.1733 ns | no corner | `flow/tt/command.log`: `pd_bound_slack_slow_ns` |
| PD to every reset pin within 1 ns: slack, fast library | 0.66 ns | no corner | `flow/tt/command.log`: `pd_bound_slack_fast_ns` |
| clock insertion delay, slow library | 0.3744 ns | no corner | `flow/tt/command.log`: `clock_latency_slow_ns` |
| clock insertion delay, fast library | 0.1664 ns | no corner | `flow/tt/command.log`: `clock_latency_fast_ns` |
| standard cells | 284 cells | no corner | `flow/tt/command.log`: `cells` |
| standard-cell area (without fill) | 3750 um^2 | no corner | `flow/tt/command.log`: `area_um2` |
| die area of the routed back end | 22500 um^2 | no corner | `flow/tt/command.log`: `die_area_um2` |
| detailed-routing violations | 0 violations | no corner | `flow/tt/command.log`: `drc_violations` |
| antenna violations (nets) | 0 violations | no corner | `flow/tt/command.log`: `antenna_violations` |
| slew, capacitance and fanout violations, both libraries | 0 violations | no corner | `flow/tt/command.log`: `electrical_violations` |

<!-- end of run figures -->
