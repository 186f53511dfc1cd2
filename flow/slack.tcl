# ---------------------------------------------------------------------------
# slack.tcl -- worst setup and hold slack of the routed sequencer
# ---------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)

# Corners
define_corners slow fast
read_liberty -corner slow {*}$::env(SLOW_LIB_FILES)
read_liberty -corner fast {*}$::env(FAST_LIB_FILES)

# Routed design with its extracted parasitics
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Slack at each corner, in ns
foreach corner {slow fast} {
    puts [format "corner %s setup %.4f hold %.4f" $corner \
        [sta::worst_slack -max -scene $corner] \
        [sta::worst_slack -min -scene $corner]]
}
