* ramp: 200-cycle full-scale ramp through the whole converter at 250 MS/s, back end in d_cosim (codes row; benches.md, ramp)
* PD falls 50 ps before rising edge 1 (edge m crosses vdd/2 at tclk0 + m x 4 ns, with tclk0 = 1 ns + 25 ps);
* READY rises after edge 24 and flags D from sample 22 on (D is registered on the falling edge after the
* sample's one, and read just before the next falling edge). The ramp of Vd runs from -0.4 V at edge 22 to
* +0.4 V at edge 221 (200 samples, 4.02 mV apart), flat outside. IREF stays on throughout (second review of the plan, case 1).
* Prints (benches/sample_codes.py, run by signoff as this bench's post): ramp.codes_seen, ramp.t1 .. t15 (V),
* ramp.dnl_max_lsb, ramp.inl_max_lsb, ramp.offset_lsb, ramp.gain_error_pct, ramp.conversions.
.param iref = 50u
.param tclk0 = 1.025n
.param tpdf = {tclk0 + 4n - 50p}
.param tr0 = {tclk0 + 22*4n}
.param tr1 = {tclk0 + 221*4n}
.param tstop = {tclk0 + 224*4n}
.model gf_backend_lib d_cosim simulation="$ROOT/build/rtl/gf_backend_cosim.so" delay=10p
.include $ROOT/benches/gf_backend.inc
.include $ROOT/benches/gf_fixture.inc
VCLK CLK 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
VPD  PD  0 PWL(0 {vdd} {tpdf - 25p} {vdd} {tpdf + 25p} 0)
VINP INPS 0 PWL(0 {vcm - 0.2} {tr0} {vcm - 0.2} {tr1} {vcm + 0.2})
VINN INNS 0 PWL(0 {vcm + 0.2} {tr0} {vcm + 0.2} {tr1} {vcm - 0.2})
.options method=gear
.save v(CLK) v(INP) v(INN) v(D0) v(D1) v(D2) v(D3) v(READY)
.tran 5p {tstop} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(CLK) v(INP) v(INN) v(D3) v(D2) v(D1) v(D0) v(READY)
.endc
.end
