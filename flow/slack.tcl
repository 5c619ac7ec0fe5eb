# ---------------------------------------------------------------------------
# slack.tcl  worst slack of the routed sequencer at both corners
# ---------------------------------------------------------------------------
# Run by openroad from the flow's work folder, with RESULTS, SLOW_LIB and
# FAST_LIB in the environment.

set results $::env(RESULTS)

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# The flow's own SDC, which carries the clock as propagated after the tree
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes $corner -format slack_only -digits 4
}
puts "setup_slack_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd max]}]]"
puts "hold_slack_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd min]}]]"
