# sta_corner.tcl: sign-off STA of the routed gf_backend at one library corner (openroad -exit, from flow/flow.mk).
# Env: GF_ROOT (the project), GF_CORNER (slow | fast), GF_OUT (the report to write). One corner a session, as
# sign-off times a layout: the corner's Liberty alone, the committed SDC (5 % derate), parasitics extracted afresh
# from 6_final.odb with the platform's OpenRCX rules and scaled for the corner (slow: R and C +11 %, fast: -11 %,
# sign-off's max and min RC for IHP), clocks propagated. Any Tcl error exits non-zero, and flow.mk then fails.
#
# Report lines (name = value, times in ns):
#   setup_slack_ns     worst max slack of every check: register setup, T in, D and READY out, PD's bound
#   hold_slack_ns      worst min slack: register hold, T in, D and READY out
#   pd_bound_slack_ns  PD's bound alone (set_max_delay to every reset pin, recovery time included)
#   clock_latency_min_ns, clock_latency_max_ns   CLK pin to the registers' active (rising) clock-pin edges
#   max_slew_violations, max_cap_violations, max_fanout_violations, unannotated_drivers

set root   $::env(GF_ROOT)
set corner $::env(GF_CORNER)
set out    $::env(GF_OUT)
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set rules  $flow_home/platforms/ihp-sg13g2/rcx_patterns.rules
set res    [file normalize $root/build/flow/results/ihp-sg13g2/gf_backend/base]
set rep    [file normalize $root/build/flow/reports]
set libdir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

switch -- $corner {
  slow    { set lib $libdir/sg13g2_stdcell_slow_1p08V_125C.lib; set rc 1.11 }
  fast    { set lib $libdir/sg13g2_stdcell_fast_1p32V_m40C.lib; set rc 0.89 }
  default { error "sta_corner.tcl: GF_CORNER must be slow or fast, not '$corner'" }
}

# A report command's text (OpenSTA's reports write to a redirect, not to a Tcl result).
proc report_text {name cmd} {
  set f $::rep/sta_$::corner.$name.txt
  uplevel #0 "$cmd > $f"
  set fh [open $f r]
  set text [read $fh]
  close $fh
  return $text
}

read_liberty $lib
read_db $res/6_final.odb
read_sdc $root/flow/gf_backend.sdc
set_propagated_clock [all_clocks]

# Parasitics of this corner: extract, scale, write, read back.
set spef $rep/gf_backend_$corner.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $spef
read_spef $spef

# Drivers without parasitics whose net has loads would be timed with no wire: there must be none. (The clock
# tree's dummy loads, clkload*, drive nothing and are left out.)
set unannotated 0
set ann [report_text annotation {report_parasitic_annotation -report_unannotated}]
foreach line [split $ann "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { set pin [get_ports -quiet $name] }
  if {$pin eq ""} { incr unannotated; continue }   ;# a name that does not resolve counts against the run
  set net [get_nets -quiet -of_objects $pin]
  if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    incr unannotated
  }
}

set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold  [expr {[sta::worst_slack_cmd min] * 1e9}]

set pd_paths [find_timing_paths -from [get_ports pd] -path_delay max]
if {[llength $pd_paths] == 0} { error "sta_corner.tcl: no timed path from pd (its set_max_delay matched nothing)" }
set pd_slack [get_property [lindex $pd_paths 0] slack]

# Clock insertion delay. Every register of the kit is rising-edge: the active edge at each clock pin is its rise,
# from CLK's rise (rising-edge registers) or CLK's fall through the tree's inverters (the falling-edge ones).
# The "rise -> rise" and "fall -> rise" blocks of report_clock_latency give min and max over those pins.
set lat [report_text latency {report_clock_latency -clocks [get_clocks clk] -digits 4}]
set lat_min ""
set lat_max ""
set active 0
foreach line [split $lat "\n"] {
  if {[regexp {^(rise|fall) -> (rise|fall)} $line -> from to]} { set active [expr {$to eq "rise"}]; continue }
  if {$active && [regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+latency\s*$} $line -> mn mx]} {
    if {$lat_min eq "" || $mn < $lat_min} { set lat_min $mn }
    if {$lat_max eq "" || $mx > $lat_max} { set lat_max $mx }
  }
}
if {$lat_min eq ""} { error "sta_corner.tcl: report_clock_latency gave no latency of the active edges" }

# The paths behind the figures, for reading.
set paths $rep/sta_$corner.paths.txt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 -fields {slew cap fanout} > $paths
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 -fields {slew cap fanout} >> $paths
report_checks -from [get_ports {t[*]}] -path_delay min_max -format full_clock_expanded -digits 4 >> $paths
report_checks -to [get_ports {d[*] ready}] -path_delay min_max -format full_clock_expanded -digits 4 >> $paths
report_checks -from [get_ports pd] -path_delay max -format full_clock_expanded -digits 4 >> $paths
report_check_types -violators -digits 4 >> $paths
# (report_check_types first: the violation counters below crash OpenSTA when no check report has run before.)
set viol_slew   [sta::max_slew_violation_count]
set viol_cap    [sta::max_capacitance_violation_count]
set viol_fanout [sta::max_fanout_violation_count]

set fh [open $out w]
puts $fh "# gf_backend sign-off STA at $corner: [file tail $lib], RC x $rc, 5 % derate (flow/gf_backend.sdc)"
puts $fh "corner = $corner"
puts $fh [format "setup_slack_ns = %.4f" $setup]
puts $fh [format "hold_slack_ns = %.4f" $hold]
puts $fh [format "pd_bound_slack_ns = %.4f" $pd_slack]
puts $fh [format "clock_latency_min_ns = %.4f" $lat_min]
puts $fh [format "clock_latency_max_ns = %.4f" $lat_max]
puts $fh "max_slew_violations = $viol_slew"
puts $fh "max_cap_violations = $viol_cap"
puts $fh "max_fanout_violations = $viol_fanout"
puts $fh "unannotated_drivers = $unannotated"
close $fh
