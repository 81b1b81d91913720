* gf_bias: VBN from a 1 : 3.25 mirror of IREF (162.5 uA diode, ten of the preamp tail's fingers); VBP from a servo that holds a replica half-preamp's output ROUT at REF = 0.80 V.
* Budget (architecture, section 3, item 5 of section 6): <= 0.6 mW at tt; VBN and VBP within 1 % 20 ns after PD falls (cold start, every corner);
*         servo loop PM >= 60 degrees; ROUT - REF within 5 mV at every corner (typical die); PD leakage well under 100 nA at ff_hot with IREF on.
*         Assumes: IREF = 50 uA into the pin from a source that cannot rise above vdd and stays on in PD;
*         VBN loads 30 tail gates (about 1.8 pF) and VBP 30 load gates (about 1.9 pF with their Miller part) plus gf_core's 60 fF wires; PD/PDB full swing.
* Measured on the drawn, extracted block (layout/gf_bias.py; signoff sim signoff/gimlet_flash.toml bias_start / servo_loop,
*   tt / ss_cold / ff_hot, loads = the fifteen gf_preamp): PM 68.1 / 69.6 / 66.9 degrees at 44 / 39 / 45 MHz; VBN settled to
*   1 % in 9.5 / 9.6 / 11.2 ns, VBP in 15.1 / 16.9 / 15.9 ns (worse of a cold and a warm wake); ROUT - REF +0.5 / -1.4 / +3.1 mV;
*   490 / 433 / 545 uA with IREF (0.588 mW at tt).
* Current at tt: IREF 50 + M1 50 + MB 162.5 + replica 2 x 65 + servo OTA 80 + wake pull-down 3 + divider 7 uA (the first cut's
*   x4 stage spent 200 uA in M1/MP1 and its replica four units: 821 uA, 0.99 mW).
*
* Tables: sizing/tables/{nmos,pmos}_<corner>_vds0.3.csv and _vds0.6.csv (W = 5 um, ng = 2 sweeps); a row is named by its (L, VGS).
* Loop: VBP -> replica load XRL (inverting, gain gm(XRL) x R(ROUT), about 2.7) -> ROUT -> OTA (+ input, DC gain about 140) -> VBP.
*   Dominant pole: VBP's 1.9 pF over the OTA's cascoded output. Next poles: ROUT (replica resistor with the replica's own
*   capacitance, about 300 MHz), then the OTA's PMOS mirror poles (DA, DB, above 500 MHz) and its NMOS mirror (NA/NB).
*   The OTA's input pair is degenerated (XRGA/XRGB): its transconductance (0.2 mS) sets the crossover, while its linear range
*   (about +-150 mV at ROUT) and its +-60 uA output let it slew VBP's 1.9 pF in the wake without a slew assist near balance.
* Wake: PD parks VBN at VSS and VBP at VDD; when PD falls, VBN charges through MB in about 6 ns, and VBP must come down by 0.5 to 0.7 V.
*   The first 0.3 to 0.4 V (VDD down to where the loads start to conduct) is done by XHD, a PMOS pull-down that XK switches off
*   once VBP is 0.16 to 0.18 V above its final value; the OTA does the rest.

.subckt gf_bias VDD VSS IREF PD PDB VBN VBP VBPR

* ---- mirror: IREF -> M0 -> M1 (1 : 1, 50 uA) -> MP1/MP2 (4 : 13, 162.5 uA) -> MB (VBN diode) ----
* The gain of 3.25 is taken in the PMOS mirror at 50 uA, not in the NMOS one at 200 uA (the first cut spent 150 uA
* more in M1/MP1 for the same VBN). 162.5 uA is what ten of the preamp tail's 4 um fingers carry (16.25 uA each), so
* that MB is drawn with the tails' own fingers.
* M0 input diode, 50 uA in 4 um: 12.5 uA/um, VGS 0.47 / 0.53 / 0.37 V (nmos_{tt,ss_cold,ff_hot}_vds0.6.csv, L=0.5,
* VGS 0.48 / 0.52 / 0.40); L=0.5 for matching and output resistance. In PD the pin floats to vdd (the stack below is open).
XM0   IREF IREF S0   VSS sg13_lv_nmos w=4u  l=0.5u ng=1
* M1 = M0 (same device), drain at vdd - VSG(MP1) = 0.38 V at ss_cold > vdsat 0.17 V (nmos_ss_cold_vds0.6.csv L=0.5 VGS 0.52).
* In the wake the pin starts at vdd, so M1 first sinks well over 50 uA and pulls the MP1 gate down fast.
XM1   GP   IREF S1   VSS sg13_lv_nmos w=4u  l=0.5u ng=1
* MP1 diode (4 fingers of 2 um, 50 uA) / MP2 copy (13 fingers, 162.5 uA): 6.25 uA/um, VSG 0.64 / 0.68 / 0.59 V, gm/ID
* 6.7 / 7.5 / 6.0 (pmos_{tt,ss_cold,ff_hot}_vds0.3.csv, L=0.5, VGS 0.64 / 0.68 / 0.58), the same density as the first
* cut's, so GP (which also biases the OTA's PMOS cascodes XPAC/XPBC) sits where it did. MP2's drain sits at VBN (0.39 to
* 0.52 V). W L = 4 um^2 for MP1: about 1 % of mirror error sigma.
XMP1  GP   GP   VDD  VDD sg13_lv_pmos w=8u  l=0.5u ng=4
XMP2  VBN  GP   VDD  VDD sg13_lv_pmos w=26u l=0.5u ng=13
* MB VBN diode: 162.5 uA in ten fingers of the preamp tail's 4/0.5 (the tail is four: 65 uA), 4.06 uA/um,
* VGS 0.38 / 0.46 / 0.30 V, gm/ID 14.0 / 15.1 / 12.2 (nmos_*_vds0.3.csv L=0.5, id_w 4.06e-6); gm 2.3 mS against about 2.2 pF
* of tail gates (30 x 16 um x 3.7 fF/um, same rows), the replica's and the OTA's: VBN small-signal tau 1.0 ns.
XMB   VBN  VBN  SB   VSS sg13_lv_nmos w=40u l=0.5u ng=10

