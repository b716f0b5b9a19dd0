# LOAD
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design ug_frame_soft
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# SLACK
puts "setup_ns [format %.4f [worst_slack -max]]"
puts "hold_ns [format %.4f [worst_slack -min]]"
foreach {name delay} {register_setup_ns max register_hold_ns min} {
  set path [find_timing_paths -path_delay $delay -from [all_registers] -to [all_registers] -group_path_count 1]
  puts "$name [format %.4f [get_property $path slack]] [get_full_name [get_property $path endpoint]]"
}

# ELECTRICAL RULES
check_setup
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"

# CLOCK PINS
set worst 0.0
set worst_pin none
foreach pin [get_pins -hierarchical */CLK] {
  set slew [get_property $pin slew_max]
  if {$slew > $worst} {
    set worst $slew
    set worst_pin [get_full_name $pin]
  }
}
puts "clock_slew_ns [format %.4f $worst] $worst_pin"
report_check_types -max_slew -max_capacitance -violators
report_checks -path_delay min_max -fields {slew cap fanout} -digits 3
