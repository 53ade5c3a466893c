# Routed sequencer timed at one corner, with its antenna and unrouted nets
read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_SPEF)

# A register that PHI1 does not reach is never timed, so the driver compares these two counts
puts "registers = [llength [all_registers -edge_triggered]]"
puts "clocked_registers = [llength [all_registers -edge_triggered -clock phi1]]"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

puts "antenna_nets = [check_antennas]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
