* gf_slice: comparator k of the converter: gf_preamp (pairs INP/LO and INN/RN), gf_latch, gf_sr, and the gf_tap from tap 8+k (LO) to tap 9+k (HI).
* Budget: about 130 uA (preamp) + 28 uA (latch and SR at 250 MHz); CLK rise to Q <= 1.2 ns at ss_cold; PD leakage <= 100 nA at ff_hot.
* Assumes: VBN, VBP from gf_bias; CLK = CLKI from gf_clkbuf (low in PD); PD, PDB full swing from gf_clkbuf; Q drives the back end's input.
* The drawn block (next issue). Until it is drawn, cparasitic wire loads stand in for its internal wiring.
* Children: ip/gf_preamp.spice, ip/gf_latch.spice, ip/gf_sr.spice, ip/gf_tap.spice (listed as leaf cells in signoff/gimlet_flash.toml).

.subckt gf_slice VDD VSS INP INN LO HI RN VBN VBP CLK PD PDB Q
XPA  VDD VSS INP INN LO RN VBN VBP PD PDB OP1 ON1 gf_preamp
XL   VDD VSS OP1 ON1 CLK PD OP2 ON2 gf_latch
XS   VDD VSS OP2 ON2 PD Q gf_sr
XT   LO HI VSS gf_tap
* wire-load estimates (about 0.1 fF/um of metal 2 or 3): preamp outputs to the latch 30 um, latch to SR 15 um,
* Q to the slice's edge 40 um.
XCW1 OP1 VSS cparasitic c=3f
XCW2 ON1 VSS cparasitic c=3f
XCW3 OP2 VSS cparasitic c=1.5f
XCW4 ON2 VSS cparasitic c=1.5f
XCW5 Q   VSS cparasitic c=4f
.ends gf_slice
