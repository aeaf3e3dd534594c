set results $::env(FIGURES_RESULTS)
set output $::env(FIGURES_OUTPUT)
set step $::env(FIGURES_STEP)

read_db $results/6_final.odb

if {$step eq "antennas"} {
  check_antennas -report_file $output
  exit
}

foreach liberty $::env(FIGURES_LIBERTY) {
  read_liberty $liberty
}

# the SDC measures port delays from the built tree, so it needs the parasitics, and
# its set_load is only timed once the SPEF has been read again
set ::clock_tree_built 1
read_spef $results/6_final.spef
source $::env(FIGURES_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

if {$step eq "timing"} {
  set sta_recovery_removal_checks_enabled 1
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  report_checks -path_delay min_max -group_path_count 5 -digits 4 > $output
} elseif {$step eq "power"} {
  # OpenSTA's guess for register outputs misses the tick counter, so every register gets
  # its transitions per clock cycle from the 16-cycle window, and data-led ones follow dec.
  # The figure is for window mode, where dac_code and the threshold select change every period.
  set window 16.0
  set activity [dict create \
    tick [list 1.0 0.5 0.25 0.125] \
    strobe [expr {2 / $window}] reset_hold [expr {2 / $window}] reset_start [expr {2 / $window}] \
    chop [expr {2 / $window}] demod [expr {2 / $window}] \
    decision [expr {1 / $window}] trip [expr {1 / $window}] trip_low [expr {1 / $window}] \
    last_high [expr {1 / $window}] last_low [expr {1 / $window}] \
    agree_high [expr {1 / $window}] agree_low [expr {1 / $window}] \
    low_now [expr {1 / $window}] ended_low [expr {1 / $window}] dac_code [expr {1 / $window}] \
    reset_sync 0.0 window_mode 0.0 ended_window 0.0]
  set_power_activity -input -activity [expr {1 / $window}]
  set_power_activity -input_ports {count* rst_n threshold_high* threshold_low* window} -activity 0
  foreach register [all_registers -cells] {
    set name [get_full_name $register]
    if {![regexp {^([a-z_]+)(?:\[(\d+)\])?\$} $name -> base bit] || ![dict exists $activity $base]} {
      error "no activity for register $name"
    }
    set value [dict get $activity $base]
    if {[llength $value] > 1} {
      set value [lindex $value $bit]
    }
    set_power_activity -pins [get_pins -of_objects $register -filter "direction == output"] -activity $value -duty 0.5
  }
  report_power -digits 6 > $output
} else {
  error "unknown step $step"
}
