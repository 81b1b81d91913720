* gf_preamp: NMOS differential-difference preamplifier; pair A compares INP with RP, pair B INN with RN, drains crossed: v(OUTP)-v(OUTN) = A (Vd - Vref), Vref = v(RP) - v(RN).
* Budget: <= 130 uA (two 65 uA tails); gain >= 3 at every corner; output common mode 0.8 V +- 0.1 V (set by VBP from gf_bias at 2/3 vdd); offset sigma <= 4.2 mV; input capacitance <= 40 fF a leg.
* Assumes: VBN from the 200 uA diode of gf_bias (tail = 65/200 of it), VBP from gf_bias's replica servo; PDB high when running; OUTP/OUTN drive one gf_latch (about 30 fF a side).
*
* Each pair is balanced at its own threshold (pair common mode 0.625 V for comparator 1's pair A up to 0.975 V),
* so tail and beta mismatch drop out to first order (architecture section 3, DR2). Gain = (gm/ID) x (load drop) / 2.
* Probe sweep (build/work/lead/mk.sh, first cut): DC gain 4.7 / 5.3 / 4.2 (tt / ss_cold / ff_hot) at comparators 1 and 15,
* output common mode 0.81 / 0.73 / 0.89 V with VBP 0.30 / 0.17 / 0.44 V.

.subckt gf_preamp VDD VSS INP INN RP RN VBN VBP PD PDB OUTP OUTN

* M1..M4 input devices: W L = 4 um^2 each (>= 3.8 um^2 for 4.2 mV of threshold sigma over four devices, DR2);
* 32.5 uA at 1.6 uA/um: gm/ID 20.9 / 23.8 / 18.4 (sizing/tables/nmos_{tt,ss_cold,ff_hot}_vds0.3.csv, L=0.2,
* id_w 1.6e-6), weak inversion for gain at ss_cold's 0.36 V load drop; VGS 0.47 V at ss_cold leaves 0.16 V
* under comparator 1's pair A (0.625 V). Cgg 1.5 fF/um (same rows): 30 fF a leg, within the 40 fF budget.
XM1  OUTN INP  SA   VSS sg13_lv_nmos w=20u l=0.2u ng=4
XM2  OUTP RP   SA   VSS sg13_lv_nmos w=20u l=0.2u ng=4
XM3  OUTP INN  SB   VSS sg13_lv_nmos w=20u l=0.2u ng=4
XM4  OUTN RN   SB   VSS sg13_lv_nmos w=20u l=0.2u ng=4

* MTA/MTB tails: 65 uA each, mirrored 65:200 from gf_bias's VBN diode (same L, same density 8.1 uA/um);
* gm/ID 12.4 and vdsat 0.16 V at tt, 0.14 V at ss_cold (nmos_*_vds0.3.csv, L=0.3, id_w 8.1e-6): near the edge
* of saturation under comparator 1's low pair at ss_cold, where the pair only needs to balance, not its tail.
* L=0.3 rather than 0.13 for output resistance; the path stays cut by the minimum-length stack below (DR5).
XMTA SA   VBN  TA   VSS sg13_lv_nmos w=8u l=0.3u ng=2
XMTB SB   VBN  TB   VSS sg13_lv_nmos w=8u l=0.3u ng=2

* MLP/MLN triode PMOS loads, gate on VBP: each carries both pairs' share (65 uA); W/L 6 puts VBP at
* 0.17 V (ss_cold) to 0.44 V (ff_hot) for a 2/3 vdd output, inside the servo's range (pmos_*_vds0.3.csv, L=0.5:
* 12 to 16 uA/um at VSG 0.8 V).
XMLP OUTP VBP  VDD  VDD sg13_lv_pmos w=3u l=0.5u ng=1
XMLN OUTN VBP  VDD  VDD sg13_lv_pmos w=3u l=0.5u ng=1

* --- Power-down only (DR5): two stacked minimum-length switches under each tail, gates on PDB. ---
* 4 um each: 18 mV drop at 65 uA (probe sweep); off in PD, the stack leaks 0.06 nA/um at ff_hot (build/work/lead/leak.sp),
* and the tail (VBN = VSS) and loads (VBP = VDD) are off above it.
XSA1 TA   PDB  TA2  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSA2 TA2  PDB  VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSB1 TB   PDB  TB2  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSB2 TB2  PDB  VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends gf_preamp