* ---- replica half-preamp, two units in parallel: each unit is one load carrying one tail's current, as at the preamp's balance ----
* A unit: XRL || XRLR = one preamp output's load (gf_preamp XMLP || XRLP: PMOS 8/0.5 with gate VBP, rppd 0.5 x 29 um to VDD);
* XRI = the two input devices that share one load at balance (2 x 20/0.2 at 1.6 uA/um); XRT = a preamp tail (16/0.5 on VBN)
* with the preamp's 4/0.13 stack (XSRa/XSRb). Every device is drawn with the preamp's own fingers (XRL 4 um, XRI 5 um,
* XRT 4 um at L 0.5), so that the replica tracks the preamp. Each tail carries 65 uA at tt, each load the share of it
* that the resistor leaves (the resistor carries 0.4 / 0.28 / 0.52 V over 14.9 / 16.2 / 13.5 kOhm, 27 / 17 / 39 uA).
* Why two units (130 uA): the replica's own mismatch shifts the output common mode of all fifteen preamps together, by the
* replica tail's current error times the load resistance. With one unit (8/0.3 tail) the preamp bench's per-seed mean common
* mode spread over 0.716 to 0.788 V at ss_cold (8 seeds); four units (260 uA) halved that spread, and two (the tails at
* 8 um^2 each) keep the common-mode rows with their margin at half the current (XRT, XRL and XRI are 2x wider devices,
* XRLR two resistors).
* XRI's gate is on ROUT: at balance a preamp input device has gate = pair common mode and drain = output common mode, both
* near 0.8 V, so VDS = VGS as in this diode; on the divider tap its 60 fF gate kicked REF by 0.25 V in the wake (first cut).
* Its source RS (ROUT - VGS = 0.40 / 0.33 / 0.47 V) is the tail's drain, as a preamp tail's at a pair common mode of 0.8 V
* when ROUT = REF = 0.8 V: the replica tail then carries what the preamps' tails carry (see REF).
* In series with the tail, XRI is still a current source: ROUT's impedance is the load's (resistor || XRL || tail).
XRL   ROUT VBPR VDD  VDD sg13_lv_pmos w=16u l=0.5u ng=4
XRLR1 ROUT VDD  VSS rppd w=0.5u l=29u b=0
XRLR2 ROUT VDD  VSS rppd w=0.5u l=29u b=0
XRI   ROUT ROUT RS   VSS sg13_lv_nmos w=80u l=0.2u ng=16
XRT   RS   VBN  RT   VSS sg13_lv_nmos w=32u l=0.5u ng=8
* VBPR (the replica load's gate) is a port: gf_core joins it to VBP; benches/servo_loop.sp puts its own 0 V source
* between the two (Middlebrook voltage injection): VBP, with its 1.9 pF, is the low-impedance side, VBPR (about 20 fF
* with its Miller part) the high-impedance side. An ideal source inside the block would not pass LVS.

* ---- reference REF for ROUT: rppd divider from VDD to a PMOS diode foot, cut in PD ----
* REF = VSG(XRD) + (VDD - VSG(XRD)) x R2 / (R1 + R2), R2 / (R1 + R2) = 0.31 by length. REF must sit at the preamps' input
* common mode, 0.8 V, at every corner: the replica tail's VDS is REF - VGS(XRI), a preamp tail's is 0.8 V - VGS, and a
* 49 mV lower REF (0.751 V at ss_cold with an NMOS foot) put the preamps' output common mode 21 mV under REF (tail VDS
* 40 mV lower, 1.4 uA less current in the replica). VDD's corner spread (1.08 to 1.32 V) is then cancelled by the foot's:
* a minimum-length PMOS diode (body on its source) at 15 uA/um, VSG 0.62 / 0.67 / 0.56 V (pmos_*_vds0.6.csv, L=0.13,
* VGS 0.62 / 0.70 / 0.52), whose short-channel threshold moves more with process and temperature than the NMOS's.
* REF 0.801 / 0.797 / 0.797 V; the divider carries 7.3 / 4.8 / 10.5 uA (about 160 kOhm); both resistors are rppd.
* Drawn as thirteen identical rppd units of 0.5 x 11.85 um in series, XR1 nine (106.65 um) over XR2 four (47.4 um): the
* ratio 4/13 = 0.3077 is fixed by the count of units, heads included (first cut: one 107 um and one 47 um resistor,
* whose ratio the head resistance and the end effects set as much as their lengths). The same 154 um in all, so REF
* moves by -0.2 / -0.2 / -0.3 mV against the two-resistor divider (probe: the divider, XRD and its stack alone, op at
* tt / ss_cold / ff_hot, 0.8007 / 0.7969 / 0.7971 V against 0.8009 / 0.7971 / 0.7974 V).
XR1a  VDD  R1a  VSS rppd w=0.5u l=11.85u b=0
XR1b  R1a  R1b  VSS rppd w=0.5u l=11.85u b=0
XR1c  R1b  R1c  VSS rppd w=0.5u l=11.85u b=0
XR1d  R1c  R1d  VSS rppd w=0.5u l=11.85u b=0
XR1e  R1d  R1e  VSS rppd w=0.5u l=11.85u b=0
XR1f  R1e  R1f  VSS rppd w=0.5u l=11.85u b=0
XR1g  R1f  R1g  VSS rppd w=0.5u l=11.85u b=0
XR1h  R1g  R1h  VSS rppd w=0.5u l=11.85u b=0
XR1i  R1h  REF  VSS rppd w=0.5u l=11.85u b=0
XR2a  REF  R2a  VSS rppd w=0.5u l=11.85u b=0
XR2b  R2a  R2b  VSS rppd w=0.5u l=11.85u b=0
XR2c  R2b  R2c  VSS rppd w=0.5u l=11.85u b=0
XR2d  R2c  RD1  VSS rppd w=0.5u l=11.85u b=0
XRD   RD2  RD2  RD1  RD1 sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- servo OTA: current-mirror OTA, degenerated NMOS pair, output mirrors B = 2, cascoded outputs ----
* Output current = 2 (IA - IB) into VBP; ROUT on the + input (ROUT up -> VBP up -> load weaker -> ROUT down).
* XOT tail: 32.5 uA from VBN at the preamp-tail density (4.06 uA/um, nmos_*_vds0.3.csv L=0.5, id_w 4.06e-6: vdsat 0.15 / 0.13 /
* 0.17 V against a VDS of about 0.3 V).
XOT   OT   VBN  OTS  VSS sg13_lv_nmos w=8u  l=0.5u ng=2
* XRGA/XRGB source degeneration, rppd 0.5 x 10 um (about 5 kOhm) each, 80 mV drop: gm 0.27 mS falls to 0.11 mS per side,
* so the OTA's Gm is 0.2 mS for a crossover of 40 to 45 MHz with the 1.9 pF on VBP, and the pair stays linear over about
* +-150 mV of ROUT - REF. Both legs carry the same tail, so the tail's own mismatch does not reach the output.
XRGA  OTA  OT   VSS rppd w=0.5u l=10u b=0
XRGB  OTB  OT   VSS rppd w=0.5u l=10u b=0
* XOA/XOB pair, 16 uA each in 8 um (2 uA/um): VGS 0.38 / 0.44 / 0.31 V with body effect, gm/ID 17 / 19 / 14.5
* (nmos_*_vds0.3.csv L=0.5, VGS 0.34 / 0.42 / 0.26 at VSB = 0); W L = 4 um^2 for a 2.8 mV pair offset sigma.
* XOA sees ROUT, XOB REF. At ss_cold, with both inputs at 0.8 V, the common source sits at 0.35 V and VDS is 0.21 V.
XOA   DA   ROUT OTA  VSS sg13_lv_nmos w=8u l=0.5u ng=2
XOB   DB   REF  OTB  VSS sg13_lv_nmos w=8u l=0.5u ng=2
* PMOS mirrors, 16 uA in 12 um (1.3 uA/um): VSG 0.45 / 0.51 / 0.38 V, gm/ID 15 / 17 / 14 (pmos_*_vds0.3.csv L=0.3,
* VGS 0.46 / 0.52 / 0.36); L=0.3 and 3.6 um^2 for 1.2 mV of threshold sigma (together with the NMOS mirror, 8 mV sigma
* of servo offset at ROUT over 12 mismatch seeds at tt). XPAO = 2 x XPA sources into VBP, XPBO = XPB feeds the NMOS mirror.
* Drawn in 6 um fingers (the first cut's 4 um gave 3 : 6 and 3 : 3, which no row with shared sources interdigitates
* symmetrically): each mirror is one row with its diode's two fingers at the ends, XPA AO AO AO AO XPA and XPB BO BO XPB.
XPA   DA   DA   VDD  VDD sg13_lv_pmos w=12u l=0.3u ng=2
XPAO  AX   DA   VDD  VDD sg13_lv_pmos w=24u l=0.3u ng=4
XPB   DB   DB   VDD  VDD sg13_lv_pmos w=12u l=0.3u ng=2
XPBO  BX   DB   VDD  VDD sg13_lv_pmos w=12u l=0.3u ng=2
* PMOS cascodes with their gates on GP (VDD - 0.64 / 0.68 / 0.59 V): at 0.9 uA/um their VSG is 0.46 / 0.52 / 0.38 V with body
* effect (pmos_*_vds0.3.csv L=0.2, VGS 0.42 / 0.50 / 0.34), so XPAO and XPBO both sit at VSD = 0.19 / 0.16 / 0.21 V whatever
* VBP does: the two output mirrors see the same VDS and the OTA's output resistance is the cascodes'. In the first cut the
* uncascoded L=0.3 NMOS output mirror's VDS followed VBP (0.53 V above its diode's at ff_hot, 10 uA of error) and the slew
* assist leaked 4.4 uA: ROUT sat 48 mV above REF at ff_hot.
* Drawn in 8 um fingers (4 and 2; were 4 um): the two have no net in common but GP, so they stand side by side.
XPAC  VBP  GP   AX   VDD sg13_lv_pmos w=32u l=0.2u ng=4
XPBC  NA   GP   BX   VDD sg13_lv_pmos w=16u l=0.2u ng=2
* NMOS output mirror, 1 : 2, as a self-biased (Sooch) cascode: the input current through XRSO (rppd 0.5 x 30 um, about 15 kOhm,
* 0.2 V at 14 uA) sets the cascodes' gate NA above the mirror gate NB, so the input cascode stays saturated
* (VDS 0.19 / 0.26 / 0.12 V) and both bottom devices sit at VDS 0.22 to 0.29 V, 3 to 25 mV apart: 1 to 3 mV of systematic
* servo error (nmos_*_vds0.3.csv L=0.5: bottoms at 7 uA/um, VGS 0.42 / 0.50 / 0.36, vdsat 0.17 / 0.16 / 0.20 V; cascodes at
* 3.5 uA/um, VGS 0.38 / 0.44 / 0.30). XNOC keeps VDS 0.19 V at ss_cold with VBP at 0.42 V. L=0.5 at most for NMOS in
* these paths (DR5).
XRSO  NA   NB   VSS rppd w=0.5u l=30u b=0
XNBC  NB   NA   NBM  VSS sg13_lv_nmos w=4u l=0.5u ng=1
* XNB and XNO in 1 um fingers (2 and 4; were 2 um and 2 x 2 um), one row NO NO NB NB NO NO on shared NS sources.
XNB   NBM  NB   NS   VSS sg13_lv_nmos w=2u l=0.5u ng=2
XNOC  VBP  NA   NOM  VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNO   NOM  NB   NS   VSS sg13_lv_nmos w=4u l=0.5u ng=4

