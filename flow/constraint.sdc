source /opt/signoff/sdc.tcl

# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]

# PORT ELECTRICAL
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [all_inputs]
set_load 0.010 $outputs  ;# level shifter input and its wire, in pF

# PORT BUDGETS
# Inputs from the processor's registers and outputs to the level shifters each get a fifth of the
# period. Once the tree is built, the budgets count from the register nearest the mean clock
# arrival, and an early delay of zero lets an input change right at that arrival.
set budget [expr {0.2 * $period}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $budget $outputs
set_output_delay {*}$outside -min 0 $outputs
