# cictherm_logic: one corner of the routed design in OpenSTA, figures as name = number
set lib     $::env(STA_LIB)
set results $::env(STA_RESULTS)

read_liberty $lib
read_verilog $results/6_final.v
link_design cictherm_logic
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

if { $::env(STA_WHAT) == "timing" } {
  # worst over every path end: setup, recovery, outputs, path delays
  puts "setup = [format %.4f [worst_slack -max]]"
  puts "hold = [format %.4f [worst_slack -min]]"
  report_checks -path_delay max -format full_clock -digits 3
  report_checks -path_delay min -format full_clock -digits 3
  report_check_types -violators
  report_parasitic_annotation
} else {
  # typical Liberty (1.2 V, 25 C); clock 2 MHz, each input 0.1 toggles a period
  set_power_activity -input -activity 0.1 -duty 0.5
  report_power -digits 6
  set p [sta::design_power [sta::cmd_scene]]
  puts "power = [lindex $p 3]"
  puts "leakage = [lindex $p 2]"
  set area 0.0
  set n 0
  foreach c [get_cells *] {
    set area [expr {$area + [get_property [get_property $c liberty_cell] area]}]
    incr n
  }
  puts "cells = $n"
  puts "area = $area"
}
