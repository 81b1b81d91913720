* gf_preamp: NMOS differential-difference preamplifier; pair A compares INP with RP, pair B INN with RN, drains crossed: v(OUTP)-v(OUTN) = A (Vd - Vref), Vref = v(RP) - v(RN).
* Budget: <= 130 uA (two 65 uA tails); gain >= 3 at every corner; output common mode 0.8 V +- 0.1 V over corners and mismatch
*         (set by VBP from gf_bias's replica servo, whose target REF is 0.80 V at every corner); offset sigma <= 4.2 mV; input
*         capacitance <= 40 fF a leg.
* Assumes: VBN from gf_bias's 200 uA diode (same L and density as the tails: tail = 65/200 of it), VBP from gf_bias's servo;
*          PDB high when running; OUTP/OUTN drive one gf_latch (about 30 fF a side).
*
* Each pair is balanced at its own threshold (pair common mode 0.625 V for comparator 1's pair A up to 0.975 V),
* so tail and beta mismatch drop out of the threshold to first order (architecture section 3, DR2).
* Gain = gm (one input device) x (R || ro/2): the rppd sets the load, the input devices' gm/gds of about 13.5 halve it.
* Run `signoff sim signoff/gimlet_flash.toml preamp` (benches/preamp.sp: all fifteen preamps at their own thresholds,
* 8 seeds, tt / ss_cold / ff_hot) for the gain and common mode; the figures are in docs/review.md.

.subckt gf_preamp VDD VSS INP INN RP RN VBN VBP PD PDB OUTP OUTN

* M1..M4 input devices: W L = 4 um^2 each (>= 3.8 um^2 for 4.2 mV of threshold sigma over four devices, DR2);
* 32.5 uA at 1.6 uA/um: gm/ID 20.9 / 23.8 / 18.4 (sizing/tables/nmos_{tt,ss_cold,ff_hot}_vds0.3.csv, L=0.2,
* id_w 1.6e-6), weak inversion for gain at ss_cold's 0.36 V load drop; VGS 0.47 V at ss_cold leaves 0.16 V
* under comparator 1's pair A (0.625 V). Cgg 1.5 fF/um (same rows): 30 fF a leg, within the 40 fF budget.
XM1  OUTN INP  SA   VSS sg13_lv_nmos w=20u l=0.2u ng=4
XM2  OUTP RP   SA   VSS sg13_lv_nmos w=20u l=0.2u ng=4
XM3  OUTP INN  SB   VSS sg13_lv_nmos w=20u l=0.2u ng=4
XM4  OUTN RN   SB   VSS sg13_lv_nmos w=20u l=0.2u ng=4

* MTA/MTB tails: 65 uA each, mirrored 65:200 from gf_bias's VBN diode (same L, same density 4.06 uA/um).
* L=0.5, W=16: gm/ID 14.0 / 15.1 / 12.2 and vdsat 0.15 / 0.13 / 0.17 V at tt / ss_cold / ff_hot (nmos_*_vds0.3.csv,
* L=0.5, id_w 4.06e-6). W L = 8 um^2 because each tail's current mismatch, times the load resistance, moves the
* output common mode (dI R): 8/0.3 (2.4 um^2, gm/ID 12.6) gave a spread of 15 mV sigma within a seed, this gives
* 10 mV. Gate 3.7 fF/um (same rows): 60 fF a tail, 1.8 pF on VBN for thirty. The lower vdsat (0.13 V at ss_cold,
* against 0.14 V for 8/0.3) helps under comparator 1's low pair, whose source sits near 0.16 V there.
* The path stays cut by the minimum-length stack below (DR5).
XMTA SA   VBN  TA   VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMTB SB   VBN  TB   VSS sg13_lv_nmos w=16u l=0.5u ng=4

* Loads: each output has a PMOS current source (gate VBP) and an rppd resistor to VDD in parallel.
* The resistor sets the output's impedance for both common and differential mode and never saturates, so a
* tail-to-load current mismatch moves the output common mode by only dI x R; the PMOS carries the share of the
* branch current that gf_bias's servo gives it, so that the output common mode sits at the servo's target REF
* (0.80 V, the input common mode) at every corner. (The first cut's triode PMOS loads, gate on VBP, were saturated at
* ss_cold with VBP at the servo's 0.2 V floor: the output common mode then floated on the current mismatch. A PMOS
* triode load cannot carry twice its branch current at 0.3 V of drop in this kit: Id(VDS 0.6) / Id(VDS 0.3) <= 1.28
* at ss_cold even with VBP = 0, pmos_ss_cold_vds0.3.csv against _vds0.6.csv.)
* XMLP/XMLN: 8/0.5, gate VBP; saturated at every corner (VSG 0.6 to 0.65 V at ss_cold: vdsat 0.17 to 0.2 V against
* a 0.28 V drop; pmos_ss_cold_vds0.3.csv, L=0.5, VGS 0.6); W L = 4 um^2 keeps its current mismatch near 1 %.
XMLP OUTP VBP  VDD  VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMLN OUTN VBP  VDD  VDD sg13_lv_pmos w=8u l=0.5u ng=2
* XRLP/XRLN: rppd 0.5 x 29 um: 507 ohm/um of body and 148 ohm of heads (rppd 0.5 x 19 um measured 9.79 kOhm at res_typ,
* 10.7 k at res_wcs, 8.9 k at res_bcs) give 14.9 / 16.2 / 13.5 kOhm (tt / ss_cold / ff_hot), carrying 27 / 17 / 39 uA of
* the 65 uA branch at the 0.4 / 0.28 / 0.52 V drop. The gain is gm x (R || ro/2), ro the input devices' (gm/gds 12.4 at
* ff_hot, nmos_ff_hot_vds0.3.csv L=0.2); with 0.5 x 19 um it was 3.0 at ff_hot. 0.5 x 41 um gave 3.53 at the worst seed
* but slowed the outputs (tau 428 ps against 381 extracted) and put the common offset 2.18 mV high at ss_cold (the
* threshold bench's staircase rises 1 LSB a cycle, so the lag reads as offset): not kept (design notes, "gf_bias at its
* final power and the preamp's gain").
XRLP OUTP VDD  VSS rppd w=0.5u l=29u b=0
XRLN OUTN VDD  VSS rppd w=0.5u l=29u b=0

* --- Power-down only (DR5): two stacked minimum-length switches under each tail, gates on PDB. ---
* 4 um each: 18 mV drop at 65 uA (nmos_tt_vds0.3.csv, L=0.13, VGS 1.2, in triode); off in PD the stack leaks about 0.06 nA/um at ff_hot
* and the tail (VBN = VSS) and loads (VBP = VDD) are off above it.
XSA1 TA   PDB  TA2  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSA2 TA2  PDB  VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSB1 TB   PDB  TB2  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSB2 TB2  PDB  VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends gf_preamp
