* gf_bias: VBN from a x4 mirror of IREF (200 uA diode, same L and density as the preamp tails); VBP from a servo that holds a replica half-preamp's output at 2/3 vdd.
* Budget: <= 0.45 mW at tt (first cut: IREF 50 + x4 200 + VBN diode 200 + replica 65 + OTA 40 + divider 10 uA); VBN and VBP within 1 % 20 ns after PD falls (ss_cold, cold);
*         PD leakage < 100 nA at ff_hot with the IREF pin. Assumes: IREF = 50 uA into the pin with compliance vdd; VBN loads 30 tails (2 pF), VBP 30 loads (0.7 pF); PD/PDB full swing.
*
* Tables: sizing/tables/{nmos,pmos}_<corner>_vds0.3.csv and _vds0.6.csv (W=5 um ng=2 sweeps), rows named as (L, VGS).
* Loop: VBP -> replica load (inverting, |g_r| ~ 1) -> ROUT -> OTA (+ input) -> VBP. Dominant pole on VBP (0.7 pF of load gates
* over the OTA's output resistance); OTA mirror poles > 0.5 GHz. A PMOS slew helper (XBST) pulls VBP down in the wake while
* ROUT is far below its target and is off (VSG < 0) once the loop is near balance.

.subckt gf_bias VDD VSS IREF PD PDB VBN VBP

* ---- x4 mirror: IREF -> M0 -> M1 (200 uA) -> MP1/MP2 (1:1) -> MB (VBN diode) ----
* M0 input diode, 50 uA in 4 um: 12.5 uA/um, VGS 0.47 / 0.53 / 0.37 V (nmos_{tt,ss_cold,ff_hot}_vds0.6.csv, L=0.5,
* VGS 0.48 / 0.52 / 0.40); L=0.5 for matching and output resistance. In PD the pin floats to vdd (the stack below is open).
XM0   IREF IREF S0   VSS sg13_lv_nmos w=4u  l=0.5u ng=1
* M1 = 4 x M0 (same density), drain at vdd - VSG(MP1) = 0.38 V at ss_cold > vdsat 0.17 V (nmos_ss_cold_vds0.6.csv L=0.5 VGS 0.52).
* In the wake the pin starts at vdd, so M1 first sinks well over 200 uA and pulls the MP1 gate down fast.
XM1   GP   IREF S1   VSS sg13_lv_nmos w=16u l=0.5u ng=4
* MP1 diode / MP2 copy, 200 uA in 32 um: 6.25 uA/um, VSG 0.66 / 0.70 / 0.58 V, gm/ID 6.2 / 7.0 / 6.0
* (pmos_{tt,ss_cold,ff_hot}_vds0.3.csv, L=0.5, VGS 0.66 / 0.70 / 0.58). MP2's drain sits at VBN (0.47 to 0.56 V).
XMP1  GP   GP   VDD  VDD sg13_lv_pmos w=32u l=0.5u ng=8
XMP2  VBN  GP   VDD  VDD sg13_lv_pmos w=32u l=0.5u ng=8
* MB VBN diode: 200 uA, same L and density as the preamp tails (8 um / 65 uA there, 24.6 um / 200 uA here: 8.1 uA/um),
* VGS 0.47 / 0.55 / 0.38 V (nmos_*_vds0.3.csv L=0.3); gm 2 mS: VBN small-signal tau = 2 pF / 2 mS = 1 ns.
XMB   VBN  VBN  SB   VSS sg13_lv_nmos w=24.6u l=0.3u ng=6

* ---- replica half-preamp: one load carrying one tail's 65 uA, as at the preamp's balance ----
* XRL = preamp load (3/0.5, gate VBP); XRI = the two input devices that share one load at balance (2 x 20/0.2, 1.6 uA/um),
* gate at the 2/3 vdd tap (the pairs' common mode); XRT = a preamp tail (8/0.3 on VBN) with the preamp's 4/0.13 stack.
XRL   ROUT VBPR VDD  VDD sg13_lv_pmos w=3u  l=0.5u ng=1
XRI   ROUT REF  RS   VSS sg13_lv_nmos w=40u l=0.2u ng=8
XRT   RS   VBN  RT   VSS sg13_lv_nmos w=8u  l=0.3u ng=2
* Loop-break point for benches/servo_loop.sp (Middlebrook voltage injection, 0 V, carries no DC current): between the
* low-impedance side (VBP, 0.7 pF) and the high-impedance side (one 1.5 um^2 gate).
VLB   VBPR VBP  0

* ---- reference: three equal rppd units, tap at 2/3 vdd; 3 x 40 kOhm = 10 uA at tt (260 ohm/sq, 0.5 x 76 um) ----
* Resistor corners scale all three units together: the ratio holds; the 2 x 4 um stack adds ~0.5 kOhm (+1 mV).
XR1   VDD  REF  VSS rppd w=0.5u l=76u b=0
XR2   REF  RD1  VSS rppd w=0.5u l=76u b=0
XR3   RD1  RD2  VSS rppd w=0.5u l=76u b=0

* ---- servo OTA: current-mirror OTA, NMOS pair, tail 20 uA from VBN, output mirror B = 2 ----
* XOT tail: 20 uA at the preamp-tail density (8.1 uA/um, nmos_*_vds0.3.csv L=0.3): 2.46 um.
XOT   OT   VBN  OTS  VSS sg13_lv_nmos w=2.46u l=0.3u ng=1
* XOA/XOB pair, 10 uA each in 6 um (1.7 uA/um): VGS 0.35 / 0.43 / 0.28 V before body effect, gm/ID 20 / 24 / 12
* (nmos_*_vds0.3.csv L=0.3, VGS 0.34 / 0.42 / 0.32); at ss_cold the inputs sit at 0.72 V and the tail node near 0.25 V.
* XOA sees ROUT (non-inverting: ROUT up -> VBP up -> load weaker -> ROUT down), XOB the 2/3 vdd tap.
XOA   DA   ROUT OT   VSS sg13_lv_nmos w=6u  l=0.3u ng=1
XOB   DB   REF  OT   VSS sg13_lv_nmos w=6u  l=0.3u ng=1
* PMOS mirrors, 10 uA in 3 um (3.3 uA/um): VSG 0.53 / 0.58 / 0.45 V (pmos_*_vds0.3.csv L=0.3, VGS 0.52 / 0.56 / 0.44).
XPA   DA   DA   VDD  VDD sg13_lv_pmos w=3u  l=0.3u ng=1
XPAO  VBP  DA   VDD  VDD sg13_lv_pmos w=6u  l=0.3u ng=2
XPB   DB   DB   VDD  VDD sg13_lv_pmos w=3u  l=0.3u ng=1
XPBO  NB   DB   VDD  VDD sg13_lv_pmos w=3u  l=0.3u ng=1
* NMOS mirror, 10 uA in 6 um (1.7 uA/um, weak inversion): vdsat 0.10 / 0.12 V (nmos_{ss_cold,tt}_vds0.3.csv L=0.3,
* VGS 0.42 / 0.34), so XNO stays saturated with VBP down to ~0.15 V (VBP is 0.17 V at ss_cold).
XNB   NB   NB   NS   VSS sg13_lv_nmos w=6u  l=0.3u ng=1
XNO   VBP  NB   NS   VSS sg13_lv_nmos w=12u l=0.3u ng=2

* ---- wake slew helper: VBP must fall from vdd to 0.17..0.44 V through 0.7 pF; the OTA sinks only 40 uA. ----
* XBST conducts while VBP - ROUT > |VTP| (VBP high, replica output pulled low), i.e. only far from balance;
* at balance VSG = VBP - ROUT = -0.55 / -0.5 / -0.44 V (ss_cold / tt / ff_hot): off, no effect on the loop.
* Body on VDD: the body effect raises |VTP| as VBP falls, so it lets go earlier.
XBST  BD   ROUT VBP  VDD sg13_lv_pmos w=2u  l=0.13u ng=1

* ---- power-down only (DR5): stacked minimum-length NMOS switches (gate PDB) in every current path; VBN to VSS,
* VBP and the MP1 gate to VDD. Stacks sized to the preamp's 4 um per 65 uA (18 mV at 65 uA), scaled to each branch. ----
* M0 (50 uA) 3 um, M1 (200 uA) 4 x 3 um: the same drop under both, so the x4 ratio holds.
XS0a  S0   PDB  S0m  VSS sg13_lv_nmos w=3u  l=0.13u ng=1
XS0b  S0m  PDB  VSS  VSS sg13_lv_nmos w=3u  l=0.13u ng=1
XS1a  S1   PDB  S1m  VSS sg13_lv_nmos w=12u l=0.13u ng=2
XS1b  S1m  PDB  VSS  VSS sg13_lv_nmos w=12u l=0.13u ng=2
* MB: the preamp's 4 um x 200/65 = 12.3 um, so VBN carries the same stack drop as each preamp tail.
XSBa  SB   PDB  SBm  VSS sg13_lv_nmos w=12.3u l=0.13u ng=3
XSBb  SBm  PDB  VSS  VSS sg13_lv_nmos w=12.3u l=0.13u ng=3
* replica tail: the preamp's own stack.
XSRa  RT   PDB  RTm  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
XSRb  RTm  PDB  VSS  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
* divider (10 uA).
XSDa  RD2  PDB  RDm  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
XSDb  RDm  PDB  VSS  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
* OTA tail (20 uA): 4 um x 20/65.
XSOa  OTS  PDB  OTm  VSS sg13_lv_nmos w=1.24u l=0.13u ng=1
XSOb  OTm  PDB  VSS  VSS sg13_lv_nmos w=1.24u l=0.13u ng=1
* OTA NMOS mirror sources (30 uA): VBP sits at vdd in PD, so XNO would leak without it.
XSNa  NS   PDB  NSm  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
XSNb  NSm  PDB  VSS  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
* slew helper (carries current only in the wake).
XSHa  BD   PDB  BDm  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
XSHb  BDm  PDB  VSS  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
* clamps: VBN to VSS (2 pF, off-leak into VBN in operation ~1 nA/um at ff_hot, negligible at 200 uA);
* VBP and the MP1/MP2 gate to VDD (MP2 and the 30 loads off).
XPDN  VBN  PD   VSS  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
XPUP  VBP  PDB  VDD  VDD sg13_lv_pmos w=2u  l=0.13u ng=1
XPUG  GP   PDB  VDD  VDD sg13_lv_pmos w=1u  l=0.13u ng=1
.ends gf_bias
