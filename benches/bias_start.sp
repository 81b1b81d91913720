* bias_start: gf_bias cold start (VBN, VBP settling to 1 % after PD falls), PD current, active current, preamp output common mode
* Models, temperature, vdd and cells come from signoff; the deck loads none itself.
* Cold start: every node at 0 V, vdd ramps in 2 ns with PD high, PD stays high to tpd (the PD current is taken in
* its last 200 ns), PD falls in 50 ps, and the run goes on 300 ns; final values = the last point.
* Settling time = time from PD falling (vdd/2) until the node enters and stays within 1 % of its final value.
* One gf_preamp (inputs and references all at vcm) on its own supply checks the output common mode that VBP sets.

* --- parameters
.param tpd=1.2u tend={tpd+300n}

* --- sources: supply (ramp from 0), PD / PDB (full swing, as from gf_clkbuf), IREF 50 uA with compliance vdd
vdd  vdd  0 pwl(0 0 2n {vdd})
vddp vddp 0 pwl(0 0 2n {vdd})
vpd  pd   0 pwl(0 0 2n {vdd} {tpd} {vdd} {tpd+50p} 0)
vpdb pdb  0 pwl(0 0 {tpd} 0 {tpd+50p} {vdd})
viref vdd irs 0
biref irs iref i = 50u*(1-exp(-max(v(irs)-v(iref),0)/0.05))
vcmi cm   0 {vcm}

* --- device under test and loads: 30 tail gates (2 pF) on VBN, 30 load gates (0.7 pF) on VBP
xb vdd 0 iref pd pdb vbn vbp gf_bias
cvbn vbn 0 2p
cvbp vbp 0 0.7p

* --- replica check: one preamp, balanced at vcm, outputs loaded as by a latch (30 fF)
xp vddp 0 cm cm cm cm vbn vbp pd pdb outp outn gf_preamp
cop outp 0 30f
con outn 0 30f

* --- saved nodes, analysis
.save v(vdd) v(pd) v(vbn) v(vbp) v(outp) v(outn) i(vdd) i(viref) v(xb.rout) v(xb.ref)
.options method=gear reltol=1e-4
.tran 20p {tend} 0 100p

.control
run
let np = length(time)
let vsup = v(vdd)[np-1]
let half = vsup/2
meas tran tpdf when v(pd)=$&half fall=1
* final values
let vbnf = v(vbn)[np-1]
let vbpf = v(vbp)[np-1]
* last instant outside the 1 % band (after PD fell), as a time from PD falling
let after = time gt tpdf
let obn = (abs(v(vbn)-vbnf) gt 0.01*abs(vbnf)) * after
let obp = (abs(v(vbp)-vbpf) gt 0.01*abs(vbpf)) * after
let tbn = vecmax(obn*time) - tpdf
let tbp = vecmax(obp*time) - tpdf
let tbn_ns = tbn*1e9
let tbp_ns = tbp*1e9
* PD current (vdd, IREF source included) averaged over the last 200 ns before PD falls
let t1 = tpdf - 220n
let t2 = tpdf - 20n
meas tran ipd avg i(vdd) from=$&t1 to=$&t2
meas tran iirefpd avg i(viref) from=$&t1 to=$&t2
let ipd_na = -ipd*1e9
let iref_pd_na = -iirefpd*1e9
* active current (IREF included) over the last 20 ns
let t3 = time[np-1] - 20n
let t4 = time[np-1]
meas tran ion avg i(vdd) from=$&t3 to=$&t4
let idd_ua = -ion*1e6
let p_mw = -ion*vsup*1e3
let cm = (v(outp)[np-1] + v(outn)[np-1])/2
let routf = v(xb.rout)[np-1]
let reff = v(xb.ref)[np-1]
echo "bias_start.vbn_settle_ns = $&tbn_ns"
echo "bias_start.vbp_settle_ns = $&tbp_ns"
echo "bias_start.vbn = $&vbnf"
echo "bias_start.vbp = $&vbpf"
echo "bias_start.idd_pd_na = $&ipd_na"
echo "bias_start.iref_pd_na = $&iref_pd_na"
echo "bias_start.idd_ua = $&idd_ua"
echo "bias_start.power_mw = $&p_mw"
echo "bias_start.preamp_cm = $&cm"
echo "bias_start.rout = $&routf"
echo "bias_start.ref = $&reff"
.endc
.end
