current_design kinrx_ctrl

# SOC CONTROL CLOCK
# EN, RANGE and RATE leave registers of the SoC on its control clock, and the decode has no
# register of its own. A virtual clock times the register to analog-block path through the decode.
set clk_period 20.0
create_clock -name soc_ctrl_clk -period $clk_period
set_clock_uncertainty 0.25 [get_clocks soc_ctrl_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# Clock-to-output of the SoC register and the route across the SoC to the receiver.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {EN RANGE RATE}]
set_input_delay -clock soc_ctrl_clk -max 6.0 [get_ports {EN RANGE RATE}]
set_input_delay -clock soc_ctrl_clk -min 0.5 [get_ports {EN RANGE RATE}]

# OUTPUTS
# Nothing samples the outputs, so the budget is the route to the analog blocks, and every output
# must settle within the cycle in which its register changed.
set_output_delay -clock soc_ctrl_clk -max 4.0 [get_ports {BIAS_EN BIAS_ENB ATT_ON CF_ON}]
set_output_delay -clock soc_ctrl_clk -min 0.0 [get_ports {BIAS_EN BIAS_ENB ATT_ON CF_ON}]

# The largest gate load of atten and bias in an .ac run at ss, tt and ff with the gate swept over
# the supply, plus 20 fF of wire. ATT_ON drives the 320 um attenuator switch.
set_load 0.55 [get_ports ATT_ON]
set_load 0.19 [get_ports BIAS_ENB]
set_load 0.02 [get_ports BIAS_EN]

# CF_ON drives the four feedback-capacitor switches of the TIAs, which are sized with the analog
# change. It is given the attenuator's 0.55 pF, which covers 320 um of switch gate in all.
set_load 0.55 [get_ports CF_ON]
