* bias_start: gf_bias waking from a cold start: VBN and VBP within 1 % of their final values by 20 ns after PD falls (DR4)
* Models, temperature, vdd and cells come from signoff; the deck loads none itself and sets no seed.
* Loads as gf_core puts them on the bias lines: fifteen gf_preamp (30 tails on VBN, 30 PMOS load gates on VBP), each
* at its own threshold (INP, INN at vcm +- (k - 8) x 25 mV, RP = tap 8+k, RN = tap 24-k from ideal sources), outputs
* loaded as in gf_slice (latch input about 30 fF and the 3 fF wire), and the drawn core's wiring (cparasitic) on VBN and VBP.
* IREF = 50 uA from the supply IRS through a source that cannot rise above it, on through power-down (as gf_fixture.inc).
* Sequence: every node at 0 V (operating point with all supplies at 0); VDD, IRS and the preamps' supply ramp to vdd
* in 5 ns with PD high; PD falls at 25 ns (cold wake: the nodes that float in PD are where the ramp left them), rises
* at 325 ns, sleeps 1.2 us (power-down current over its last 200 ns), falls again at 1525 ns (warm wake) and the run
* ends 300 ns later. Final value of each wake = mean over the 5 ns before PD rises again (or the run ends).
* Settling time = last instant outside +-1 % of the final value, minus the instant PD crosses vdd/2 (25 ps into
* its 50 ps edge), over the awake window; the figure is the worse of the two wakes.
* Figures: vbn_settle_ns, vbp_settle_ns (rows bias_vbn_settle, bias_vbp_settle), their cold_/warm_ parts,
* vbn_v, vbp_v, ref_v, rout_ref_mv (servo error: replica output minus REF), cm8_ref_mv (comparator 8's output
* common mode minus REF), cm_c1_v, cm_c8_v, cm_c15_v and their cm_min_v, cm_max_v, idd_ua and power_mw (gf_bias with IREF, awake),
* idd_pd_na (gf_bias with IREF, in PD), vbn_pd_mv and vbp_pd_v (the parked lines).

* --- parameters
.param tr=5n tpd1=25n tpu1=325n tpd2=1525n tend=1825n iref=50u
* (the .control block below uses these instants as numbers: keep them in step)

* --- sources: supplies ramping from 0; PD high during the ramp, then the two wakes; IREF as gf_fixture.inc
vdd   vdd  0 pwl(0 0 {tr} {vdd})
virs  irs  0 pwl(0 0 {tr} {vdd})
vddp  vddp 0 pwl(0 0 {tr} {vdd})
vpd   pd   0 pwl(0 0 {tr} {vdd} {tpd1} {vdd} {tpd1+50p} 0 {tpu1} 0 {tpu1+50p} {vdd} {tpd2} {vdd} {tpd2+50p} 0)
vpdb  pdb  0 pwl(0 0 {tpd1} 0 {tpd1+50p} {vdd} {tpu1} {vdd} {tpu1+50p} 0 {tpd2} 0 {tpd2+50p} {vdd})
biref irs iref i = {iref}*(1-exp(-max(v(irs)-v(iref),0)/0.05))

* --- device under test and the drawn core's wiring on the bias lines: 320 fF on VBN and 225 fF on VBP, the bus lines of
*     fifteen slices (19.3 and 13.0 fF a slice) and the top level's own (30.1 and 27.6 fF), summed from the extracted
*     core's netlist (build/layout/gf_core_pex.spice, layout/core_pex.py, at commit 5409d6e); 60 fF each before the
*     core was drawn
xb vdd 0 iref pd pdb vbn vbp vbp gf_bias
* gf_bias as the extracted core holds it: Magic's extraction of its layout, a build product of `make layout`
* (build/layout/gf_core_pex.spice takes the same file); signoff lists only gf_core, which this deck does not use
.include $ROOT/build/layout/magic_core/bias/gf_bias.spice
xcwn vbn 0 cparasitic c=320f
xcwp vbp 0 cparasitic c=225f

