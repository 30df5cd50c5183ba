# Scan sequencer constraints

current_design amux_seq

# Clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from chip-level logic
set inputs [get_ports {rst_n scan_en mask[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# Load the outputs with their receivers
# trk_req carries 29 um of clock generator gate and a 13 fF capacitor, each sel
# a 32 fF capacitor; ch_id and valid go to the converter's logic.
set_load 0.070 [get_ports trk_req]
set_load 0.040 [get_ports {sel[*]}]
set_load 0.010 [get_ports {ch_id[*] valid}]

# Budget the ports against the mean clock arrival
# The inputs come from chip-level registers on clk, so the least delay is a
# short flip-flop clock-to-output. The outputs feed the clock generator's
# static logic and the converter, which take them well inside one period.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
