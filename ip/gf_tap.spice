* gf_tap: one rppd unit of the reference string, from tap LO (8+k) to tap HI (9+k), and the cap_cmim that decouples tap LO.
* Budget: 100 ohm a unit (R_string 32 x 100 ohm = 3.2 kOhm, 0.3 mW at vdd); about 1 pF on each used tap with the preamp gates, so that
*         R_string x C_total = 48 ns <= 60 ns (architecture section 4, DR3).
* Assumes: the string is closed at both ends by gf_ladder_lo and gf_ladder_hi while PD is low.

.subckt gf_tap LO HI VSS
* XR rppd 6 um x 2.06 um: 256 ohm/sq and 74 ohm um of heads (build probe of rppd at res_typ: 0.5x31 um 15.9 kOhm, 4x1.2 um 95 ohm)
* give 100 ohm; the wide unit (12 um^2) keeps the unit's mismatch, and so the ladder's share of threshold error (0.5 mV), small.
XR  LO HI VSS rppd w=6u l=2.06u b=0
* XC cap_cmim 25 um x 25 um: 1.5 fF/um^2 (0.94 pF at cap_typ, 0.85 to 1.04 pF over cap_bcs/cap_wcs); with the two
* preamp gates on the tap (about 30 fF each) about 1 pF: the tails' turn-on draws about 10 fC a tap, 10 mV, early in the wake (DR4).
XC  LO VSS cap_cmim w=25u l=25u
.ends gf_tap
