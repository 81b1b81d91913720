* gf_slice: comparator k of the converter: gf_preamp (pairs INP/LO and INN/RN), gf_latch, gf_sr, and the gf_tap from tap 8+k (LO) to tap 9+k (HI).
* Budget: about 130 uA (preamp) + 28 uA (latch and SR at 250 MHz); CLK rise to Q <= 1.2 ns at ss_cold; PD leakage <= 100 nA at ff_hot.
* Assumes: VBN, VBP from gf_bias; CLK = CLKI from gf_clkbuf (low in PD); PD, PDB full swing from gf_clkbuf; Q drives the back end's input.
* Drawn: layout/gf_slice.py (make layout; checked by signoff/gf_slice.toml); its wiring is in the extracted netlist, not here.
* Children: ip/gf_preamp.spice, ip/gf_latch.spice, ip/gf_sr.spice, ip/gf_tap.spice (the schematic list of gf_slice in both
* configurations, signoff/gimlet_flash.toml and signoff/gf_slice.toml).

.subckt gf_slice VDD VSS INP INN LO HI RN VBN VBP CLK PD PDB Q
XPA  VDD VSS INP INN LO RN VBN VBP PD PDB OP1 ON1 gf_preamp
XL   VDD VSS OP1 ON1 CLK PD OP2 ON2 gf_latch
XS   VDD VSS OP2 ON2 PD Q gf_sr
XT   LO HI VSS gf_tap
.ends gf_slice
