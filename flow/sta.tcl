# LOAD
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

proc section {name} {
  puts "== $name"
}

# Arrival from the through pin to the end of the path that this side times between them.
proc span {side through to} {
  set path [lindex [find_timing_paths -path_delay $side -through $through -to $to] 0]
  set points [get_property $path points]
  set start ""
  foreach point $points {
    if {[get_full_name [get_property $point pin]] eq [get_full_name $through]} {
      set start [get_property $point arrival]
    }
  }
  if {$start eq ""} {
    error "span: [get_full_name $through] is not on the path"
  }
  return [expr {[get_property [lindex $points end] arrival] - $start}]
}

# REPORTS
section clocks
report_clock_properties

section setup
report_worst_slack -max -digits 4

section hold
report_worst_slack -min -digits 4

section setup_path
report_checks -path_delay max -format full_clock_expanded -digits 4

section hold_path
report_checks -path_delay min -format full_clock_expanded -digits 4

section checks
report_check_types -max_slew -max_capacitance -max_fanout -violators

section area
report_design_area

section power
report_power

# SIMULATED ACTIVITY
# The typical session reads the replayed window of locked traffic, reports the power again and
# writes every instance with an output, its group as report_power counts it and the instances
# that it drives, which benches/flow.py sums by block.
proc write_instance_power {path} {
  set scene [sta::cmd_scene]
  set out [open $path w]
  foreach inst [sta::network_leaf_instances] {
    set outputs 0
    set clock 1
    set register 0
    set loads {}
    foreach pin [get_pins -of_objects $inst] {
      if {[get_property $pin is_register_clock]} {
        set register 1
      }
      if {[get_property $pin direction] ne "output"} {
        continue
      }
      incr outputs
      if {[get_property $pin clocks] eq ""} {
        set clock 0
      }
      # an unconnected pin gives the name NULL
      set net [get_nets -quiet -of_objects $pin]
      if {$net eq "" || $net eq "NULL"} {
        continue
      }
      foreach load [get_pins -quiet -of_objects $net -filter "direction==input"] {
        lappend loads [get_full_name [get_cells -of_objects $load]]
      }
    }
    if {$outputs == 0} {
      continue
    }
    set group [expr {$clock ? "clock" : $register ? "sequential" : "combinational"}]
    puts $out "[get_full_name $inst] [get_property $inst ref_name] $group $register\
      [sta::instance_power $inst $scene] [llength $loads] [join $loads]"
  }
  close $out
}

if {[info exists ::env(FLOW_ACTIVITY)] && $::env(FLOW_ACTIVITY) ne ""} {
  section power_activity
  read_vcd -scope replay_tb/dut $::env(FLOW_ACTIVITY)
  report_activity_annotation
  report_power -digits 4
  write_instance_power $::env(FLOW_INSTANCE_POWER)
}

# DERATE
# The derate is measured on the worst register-to-register path, late and early, against the
# same path with the derate taken away.
set worst [lindex [find_timing_paths -path_delay max \
  -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]
set through [get_property $worst startpoint]
set to [get_property $worst endpoint]
set late [span max $through $to]
set early [span min $through $to]
unset_timing_derate
set late_plain [span max $through $to]
set early_plain [span min $through $to]

section derate
puts "path [get_full_name $through] [get_full_name $to]"
puts [format "late %.6f %.6f %.4f" $late $late_plain [expr {100.0 * ($late / $late_plain - 1.0)}]]
puts [format "early %.6f %.6f %.4f" $early $early_plain [expr {100.0 * (1.0 - $early / $early_plain)}]]
