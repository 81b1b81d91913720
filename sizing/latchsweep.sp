* latchsweep template: gf_latch + gf_sr at corner {corner} ({mode})
* Generated into a run folder by sizing/latchsweep.py (str.format fields in braces).
* Input: ideal differential source at vcm = 0.8 V behind rs = 5 kOhm and cin = 10 fF per leg,
* standing for the preamp's triode-PMOS output (3 to 6 kOhm). Q carries 5 fF of wire.

* --- models, temperature, seed
{libs}
{seedline}

* --- devices under test
.include {ip}/gf_latch.spice
.include {ip}/gf_sr.spice

* --- parameters
.param vdd={vdd} vcm=0.8 rs=5k cin=10f cw=5f

* --- sources
vdd vdd 0 {{vdd}}
vclk clk 0 {clk}
vpd pd 0 {pd}
vdm dm 0 {dm}
ep inp0 0 vol='vcm + v(dm)/2'
en inn0 0 vol='vcm - v(dm)/2'
rp inp0 inp {{rs}}
rn inn0 inn {{rs}}
cp inp 0 {{cin}}
cn inn 0 {{cin}}

* --- latch and SR as the slice connects them
xl vdd 0 inp inn clk pd op on gf_latch
xs vdd 0 op on pd q gf_sr
cw q 0 {{cw}}

* --- analysis and measurements
.options method=gear reltol=1e-4
.control
set num_threads=1
{control}
.endc
.end
