* gf_backend_x: the SystemVerilog back end (rtl/gf_backend.sv) in ngspice through d_cosim.
* Analog CLK, PD, T1..T15 -> adc_bridges (threshold vdd/2) -> d_cosim (Verilator library,
* built by `make backend`) -> dac_bridges (0 / vdd, 50 ps edges) -> D0..D3, READY.
* Assumes a global .param vdd (the corner's supply: 1.08, 1.2 or 1.32 V; signoff supplies it).
*
* The including deck MUST define the d_cosim model itself, at top level (only the deck's own
* text gets $ROOT substituted; a model defined at top level is seen inside this subcircuit):
*   .model gf_backend_lib d_cosim simulation="$ROOT/build/rtl/gf_backend_cosim.so" delay=10p
* delay=10p is the back end's clock-to-output delay; d_cosim's default is 1 ns.
* Use ONE instance a deck: ngspice's Verilator shim keeps its output state in static memory,
* shared by every instance that loads the same library.
*
* Bridge delays (XSPICE defaults to 1 ns, which breaks hold at 250 MHz):
*   adc_bridge  rise_delay = fall_delay = 5 ps, in_low = in_high = vdd/2
*   d_cosim     delay = 10 ps (set on the deck's model line above)
*   dac_bridge  t_rise = t_fall = 50 ps (0 to vdd ramp; the mid-level is crossed 25 ps in)
* The adc_bridge sees the analog input only at the simulator's time points: its edge is
* late by up to one time step, so decks that time edges keep tmax at 10 ps or below.
* VDD is the macro's logic supply pin; the bridges take their levels from .param vdd and
* draw no current from it.

.subckt gf_backend_x VDD CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ D0 D1 D2 D3 READY

* analog -> digital, vector order = d_cosim's din[16:0] = {pd, clk, t15 .. t1}
abe_in [PD CLK T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1]
+ [dpd dclk dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1] gf_be_adc
.model gf_be_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* the Verilated back end: dout[4:0] = {ready, d[3:0]}
abe_core [dpd dclk dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1]
+ [dready dd3 dd2 dd1 dd0] gf_backend_lib

* digital -> analog
abe_out [dready dd3 dd2 dd1 dd0] [READY D3 D2 D1 D0] gf_be_dac
.model gf_be_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.ends gf_backend_x
