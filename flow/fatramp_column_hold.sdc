current_design fatramp_column_hold

set period 4.0
set budget [expr {0.25 * $period}]

create_clock -name CLK -period $period [get_ports CLK]

# CLK is the sequencer's gated column clock, and the controls and reset come registered from the
# sequencer on the clock ahead of that gate
set_input_delay $budget -clock CLK [get_ports {EN LOAD LATCH RST_N}]

# the code settles at least three cycles before the latch opens
set_input_delay $budget -clock CLK [get_ports {CODE_N[*]}]
set_multicycle_path 3 -setup -from [get_ports {CODE_N[*]}]
set_multicycle_path 2 -hold -from [get_ports {CODE_N[*]}]

set_output_delay $budget -clock CLK [get_ports {D[*] VALID}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
