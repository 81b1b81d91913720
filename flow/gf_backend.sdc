# gf_backend.sdc: constraints of the Gimlet-Flash back end (rtl/gf_backend.sv), for the ORFS flow and for the
# corner STA and power scripts (flow/sta_corner.tcl, flow/power_typ.tcl). Times in ns, loads in pF.
#
# Clock: the converter's CLK pin, 250 MS/s, 50 % duty, 50 ps edges (the benches' clock). Rising edge n is the
# comparators' sampling edge; the back end captures T on the falling edge (2 ns) and registers D on the next
# falling edge. Every port delay below counts from CLK at the macro's clk pin (the edge the analog side sees),
# not from the back end's own registers, so the clock tree's insertion delay L comes out of the margins:
# T's setup gains L, T's hold loses L, D's output paths lose L (architecture.md, section 3: L < 1 ns).

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.05 [get_ports clk]   ;# the bench clock's 50 ps edges

# 5 % on-chip variation, early and late, on cells and nets (the setup_slack and hold_slack rows' derate).
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------- T[15:1], from the fifteen comparators
# Max: T valid <= 1.2 ns after CLK rises at ss_cold (architecture.md, section 3: latch decision <= 0.5 ns, SR
# <= 0.3 ns, clock buffer and wire), captured on CLK falling at 2 ns: 0.8 ns of setup margin before L.
# Min: the earliest T can change after CLK rises. Assumed 0.1 ns: the extracted slice's CLKI-to-Q is 364 to
# 396 ps at tt and 576 to 623 ps at ss_cold (docs/design-notes.md), about 250 ps on the schematic at tt; at
# ff_hot with a full-scale overdrive it is taken as no less than 0.1 ns after the CLK pin, before gf_clkbuf's
# delay, which only adds to it. The hold check is against the falling edge 2 ns before (the previous capture),
# so T's hold margin is 2 ns + 0.1 ns - L - t_hold: the assumption could be 0 without changing the verdict.
set t_valid_max  1.2
set t_change_min 0.1
set_input_delay -clock clk -max $t_valid_max  [get_ports {t[*]}]
set_input_delay -clock clk -min $t_change_min [get_ports {t[*]}]
# The comparators' output stage (gf_sr's Q inverter) drives about as hard as the kit's buf_2.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {t[*]}]

# ---------------------------------------------------------------- PD, asynchronous
# PD asserts asynchronously (every flop's reset) and is released at any phase of CLK: the benches drop it 50 ps
# before a rising edge, and the controller that drives it is not clocked by CLK. So PD gets no input delay,
# and OpenSTA times no recovery or removal check against CLK from it; none would hold for every release phase,
# and none needs to: sync1 is the one flop whose release can change its state on the next edge (its D is 1),
# and sync2 absorbs its metastability (the RTL's header: the count is 24 or 25, never fewer); sync2, count and
# ready leave reset while their inputs hold them (sync1 = 0, sync2 = 0), so their release cannot change them;
# t_q and d run freely from PD's fall and D carries no flagged code until READY rises 24 edges later.
# What the window of the wake count needs is a bound on PD's skew to the flops inside the macro: from the pd
# port to every reset pin, plus that flop's recovery time, within 1.0 ns at every corner, counted from the pin
# (-ignore_clock_latency: the clock tree's delay is not credited; the datasheet's window widens by this bound).
# No hold check.
set pd_skew_max 1.0
set_max_delay $pd_skew_max -ignore_clock_latency -from [get_ports pd]   ;# PD's spread to the reset pins; see above
set_false_path -hold -from [get_ports pd]          ;# asynchronous input: no hold relation to CLK
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports pd]

# ---------------------------------------------------------------- D[3:0] and READY, to the receiver of D
# Receiver: registers on CLK rising at the converter's clk pin. D changes after CLK falling, so the rising
# edge 2 ns later is the middle of D's 4 ns window (why D is registered on the falling edge); READY changes
# after CLK rising and is read on the next rising edge (a plain synchronous output).
# Max 0.5 ns: D and READY settle at the macro's pins 0.5 ns before the receiver's rising edge, for its setup
# (a sg13g2_dfrbp_1 needs about 0.1 ns at slow) and 0.4 ns of wire to it and clock skew between it and the
# clk pin. For D that leaves 1.5 ns after CLK falls for L, clock-to-Q and the output buffer.
# Min 0.0 ns: the receiver's hold time is covered by its own wire and clock skew (net zero). For READY the
# hold check is L + clock-to-Q >= 0, for D it is 2 ns more (D changes half a cycle after the edge it holds for).
set out_setup 0.5
set out_hold  0.0
set_output_delay -clock clk -max $out_setup [get_ports {d[*] ready}]
set_output_delay -clock clk -min $out_hold  [get_ports {d[*] ready}]
set_load 0.010 [get_ports {d[*] ready}]   ;# 10 fF: the pin, a short wire and one register input

# Liberty's fanout limit of the kit (8), clocks included.
set_max_fanout 8 [current_design]
