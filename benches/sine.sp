* sine: a coherent sine through the whole converter at 250 MS/s, back end in d_cosim (power row; benches.md, sine)
* fin = 63/128 x 250 MHz = 123.046875 MHz (coherent over 128 conversions; 123.0 MHz would not be), -0.5 dBFS:
* 0.3776 V peak differential, from the 200 ohm source (100 ohm a leg), common mode vcm. PD falls 50 ps before
* rising edge 1 (edge m crosses vdd/2 at tclk0 + m x 4 ns); READY rises after edge 24 and flags D from sample 22
* on; the record is the 128 conversions sampled on edges 22 .. 149, and the deck runs 160 cycles.
* Prints (bare names; signoff adds "sine."): analog_power_mw (vdd x mean of I(VDD) + I(VREFP) + I(IREF's supply)
* from edge 22 to edge 150); by the post step (python3 -m measure.conversions sine): sndr_db and enob_tran_bits
* (transistors, 128 points), and the codes against the ideal quantiser of Vd at each sampling edge: code_off (of
* 128), code_off_max (largest |code - ideal|), code_off_toward_previous (of those off, how many moved toward the
* previous conversion's code); at tt, backend_power_mw and total_power_mw = analog_power_mw + backend_power_mw,
* the routed back end's OpenROAD power at typical and 250 MHz (build/flow/reports/power_typ.txt, made by `make flow`;
* the post step fails without it).
.param iref = 50u
.param tclk0 = 1.025n
.param tpdf = {tclk0 + 4n - 50p}
.param ain = {0.4 * pwr(10, -0.5/20) / 2}
.param fin = {63/128 * 250e6}
.param tstop = {tclk0 + 160*4n}
.model gf_backend_lib d_cosim simulation="$ROOT/build/rtl/gf_backend_cosim.so" delay=10p
.include $ROOT/benches/gf_backend.inc
.include $ROOT/benches/gf_fixture.inc
VCLK CLK 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
VPD  PD  0 PWL(0 {vdd} {tpdf - 25p} {vdd} {tpdf + 25p} 0)
VINP INPS 0 SIN({vcm} {ain} {fin} 0 0 0)
VINN INNS 0 SIN({vcm} {ain} {fin} 0 0 180)
.options method=gear
.save v(VDD) v(CLK) v(INP) v(INN) v(D0) v(D1) v(D2) v(D3) v(READY) i(VVDD) i(VVREFP) i(VIRS)
.tran 5p {tstop} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
* record window: edge 22 to edge 150 (tclk0 = 1.025 ns, 4 ns a cycle)
let itot = -i(VVDD) - i(VVREFP) - i(VIRS)
meas tran i_tot avg itot from=89.025n to=601.025n
meas tran v_dd avg v(VDD) from=89.025n to=601.025n
let p_mw = v_dd * i_tot * 1e3
echo "analog_power_mw = $&p_mw"
wrdata sine.txt v(CLK) v(INP) v(INN) v(D3) v(D2) v(D1) v(D0) v(READY)
.endc
.end
