# The routed pll_ctrl's slack, cells, power and derate at the flow's two corners, for the flow bench.
# Run by `make flow` through the stock flow's loader, after its last stage.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set ::sta_recovery_removal_checks_enabled 1

set report [open $::env(FLOW_REPORT) w]

proc section { report title } {
  puts $report "== $title"
}

proc worst_path { min_max scene } {
  return [lindex [find_timing_paths -path_delay $min_max -scenes $scene -sort_by_slack \
    -group_path_count 1] 0]
}

# A path's delay from its launch, with the clock edge's own time taken off
proc path_delay { path_end } {
  set points [get_property $path_end points]
  return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

# Setup and hold, recovery and removal among them
foreach scene {slow fast} {
  foreach {check min_max} {setup max hold min} {
    set path_end [worst_path $min_max $scene]
    section $report "$check $scene"
    if { $path_end == "" } {
      puts $report "no constrained path"
      continue
    }
    puts $report "slack_ps [format %.2f [get_property $path_end slack]]"
    puts $report "from [get_full_name [get_property $path_end startpoint]]"
    puts $report "to [get_full_name [get_property $path_end endpoint]]"
  }
}

# Derate: the worst paths at the slow corner, with the SDC's derate and without it. A path end lives only
# until the next search, so its ends are kept instead.
set derated {}
foreach min_max {max min} {
  set path_end [worst_path $min_max slow]
  lappend derated $min_max [get_property $path_end startpoint] [get_property $path_end endpoint] \
    [path_delay $path_end]
}
unset_timing_derate
section $report "derate"
foreach {min_max from to delay} $derated {
  set plain_end [lindex [find_timing_paths -path_delay $min_max -scenes slow -from $from -to $to] 0]
  set check [expr {$min_max == "max" ? "setup" : "hold"}]
  puts $report "$check derated_ps [format %.6f $delay] plain_ps [format %.6f [path_delay $plain_end]]"
}

# Cells and area, without fill, taps and end caps
section $report "cells"
set count 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master isEndCap] || [$master getType] == "CORE_WELLTAP" } {
    continue
  }
  incr count
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set die [[ord::get_db_block] getDieArea]
puts $report "cell_count $count"
puts $report "cell_area_um2 [format %.3f [expr {double($area) / $dbu / $dbu}]]"
puts $report "die_area_um2 [format %.3f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"

# Power at 4.0 GHz (N = 16, div8 at 500 MHz) with the registers' activity over one calibration
create_clock -name clk_div8 -period 2000.0 -waveform {0.0 1000.0} [get_ports clk_div8_i]
set_propagated_clock [all_clocks]
source $::env(FLOW_ACTIVITY)
# No register access, no reset and no monitor read during a calibration
set_power_activity -input_ports [get_ports {addr_i* wdata_i* we_i rst_ni mon_out_i}] -density 0.0 -duty 0.0
foreach scene {slow fast} {
  section $report "power $scene"
  puts $report "total_w [lindex [sta::design_power [sta::find_scene $scene]] 3]"
}

close $report
