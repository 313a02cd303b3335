# Logic clock and ports
source /opt/signoff/sdc.tcl

# Define ckpar at 187.5 MHz
set period 5.333
set inputs [delete_from_list [all_inputs] [get_ports {ckpar reset}]]

create_clock -name ckpar -period $period [get_ports ckpar]
set_clock_uncertainty -setup 0.1 [get_clocks ckpar]
set_clock_uncertainty -hold 0.05 [get_clocks ckpar]

# Derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Count input delays from the mean clock arrival, because the host launches them on a tree
# balanced with this one
set host [at_mean_arrival ckpar]
set_input_delay -max 1.0 {*}$host $inputs
set_input_delay -min 0.0 {*}$host $inputs

# Count output delays from the ckpar port, because the lane captures them on ckpar at the divider
set_output_delay -max 2.0 -clock ckpar [all_outputs]
set_output_delay -min 0.0 -clock ckpar [all_outputs]

# Leave the reset untimed, because it asserts at once and is released through its own two flops
set_false_path -from [get_ports reset]
