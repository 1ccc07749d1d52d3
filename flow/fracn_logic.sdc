current_design fracn_logic

# VCO clock on the clk bit of pins_in, through a kit clock buffer in the analog top
set clk_period 2.5
create_clock -name vco -period $clk_period [get_ports {pins_in[23]}]
set_clock_uncertainty -setup 0.1 [get_clocks vco]
set_clock_uncertainty -hold 0.05 [get_clocks vco]

# Cell and wire delays at +-5% around each corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports facing the analog blocks
set control_inputs [get_ports {pins_in[22] pins_in[21] pins_in[20] pins_in[19] pins_in[18] pins_in[17] pins_in[16] pins_in[15] pins_in[14] pins_in[13] pins_in[12] pins_in[11] pins_in[10] pins_in[9] pins_in[8] pins_in[7] pins_in[6] pins_in[5] pins_in[4] pins_in[3] pins_in[2] pins_in[1] pins_in[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock vco -max 0.5 $control_inputs
set_input_delay -clock vco -min 0.0 $control_inputs
set_load 0.01 [all_outputs]
set_output_delay -clock vco -max 0.5 [all_outputs]
set_output_delay -clock vco -min 0.0 [all_outputs]

# Modulator update: every modulator register loads only on advance, which comes once per divider
# cycle of at least 12 VCO cycles, so paths between them get 12 cycles. Level and the control
# words are read by the divider only at its reload, the same edge that advance marks, so those
# paths get 12 cycles too. Hold stays on the launching edge. The path from the divider's count
# through advance to the modulator's enables stays single-cycle.
set modulator_registers [get_cells {modulator.*}]
set level_registers [get_cells {modulator.level*}]
set reload_registers [get_cells {divider.count* divider.half*}]
set frac_inputs [get_ports {pins_in[15] pins_in[14] pins_in[13] pins_in[12] pins_in[11] pins_in[10] pins_in[9] pins_in[8] pins_in[7] pins_in[6] pins_in[5] pins_in[4] pins_in[3] pins_in[2] pins_in[1] pins_in[0]}]
set n_int_inputs [get_ports {pins_in[21] pins_in[20] pins_in[19] pins_in[18] pins_in[17] pins_in[16]}]

set_multicycle_path -setup 12 -from $modulator_registers -to $modulator_registers
set_multicycle_path -hold 11 -from $modulator_registers -to $modulator_registers
set_multicycle_path -setup 12 -from $level_registers -to $reload_registers
set_multicycle_path -hold 11 -from $level_registers -to $reload_registers
set_multicycle_path -setup 12 -from $frac_inputs -to $modulator_registers
set_multicycle_path -hold 11 -from $frac_inputs -to $modulator_registers
set_multicycle_path -setup 12 -from $n_int_inputs -to $reload_registers
set_multicycle_path -hold 11 -from $n_int_inputs -to $reload_registers
