# Constraints of the routed block. The block has no register, so a virtual
# clock times every path from an input port through the cells to an output port.
create_clock -name vclk -period 5.0

set inputs [get_ports {din[*] iso}]
set outputs [get_ports {dout[*]}]

# Inputs come from 1.2 V logic, outputs go to 3.3 V logic; both budgets are
# a fifth of the period.
set_input_delay 1.0 -clock vclk $inputs
set_output_delay 1.0 -clock vclk $outputs
set_input_transition 0.1 $inputs

# The load of each output is five INV_X1 inputs (31.4 fF at tt), the fan-out-5
# load of the Liberty tables.
set_load 0.0314 $outputs
