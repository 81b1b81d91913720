* gf_ladder_hi: the high end of the reference string: the 8 unused units from tap 24 (slice 15's HI) up to VREFP and
* the switch at VREFP that opens the string in PD. Drawn by layout/gf_ladder_hi.py above the slice column.
* Budget: switch resistance <= 1 % of the string (32 ohm, R_string 3.2 kOhm; architecture section 3) at every corner;
*         off leakage a few nA at ff_hot.
* Assumes: VREFP = 1.2 V from the bench (it may sit above VDD at ss_cold); PD from gf_clkbuf (PDI: VSS while
*          converting, VDD in PD).

.subckt gf_ladder_hi VREFP PD TAP24 VSS
* Units as in gf_tap (rppd 6 x 2.06 um, 100 ohm each), tap 24 up to SP.
XRP1 TAP24 P1  VSS rppd w=6u l=2.06u b=0
XRP2 P1   P2   VSS rppd w=6u l=2.06u b=0
XRP3 P2   P3   VSS rppd w=6u l=2.06u b=0
XRP4 P3   P4   VSS rppd w=6u l=2.06u b=0
XRP5 P4   P5   VSS rppd w=6u l=2.06u b=0
XRP6 P5   P6   VSS rppd w=6u l=2.06u b=0
XRP7 P6   P7   VSS rppd w=6u l=2.06u b=0
XRP8 P7   SP   VSS rppd w=6u l=2.06u b=0
* XSP PMOS at VREFP (1.2 V): gate on PD (VSG 1.2 V at every corner), body on VREFP (its own well, so no junction from
* VREFP to VDD forward-biases at ss_cold where VDD is 1.08 V). 120 um as 6 fingers of 20 um (re-fingered from 72 um
* in 12 of 6 um, which gave 30.9 ohm at ss_cold: each finger is a device in every simulated step; the PMOS's
* threshold rises with finger width, so the width grows): 21.6 ohm at ss_cold, 19.5 at tt, 16.4 at ff_hot (probe,
* 250 uA; 100 um in 5 fingers gave 26.0 at ss_cold). In PD its gate is at VDD: about 15 nA of leakage at ff_hot
* (9 nA for the 72 um), none to speak of at ss_cold (VSG 0.12 V at -20 C).
XSP  SP   PD   VREFP VREFP sg13_lv_pmos w=120u l=0.13u ng=6
.ends gf_ladder_hi
