* latch_block: gf_latch + gf_sr timing at 3 mV (CLK rise to decision, decision to Q, CLK to Q)
* Models, temperature and cells come from signoff ($SIGNOFF_HEADER); the deck loads none itself.
* Decision = the winning latch output (OP for +3 mV, ON for -3 mV) crossing vdd/2; times from 50 % crossings.
* Stimulus: cycle 1 decides -50 mV (Q = 0), cycle 2 +3 mV (Q rises), cycle 3 +50 mV, cycle 4 -3 mV (Q falls).

* --- parameters (vdd and vcm from the corner)
.param rs=5k cin=10f cw=5f tper=4n t0=1n
.param vdm1=-50m vdm2=3m vdm3=50m vdm4=-3m

* --- sources: supply, clock (250 MHz, 50 ps edges), PD low, input behind the preamp's 5 kOhm
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {t0} 50p 50p {tper/2-50p} {tper})
vpd pd 0 0
vdm dm 0 pwl(0 {vdm1} {t0+tper-1n} {vdm1} {t0+tper-0.9n} {vdm2} {t0+2*tper-1n} {vdm2}
+ {t0+2*tper-0.9n} {vdm3} {t0+3*tper-1n} {vdm3} {t0+3*tper-0.9n} {vdm4})
ep inp0 0 vol='vcm + v(dm)/2'
en inn0 0 vol='vcm - v(dm)/2'
rp inp0 inp {rs}
rn inn0 inn {rs}
cp inp 0 {cin}
cn inn 0 {cin}

* --- devices under test, connected as in gf_slice
xl vdd 0 inp inn clk pd op on gf_latch
xs vdd 0 op on pd q gf_sr
cw q 0 {cw}

* --- saved nodes, analysis
.save v(clk) v(op) v(on) v(q)
.options method=gear reltol=1e-4
.tran 2p {t0+3*tper+2n}

* --- measurements: rising decision at cycle 2 (+3 mV), falling at cycle 4 (-3 mV)
.meas tran t_latch_p trig v(clk) val={vdd/2} rise=2 targ v(op) val={vdd/2} rise=2
.meas tran t_clkq_p  trig v(clk) val={vdd/2} rise=2 targ v(q)  val={vdd/2} rise=1
.meas tran t_latch_n trig v(clk) val={vdd/2} rise=4 targ v(on) val={vdd/2} rise=3
.meas tran t_clkq_n  trig v(clk) val={vdd/2} rise=4 targ v(q)  val={vdd/2} fall=1
.meas tran t_sr_p param='t_clkq_p - t_latch_p'
.meas tran t_sr_n param='t_clkq_n - t_latch_n'
.meas tran latch_delay_ns param='max(t_latch_p, t_latch_n)*1e9'
.meas tran sr_delay_ns    param='max(t_sr_p, t_sr_n)*1e9'
.meas tran clk_to_q_ns    param='max(t_clkq_p, t_clkq_n)*1e9'
.end
