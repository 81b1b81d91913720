* clkbuf: gf_clkbuf alone into the core's loads (clkbuf_delay row; signoff/gf_clkbuf.toml)
* CLKI drives what the fifteen slices put on it: fifteen gf_latch instances (their CLK gates: M0 4 um NMOS, M7 to
* M10 3 um PMOS a latch; inputs at vcm +- 5 mV, so every latch decides every cycle as in the core) and the drawn
* slice's own CLK wiring, 9.49 fF a slice (Magic's extraction of layout/gf_slice.py, build/layout/magic/gf_slice.spice
* at commit 661ffd9: 142 fF for fifteen), plus the core's top-level wiring on CLKI,
* 100 fF: the spine's Metal5 strap and its ties (99.8 fF in build/layout/gf_core_pex.spice, layout/gf_core.py with the
* strap; 60 fF were estimated before the core was drawn).
* PDB drives about 1 pF and PDI about 0.3 pF (ip/gf_clkbuf.spice's header): ideal capacitors here, plus the core's
* 60 fF wire on each. CLK 250 MHz, 0 to vdd, 50 ps edges (edge m crosses vdd/2 at tclk0 + m x 4 ns); PD high at
* the start (CLKI held low), falling 1 ns before edge 1; edges 1 to 4 run.
* Prints delay_ns, the worse of CLK rising (50 %) to CLKI rising (50 %) and CLK falling to CLKI falling at edge 3
* (tr_ps and tf_ps, each in ps), and pdb_rise_ns, PD falling (50 %) to PDB rising through 90 % of vdd (a datasheet
* figure, not a row), with pdi_fall_ns (PD falling to PDI falling through 10 %).
.param tclk0 = 3n
.param tpdf = {tclk0 - 1n}
.param tstop = {tclk0 + 4*4n}

VVDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {tclk0 - 25p} 50p 50p 1.95n 4n)
VPD  PD  0 PWL(0 {vdd} {tpdf - 25p} {vdd} {tpdf + 25p} 0)
XCB  VDD 0 CLK PD CLKI PDI PDB gf_clkbuf

* ---- the core's loads
.include $ROOT/ip/gf_latch.spice
VLP LIP 0 {vcm + 0.005}
VLN LIN 0 {vcm - 0.005}
XL1  VDD 0 LIP LIN CLKI PDI OP1  ON1  gf_latch
XL2  VDD 0 LIN LIP CLKI PDI OP2  ON2  gf_latch
XL3  VDD 0 LIP LIN CLKI PDI OP3  ON3  gf_latch
XL4  VDD 0 LIN LIP CLKI PDI OP4  ON4  gf_latch
XL5  VDD 0 LIP LIN CLKI PDI OP5  ON5  gf_latch
XL6  VDD 0 LIN LIP CLKI PDI OP6  ON6  gf_latch
XL7  VDD 0 LIP LIN CLKI PDI OP7  ON7  gf_latch
XL8  VDD 0 LIN LIP CLKI PDI OP8  ON8  gf_latch
XL9  VDD 0 LIP LIN CLKI PDI OP9  ON9  gf_latch
XL10 VDD 0 LIN LIP CLKI PDI OP10 ON10 gf_latch
XL11 VDD 0 LIP LIN CLKI PDI OP11 ON11 gf_latch
XL12 VDD 0 LIN LIP CLKI PDI OP12 ON12 gf_latch
XL13 VDD 0 LIP LIN CLKI PDI OP13 ON13 gf_latch
XL14 VDD 0 LIN LIP CLKI PDI OP14 ON14 gf_latch
XL15 VDD 0 LIP LIN CLKI PDI OP15 ON15 gf_latch
XCWSL   CLKI 0 cparasitic c=142f
XCWCLKI CLKI 0 cparasitic c=100f
CPDB PDB 0 1p
CPDI PDI 0 0.3p
XCWPDB  PDB  0 cparasitic c=60f
XCWPDI  PDI  0 cparasitic c=60f

.options method=gear
.save v(VDD) v(CLK) v(PD) v(CLKI) v(PDB) v(PDI)
.tran 1p {tstop} 0 5p
.control
run
let vh = v(VDD)[0] / 2
let v90 = 0.9 * v(VDD)[0]
let v10 = 0.1 * v(VDD)[0]
meas tran tr_s TRIG v(CLK) VAL=$&vh RISE=3 TARG v(CLKI) VAL=$&vh RISE=3
meas tran tf_s TRIG v(CLK) VAL=$&vh FALL=3 TARG v(CLKI) VAL=$&vh FALL=3
meas tran tpdb_s TRIG v(PD) VAL=$&vh FALL=1 TARG v(PDB) VAL=$&v90 RISE=1
meas tran tpdi_s TRIG v(PD) VAL=$&vh FALL=1 TARG v(PDI) VAL=$&v10 FALL=1
* CLKI held low in PD: its highest value while PD is high (the first 1.9 ns)
meas tran clki_pd MAX v(CLKI) from=0 to=1.9n
let tr = tr_s * 1e12
let tf = tf_s * 1e12
let dly = tr_s * 1e9
if tf_s gt tr_s
  let dly = tf_s * 1e9
end
let t_pdb = tpdb_s * 1e9
let t_pdi = tpdi_s * 1e9
echo "tr_ps = $&tr"
echo "tf_ps = $&tf"
echo "delay_ns = $&dly"
echo "pdb_rise_ns = $&t_pdb"
echo "pdi_fall_ns = $&t_pdi"
echo "clki_pd_v = $&clki_pd"
.endc
.end
