* preamp: gain and output common mode of all fifteen preamps of the whole core, each at its own threshold (DR1, DR2, LR7)
* The whole gf_core (ladder, bias with its VBP servo, clock buffer, fifteen slices) with PD low and CLK low (latches in
* reset, so each preamp sees its latch's reset input load only). IREF 50 uA stays on, from a source that cannot rise
* above VDD (as every bench). A .dc sweep of the differential input Vd = v(INP) - v(INN) at the corner's vcm
* crosses every comparator's threshold; for comparator k the bench finds where its preamp's differential output
* vo_k = v(OP1) - v(ON1) crosses zero (its own threshold under this seed's mismatch), and there reads
*   gain_c<k>   d(vo_k)/d(Vd), the small-signal differential gain (V/V),
*   cm_c<k>     (v(OP1) + v(ON1)) / 2, the output common mode (V), which the latch's input pair needs near 0.8 V,
*   zc_c<k>_mv  the zero crossing minus the ideal threshold (k - 8) x 50 mV: the ladder's and the preamp's error (mV).
* The gain here is the DC gain. The gain at the sampling instant, with the latch's kickback and the previous cycle's
* decision, is the slice bench's (benches/slice.sp, row preamp_gain_sampled of signoff/gf_slice.toml: comparators 1, 8
* and 15 on the extracted slice, 8 seeds, every corner).
* Figures: gain_min, cm_min_v, cm_max_v (the project's rows preamp_gain >= 3, 0.7 <= common mode <= 0.9 V); also
* vbp_v, and gf_bias's replica output rout_v and its target ref_v (the servo holds rout_v at ref_v).
* The deck sets no seed: signoff runs it at each corner and mismatch sample.
.param iref = 50u
VVDD   VDD   0 {vdd}
VVREFP VREFP 0 {vrefp}
VVREFN VREFN 0 {vrefn}
VIRS   IRS   0 {vdd}
BIREF  IRS IREF I = {iref} * (1 - exp(-max(v(IRS) - v(IREF), 0) / 0.05))
VCLK   CLK   0 0
VPD    PD    0 0
VCM    CM    0 {vcm}
VD     VDI   0 0
EP     INP   CM VDI 0 0.5
EN     INN   CM VDI 0 -0.5
XCORE VDD 0 INP INN VREFP VREFN IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 gf_core
.options method=gear
* 2 mV steps over the full scale and 1 LSB beyond each end: every threshold lies at least 50 mV inside the sweep; each
* preamp is linear within +-10 mV of its zero crossing, where its gain and common mode are read (1 mV steps gave the same
* figures within 0.0002 V/V and 1 uV at ff_hot, 8 seeds: design notes, "CI cost").
* A start for Newton at the bias mirror's input (its diode, about 0.6 V): at ss_cold sample 5 (the netlist without the
* slice's shorted dummies, CI run at 9100943) the operating point at Vd = -0.42 V failed by Newton, gmin and source
* stepping and its transient fall-back stopped with "timestep too small, trouble with node iref"; with this nodeset
* it converges (gain_min 4.41319, the same as a sweep run from +0.42 V down), and the solution does not depend on it.
.nodeset v(IREF)=0.6
.dc VD -0.42 0.42 2m
.control
run
let gmin = 1e9
let cmlo = 1e9
let cmhi = -1e9
meas dc vbp_v find v(xcore.vbp) at=0
* the bias's servo nodes through variables too: signoff rewrites a literal path into an extracted cell to the flat
* netlist's names (xcore.xbi.rout to xcore.xbi_rout), while the extracted core here is hierarchical
set sbr = .xbi.rout
set sbf = .xbi.ref
meas dc rout_v find v(xcore$sbr) at=0
meas dc ref_v find v(xcore$sbf) at=0
* suffixes in variables: ngspice would read "$k.op1" as the variable "k.op1"
set sop = .op1
set son = .on1
set smv = _mv
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vo = v(xcore.xs$k$sop) - v(xcore.xs$k$son)
  let cm = (v(xcore.xs$k$sop) + v(xcore.xs$k$son)) / 2
  let dvo = deriv(vo)
  meas dc zc when vo=0 cross=1
  meas dc gk find dvo at=zc
  meas dc cmk find cm at=zc
  let zcmv = (zc - ($k - 8) * 0.05) * 1000
  echo "gain_c$k = $&gk"
  echo "cm_c$k = $&cmk"
  echo "zc_c$k$smv = $&zcmv"
  if gk < gmin
    let gmin = gk
  end
  if cmk < cmlo
    let cmlo = cmk
  end
  if cmk > cmhi
    let cmhi = cmk
  end
end
echo "gain_min = $&gmin"
echo "cm_min_v = $&cmlo"
echo "cm_max_v = $&cmhi"
.endc
.end
