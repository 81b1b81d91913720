* servo_loop: stability of gf_bias's VBP servo (loop gain through the bench's 0 V source VLB) and its step response
* Models, temperature, vdd and cells come from signoff; the deck loads none itself and sets no seed.
* Loads as gf_core puts them on the bias lines: fifteen gf_preamp (30 tails on VBN, 30 PMOS load gates on VBP, whose
* drains swing with VBP), outputs loaded as in gf_slice (latch about 30 fF and a 3 fF wire), the drawn core's wiring on VBN and VBP.
* IREF = 50 uA from a source that cannot rise above VDD, as in every bench. PD low.
* Loop gain: voltage injection (Middlebrook) in VLB, the bench's source between VBP (the OTA's output with the 30 load gates,
*   about 1.9 pF with their Miller part: the low-impedance side) and gf_bias's port VBPR, the replica load's gate (16/0.5, about 40 fF with its Miller
*   part: the high-impedance side); T = -v(vbp)/v(vbpr) at the closed loop's operating point. The impedance ratio
*   (about 2 %) is the method's error on |T| near the crossover. PM = 180 + phase(T) where |T| falls through 1;
*   gain margin = -|T| in dB at the first point past -180 degrees of phase (none below 10 GHz: printed as 99).
*   Two load states: (a) every preamp at its own threshold (the most Miller capacitance on VBP), (b) the shared input
*   at Vd = 0, fourteen preamps saturated; pm_deg is the lower PM, ugf_mhz the higher crossover of the two.
* Step (state a): 5 uA drawn from VBP for 300 ns, then released (a kick of the 30 load gates); figures: the first
*   excursion (mV), overshoot past the final value as % of the step, and the time to stay within 1 % of the step after
*   the release.
* Figures: pm_deg (row servo_pm), ugf_mhz, gm_db; pm_, ugf_ and dc_gain_ of each state (_a, _b); step_mv,
*   step_overshoot_pct, step_settle_ns; vbp_v, rout_ref_mv.

* --- parameters
.param iref=50u tstep=200n tlen=300n istep=5u

* --- sources: supply, PD low, IREF, input-state selector, the step current out of VBP
vdd  vdd 0 {vdd}
virs irs 0 {vdd}
vpd  pd  0 0
vpdb pdb 0 {vdd}
biref irs iref i = {iref}*(1-exp(-max(v(irs)-v(iref),0)/0.05))
vsel sel 0 1
istp vbp 0 pulse(0 {istep} {tstep} 100p 100p {tlen} 1)

* --- device under test and the drawn core's wiring on the bias lines: 320 fF on VBN and 225 fF on VBP, the bus lines of
*     fifteen slices (19.3 and 13.0 fF a slice) and the top level's own (30.1 and 27.6 fF), summed from the extracted
*     core's netlist (build/layout/gf_core_pex.spice, layout/core_pex.py, at commit 5409d6e); 60 fF each before the
*     core was drawn
xb vdd 0 iref pd pdb vbn vbp vbpr gf_bias
* the loop-break source: gf_core joins gf_bias's VBPR (its replica load's gate) to VBP; here a 0 V source joins them
vlb vbpr vbp 0
* gf_bias as the extracted core holds it: Magic's extraction of its layout, a build product of `make layout`
* (build/layout/gf_core_pex.spice takes the same file); signoff lists only gf_core, which this deck does not use
.include $ROOT/build/layout/magic_core/bias/gf_bias.spice
xcwn vbn 0 cparasitic c=320f
xcwp vbp 0 cparasitic c=225f
vddp vddp 0 {vdd}

