# lna_ctrl timing: a combinational decode between static ports

# tm_en and tm_sel are static test-mode bits, taken to come from a register on a 50 MHz
# clock, and the tester reads det_out only after the detector's 50 ns settling. The ports
# are timed on a virtual clock of that period, with 40% of it for the path into our
# inputs and 40% for the wiring beyond our outputs. The least input delay is a fast
# register's clock-to-output, and the switches need no hold time.
create_clock -name test_clock -period 20.0

# register output in, detector switch gates and their wiring out
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -max 8.0 -clock test_clock [all_inputs]
set_input_delay -min 0.3 -clock test_clock [all_inputs]
set_output_delay -max 8.0 -clock test_clock [all_outputs]
set_output_delay -min 0.0 -clock test_clock [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
