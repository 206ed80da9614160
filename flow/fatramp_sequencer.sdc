current_design fatramp_sequencer

set period 4.0
set budget [expr {0.25 * $period}]

create_clock -name CLK -period $period [get_ports CLK]

set_input_delay $budget -clock CLK [get_ports {START RST_N}]
set_output_delay $budget -clock CLK [get_ports {EN SAM AZ OFS DIS CLR PX_SEL PX_RST LOAD UP DOWN LATCH}]

# COLUMN_CLK is CLK through the column clock gate, whose enable is timed by the gate's own checks

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
