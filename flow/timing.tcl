# Routed test-mode counter at one timing corner, with a 5 % derate
set out $::env(TIMING_DIR)
set early 0.95
set late 1.05

read_liberty $::env(TIMING_LIBERTY)
read_verilog $out/ishwake_test.v
link_design ishwake_test
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $out/ishwake_test.spef
report_parasitic_annotation

# Cell and net delays of the worst register-to-register path, summed apart.
# Clock pins are left out, so the sums hold only the launched data.
proc path_delays {min_max} {
  set path_end [find_timing_paths -path_delay $min_max \
                  -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if {$path_end eq ""} {
    error "no register-to-register path"
  }
  set pins {}
  set cell 0.0
  set net 0.0
  set previous ""
  foreach point [get_property $path_end points] {
    set pin [get_property $point pin]
    set arrival [$point arrival]
    lappend pins [get_full_name $pin]
    if {$previous ne ""} {
      if {[get_property $pin direction] eq "output"} {
        set cell [expr {$cell + $arrival - $previous}]
      } else {
        set net [expr {$net + $arrival - $previous}]
      }
    }
    set previous $arrival
  }
  return [list $pins $cell $net]
}

set nominal_late [path_delays max]
set nominal_early [path_delays min]

set_timing_derate -early $early -cell_delay
set_timing_derate -early $early -net_delay
set_timing_derate -late $late -cell_delay
set_timing_derate -late $late -net_delay

# The derate is read back as the ratio of derated to nominal delay on the same
# paths, so a derate that misses cells or nets shows up here.
foreach {label check nominal} [list late max $nominal_late early min $nominal_early] {
  lassign $nominal pins cell net
  lassign [path_delays $check] derated_pins derated_cell derated_net
  if {$pins ne $derated_pins} {
    error "the worst $check path moved under the derate"
  }
  if {$cell <= 0.0 || $net <= 0.0} {
    error "the worst $check path has no cell or no net delay to compare"
  }
  puts [format "derate %s cell %.6f net %.6f" $label \
          [expr {$derated_cell / $cell}] [expr {$derated_net / $net}]]
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
