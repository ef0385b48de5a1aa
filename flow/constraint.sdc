# lna_ctrl timing: the trim register and the test-mode decode on the 50 MHz write clock

create_clock -name clk -period 20.0 [get_ports clk]

# register outputs in, trim switch gates, detector switch gates and their wiring out
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.010 [all_outputs]

# The tester changes en, tm_en, tm_sel, trim_we and trim_d on the falling edge of clk, so they
# are launched half a period before the rising edge that samples them and hold needs no
# delay cells. The outputs only set switches (det_out is read after the detector's 50 ns
# settling, and the R_F bank settles well within a period), so they are timed to the
# falling edge as well, which gives the decode a whole period from input to output. Each
# side gets 40% of the half period for the wiring beyond our ports, and the switches need
# no hold time.
set clocked_inputs [get_ports {en tm_en tm_sel trim_we trim_d[*]}]
set_input_delay -max 4.0 -clock clk -clock_fall $clocked_inputs
set_input_delay -min 0.3 -clock clk -clock_fall $clocked_inputs
set_output_delay -max 4.0 -clock clk -clock_fall [all_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall [all_outputs]

# rst_n comes from a power-on reset or a tester pin with no relation to clk, so it gets no
# input delay and has no setup or hold against clk. Its rise reaches the register only
# through the synchronizer, whose first stage may go metastable and has a whole period to
# settle. The max delay keeps the path from the pin to the synchronizer's reset pins under
# 5 ns, so the reset acts at once. The fall goes on to t and t_n through the flops' clear
# and set arcs, which the timer does not follow.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
