* gf_ladder_end: the unused units of the string (9 from VREFN to tap 9, 8 from tap 24 to VREFP) and the switches that open the string at both ends in PD.
* Budget: switch resistance <= 1 % of the string (32 ohm) at every corner; off leakage a few nA at ff_hot.
* Assumes: VREFP = 1.2 V and VREFN = 0.4 V from the bench (VREFP may sit above VDD at ss_cold); PD, PDB from gf_clkbuf.

.subckt gf_ladder_end VREFP VREFN PD PDB TAP9 TAP24 VSS
* Units as in gf_tap (rppd 6 x 2.06 um, 100 ohm each).
XRN1 SN   N1   VSS rppd w=6u l=2.06u b=0
XRN2 N1   N2   VSS rppd w=6u l=2.06u b=0
XRN3 N2   N3   VSS rppd w=6u l=2.06u b=0
XRN4 N3   N4   VSS rppd w=6u l=2.06u b=0
XRN5 N4   N5   VSS rppd w=6u l=2.06u b=0
XRN6 N5   N6   VSS rppd w=6u l=2.06u b=0
XRN7 N6   N7   VSS rppd w=6u l=2.06u b=0
XRN8 N7   N8   VSS rppd w=6u l=2.06u b=0
XRN9 N8   TAP9 VSS rppd w=6u l=2.06u b=0
XRP1 TAP24 P1  VSS rppd w=6u l=2.06u b=0
XRP2 P1   P2   VSS rppd w=6u l=2.06u b=0
XRP3 P2   P3   VSS rppd w=6u l=2.06u b=0
XRP4 P3   P4   VSS rppd w=6u l=2.06u b=0
XRP5 P4   P5   VSS rppd w=6u l=2.06u b=0
XRP6 P5   P6   VSS rppd w=6u l=2.06u b=0
XRP7 P6   P7   VSS rppd w=6u l=2.06u b=0
XRP8 P7   SP   VSS rppd w=6u l=2.06u b=0

* --- Power-down only: the two switches that open the string. ---
* XSN NMOS at VREFN (0.4 V): gate on PDB; VGS only 0.68 V at ss_cold, so 160 um (32 fingers of 5 um): 32 ohm at ss_cold,
* 11 ohm at ff_hot (build probe: 100 um gave 51 ohm at ss_cold). Off in PD it sees little VDS; its leakage is 0.3 nA at ff_hot.
XSN  VREFN PDB SN   VSS sg13_lv_nmos w=160u l=0.13u ng=32
* XSP PMOS at VREFP (1.2 V): gate on PD (VSG 1.2 V at every corner), body on VREFP (its own well, so no junction from VREFP to VDD
* forward-biases at ss_cold where VDD is 1.08 V); 72 um (12 fingers of 6 um): 31 ohm at ss_cold (probe: 60 um gave 37 ohm).
* In PD its gate is at VDD: 9 nA of leakage at ff_hot, none to speak of at ss_cold (VSG 0.12 V at -20 C).
XSP  SP   PD   VREFP VREFP sg13_lv_pmos w=72u l=0.13u ng=12
.ends gf_ladder_end