* ---- wake pull-down: pulls VBP down from VDD until the loads start to conduct; off near balance ----
* XK senses VBP like a load (PMOS L=0.5, source VDD) against XKS's 2.4 uA from VBN (0.6 um at the tails' 4.06 uA/um): once XK carries 0.75 uA/um, VSG
* 0.43 / 0.50 / 0.35 V (pmos_*_vds0.6.csv L=0.5, VGS 0.44 / 0.50 / 0.34), i.e. VBP below 0.77 / 0.58 / 0.97 V (0.16 to 0.18 V
* above VBP's final value), node K rises to VDD and turns XHD off. At balance K = 1.18 / 1.07 / 1.29 V and XHD's VSG is
* -0.59 / -0.65 / -0.50 V: it carries under 20 fA and does not load the loop. In PD, XKR holds K at VSS, so XHD conducts
* as soon as PDB opens its stack; it pulled VBP from 1.08 V to 0.54 V within 1 ns at ss_cold (bias_start's cold wake).
XK    K    VBP  VDD  VDD sg13_lv_pmos w=4u  l=0.5u ng=1
XKS   K    VBN  NS   VSS sg13_lv_nmos w=0.6u l=0.5u ng=1
XKR   K    PD   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* XHD: minimum-length PMOS, body on VDD; 10 uA/um (40 uA) still at VSG 0.58 / 0.66 / 0.46 V (pmos_*_vds0.6.csv L=0.13, rows
* VGS 0.58 / 0.66 / 0.46), several hundred uA with VBP near VDD.
XHD   BD   K    VBP  VDD sg13_lv_pmos w=4u  l=0.13u ng=1

* ---- power-down only (DR5): stacked minimum-length NMOS switches (gate PDB) in every current path; VBN to VSS,
* VBP and the MP1 gate to VDD. Stacks sized to the preamp's 4 um per 65 uA (18 mV at 65 uA), scaled to each branch. ----
* M0 and M1 (50 uA each) 3 um: the same drop under both, so the 1 : 1 ratio holds.
XS0a  S0   PDB  S0m  VSS sg13_lv_nmos w=3u  l=0.13u ng=1
XS0b  S0m  PDB  VSS  VSS sg13_lv_nmos w=3u  l=0.13u ng=1
XS1a  S1   PDB  S1m  VSS sg13_lv_nmos w=3u  l=0.13u ng=1
XS1b  S1m  PDB  VSS  VSS sg13_lv_nmos w=3u  l=0.13u ng=1
* MB: the preamp's 4 um x 162.5/65 = 10 um, so VBN carries the same stack drop as each preamp tail.
XSBa  SB   PDB  SBm  VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSBb  SBm  PDB  VSS  VSS sg13_lv_nmos w=10u l=0.13u ng=2
* replica tails (two units): twice the preamp's own stack.
XSRa  RT   PDB  RTm  VSS sg13_lv_nmos w=8u  l=0.13u ng=2
XSRb  RTm  PDB  VSS  VSS sg13_lv_nmos w=8u  l=0.13u ng=2
* divider (5 to 11 uA).
XSDa  RD2  PDB  RDm  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
XSDb  RDm  PDB  VSS  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
* OTA tail (32.5 uA): 4 um x 32.5/65 = 2 um.
XSOa  OTS  PDB  OTm  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
XSOb  OTm  PDB  VSS  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
* OTA NMOS mirror and XKS (45 uA at tt, 11 mV): VBP sits at vdd in PD, so XNOC/XNO would leak without it.
XSNa  NS   PDB  NSm  VSS sg13_lv_nmos w=5u  l=0.13u ng=1
XSNb  NSm  PDB  VSS  VSS sg13_lv_nmos w=5u  l=0.13u ng=1
* wake pull-down XHD (no current at balance; 6 um each so that the stack does not limit its pull-down in the wake).
XSHa  BD   PDB  BDm  VSS sg13_lv_nmos w=6u  l=0.13u ng=1
XSHb  BDm  PDB  VSS  VSS sg13_lv_nmos w=6u  l=0.13u ng=1
* clamps: VBN to VSS (off-leak into VBN in operation about 1 nA/um at ff_hot, negligible at 200 uA);
* VBP and the MP1/MP2 gate to VDD (MP2, the 30 loads and XPAC/XPBC off). XKR (wake pull-down) is above.
XPDN  VBN  PD   VSS  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
XPUP  VBP  PDB  VDD  VDD sg13_lv_pmos w=2u  l=0.13u ng=1
XPUG  GP   PDB  VDD  VDD sg13_lv_pmos w=1u  l=0.13u ng=1
.ends gf_bias
