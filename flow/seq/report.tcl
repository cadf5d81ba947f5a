set results $::env(SEQ_RESULTS)

# routed design at both corners
define_corners slow fast
read_liberty -corner slow $::env(SEQ_SLOW_LIB)
read_liberty -corner fast $::env(SEQ_FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(SEQ_ROOT)/flow/seq/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# worst slack a corner
foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
    puts "${check}_slack_ns $corner = [format %.4f [expr {$slack * 1e9}]]"
  }
}
report_checks -path_delay min_max -corner slow -format full_clock_expanded
report_checks -path_delay min_max -corner fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "antenna_violations = [check_antennas]"

# Power-down: EN low, so every flop is held in reset, and the clock stopped by the
# gate ahead of the sequencer. The clock is removed before the case analysis on
# its port, because a case on a defined clock crashes report_power, and every
# activity is given as a density because -activity needs a clock.
delete_clock [get_clocks clk]
set_case_analysis 0 [get_ports {en clk}]
set_power_activity -input -density 0 -duty 0
set_power_activity -pins [get_pins -hierarchical */Q] -density 0 -duty 0
report_power -corner slow
puts "leakage_w slow = [lindex [sta::design_power [sta::find_scene slow]] 2]"
puts "total_w slow = [lindex [sta::design_power [sta::find_scene slow]] 3]"
