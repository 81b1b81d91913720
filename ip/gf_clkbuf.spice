* gf_clkbuf: buffers the bench clock to the 15 latches (CLKI, held low in PD) and the PD pin into PDI (= PD) and PDB (= not PD) for every switch of the core.
* Budget: CLK to CLKI about 100 ps; skew between latches <= 10 ps (one driver, one star-wired net; skew is the wire's); PD leakage a few nA at ff_hot.
* Assumes: CLK from the bench (0 to vdd, 50 ps edges); CLKI loads 15 latch tails (4 um each) and 30 reset PMOS (1.5 um a latch):
*          about 15 x 12 fF + 100 fF of wire = 0.3 pF; PDB loads 30 tail switches a slice pair (4 um each) and the ladder's
*          160 um switch: about 1 pF; PDI loads 15 SR pull-downs, the ladder's PMOS switch and the bias pull-downs: about 0.3 pF.
*
* CLKI = NOT(NOR(NOT CLK, PD)) x 2 = CLK AND NOT PD: two inverting stages of taper ~4 after the NOR.
* Sizes from sizing/tables/{nmos,pmos}_ss_cold_vds0.6.csv, L=0.13, VGS=1.08: NMOS 234 uA/um, PMOS 105 uA/um,
* so PMOS 2x NMOS for equal edges; Cgg about 1.5 fF/um (tt rows) sets the taper.

.subckt gf_clkbuf VDD VSS CLK PD CLKI PDI PDB

* input inverter: light load on the bench clock (2 fF).
XI1P CB   CLK  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XI1N CB   CLK  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
* NOR2(CB, PD): high only when CLK is high and PD is low. Series PMOS doubled.
XN1P NA   PD   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u
XN2P G1   CB   NA   VDD  sg13_lv_pmos w=4u   l=0.13u
XN1N G1   CB   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XN2N G1   PD   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
* two inverters, taper 4: the last drives 0.3 pF in about 40 ps at ss_cold (24 um x 105 uA/um = 2.5 mA).
XI2P G2   G1   VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=2
XI2N G2   G1   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XI3P CLKI G2   VDD  VDD  sg13_lv_pmos w=24u  l=0.13u ng=6
XI3N CLKI G2   VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=3

* PD path: PDB = NOT PD drives about 1 pF (speed matters only on PD falling, where PDB must rise: 32 um PMOS,
* 3.4 mA at ss_cold, about 0.3 ns); PDI = NOT PDB drives about 0.3 pF.
XP1P PB0  PD   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u
XP1N PB0  PD   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u
XP2P PD1  PB0  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XP2N PD1  PB0  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XP3P PDB  PD1  VDD  VDD  sg13_lv_pmos w=32u  l=0.13u ng=8
XP3N PDB  PD1  VSS  VSS  sg13_lv_nmos w=16u  l=0.13u ng=4
XP4P PDI  PDB  VDD  VDD  sg13_lv_pmos w=8u   l=0.13u ng=2
XP4N PDI  PDB  VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
* Leakage in PD (CLK low, PD high; every gate full swing): off widths about 60 um NMOS and 50 um PMOS at L=0.13,
* 2.8 and 3.4 nA/um at ff_hot and VDS 1.32 V (probe of leakage at ff_hot), about 0.3 uA: the largest share of the
* core's PD current after the slices; a PMOS header (DR5) would not help, since PDB and PDI must be driven in PD.
.ends gf_clkbuf
