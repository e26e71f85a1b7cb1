# Sign-off timing of the routed fusmir_ctrl at one corner (flow/run.sh runs it once for the slow corner and
# once for the fast one, each in its own openroad session with only that corner's Liberty loaded).
# Reads the flow's 6_final.odb and 6_final.spef (OpenRCX on the routed wires) and flow/constraint.sdc (which
# carries the 5 % cell and net derates), and writes the figures as "key value" lines to $::env(STA_OUT):
# setup and hold worst slack (ns), endpoints timed, max slew / capacitance / fanout violations, and (with
# STA_ANTENNA set) the antenna violations of the routed wires. A path that is not timed is an error.
set res $::env(STA_RESULTS)
read_liberty $::env(STA_LIB)
read_db $res/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $res/6_final.spef

report_units
report_checks -path_delay max -group_path_count 4 -fields {slew cap input_pins fanout} -digits 4
report_checks -path_delay min -group_path_count 4 -fields {slew cap input_pins fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Every path of the function must be timed: EN -> ENB, EN -> PRE, ENDLY -> PRE.
foreach {from to} {EN ENB EN PRE ENDLY PRE} {
  foreach mm {max min} {
    if { [llength [find_timing_paths -from [get_ports $from] -to [get_ports $to] -path_delay $mm]] == 0 } {
      error "no $mm path from $from to $to is timed"
    }
  }
}
if { [llength [get_cells *]] == 0 } { error "no cells in 6_final.odb" }

set f [open $::env(STA_OUT) w]
puts $f "setup [sta::worst_slack -max]"
puts $f "hold [sta::worst_slack -min]"
puts $f "max_slew [sta::max_slew_violation_count]"
puts $f "max_cap [sta::max_capacitance_violation_count]"
puts $f "max_fanout [sta::max_fanout_violation_count]"
if { [info exists ::env(STA_ANTENNA)] } {
  puts $f "antenna [check_antennas -report_file $::env(STA_ANTENNA)]"
}
close $f
