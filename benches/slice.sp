* slice: the drawn, extracted gf_slice at the tap voltages of comparators 1, 8 and 15 (slice_decide row; signoff/gf_slice.toml)
* Fifteen gf_slice instances, as in gf_core, with the core's gf_bias (IREF 50 uA from a source that cannot rise above
* VDD, as in benches/gf_fixture.inc), gf_clkbuf and the core's wire loads on the shared lines: the bias servo and
* the clock buffer see the load they were sized for (with three slices alone the draft servo of gf_bias wandered).
* Taps from ideal sources: tap j = vrefn + j x 25 mV; slice k has LO = tap 8+k, HI = tap 9+k, RN = tap 24-k, and
* its threshold is Vd = (k - 8) x 50 mV (Q = 1 above it). Slices 1, 8 and 15 are judged: each has its own input,
* INP = vcm + Vd/2 and INN = vcm - Vd/2 behind 100 ohm a leg, with Vd stepping between threshold + 25 mV and
* threshold - 25 mV (0.5 LSB either side) every cycle, 1 ns after each rising edge; the other twelve share a
* still input at Vd = 0. CLK 250 MHz, 50 ps edges (edge m crosses vdd/2 at tclk0 + m x 4 ns); PD high at the start
* (latches and SR parked), falling 50 ps before edge 1. The 16 conversions are edges 6 to 21 (edge 6 is 20 ns after PD falls: the bias
* has settled, bias_start rows <= 20 ns, 14.9 ns at worst); Q is read 0.1 ns before the next rising edge. No seed: signoff runs the samples.
* Prints decision_errors (wrong Q of slices 1, 8 and 15 over the 48 decisions) and, per judged slice k, the preamp's
* differential output at the sampling edge (mean of the two steps, pa_out_k_mv: its offset at the threshold, which
* mismatch moves, NR4), its step (pa_step_k_mv: gain x 50 mV) and the CLKI-to-Q delay of the last rising Q
* (tcq_k_ps); gain_sampled_min is the least of the three steps over 50 mV: the preamp's gain at the sampling instant
* with the previous cycle's opposite decision in its past (the project's row preamp_gain_sampled >= 3).
.param iref = 50u
.param tclk0 = 1.025n
.param tpdf = {tclk0 + 4n - 50p}
.param tstop = {tclk0 + 22*4n}
.param thr1 = {(1 - 8) * 0.05}
.param thr8 = {(8 - 8) * 0.05}
.param thr15 = {(15 - 8) * 0.05}

* ---- supplies, reference current, taps
VVDD   VDD   0 {vdd}
VIRS   IRS   0 {vdd}
BIREF  IRS IREF I = {iref} * (1 - exp(-max(v(IRS) - v(IREF), 0) / 0.05))
VT9    TAP9   0 {vrefn + 9 * 0.025}
VT10   TAP10  0 {vrefn + 10 * 0.025}
VT11   TAP11  0 {vrefn + 11 * 0.025}
VT12   TAP12  0 {vrefn + 12 * 0.025}
VT13   TAP13  0 {vrefn + 13 * 0.025}
VT14   TAP14  0 {vrefn + 14 * 0.025}
VT15   TAP15  0 {vrefn + 15 * 0.025}
VT16   TAP16  0 {vrefn + 16 * 0.025}
VT17   TAP17  0 {vrefn + 17 * 0.025}
VT18   TAP18  0 {vrefn + 18 * 0.025}
VT19   TAP19  0 {vrefn + 19 * 0.025}
VT20   TAP20  0 {vrefn + 20 * 0.025}
VT21   TAP21  0 {vrefn + 21 * 0.025}
VT22   TAP22  0 {vrefn + 22 * 0.025}
VT23   TAP23  0 {vrefn + 23 * 0.025}
VT24   TAP24  0 {vrefn + 24 * 0.025}

