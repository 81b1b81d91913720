# power_typ.tcl: the routed gf_backend's power at typical, 250 MHz (openroad -exit, from flow/flow.mk).
# Env: GF_ROOT (the project), GF_OUT (the report to write). Any error exits non-zero and flow.mk then fails.
#
# Design: 6_final.odb with the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C), the flow's
# extracted parasitics (6_final.spef, nominal RC), the committed SDC (clk 4 ns), clocks propagated.
#
# Activity: simulated, not guessed. The typical corner's delays go to an SDF; Icarus runs the routed netlist
# (6_final.v, the kit's cell models) with that SDF on the power row's own input, the sine bench's -0.5 dBFS
# sine at 63/128 of 250 MS/s through an ideal quantiser (flow/power_tb.sv: T changes once a clock at most,
# 0.64 toggles a bit a clock on average, 0.98 on T8; D and READY checked against the ideal codes); the VCD of
# 1024 conversions gives every pin's activity, the encoder's glitches included (the cells' delays are inertial).
# Printed beside it, as a bound and not the figure: OpenSTA's vectorless estimate with every T bit at one
# toggle a clock (the most a thermometer that changes once a clock can do), which propagates the fifteen bits
# as independent signals through the encoder; a thermometer's bits are ordered (T_k = 1 implies T_k-1 = 1),
# so this overstates the encoder's activity several times.
#
# Report lines: backend_power_mw (the figure: VCD activity), internal_mw, switching_mw, leakage_mw,
# sequential_mw, combinational_mw, clock_mw, vectorless_bound_mw, t_toggles_per_bit_clock.

set root $::env(GF_ROOT)
set out  $::env(GF_OUT)
set res  [file normalize $root/build/flow/results/ihp-sg13g2/gf_backend/base]
set work [file normalize $root/build/flow/power]
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
file mkdir $work

read_liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $res/6_final.odb
read_sdc $root/flow/gf_backend.sdc
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef

# Group totals of report_power (W): {internal switching leakage total} for the design and each group.
proc power_groups {} {
  set p [sta::design_power [sta::cmd_scene]]
  if {[llength $p] < 16} { error "power_typ.tcl: design_power gave '$p'" }
  return [dict create total [lrange $p 0 3] sequential [lrange $p 4 7] combinational [lrange $p 8 11] \
    clock [lrange $p 12 15]]
}
proc mw {w} { return [format "%.4f" [expr {$w * 1e3}]] }

# ---------------------------------------------------------------- vectorless bound
set_power_activity -input_ports [get_ports {t[*]}] -activity 1.0 -duty 0.5
set_power_activity -input_ports [get_ports pd] -activity 0.0 -duty 0.0
report_power -digits 6 > $work/power_vectorless.txt
set bound [lindex [dict get [power_groups] total] 3]

# ---------------------------------------------------------------- simulated activity
set sdf $work/gf_backend_typ.sdf
set vcd $work/gf_backend_sine.vcd
write_sdf -include_typ -no_timestamp $sdf
file delete -force $vcd
set models [list $cells/verilog/sg13g2_stdcell.v $cells/verilog/sg13g2_udp.v]
# iverilog warns on every cell's timing checks (it has none) and on conditional edge paths: those lines go to
# the log; exec fails on a non-zero exit, and the bench's own checks end in $fatal.
exec -ignorestderr iverilog -g2012 -gspecify -ginterconnect -o $work/power_tb.vvp \
  "-DGF_SDF=\"$sdf\"" "-DGF_VCD=\"$vcd\"" \
  $root/flow/power_tb.sv $res/6_final.v {*}$models 2> $work/iverilog.log
set sim [exec -ignorestderr vvp -n $work/power_tb.vvp 2> $work/vvp.log]
set fh [open $work/vvp.out w]; puts $fh $sim; close $fh
if {![regexp {power_tb: (\d+) conversions dumped, 0 errors} $sim -> nconv]} {
  error "power_tb: the gate-level run did not end clean (build/flow/power/vvp.out)"
}
if {![regexp {T toggles per bit per clock = ([0-9.]+)} $sim -> t_toggles]} {
  error "power_tb printed no T toggle rate (build/flow/power/vvp.out)"
}
if {![file exists $vcd]} { error "power_tb wrote no $vcd" }

read_vcd -scope gf_backend_power_tb/dut $vcd
report_activity_annotation > $work/activity_annotation.txt
set fh [open $work/activity_annotation.txt r]; set ann [read $fh]; close $fh
if {![regexp {unannotated\s+(\d+)} $ann -> unannotated] || $unannotated != 0} {
  error "power_tb's VCD left pins without activity (build/flow/power/activity_annotation.txt)"
}
report_power -digits 6 > $work/power_vcd.txt
set g [power_groups]
lassign [dict get $g total] p_int p_sw p_leak p_tot

set fh [open $out w]
puts $fh "# gf_backend power at typical (sg13g2_stdcell_typ_1p20V_25C, 6_final.spef), clk 4 ns (250 MHz)"
puts $fh "# activity: VCD of $nconv conversions of the sine bench's -0.5 dBFS sine at 63/128 fs (flow/power_tb.sv), SDF delays at typical"
puts $fh "backend_power_mw = [mw $p_tot]"
puts $fh "internal_mw = [mw $p_int]"
puts $fh "switching_mw = [mw $p_sw]"
puts $fh "leakage_mw = [format %.6f [expr {$p_leak * 1e3}]]"
puts $fh "sequential_mw = [mw [lindex [dict get $g sequential] 3]]"
puts $fh "combinational_mw = [mw [lindex [dict get $g combinational] 3]]"
puts $fh "clock_mw = [mw [lindex [dict get $g clock] 3]]"
puts $fh "vectorless_bound_mw = [mw $bound]"
puts $fh "t_toggles_per_bit_clock = $t_toggles"
close $fh
