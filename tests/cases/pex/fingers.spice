* A test input of layout/pex_merge.py, written for it in the form of Magic's extraction of gf_slice
* (tests/test_pex_merge.py): four fingers of one pair device drawn both ways round, two fingers of a
* device whose outer finger has more drain area, two dummies with as = 0 (the kit's own junction formula)
* and one with extracted areas, a PMOS with all four terminals on VDD, a resistor and wiring capacitors.
.subckt cell VDD VSS A B Y
X0 Y A S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X1 S A Y VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X2 Y A S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X3 S A Y VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X4 S B VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X5 VSS B S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X6 S S S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.5u pre_layout=0
X7 S S S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.5u pre_layout=0
X8 S S S VSS sg13_lv_nmos ad=1.36p pd=8.68u as=4.2p ps=53.96u w=4u l=0.5u pre_layout=0
X9 VDD VDD VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=26.5p ps=208u w=4u l=0.5u pre_layout=0
X10 Y VDD VSS rppd l=29u w=0.5u b=0
Cw0 A Y 3.4e-16
Cw1 S VSS 1.2e-15
.ends cell