* ---- clock, power-down, bias and clock buffer as in gf_core
VCLK CLK 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
VPD  PD  0 PWL(0 {vdd} {tpdf - 25p} {vdd} {tpdf + 25p} 0)
XBI  VDD 0 IREF PDI PDB VBN VBP VBP gf_bias
XCB  VDD 0 CLK PD CLKI PDI PDB gf_clkbuf
* wire loads on the shared lines, 60 fF each, as ip/gf_core.spice estimated them before the core was drawn (the drawn
* core's top level holds 1.8 to 35 fF on them: build/layout/gf_core_pex.spice at commit 5409d6e)
XCWCLKI CLKI 0 cparasitic c=60f
XCWVBN  VBN  0 cparasitic c=60f
XCWVBP  VBP  0 cparasitic c=60f
XCWPDB  PDB  0 cparasitic c=60f
XCWPDI  PDI  0 cparasitic c=60f

* ---- input pattern: +1 at even edges, -1 at odd edges (changes 1 ns after each rising edge)
VPAT DPAT 0 PULSE(1 -1 {tclk0 + 1n} 50p 50p {4n - 50p} 8n)
BINP1  INPS1  0 V = {vcm} + ({thr1} + 0.025 * v(DPAT)) / 2
BINN1  INNS1  0 V = {vcm} - ({thr1} + 0.025 * v(DPAT)) / 2
BINP8  INPS8  0 V = {vcm} + ({thr8} + 0.025 * v(DPAT)) / 2
BINN8  INNS8  0 V = {vcm} - ({thr8} + 0.025 * v(DPAT)) / 2
BINP15 INPS15 0 V = {vcm} + ({thr15} + 0.025 * v(DPAT)) / 2
BINN15 INNS15 0 V = {vcm} - ({thr15} + 0.025 * v(DPAT)) / 2
RSP1  INPS1  INP1  100
RSN1  INNS1  INN1  100
RSP8  INPS8  INP8  100
RSN8  INNS8  INN8  100
RSP15 INPS15 INP15 100
RSN15 INNS15 INN15 100
VINP0 INPS0 0 {vcm}
VINN0 INNS0 0 {vcm}
RSP0  INPS0  INP0  100
RSN0  INNS0  INN0  100

* ---- the slices: VDD VSS INP INN LO HI RN VBN VBP CLK PD PDB Q
XS1   VDD 0 INP1  INN1  TAP9   TAP10  TAP23  VBN VBP CLKI PDI PDB Q1 gf_slice
XS2   VDD 0 INP0  INN0  TAP10  TAP11  TAP22  VBN VBP CLKI PDI PDB Q2 gf_slice
XS3   VDD 0 INP0  INN0  TAP11  TAP12  TAP21  VBN VBP CLKI PDI PDB Q3 gf_slice
XS4   VDD 0 INP0  INN0  TAP12  TAP13  TAP20  VBN VBP CLKI PDI PDB Q4 gf_slice
XS5   VDD 0 INP0  INN0  TAP13  TAP14  TAP19  VBN VBP CLKI PDI PDB Q5 gf_slice
XS6   VDD 0 INP0  INN0  TAP14  TAP15  TAP18  VBN VBP CLKI PDI PDB Q6 gf_slice
XS7   VDD 0 INP0  INN0  TAP15  TAP16  TAP17  VBN VBP CLKI PDI PDB Q7 gf_slice
XS8   VDD 0 INP8  INN8  TAP16  TAP17  TAP16  VBN VBP CLKI PDI PDB Q8 gf_slice
XS9   VDD 0 INP0  INN0  TAP17  TAP18  TAP15  VBN VBP CLKI PDI PDB Q9 gf_slice
XS10  VDD 0 INP0  INN0  TAP18  TAP19  TAP14  VBN VBP CLKI PDI PDB Q10 gf_slice
XS11  VDD 0 INP0  INN0  TAP19  TAP20  TAP13  VBN VBP CLKI PDI PDB Q11 gf_slice
XS12  VDD 0 INP0  INN0  TAP20  TAP21  TAP12  VBN VBP CLKI PDI PDB Q12 gf_slice
XS13  VDD 0 INP0  INN0  TAP21  TAP22  TAP11  VBN VBP CLKI PDI PDB Q13 gf_slice
XS14  VDD 0 INP0  INN0  TAP22  TAP23  TAP10  VBN VBP CLKI PDI PDB Q14 gf_slice
XS15  VDD 0 INP15 INN15 TAP23  TAP24  TAP9   VBN VBP CLKI PDI PDB Q15 gf_slice
* the core's Q load: the back end's input bridge and about 5 fF of wire
CQ1 Q1 0 5f
CQ2 Q2 0 5f
CQ3 Q3 0 5f
CQ4 Q4 0 5f
CQ5 Q5 0 5f
CQ6 Q6 0 5f
CQ7 Q7 0 5f
CQ8 Q8 0 5f
CQ9 Q9 0 5f
CQ10 Q10 0 5f
CQ11 Q11 0 5f
CQ12 Q12 0 5f
CQ13 Q13 0 5f
CQ14 Q14 0 5f
CQ15 Q15 0 5f

.options method=gear
.save v(VDD) v(CLK) v(CLKI) v(DPAT) v(Q1) v(Q8) v(Q15) v(xs1.op1) v(xs1.on1) v(xs8.op1) v(xs8.on1) v(xs15.op1) v(xs15.on1)
.tran 10p {tstop} 0 50p
.control
run
let dd1 = v(xs1.op1) - v(xs1.on1)
let dd8 = v(xs8.op1) - v(xs8.on1)
let dd15 = v(xs15.op1) - v(xs15.on1)
let errs = 0
let n = 0
let qexp = 0
let h = v(VDD)[0] / 2
let pp1 = 0
let pm1 = 0
let pp8 = 0
let pm8 = 0
let pp15 = 0
let pm15 = 0
while n < 16
  let m = n + 6
  let ts = 1.025e-9 + m * 4e-9
  let tq = ts + 3.9e-9
  let qexp = 1 - qexp
  meas tran qa find v(Q1) at=$&tq
  meas tran qb find v(Q8) at=$&tq
  meas tran qc find v(Q15) at=$&tq
  meas tran da find dd1 at=$&ts
  meas tran db find dd8 at=$&ts
  meas tran dc find dd15 at=$&ts
  let ea = (qa gt h) ne qexp
  let eb = (qb gt h) ne qexp
  let ec = (qc gt h) ne qexp
  let errs = errs + ea + eb + ec
  if qexp = 1
    let pp1 = pp1 + da
    let pp8 = pp8 + db
    let pp15 = pp15 + dc
  else
    let pm1 = pm1 + da
    let pm8 = pm8 + db
    let pm15 = pm15 + dc
  end
  let n = n + 1
end
* differential output at the sampling edge: offset at the threshold (mean of the steps) and the step (mV)
let o1 = 1000 * (pp1 + pm1) / 16
let o8 = 1000 * (pp8 + pm8) / 16
let o15 = 1000 * (pp15 + pm15) / 16
let s1 = 1000 * (pp1 - pm1) / 8
let s8 = 1000 * (pp8 - pm8) / 8
let s15 = 1000 * (pp15 - pm15) / 8
* CLK-to-Q of the last rising Q (edge 20, Vd above the threshold), from the slice's own clock (CLKI, the clock
* buffer's output) crossing vdd/2
let tlast = 1.025e-9 + 19.5 * 4e-9
meas tran tck when v(CLKI)=$&h rise=1 td=$&tlast
meas tran qr1 when v(Q1)=$&h rise=1 td=$&tlast
meas tran qr8 when v(Q8)=$&h rise=1 td=$&tlast
meas tran qr15 when v(Q15)=$&h rise=1 td=$&tlast
let c1 = (qr1 - tck) * 1e12
let c8 = (qr8 - tck) * 1e12
let c15 = (qr15 - tck) * 1e12
echo "decision_errors = $&errs"
echo "pa_out_1_mv = $&o1"
echo "pa_out_8_mv = $&o8"
echo "pa_out_15_mv = $&o15"
echo "pa_step_1_mv = $&s1"
echo "pa_step_8_mv = $&s8"
echo "pa_step_15_mv = $&s15"
echo "tcq_1_ps = $&c1"
echo "tcq_8_ps = $&c8"
echo "tcq_15_ps = $&c15"
* least gain at the sampling instant of the three judged preamps: step over the 50 mV input step
let gsm = s1
if s8 < gsm
  let gsm = s8
end
if s15 < gsm
  let gsm = s15
end
let gsm = gsm / 50
echo "gain_sampled_min = $&gsm"
.endc
.end
