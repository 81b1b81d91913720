* servo_loop: loop gain of gf_bias's VBP servo (Middlebrook voltage injection) and its closed-loop step response
* Models, temperature, vdd and cells come from signoff; the deck loads none itself.
* The loop is broken at gf_bias's 0 V source VLB, between VBP (OTA output with the bench's 0.7 pF: low impedance) and
* the replica load's gate (one 1.5 um^2 gate: high impedance), so voltage injection alone gives the loop gain:
* T = -v(vbp) / v(xb.vbpr), the operating point being the closed loop's. PM = 180 + phase(T) at |T| = 1.
* Step: 2 uA of current stepped into VBP (a load-gate kick) and released; the ringing figure is the largest excursion
* past the final value after the first return, as a fraction of the first peak (0 = no ringing).

* --- parameters
.param tstep=300n tend={tstep+400n} istep=2u

* --- sources: supply, PD low, IREF 50 uA with compliance vdd, the step current into VBP
vdd  vdd 0 {vdd}
vpd  pd  0 0
vpdb pdb 0 {vdd}
biref vdd iref i = 50u*(1-exp(-max(v(vdd)-v(iref),0)/0.05))
istp 0 vbp pulse(0 {istep} {tstep} 100p 100p 200n 1)

* --- device under test and loads: 30 tail gates (2 pF) on VBN, 30 load gates (0.7 pF) on VBP
xb vdd 0 iref pd pdb vbn vbp gf_bias
cvbn vbn 0 2p
cvbp vbp 0 0.7p

* --- saved nodes
.save v(vbp) v(xb.vbpr) v(vbn)
.options method=gear reltol=1e-4

.control
* loop gain: AC injection in the loop-break source
alter @v.xb.vlb[acmag] = 1
ac dec 40 10 10g
let tl = -v(vbp)/v(xb.vbpr)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
let g0 = tmag[0]
meas ac fugf when tmag=0 fall=1
meas ac phu find tph at=fugf
let pm = 180 + phu
* phase near the DC value is 0 (negative feedback); unwrap guard: report the phase at 10 Hz too
let ph0 = tph[0]
let ugf_mhz = fugf/1e6
echo "servo_loop.dc_gain_db = $&g0"
echo "servo_loop.ugf_mhz = $&ugf_mhz"
echo "servo_loop.pm_deg = $&pm"
echo "servo_loop.phase_dc_deg = $&ph0"
meas ac f180 when tph=-180 fall=1
meas ac gm180 find tmag at=f180
let gmarg = -gm180
echo "servo_loop.gain_margin_db = $&gmarg"
* step response: injection off
alter @v.xb.vlb[acmag] = 0
tran 20p 700n 0 100p
let np = length(time)
let vf = v(vbp)[np-1]
meas tran v0 avg v(vbp) from=250n to=299n
meas tran vpk max v(vbp) from=300n to=500n
meas tran vend avg v(vbp) from=480n to=499n
* after the peak the response must return monotonically towards vend: largest excursion below vend
meas tran tpk when v(vbp)=vpk
meas tran vmin min v(vbp) from=tpk to=499n
let ring = (vend - vmin)/(vpk - vend)
let ring_pct = 100*ring
let dvpk_mv = 1000*(vpk - v0)
* settling of the release (falling step) to 1 % of the kick
meas tran vpk2 min v(vbp) from=500n to=700n
let band = 0.01*(vpk - v0)
let after = time gt 500.1n
let out = (abs(v(vbp)-vf) gt band) * after
let tset = (vecmax(out*time) - 500.1n)*1e9
echo "servo_loop.step_peak_mv = $&dvpk_mv"
echo "servo_loop.step_ring_pct = $&ring_pct"
echo "servo_loop.step_settle_ns = $&tset"
.endc
.end
