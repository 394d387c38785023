# ==================================================================================================
# constraint.sdc: controller timing at 50 MHz
# ==================================================================================================
current_design ctrl

# ---- clock --------------------------------------------------------------------------------------
set period 20.0
create_clock -name clk -period $period [get_ports CLK]

# ---- derates ------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads --------------------------------------------------------------------------
# The benches drive every pin through sg13g2_buf_1. The outputs drive the core's gates, RDY its pin.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.050 $outputs
set_load 0.020 [get_ports RDY]

# ---- port budgets -------------------------------------------------------------------------------
# Inputs change 10 ns before the CLK rise that samples them and hold until 10 ns after it. Outputs
# have the same half period to settle, and change no earlier than the registers' clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set data_outputs [get_ports {A_Q[*] DIN_Q[*] WE_Q ACC PARK RDY}]
set_input_delay  {*}$outside -max 10.0 $inputs
set_input_delay  {*}$outside -min 10.0 $inputs
set_output_delay {*}$outside -max 10.0 $data_outputs
set_output_delay {*}$outside -min  0.0 $data_outputs

# CKO is CLK through a clock gate, the core's clock. Only its rise is budgeted: no earlier than the
# registers' clock, so that A_Q keeps its lead on the core's word-line enable. Its fall comes from
# CLK's fall, half a period before the next rise, and the core's own benches time it.
set_output_delay {*}$outside -rise -max 10.0 [get_ports CKO]
set_output_delay {*}$outside -rise -min  0.0 [get_ports CKO]
