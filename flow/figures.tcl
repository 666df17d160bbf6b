# Figures of the routed sar_logic: violations, slack, power at typical, size

# A figure that can't be read stops the script, and openroad then exits non-zero.
proc require_env { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "figures: $name is not set"
  }
  return $::env($name)
}

proc require_file { path } {
  if { ![file readable $path] } {
    error "figures: missing $path"
  }
  return $path
}

proc finite { value what } {
  if { ![string is double -strict $value] || abs($value) > 1e29 } {
    error "figures: no $what ($value)"
  }
  return $value
}

set results [require_env RESULTS_DIR]
set reports [require_env REPORTS_DIR]
set spef [require_file $results/6_final.spef]

# violations left by the last detailed-route pass
set channel [open [require_file $reports/route_violations.txt] r]
set route_violations [string trim [read $channel]]
close $channel
if { ![string is integer -strict $route_violations] || $route_violations < 0 } {
  error "figures: unreadable route violation count '$route_violations'"
}

# corners: slow and fast for timing, typical for power
define_corners slow fast typical
read_liberty -corner slow [require_file [require_env SLOW_LIB]]
read_liberty -corner fast [require_file [require_env FAST_LIB]]
read_liberty -corner typical [require_file [require_env TYPICAL_LIB]]
read_db [require_file $results/6_final.odb]
read_sdc [require_file [require_env FLOW_SDC]]
set_propagated_clock [all_clocks]

# One nominal extraction serves every corner, because the kit's OpenRCX rules have one
# process corner.
foreach corner {slow fast typical} {
  read_spef -corner $corner $spef
}

# Unconstrained endpoints or missing port delays would leave paths untimed.
if { ![sta::check_setup_cmd check_setup {-verbose}] } {
  error "figures: check_setup found untimed or unconstrained paths"
}

# slack with the SDC's derate, worst over slow and fast
set setup_slack 1e30
set hold_slack 1e30
foreach corner {slow fast} {
  set setup [finite [sta::worst_slack -max -corner $corner] "setup slack at $corner"]
  set hold [finite [sta::worst_slack -min -corner $corner] "hold slack at $corner"]
  puts [format "slack at %s: setup %.3f ns, hold %.3f ns" $corner $setup $hold]
  set setup_slack [expr { min($setup_slack, $setup) }]
  set hold_slack [expr { min($hold_slack, $hold) }]
}
report_checks -path_delay max -corner slow -format full_clock
report_checks -path_delay min -corner fast -format full_clock

# Enables of the kit clock gates, checked against the rising edge by the cell's own arcs
foreach gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *] {
  set enable [get_pins [get_full_name $gate]/GATE]
  set setup [get_property [find_timing_paths -to $enable -path_delay max -corner slow] slack]
  set hold [get_property [find_timing_paths -to $enable -path_delay min -corner fast] slack]
  puts [format "clock gate %s: enable setup %.3f ns at slow, hold %.3f ns at fast" \
    [get_full_name $gate] [finite $setup "gate setup slack"] [finite $hold "gate hold slack"]]
}

# The kit's Liberty sets no fanout limit, and max_fanout_violation_count crashes without one.
set electrical [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] }]
puts "slew and capacitance violations: $electrical"
# The gated clock nets have no tree, so a heavy one shows here first.
if { $electrical != 0 } {
  report_check_types -max_slew -max_capacitance -violators
  error "figures: $electrical slew or capacitance violations"
}

# power at typical from each activity file; the first one is the figure
proc power_from_vcd { vcd scope } {
  puts "power at typical (tt_025C_1v80) from [file tail $vcd]"
  read_vcd -scope $scope [require_file $vcd]
  report_activity_annotation
  report_power -corner typical
  # design_power: total, then sequential, combinational, clock, macro and pad, each as
  # internal, switching, leakage and total
  set groups [sta::design_power [sta::find_scene typical]]
  if { [llength $groups] != 24 } {
    error "figures: unexpected power breakdown '$groups'"
  }
  return [finite [lindex $groups 3] "power from $vcd"]
}

set scope [require_env ACTIVITY_SCOPE]
set power [power_from_vcd [require_env ACTIVITY_VCD] $scope]
set power_rlsb [power_from_vcd [require_env ACTIVITY_RLSB_VCD] $scope]
set power_msb [power_from_vcd [require_env ACTIVITY_MSB_VCD] $scope]
set power_pd [power_from_vcd [require_env ACTIVITY_PD_VCD] $scope]

# size: logic cells without taps and fill, and the core
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
set micron [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE" } {
    incr cells
    set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
  }
}
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $micron / $micron }]
if { $cells == 0 || $core_area <= 0 } {
  error "figures: empty design"
}
puts [format "core %.2f x %.2f um, logic cells %.0f um2 (%.1f%% of the core)" \
  [expr { double([$core dx]) / $micron }] [expr { double([$core dy]) / $micron }] \
  $cell_area [expr { 100.0 * $cell_area / $core_area }]]

puts "flow.route_violations = $route_violations"
puts [format "flow.setup_slack_ns = %.3f" $setup_slack]
puts [format "flow.hold_slack_ns = %.3f" $hold_slack]
puts [format "flow.power_uw = %.3f" [expr { $power * 1e6 }]]
puts [format "flow.power_rlsb_first_uw = %.3f" [expr { $power_rlsb * 1e6 }]]
puts [format "flow.power_msb_first_uw = %.3f" [expr { $power_msb * 1e6 }]]
puts [format "flow.power_pd_uw = %.4f" [expr { $power_pd * 1e6 }]]
# DVDD current in power-down, at the 1.8 V of the typical Liberty
puts [format "flow.pd_current_na = %.2f" [expr { $power_pd / 1.8 * 1e9 }]]
puts "flow.cells = $cells"
puts [format "flow.area_um2 = %.1f" $core_area]
