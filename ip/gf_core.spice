* gf_core: the analog top level of Gimlet-Flash: fifteen gf_slice instances (comparator k, never `m`), the ladder's ends, the bias and the clock and PD buffers.
* Budget (tt, 250 MS/s): preamps 15 x 130 uA, latches and SR 15 x 28 uA, bias about 0.5 mW, ladder 0.8 V / 3.2 kOhm = 250 uA from VREFP; PD current <= 5 uA at ff_hot.
* Assumes: VREFP = 1.2 V, VREFN = 0.4 V, IREF = 50 uA into IREF from a source that stays on in PD (its pin floats to VDD, cut inside gf_bias);
*          CLK 250 MHz from the bench; PD active high, asynchronous. T1..T15 go to gf_backend (Tk = 1 when Vd > T_k; 0 in PD).
* Ladder: tap j = VREFN + j x 25 mV; slice k takes LO = tap 8+k (positive reference, with its gf_tap up to tap 9+k) and RN = tap 24-k.
* Drawn: layout/gf_core.py (the column of slices by abutment, the band of gf_clkbuf at its middle, gf_bias beside it, the
* RN channel); its wiring reaches the benches through the core's extraction, not through wire loads here.
* Subcircuits used: gf_slice, gf_ladder_lo, gf_ladder_hi, gf_bias, gf_clkbuf. This file is the schematic that gf_core's
* LVS matches (signoff/gf_core.toml, signoff/gimlet_flash.toml); the benches simulate the extracted core
* (build/layout/gf_core_pex.spice, layout/core_pex.py), which calls the blocks with these X lines.

.subckt gf_core VDD VSS INP INN VREFP VREFN IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
XBI  VDD VSS IREF PDI PDB VBN VBP VBP gf_bias
XCB  VDD VSS CLK PD CLKI PDI PDB gf_clkbuf
XLL  VREFN PDB TAP9 VSS gf_ladder_lo
XLH  VREFP PDI TAP24 VSS gf_ladder_hi
*    slice k: INP INN LO=tap(8+k) HI=tap(9+k) RN=tap(24-k)
XS1   VDD VSS INP INN TAP9  TAP10 TAP23 VBN VBP CLKI PDI PDB T1  gf_slice
XS2   VDD VSS INP INN TAP10 TAP11 TAP22 VBN VBP CLKI PDI PDB T2  gf_slice
XS3   VDD VSS INP INN TAP11 TAP12 TAP21 VBN VBP CLKI PDI PDB T3  gf_slice
XS4   VDD VSS INP INN TAP12 TAP13 TAP20 VBN VBP CLKI PDI PDB T4  gf_slice
XS5   VDD VSS INP INN TAP13 TAP14 TAP19 VBN VBP CLKI PDI PDB T5  gf_slice
XS6   VDD VSS INP INN TAP14 TAP15 TAP18 VBN VBP CLKI PDI PDB T6  gf_slice
XS7   VDD VSS INP INN TAP15 TAP16 TAP17 VBN VBP CLKI PDI PDB T7  gf_slice
XS8   VDD VSS INP INN TAP16 TAP17 TAP16 VBN VBP CLKI PDI PDB T8  gf_slice
XS9   VDD VSS INP INN TAP17 TAP18 TAP15 VBN VBP CLKI PDI PDB T9  gf_slice
XS10  VDD VSS INP INN TAP18 TAP19 TAP14 VBN VBP CLKI PDI PDB T10 gf_slice
XS11  VDD VSS INP INN TAP19 TAP20 TAP13 VBN VBP CLKI PDI PDB T11 gf_slice
XS12  VDD VSS INP INN TAP20 TAP21 TAP12 VBN VBP CLKI PDI PDB T12 gf_slice
XS13  VDD VSS INP INN TAP21 TAP22 TAP11 VBN VBP CLKI PDI PDB T13 gf_slice
XS14  VDD VSS INP INN TAP22 TAP23 TAP10 VBN VBP CLKI PDI PDB T14 gf_slice
XS15  VDD VSS INP INN TAP23 TAP24 TAP9  VBN VBP CLKI PDI PDB T15 gf_slice
.ends gf_core
