* gf_sr: SR output stage; holds the latch's decision through the latch's reset (S = R = 0) for the whole cycle; Q = 1 after S pulses high, Q = 0 after R pulses high or in PD.
* Budget: decision (S or R crossing 50 %) to Q crossing 50 % <= 0.3 ns at ss_cold (0.15 ns measured); no static current; PD leakage a few nA at ff_hot.
* Assumes: S = gf_latch OP, R = gf_latch ON (active high, both 0 while the latch resets, never both high); Q drives adc_bridge plus about 5 fF of wire.
*
* Ratioed set/reset of two cross-coupled inverters: S pulls QB down (XMS over keeper XMKP), R pulls Q
* down (XMR over driver XMDP); Q rises two gate delays after S, falls one after R. A NOR SR latch was
* slower (three and four gates, 0.23/0.31 ns at ss_cold, series PMOS); a NAND SR on the latch's
* internal nodes loaded them with a state-dependent capacitance (hysteresis: 3 mV could not flip it).
* Table rows cited as file, L, VGS.  Instantiated as  Xs VDD VSS OP ON PD Q gf_sr.

.subckt gf_sr VDD VSS S R PD Q

* XMS set pull-down: must win over XMKP with margin at every corner (L=0.13, VGS=vdd rows:
* nmos_ss_cold_vds0.6.csv VGS=1.08 234 uA/um x 0.8 um against pmos_ss_cold_vds0.6.csv VGS=1.08
* 105 uA/um x 0.2 um, 9:1); its gate is one of the latch inverter's two loads.
XMS  QB   S    VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u
* XMR reset pull-down: 1.0 um against XMDP 0.6 um (same rows, 3.7:1), so Q falls in one gate delay.
XMR  Q    R    VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u

* XMKP/XMKN keeper inverter Q -> QB: weak, only holds QB; XMKP 0.2 um is what XMS overpowers.
XMKP QB   Q    VDD  VDD  sg13_lv_pmos w=0.2u l=0.13u
XMKN QB   Q    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
* XMDP/XMDN output inverter QB -> Q: drives the adc_bridge input and about 5 fF of wire;
* pmos_ss_cold_vds0.6.csv, L=0.13, VGS=1.08: 105 uA/um x 0.6 um = 63 uA charges 8 fF by 0.54 V in
* about 70 ps; XMDP kept below XMR's strength (see XMR).
XMDP Q    QB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XMDN Q    QB   VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u

* --- Power-down only ---
* XMPD holds Q at 0 while PD is high (DR5), the same ratio as XMR against XMDP (0.8 um against 0.6 um):
* entering PD with Q = 1 it pulls Q down, the keeper then sets QB = 1, XMDP turns off and nothing
* fights. No PMOS header: the latch parks S = R = 0, so nothing in this block has a static path.
XMPD Q    PD   VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u
.ends gf_sr
