* thresholds pass @PASS@: one staircase of DC Vd through the whole core, clocked at 250 MS/s (thresholds bench; benches.md)
* Template filled in by benches/thresholds.py, one deck a pass; its at-sign fields are replaced, nothing else.
* The run starts from an operating point with PD low and CLK low (latches in reset, taps at their final
* values), runs one warm-up cycle and then @NCYC@ cycles. Cycle j holds a DC Vd = v(INP) - v(INN) at one
* comparator's current estimate; Vd steps 0.3 ns after each falling edge (50 ps ramps), about 1.7 ns before
* the rising edge that samples it. Every Tk (the SR output, held for the whole cycle) is read 50 ps before
* the next rising edge begins: Tk high means Vd > T_k. Rising edge j begins at 1 ns + j x 4 ns (j = 0: warm-up).

* ---- includes: corner header (models, .temp, seed, vdd vrefp vrefn vcm), the cells (the extracted gf_slice, gf_bias,
* gf_clkbuf, gf_ladder_lo, gf_ladder_hi) from the sign-off tool, and the core ----
.include @HEADER@
.include @NETLIST@

* ---- parameters ----
.param iref = 50u

* ---- fixture: as benches/gf_fixture.inc without the back end ----
VVDD   VDD   0 {vdd}
VVREFP VREFP 0 {vrefp}
VVREFN VREFN 0 {vrefn}
VIRS   IRS   0 {vdd}
BIREF  IRS IREF I = {iref} * (1 - exp(-max(v(IRS) - v(IREF), 0) / 0.05))
* 200 ohm differential source: 100 ohm in each leg.
RSP INPS INP 100
RSN INNS INN 100
XCORE VDD 0 INP INN VREFP VREFN IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 gf_core

* ---- sources: clock from the start, PD low throughout, input staircase about vcm ----
VCLK CLK 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
VPD  PD  0 0
VCM  CM  0 {vcm}
* INPS = vcm + Vd/2 and INNS = vcm - Vd/2: the same PWL of Vd/2 in both legs, the second source reversed.
VINP INPS CM PWL(@PWL@)
VINN CM INNS PWL(@PWL@)

* ---- saved: the thermometer and the input pins only ----
.save v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(T7) v(T8) v(T9) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15) v(INP) v(INN)

* ---- analysis ----
.options method=gear
.tran 5p @TSTOP@ 0 @TMAX@

* ---- measurements: q<j>_<k> = v(Tk) read before rising edge j+1; vp<j>, vn<j> = input pins as edge j begins ----
@MEAS@
.end
