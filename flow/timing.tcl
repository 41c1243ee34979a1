read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINED
with_output_to_variable setup_report {
  check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
    -multiple_clock -loops -generated_clocks
}
if { [string trim $setup_report] != "" } {
  puts $setup_report
  error "check_setup is not clean"
}
# A summary report leaves unconstrained paths out, so every endpoint is asked on its own.
set unconstrained {}
foreach pin [concat [all_outputs] [all_registers -data_pins] [all_registers -async_pins]] {
  sta::redirect_string_begin
  report_checks -unconstrained -path_delay min_max -to $pin
  set pin_report [sta::redirect_string_end]
  if { [regexp {Path is unconstrained|No paths found} $pin_report] } {
    lappend unconstrained [get_full_name $pin]
  }
}
if { $unconstrained != {} } {
  error "unconstrained endpoints: $unconstrained"
}

# WORST SLACK
# A latch whose data arrives while it is open borrows time and shows zero slack there. Its
# margin is carried to the latch output's own endpoints, so such an end is passed over unless
# it went negative.
set latch_data [all_registers -level_sensitive -data_pins]
set worst ""
set borrowed 0
set ends 0
foreach path [find_timing_paths -path_delay min_max -group_path_count 10000 -endpoint_path_count 1] {
  set pin [get_property $path endpoint]
  set slack [get_property $path slack]
  incr ends
  if { [lsearch -exact $latch_data $pin] >= 0 && $slack >= 0 } {
    incr borrowed
    continue
  }
  if { $worst == "" || $slack < $worst } {
    set worst $slack
  }
}
if { $ends == 0 } {
  error "no timed path"
}

# PULSE WIDTH
with_output_to_variable pulse_report { report_check_types -min_pulse_width -violators }
if { [string trim $pulse_report] != "" } {
  puts $pulse_report
  error "pulse width violated"
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_checks -to [get_ports sel_m2] -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
set gap_path [find_timing_paths -to [get_ports sel_m2] -path_delay max]
if { $gap_path == "" } {
  error "no timed path to SEL_M2"
}
set gap [get_property $gap_path slack]
puts [format "note: %d ends timed, %d latch ends borrowing, SEL_M2 %.3f ns inside the gap" \
  $ends $borrowed $gap]
puts [format "worst_slack = %.3f" $worst]
