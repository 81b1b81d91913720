* ladder_switch: on-resistance of the string's two PD switches in the drawn, extracted ends (row switch_r,
* signoff/gf_ladder.toml).
* DC, PD low (PD at 0, PDB at vdd, as gf_clkbuf gives them while converting); VREFP and VREFN from the corner's params;
* the rest of the string (taps 9 to 24: fifteen units of 100 ohm, one in each slice) as one 1.5 kOhm resistor between
* TAP9 and TAP24, so that both switches carry the string's current (about 250 uA). The string current is the drop
* across that resistor over 1.5 kOhm; each switch's resistance is its drop over that current: XSN from VREFN to the
* low end's internal node SN, XSP from SP to VREFP (the nets keep the schematic's names in the extraction).
* Prints r_lo_ohm (XSN), r_hi_ohm (XSP), r_max_ohm (the worse; the row's figure, limit 32 ohm = 1 % of R_string)
* and i_string_ua.
VVDD   VDD   0 {vdd}
VVREFP VREFP 0 {vrefp}
VVREFN VREFN 0 {vrefn}
VPD    PD    0 0
VPDB   PDB   0 {vdd}
XLL VREFN PDB TAP9 0 gf_ladder_lo
XLH VREFP PD TAP24 0 gf_ladder_hi
RMID TAP9 TAP24 1.5k
.control
op
let i_str = (v(tap24) - v(tap9)) / 1.5k
let r_lo = (v(xll.sn) - v(vrefn)) / i_str
let r_hi = (v(vrefp) - v(xlh.sp)) / i_str
let r_max = r_lo
if r_hi gt r_lo
  let r_max = r_hi
end
let i_ua = i_str * 1e6
echo "r_lo_ohm = $&r_lo"
echo "r_hi_ohm = $&r_hi"
echo "r_max_ohm = $&r_max"
echo "i_string_ua = $&i_ua"
.endc
.end
