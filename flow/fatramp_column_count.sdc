current_design fatramp_column_count

set period 4.0
set budget [expr {0.25 * $period}]

create_clock -name CLK -period $period [get_ports CLK]

# CLK is the sequencer's gated column clock, and the window controls and reset come registered
# from the sequencer on the clock ahead of that gate
set_input_delay $budget -clock CLK [get_ports {LOAD UP DOWN RST_N}]

# CMP is asynchronous and enters through the synchronizer, PEDESTAL is static
set_false_path -from [get_ports {CMP PEDESTAL[*]}]

# the code goes to the output latch, which opens at least three cycles after the last count
set_output_delay $budget -clock CLK [get_ports {CODE_N[*]}]
set_multicycle_path 3 -setup -to [get_ports {CODE_N[*]}]
set_multicycle_path 2 -hold -to [get_ports {CODE_N[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