* --- the fifteen preamps, references from the ladder's taps; inputs: sel = 1 puts comparator k at its own threshold
*     (Vd = (k - 8) x 50 mV), sel = 0 gives all the shared input Vd = 0 (comparators 1..7 and 9..15 saturated)
.param tap0={vrefn} du={(vrefp-vrefn)/32}
* the preamp's schematic as the load model (gf_preamp is not a listed cell: it is part of the drawn gf_slice)
.include $ROOT/ip/gf_preamp.spice
.subckt pload vddp vbn vbp pd pdb inp inn rp rn
xp vddp 0 inp inn rp rn vbn vbp pd pdb op on gf_preamp
cop op 0 30f
con on 0 30f
xwp op 0 cparasitic c=3f
xwn on 0 cparasitic c=3f
.ends pload
bi1 i1 0 v = {vcm} - 7*0.025*v(sel)
bj1 j1 0 v = {vcm} + 7*0.025*v(sel)
vr1  r1  0 {tap0+9*du}
vs1  s1  0 {tap0+23*du}
xl1  vddp vbn vbp pd pdb i1 j1 r1 s1 pload
bi2 i2 0 v = {vcm} - 6*0.025*v(sel)
bj2 j2 0 v = {vcm} + 6*0.025*v(sel)
vr2  r2  0 {tap0+10*du}
vs2  s2  0 {tap0+22*du}
xl2  vddp vbn vbp pd pdb i2 j2 r2 s2 pload
bi3 i3 0 v = {vcm} - 5*0.025*v(sel)
bj3 j3 0 v = {vcm} + 5*0.025*v(sel)
vr3  r3  0 {tap0+11*du}
vs3  s3  0 {tap0+21*du}
xl3  vddp vbn vbp pd pdb i3 j3 r3 s3 pload
bi4 i4 0 v = {vcm} - 4*0.025*v(sel)
bj4 j4 0 v = {vcm} + 4*0.025*v(sel)
vr4  r4  0 {tap0+12*du}
vs4  s4  0 {tap0+20*du}
xl4  vddp vbn vbp pd pdb i4 j4 r4 s4 pload
bi5 i5 0 v = {vcm} - 3*0.025*v(sel)
bj5 j5 0 v = {vcm} + 3*0.025*v(sel)
vr5  r5  0 {tap0+13*du}
vs5  s5  0 {tap0+19*du}
xl5  vddp vbn vbp pd pdb i5 j5 r5 s5 pload
bi6 i6 0 v = {vcm} - 2*0.025*v(sel)
bj6 j6 0 v = {vcm} + 2*0.025*v(sel)
vr6  r6  0 {tap0+14*du}
vs6  s6  0 {tap0+18*du}
xl6  vddp vbn vbp pd pdb i6 j6 r6 s6 pload
bi7 i7 0 v = {vcm} - 1*0.025*v(sel)
bj7 j7 0 v = {vcm} + 1*0.025*v(sel)
vr7  r7  0 {tap0+15*du}
vs7  s7  0 {tap0+17*du}
xl7  vddp vbn vbp pd pdb i7 j7 r7 s7 pload
bi8 i8 0 v = {vcm}
bj8 j8 0 v = {vcm}
vr8  r8  0 {tap0+16*du}
vs8  s8  0 {tap0+16*du}
xl8  vddp vbn vbp pd pdb i8 j8 r8 s8 pload
bi9 i9 0 v = {vcm} + 1*0.025*v(sel)
bj9 j9 0 v = {vcm} - 1*0.025*v(sel)
vr9  r9  0 {tap0+17*du}
vs9  s9  0 {tap0+15*du}
xl9  vddp vbn vbp pd pdb i9 j9 r9 s9 pload
bi10 i10 0 v = {vcm} + 2*0.025*v(sel)
bj10 j10 0 v = {vcm} - 2*0.025*v(sel)
vr10 r10 0 {tap0+18*du}
vs10 s10 0 {tap0+14*du}
xl10 vddp vbn vbp pd pdb i10 j10 r10 s10 pload
bi11 i11 0 v = {vcm} + 3*0.025*v(sel)
bj11 j11 0 v = {vcm} - 3*0.025*v(sel)
vr11 r11 0 {tap0+19*du}
vs11 s11 0 {tap0+13*du}
xl11 vddp vbn vbp pd pdb i11 j11 r11 s11 pload
bi12 i12 0 v = {vcm} + 4*0.025*v(sel)
bj12 j12 0 v = {vcm} - 4*0.025*v(sel)
vr12 r12 0 {tap0+20*du}
vs12 s12 0 {tap0+12*du}
xl12 vddp vbn vbp pd pdb i12 j12 r12 s12 pload
bi13 i13 0 v = {vcm} + 5*0.025*v(sel)
bj13 j13 0 v = {vcm} - 5*0.025*v(sel)
vr13 r13 0 {tap0+21*du}
vs13 s13 0 {tap0+11*du}
xl13 vddp vbn vbp pd pdb i13 j13 r13 s13 pload
bi14 i14 0 v = {vcm} + 6*0.025*v(sel)
bj14 j14 0 v = {vcm} - 6*0.025*v(sel)
vr14 r14 0 {tap0+22*du}
vs14 s14 0 {tap0+10*du}
xl14 vddp vbn vbp pd pdb i14 j14 r14 s14 pload
bi15 i15 0 v = {vcm} + 7*0.025*v(sel)
bj15 j15 0 v = {vcm} - 7*0.025*v(sel)
vr15 r15 0 {tap0+23*du}
vs15 s15 0 {tap0+9*du}
xl15 vddp vbn vbp pd pdb i15 j15 r15 s15 pload

