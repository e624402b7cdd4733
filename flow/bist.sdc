# March C- engine beside the sram16x16 macro, 50 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 20 [get_ports clk]

set macro_inputs [get_ports {mem_ce mem_we mem_a[*] mem_d[*]}]
set macro_outputs [get_ports {mem_dout[*]}]

proc ports_except {ports excluded} {
    set names {}
    foreach port $excluded { lappend names [get_full_name $port] }
    set kept {}
    foreach port $ports {
        if {[get_full_name $port] ni $names} { lappend kept $port }
    }
    return $kept
}
set other_inputs [ports_except [all_inputs -no_clocks] $macro_outputs]
set other_outputs [ports_except [all_outputs] $macro_inputs]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at our registers, because the
# macro's clk is taken from the same point of the tree.
set outside [at_mean_arrival clk]

# mem_dout is valid at most 8 ns after the edge (the macro's read access), and
# it holds until a later read resolves, so 0 bounds its earliest change.
set_input_delay {*}$outside -max 8 $macro_outputs
set_input_delay {*}$outside -min 0 $macro_outputs

# The macro takes ce, we, a and d at its clk pin's edge with at most 3 ns of
# setup and 0.1 ns of hold (its setup_hold rows, every corner).
set_output_delay {*}$outside -max 3 $macro_inputs
set_output_delay {*}$outside -min -0.1 $macro_inputs

# system side
set_input_delay {*}$outside 4 $other_inputs
set_output_delay {*}$outside 4 $other_outputs
