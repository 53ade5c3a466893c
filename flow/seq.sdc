# Wake-up sequencer on PHI1 at 5 MHz
current_design seq

create_clock -name phi1 -period 200 [get_ports PHI1]
set_input_transition 1 [get_ports PHI1]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PD sets RST and clears READY through the flops' asynchronous inputs and stops the clock gate, so its
# assertion needs no clock. Its release reaches the count through the two-flop synchroniser, and every
# other flop holds its reset value on the first gated edge, so no path from PD is timed.
set_input_transition 1 [get_ports PD]
set_false_path -from [get_ports PD]

# The clock driver uses READY at PHI2's rising edge, 100 ns after PHI1 rises, and must not see it move
# before PHI2 falls, 5 ns before PHI1 rises.
set_output_delay -max 100 -clock phi1 [all_outputs]
set_output_delay -min 5 -clock phi1 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
