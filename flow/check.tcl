# ==============================================================================
# check.tcl  slack, antennas and open nets of the routed sequencer
# ==============================================================================

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(SDC_PATH)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

# worst_slack_scene gives seconds, so each value is put in the Liberty's ns.
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  set hold  [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
  if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path at the $corner corner"
  }
  puts [format "setup_slack_%s = %.4f" $corner $setup]
  puts [format "hold_slack_%s = %.4f" $corner $hold]
}

# ------------------------------------------------------------------------------
# Antennas and open nets
# ------------------------------------------------------------------------------

check_antennas
puts "antenna_nets = [ant::antenna_violation_count]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
