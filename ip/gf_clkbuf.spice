* gf_clkbuf: buffers the bench clock to the 15 latches (CLKI, held low in PD) and the PD pin into PDI (= PD) and PDB (= not PD) for every switch of the core.
* Budget: CLK to CLKI <= 0.2 ns at ss_cold, rising and falling (architecture: CLK to T <= 1.2 ns, latch 0.5 ns, SR 0.3 ns, and half
*         of the 0.4 ns left); skew between latches <= 10 ps (one driver, one spine; skew is the wire's); PD leakage about 0.3 uA at ff_hot.
* Assumes: CLK from the bench (0 to vdd, 50 ps edges; it sees about 30 fF here); CLKI loads 15 latch clocks (M0 4 um NMOS and
*          M7 to M10 3 um PMOS a latch), the drawn slice's CLK wiring (9.5 fF a slice) and 60 fF of spine: about 0.36 pF
*          without the latches' switching; PDB loads 30 tail switches a slice pair (4 um each), the ladder's 160 um switch and
*          the bias's switches: about 1 pF; PDI loads 15 SR pull-downs, the ladder's PMOS switch and the bias pull-downs: about 0.3 pF.
* Drawn: layout/gf_clkbuf.py (make layout; checked by signoff/gf_clkbuf.toml); benches/clkbuf.sp measures it.
*
* CLKI = NOT NAND(CLK, PB0), PB0 = NOT PD: two stages from CLK. The first cut (NOT, NOR(CB, PD), NOT, NOT from a 2 fF
* input) measured 0.378 ns at ss_cold into this load (stage by stage 61 / 89 / 92 / 124 ps: the NOR's series PMOS and
* an effort of about 180 from CLK); with the pin allowed about 30 fF the effort is about 20, which two stages carry best
* (design notes, "gf_clkbuf").
* Sizes from sizing/tables/{nmos,pmos}_ss_cold_vds0.6.csv, L=0.13, VGS=1.08: NMOS 234 uA/um, PMOS 105 uA/um; cgg
* 1.4 to 1.6 fF/um (5 um, ng 2 rows: 6.9 fF PMOS, 8.1 fF NMOS). PMOS fingers stay at or under 8 um: the kit's
* sg13_lv_pmos carries less than its width once a finger passes about 12 um (tt, VGS = VDS = -1.2 V: 1.98 mA at
* 12 um, 2.52 mA at 16 um, 2.89 mA at 36 um in one finger).
* Each row's finger width is one of 2, 4, 5, 6, 7.5, 8 um so that the cell stays one NMOS and one PMOS band.

.subckt gf_clkbuf VDD VSS CLK PD CLKI PDI PDB

* NAND(CLK, PB0) -> G1. CLK's PMOS 12 um (1.26 mA at ss_cold) charges G1 (the last stage's 78 um of gate, about 0.11 pF)
* as fast as the series NMOS (two 10 um, about 1.2 mA) discharge it: rise and fall within 10 ps of each other. The CLK
* NMOS sits next to G1, PB0's at VSS (on whenever the converter runs). PB0's PMOS only holds G1 high in PD: 2 um.
XA1  G1   CLK  VDD  VDD  sg13_lv_pmos w=12u l=0.13u ng=2
XA2  G1   PB0  VDD  VDD  sg13_lv_pmos w=2u  l=0.13u ng=1
XA3  G1   CLK  NA   VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XA4  NA   PB0  VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
* last stage: fanout about 4.5 from G1; 48 um PMOS (5 mA at ss_cold) and 30 um NMOS (7 mA, but it starts later, from
* the slower PMOS-driven G1 rise): 145 ps rising and falling at ss_cold on the schematic, 139 and 137 ps extracted.
XI3P CLKI G1   VDD  VDD  sg13_lv_pmos w=48u l=0.13u ng=6
XI3N CLKI G1   VSS  VSS  sg13_lv_nmos w=30u l=0.13u ng=4

* PD path: PDB = NOT PD drives about 1 pF (speed matters only on PD falling, where PDB must rise: 32 um PMOS,
* 3.4 mA at ss_cold); PDI = NOT PDB drives about 0.3 pF. XP2 drives XP3's 48 um of gate (4 um / 2 um; the first cut's
* 1 um / 0.5 um took 1.07 ns from PD falling to PDB at 90 % at ss_cold, this one 0.64 ns).
XP1P PB0  PD   VDD  VDD  sg13_lv_pmos w=4u  l=0.13u ng=1
XP1N PB0  PD   VSS  VSS  sg13_lv_nmos w=2u  l=0.13u ng=1
XP2P PD1  PB0  VDD  VDD  sg13_lv_pmos w=4u  l=0.13u ng=1
XP2N PD1  PB0  VSS  VSS  sg13_lv_nmos w=2u  l=0.13u ng=1
XP3P PDB  PD1  VDD  VDD  sg13_lv_pmos w=32u l=0.13u ng=4
XP3N PDB  PD1  VSS  VSS  sg13_lv_nmos w=16u l=0.13u ng=2
XP4P PDI  PDB  VDD  VDD  sg13_lv_pmos w=8u  l=0.13u ng=1
XP4N PDI  PDB  VSS  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1
* Leakage in PD (CLK low, PD high; every gate full swing; PB0 = 0, G1 = PD1 = 1): off at L=0.13 with the whole supply
* across them are XI3P 48 um, XP3P 32 um and XP1P 4 um (84 um of PMOS), XP2N and XP4N (6 um of NMOS) and the stack
* XA3/XA4 (series, negligible): at 3.4 and 2.8 nA/um (ff_hot, VDS 1.32 V) about 0.3 uA, 24 um of PMOS (about 80 nA) more
* than the first cut; a PMOS header (DR5) would not help, since PDB and PDI must be driven in PD.
.ends gf_clkbuf