* --- the fifteen preamps: comparator k at its own threshold (Vd = (k - 8) x 50 mV), references from the ladder's taps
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
vi1  i1  0 {vcm-7*0.025}
vj1  j1  0 {vcm+7*0.025}
vr1  r1  0 {tap0+9*du}
vs1  s1  0 {tap0+23*du}
xl1  vddp vbn vbp pd pdb i1 j1 r1 s1 pload
vi2  i2  0 {vcm-6*0.025}
vj2  j2  0 {vcm+6*0.025}
vr2  r2  0 {tap0+10*du}
vs2  s2  0 {tap0+22*du}
xl2  vddp vbn vbp pd pdb i2 j2 r2 s2 pload
vi3  i3  0 {vcm-5*0.025}
vj3  j3  0 {vcm+5*0.025}
vr3  r3  0 {tap0+11*du}
vs3  s3  0 {tap0+21*du}
xl3  vddp vbn vbp pd pdb i3 j3 r3 s3 pload
vi4  i4  0 {vcm-4*0.025}
vj4  j4  0 {vcm+4*0.025}
vr4  r4  0 {tap0+12*du}
vs4  s4  0 {tap0+20*du}
xl4  vddp vbn vbp pd pdb i4 j4 r4 s4 pload
vi5  i5  0 {vcm-3*0.025}
vj5  j5  0 {vcm+3*0.025}
vr5  r5  0 {tap0+13*du}
vs5  s5  0 {tap0+19*du}
xl5  vddp vbn vbp pd pdb i5 j5 r5 s5 pload
vi6  i6  0 {vcm-2*0.025}
vj6  j6  0 {vcm+2*0.025}
vr6  r6  0 {tap0+14*du}
vs6  s6  0 {tap0+18*du}
xl6  vddp vbn vbp pd pdb i6 j6 r6 s6 pload
vi7  i7  0 {vcm-1*0.025}
vj7  j7  0 {vcm+1*0.025}
vr7  r7  0 {tap0+15*du}
vs7  s7  0 {tap0+17*du}
xl7  vddp vbn vbp pd pdb i7 j7 r7 s7 pload
vi8  i8  0 {vcm}
vj8  j8  0 {vcm}
vr8  r8  0 {tap0+16*du}
vs8  s8  0 {tap0+16*du}
xl8  vddp vbn vbp pd pdb i8 j8 r8 s8 pload
vi9  i9  0 {vcm+1*0.025}
vj9  j9  0 {vcm-1*0.025}
vr9  r9  0 {tap0+17*du}
vs9  s9  0 {tap0+15*du}
xl9  vddp vbn vbp pd pdb i9 j9 r9 s9 pload
vi10 i10 0 {vcm+2*0.025}
vj10 j10 0 {vcm-2*0.025}
vr10 r10 0 {tap0+18*du}
vs10 s10 0 {tap0+14*du}
xl10 vddp vbn vbp pd pdb i10 j10 r10 s10 pload
vi11 i11 0 {vcm+3*0.025}
vj11 j11 0 {vcm-3*0.025}
vr11 r11 0 {tap0+19*du}
vs11 s11 0 {tap0+13*du}
xl11 vddp vbn vbp pd pdb i11 j11 r11 s11 pload
vi12 i12 0 {vcm+4*0.025}
vj12 j12 0 {vcm-4*0.025}
vr12 r12 0 {tap0+20*du}
vs12 s12 0 {tap0+12*du}
xl12 vddp vbn vbp pd pdb i12 j12 r12 s12 pload
vi13 i13 0 {vcm+5*0.025}
vj13 j13 0 {vcm-5*0.025}
vr13 r13 0 {tap0+21*du}
vs13 s13 0 {tap0+11*du}
xl13 vddp vbn vbp pd pdb i13 j13 r13 s13 pload
vi14 i14 0 {vcm+6*0.025}
vj14 j14 0 {vcm-6*0.025}
vr14 r14 0 {tap0+22*du}
vs14 s14 0 {tap0+10*du}
xl14 vddp vbn vbp pd pdb i14 j14 r14 s14 pload
vi15 i15 0 {vcm+7*0.025}
vj15 j15 0 {vcm-7*0.025}
vr15 r15 0 {tap0+23*du}
vs15 s15 0 {tap0+9*du}
xl15 vddp vbn vbp pd pdb i15 j15 r15 s15 pload

* --- saved nodes, analysis (TMAX 50 ps: 0.05 ns resolution on the settling times)
.save v(vdd) v(pd) v(vbn) v(vbp) v(xb.rout) v(xb.ref) i(vdd) i(virs)
+ v(xl1.op) v(xl1.on) v(xl8.op) v(xl8.on) v(xl15.op) v(xl15.on)
.options method=gear reltol=1e-4
.tran 10p {tend} 0 50p

