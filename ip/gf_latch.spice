* gf_latch: StrongARM regenerative latch with buffered outputs; samples on CLK rising, resets while CLK is low (OP = ON = 0 V in reset and in PD).
* Budget: offset sigma <= 4.5 mV at its input; CLK rise (50 %) to OP/ON crossing 50 % <= 0.5 ns at ss_cold for 3 mV; about 25 uA average at 250 MHz; PD: leakage only.
* Assumes: INP/INN from the preamp at 0.8 V common mode through about 6 kOhm (rppd loads with the input devices' ro); CLK from gf_clkbuf, held low in PD; OP/ON drive gf_sr S/R only.
*
* Why StrongARM, not double-tail: one clock phase (gf_clkbuf gives CLKI only, no CLKB inverter per latch),
* no static current in either phase (PD needs no switch: CLK low parks it), and the lowest charge per
* decision for the 25 uA budget. The 0.8 V input common mode leaves the four-high stack enough headroom
* at 1.08 V (ss_cold): CLK rise to decision 0.42 ns there for 3 mV (sizing/latchsweep.py).
* Polarity: v(INP) > v(INN) -> M1 pulls XNS, XN falls, OP = NOT XN goes high, ON stays low.
* Sizes below were chosen by the sweeps in build notes of sizing/latchsweep.py (delay, offset sensitivity
* dVos/dVth from series gate sources: M1 1.0, M3 0.38 to 0.43, M5 0.08 (ss) to 0.30 (ff), inverters < 0.02);
* sigma = sqrt(2 sum (S_i * 3.9 mV um / sqrt(W L))^2), PMOS 2.2 mV um: 4.0 mV tt, 4.2 mV ff_hot.
* Table rows cited as file, L, VGS.

.subckt gf_latch VDD VSS INP INN CLK PD OP ON

* M0 clocked tail: minimum L because it is the one off device in PD (sizing/tables/nmos_ff_hot_vds0.6.csv,
* L=0.13, VGS=0: 1.3 nA/um, about 5 nA here); at ss_cold VGS=1.08 it carries 234 uA/um
* (nmos_ss_cold_vds0.6.csv, L=0.13, VGS=1.08), so 4 um lets the pair draw about 0.9 mA at once;
* 3 um costs 20 ps at ss_cold, 6 um buys 10 ps for more clock load.
XM0  T    CLK  VSS  VSS  sg13_lv_nmos w=4u  l=0.13u ng=2

* M1/M2 input pair: W L = 2.8 um^2 for 2.3 mV delvto sigma per device (3.3 mV of the pair);
* L=0.2 rather than 0.13 because the kit's reverse short-channel effect gives more current per um at
* the same VGS (nmos_ss_cold_vds0.6.csv, VGS=0.8: L=0.2 83 uA/um, gm/ID 5.4; L=0.13 63 uA/um) with
* 1.5x the area; 14 x 0.2 keeps the gate (about 30 fF, L=0.2 VGS=0.8 row: 2.1 fF/um) a light load on the preamp.
XM1  XNS  INP  T    VSS  sg13_lv_nmos w=14u l=0.2u  ng=4
XM2  XPS  INN  T    VSS  sg13_lv_nmos w=14u l=0.2u  ng=4

* M3/M4 NMOS cross pair: regeneration starts with XP/XN near 0.5 V (common-mode dip) at ss_cold,
* where L=0.3 conducts 8x more than L=0.13 (nmos_ss_cold_vds0.3.csv, VGS=0.5: L=0.3 6.2 uA/um,
* gm/ID 15; L=0.13 0.78 uA/um); W L = 0.9 um^2 so that its 4.1 mV sigma times sensitivity 0.4 adds 1.6 mV.
XM3  XN   XP   XNS  VSS  sg13_lv_nmos w=3u  l=0.3u  ng=2
XM4  XP   XN   XPS  VSS  sg13_lv_nmos w=3u  l=0.3u  ng=2

* M5/M6 PMOS cross pair: restore the winning side from the dip (pmos_ss_cold_vds0.3.csv, L=0.13,
* VGS=0.56: gm/ID 20, 1.6 uA/um, weak inversion); 3 um rather than 2 um cuts its offset share at
* ff_hot (sensitivity 0.3) from 1.3 to 1.0 mV for 5 ps at ss_cold.
XM5  XN   XP   VDD  VDD  sg13_lv_pmos w=3u  l=0.13u ng=2
XM6  XP   XN   VDD  VDD  sg13_lv_pmos w=3u  l=0.13u ng=2

* M7..M10 reset switches (CLK low): pmos_ss_cold_vds0.6.csv, L=0.13, VGS=1.08: 105 uA/um, so
* 1 um recharges XP/XN (about 12 fF) and 0.5 um XPS/XNS in well under the 2 ns low phase;
* resetting XPS/XNS too removes the memory of the last decision.
XM7  XN   CLK  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XM8  XP   CLK  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XM9  XNS  CLK  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 XPS  CLK  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1

* M11..M14 output inverters: both start every evaluation in the same state (input high, output low),
* so the SR's state never loads XP/XN unequally (no hysteresis). NMOS 0.6 um over PMOS 0.5 um puts
* the threshold low (L=0.13 rows at VGS=0.6: nmos_tt 22 uA/um against pmos_tt 13 uA/um), below the
* common-mode dip of XP/XN, so the losing output rises at most 0.2 V (tt) before the decision.
XM11 OP   XN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XM12 OP   XN   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XM13 ON   XP   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XM14 ON   XP   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1

* Power-down: no PD-only switch in this block, and PD is not used inside. In PD gf_clkbuf holds CLK
* low, so the latch sits in reset (XP = XN = VDD, OP = ON = 0) with no static path: the only off
* devices from VDD to VSS are M0 (minimum length) and the output inverters' PMOS (minimum length).
* A PMOS header (DR5) would float XP/XN and the outputs, so it is not used.
.ends gf_latch
