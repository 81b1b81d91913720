* pdcur: power-down current of the analog blocks with the clock stopped low (pd_current row; benches.md, pdcur)
* The converter runs for five cycles, PD rises at 20 ns and CLK stops low with it; IREF stays on (second review of the plan, case 1), so a
* mirror input that PD fails to cut shows here. The figure is the mean of I(VDD) + I(VREFP) + I(IREF's supply)
* from 1.0 to 1.5 us, from the transient (a failed operating point would silently become a transient one).
* Prints pdcur.idd_pd_ua and its parts in nA: pdcur.i_vdd_na, pdcur.i_vrefp_na, pdcur.i_iref_na, and pdcur.t_pd_v
* (the largest Tk in PD, V) with pdcur.ready_v.
.param iref = 50u
.model gf_backend_lib d_cosim simulation="$ROOT/build/rtl/gf_backend_cosim.so" delay=10p
.include $ROOT/benches/gf_backend.inc
.include $ROOT/benches/gf_fixture.inc
VCLK CLK 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n 5)
VPD  PD  0 PWL(0 0 19.975n 0 20.025n {vdd})
VINP INPS 0 {vcm + 0.01}
VINN INNS 0 {vcm - 0.01}
.options method=gear
.save v(PD) v(READY) v(T1) v(T8) v(T15) i(VVDD) i(VVREFP) i(VIRS)
.tran 10p 1.5u 0 1n
.control
run
let ivdd = -i(VVDD)
let ivrefp = -i(VVREFP)
let iiref = -i(VIRS)
meas tran i_vdd   avg ivdd   from=1.0u to=1.5u
meas tran i_vrefp avg ivrefp from=1.0u to=1.5u
meas tran i_iref  avg iiref  from=1.0u to=1.5u
meas tran t1_pd   max v(T1)  from=1.0u to=1.5u
meas tran t8_pd   max v(T8)  from=1.0u to=1.5u
meas tran t15_pd  max v(T15) from=1.0u to=1.5u
let t_pd = t1_pd
if t8_pd gt t_pd
  let t_pd = t8_pd
end
if t15_pd gt t_pd
  let t_pd = t15_pd
end
meas tran rdy_pd  max v(READY) from=1.0u to=1.5u
let tot = (i_vdd + i_vrefp + i_iref) * 1e6
let a = i_vdd * 1e9
let b = i_vrefp * 1e9
let c = i_iref * 1e9
echo "idd_pd_ua = $&tot"
echo "i_vdd_na = $&a"
echo "i_vrefp_na = $&b"
echo "i_iref_na = $&c"
echo "t_pd_v = $&t_pd"
echo "ready_v = $&rdy_pd"
.endc
.end
