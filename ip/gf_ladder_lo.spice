* gf_ladder_lo: the low end of the reference string: the switch at VREFN that opens the string in PD and the 9 unused
* units from VREFN up to tap 9 (slice 1's LO). Drawn by layout/gf_ladder_lo.py below the slice column.
* Budget: switch resistance <= 1 % of the string (32 ohm, R_string 3.2 kOhm; architecture section 3) at every corner;
*         off leakage a few nA at ff_hot.
* Assumes: VREFN = 0.4 V from the bench; PDB from gf_clkbuf (VDD while converting, VSS in PD).

.subckt gf_ladder_lo VREFN PDB TAP9 VSS
* XSN NMOS at VREFN (0.4 V): gate on PDB, VGS only 0.68 V at ss_cold (VDD 1.08 V), with 0.4 V of body bias.
* 160 um as 8 fingers of 20 um (re-fingered from 32 of 5 um: each finger is a device in every simulated step, and
* the wide finger has the lower threshold, so the same width gives less): 22.7 ohm at ss_cold, 8.8 at tt, 6.2 at
* ff_hot (probe, 250 uA of string current; 32 fingers of 5 um gave 32.8 ohm at ss_cold). Off in PD it sees little VDS.
XSN  VREFN PDB SN VSS sg13_lv_nmos w=160u l=0.13u ng=8
* Units as in gf_tap (rppd 6 x 2.06 um, 100 ohm each), SN up to tap 9.
XRN1 SN   N1   VSS rppd w=6u l=2.06u b=0
XRN2 N1   N2   VSS rppd w=6u l=2.06u b=0
XRN3 N2   N3   VSS rppd w=6u l=2.06u b=0
XRN4 N3   N4   VSS rppd w=6u l=2.06u b=0
XRN5 N4   N5   VSS rppd w=6u l=2.06u b=0
XRN6 N5   N6   VSS rppd w=6u l=2.06u b=0
XRN7 N6   N7   VSS rppd w=6u l=2.06u b=0
XRN8 N7   N8   VSS rppd w=6u l=2.06u b=0
XRN9 N8   TAP9 VSS rppd w=6u l=2.06u b=0
.ends gf_ladder_lo
