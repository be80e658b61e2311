# Controller constraints (ps, fF)

current_design roavel_ctrl

# Clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# The ring's top band reaches 6.31 GHz at ff, so ckdiv2 can run at 3.16 GHz
create_clock -name ckdiv2 -period 315 [get_ports ckdiv2]

# The request and acknowledge cross through two-flop synchronisers, and the reference
# domain uses its copy of the snapshot only after the acknowledge has passed both flops,
# when the snapshot has been stable for a whole reference cycle.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks ckdiv2]

set_clock_uncertainty 20 [all_clocks]
set_clock_transition 20 [all_clocks]

# Timing derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register bus and analog controls
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set control_outputs [all_outputs]
set_input_delay 800 -clock clk_ref $register_inputs
set_output_delay 800 -clock clk_ref $control_outputs

# rst_n is asynchronous to both clocks. The counter domain releases it through its own
# synchroniser, and the reference domain must receive a release already synchronised to
# clk_ref, so its recovery is not timed here.
set_false_path -from [get_ports rst_n]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
