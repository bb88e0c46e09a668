# ----------------------------------------------------------------------------
# constraint.sdc    Timing of the select-line driver bank
# ----------------------------------------------------------------------------

current_design lekvane_select_bank

# Virtual clock of the array that samples the lines
create_clock -name array_clock -period 5.0

set_input_delay  1.0 -clock array_clock [all_inputs]
set_output_delay 1.0 -clock array_clock [all_outputs]
set_load 0.010 [all_outputs]