.control
run
* PD crosses vdd/2 25 ps into each 50 ps edge
let tf1 = 25.025e-9
let tr1 = 325e-9
let tf2 = 1525.025e-9
let tr2 = 1825e-9
* final values of each wake: mean over the last 5 ns of its awake window
meas tran bnf1 avg v(vbn) from=320n to=325n
meas tran bpf1 avg v(vbp) from=320n to=325n
meas tran bnf2 avg v(vbn) from=1820n to=1825n
meas tran bpf2 avg v(vbp) from=1820n to=1825n
meas tran routf avg v(xb.rout) from=1820n to=1825n
meas tran reff avg v(xb.ref) from=1820n to=1825n
let win1 = (time gt tf1) * (time lt tr1)
let win2 = (time gt tf2) * (time lt tr2)
let obn1 = (abs(v(vbn)-bnf1) gt 0.01*abs(bnf1)) * win1
let obp1 = (abs(v(vbp)-bpf1) gt 0.01*abs(bpf1)) * win1
let obn2 = (abs(v(vbn)-bnf2) gt 0.01*abs(bnf2)) * win2
let obp2 = (abs(v(vbp)-bpf2) gt 0.01*abs(bpf2)) * win2
let cbn = (vecmax(obn1*time) - tf1) * 1e9
let cbp = (vecmax(obp1*time) - tf1) * 1e9
let wbn = (vecmax(obn2*time) - tf2) * 1e9
let wbp = (vecmax(obp2*time) - tf2) * 1e9
* a line that never left the band has no instant outside it: 0 ns
if cbn lt 0
  let cbn = 0
end
if cbp lt 0
  let cbp = 0
end
if wbn lt 0
  let wbn = 0
end
if wbp lt 0
  let wbp = 0
end
let sbn = cbn
if wbn gt sbn
  let sbn = wbn
end
let sbp = cbp
if wbp gt sbp
  let sbp = wbp
end
* servo accuracy and the preamps' output common mode at the end of the run
let servo_mv = (routf - reff) * 1000
let cma = (v(xl1.op)+v(xl1.on))/2
let cmb = (v(xl8.op)+v(xl8.on))/2
let cmc = (v(xl15.op)+v(xl15.on))/2
meas tran c1 avg cma from=1820n to=1825n
meas tran c8 avg cmb from=1820n to=1825n
meas tran c15 avg cmc from=1820n to=1825n
let cm8_mv = (c8 - reff) * 1000
let cmlo = c1
let cmhi = c1
if c8 lt cmlo
  let cmlo = c8
end
if c15 lt cmlo
  let cmlo = c15
end
if c8 gt cmhi
  let cmhi = c8
end
if c15 gt cmhi
  let cmhi = c15
end
* gf_bias's current with IREF: awake (last 20 ns of the first wake) and in PD (last 200 ns of the sleep)
let ib = -(i(vdd) + i(virs))
meas tran ion avg ib from=305n to=325n
meas tran ipd avg ib from=1325n to=1525n
meas tran vbnpd avg v(vbn) from=1325n to=1525n
meas tran vbppd avg v(vbp) from=1325n to=1525n
let idd_ua = ion * 1e6
let np = length(time)
let vsup = v(vdd)[np-1]
let p_mw = ion * vsup * 1e3
let ipd_na = ipd * 1e9
let vbnpd_mv = vbnpd * 1000
echo "vbn_settle_ns = $&sbn"
echo "vbp_settle_ns = $&sbp"
echo "cold_vbn_settle_ns = $&cbn"
echo "cold_vbp_settle_ns = $&cbp"
echo "warm_vbn_settle_ns = $&wbn"
echo "warm_vbp_settle_ns = $&wbp"
echo "vbn_v = $&bnf2"
echo "vbp_v = $&bpf2"
echo "ref_v = $&reff"
echo "rout_ref_mv = $&servo_mv"
echo "cm8_ref_mv = $&cm8_mv"
echo "cm_c1_v = $&c1"
echo "cm_c8_v = $&c8"
echo "cm_c15_v = $&c15"
echo "cm_min_v = $&cmlo"
echo "cm_max_v = $&cmhi"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&p_mw"
echo "idd_pd_na = $&ipd_na"
echo "vbn_pd_mv = $&vbnpd_mv"
echo "vbp_pd_v = $&vbppd"
.endc
.end
