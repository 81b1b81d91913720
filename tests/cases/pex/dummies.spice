* gf_slice, extracted by Magic
* A test input of layout/pex_trim.py (tests/test_pex_trim.py), in the form of Magic's extraction of gf_slice, from
* its lines: a shorted NMOS dummy on the signal net xpa_sa (X1) and one on xl_t with the wrapper's own junctions
* (X6, as = 0), a PMOS dummy with all four terminals on VDD (X2), a diode-connected NMOS that is no dummy (X3), a
* dummy written over a continuation line (X7), ordinary devices, wiring capacitors and a floating-substrate resistor.
.subckt gf_slice VDD VSS INP INN LO HI RN VBN VBP CLK PD PDB Q
X0 op1 INP xpa_sa VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X1 xpa_sa xpa_sa xpa_sa VSS sg13_lv_nmos ad=0.95p pd=5.38u as=7.2377p ps=92.62u w=5u l=0.2u pre_layout=0
X2 VDD VDD VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=26.578p ps=0.20856m w=4u l=0.5u pre_layout=0
X3 xl_t xl_t VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 op1 VDD VSS rppd l=29u w=0.5u b=0
X5 LO VSS cap_cmim l=25u w=25u
X6 xl_t xl_t xl_t VSS sg13_lv_nmos ad=1.19p pd=7.68u as=0 ps=0 w=3.5u l=0.2u pre_layout=0
X7 xpa_sa xpa_sa xpa_sa VSS sg13_lv_nmos ad=1.7p pd=10.68u
+ as=0 ps=0 w=5u l=0.2u pre_layout=0
X8 xl_t CLK VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 op1 xpa_sa 1.2e-16
Cw1 xl_t VSS 3.4e-16
Rfloat0 net_0_7_23_34 0 1e15
.ends gf_slice