* --- saved nodes
.save v(vbp) v(vbpr) v(xb.rout) v(xb.ref) v(vbn)
.options method=gear reltol=1e-4

.control
* Each analysis opens a new plot: its figures are kept as variables (set) and collected at the end.
* ---- operating point, state (a): preamps at their own thresholds
op
let vbpa = v(vbp)
let srva = (v(xb.rout) - v(xb.ref)) * 1000
set vbpa = "$&vbpa"
set srva = "$&srva"
* ---- loop gain, state (a)
alter @vlb[acmag] = 1
ac dec 50 1k 10g
let tl = -v(vbp)/v(vbpr)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
let dca = tmag[0]
meas ac fua when tmag=0 fall=1
meas ac phua find tph at=fua
let pma = 180 + phua
* gain margin: -|T| at the first frequency point past -180 degrees (none within 10 GHz: 99)
let gma = 99
let n = length(tph)
let k = 0
while k lt n
  if tph[k] lt -180
    let gma = -tmag[k]
    let k = n
  end
  let k = k + 1
end
set dca = "$&dca"
set fua = "$&fua"
set pma = "$&pma"
set gma = "$&gma"
* ---- loop gain, state (b): shared input at Vd = 0
alter vsel dc = 0
ac dec 50 1k 10g
let tl = -v(vbp)/v(vbpr)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
let dcb = tmag[0]
meas ac fub when tmag=0 fall=1
meas ac phub find tph at=fub
let pmb = 180 + phub
* gain margin: -|T| at the first frequency point past -180 degrees (none within 10 GHz: 99)
let gmb = 99
let n = length(tph)
let k = 0
while k lt n
  if tph[k] lt -180
    let gmb = -tmag[k]
    let k = n
  end
  let k = k + 1
end
set dcb = "$&dcb"
set fub = "$&fub"
set pmb = "$&pmb"
set gmb = "$&gmb"
* ---- step response, state (a): 5 uA out of VBP from 200 to 500 ns (tstep, tlen); TMAX 50 ps
alter vsel dc = 1
alter @vlb[acmag] = 0
tran 10p 800n 0 50p
meas tran v0 avg v(vbp) from=150n to=200n
meas tran vlo min v(vbp) from=200n to=500n
meas tran vset avg v(vbp) from=480n to=500n
meas tran vend avg v(vbp) from=750n to=800n
meas tran vhi max v(vbp) from=500n to=800n
let dstep = v0 - vset
let step_mv = (v0 - vlo) * 1000
let ov1 = (vset - vlo) / dstep * 100
let ov2 = (vhi - vend) / dstep * 100
let ovs = ov1
if ov2 gt ovs
  let ovs = ov2
end
let band = 0.01 * abs(dstep)
let after = time gt 500.05n
let out = (abs(v(vbp) - vend) gt band) * after
let tset = (vecmax(out*time) - 500.05e-9) * 1e9
if tset lt 0
  let tset = 0
end
* ---- figures
let pma = $pma
let pmb = $pmb
let fua = $fua
let fub = $fub
let gma = $gma
let gmb = $gmb
let pm = pma
if pmb lt pm
  let pm = pmb
end
let fu = fua
if fub gt fu
  let fu = fub
end
let gmin = gma
if gmb lt gmin
  let gmin = gmb
end
let fu_mhz = fu / 1e6
let fua_mhz = fua / 1e6
let fub_mhz = fub / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&fu_mhz"
echo "gm_db = $&gmin"
echo "pm_a_deg = $pma"
echo "pm_b_deg = $pmb"
echo "ugf_a_mhz = $&fua_mhz"
echo "ugf_b_mhz = $&fub_mhz"
echo "dc_gain_a_db = $dca"
echo "dc_gain_b_db = $dcb"
echo "vbp_v = $vbpa"
echo "rout_ref_mv = $srva"
echo "step_mv = $&step_mv"
echo "step_overshoot_pct = $&ovs"
echo "step_settle_ns = $&tset"
.endc
.end
