* wilmatch-lna top level

* en high runs the amplifier, en low powers it down (lna_ctrl decodes it)
.subckt lna_top rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd vss
xamp rf_in rf_out out out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd vss lna_amp
.ends

* out and fb apart, so the stability bench can open the loop between them
.subckt lna_amp rf_in rf_out out fb det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd vss

* pad and ESD
cpad rf_in vss 350f

* series inductor, Q of 10 at 2.4 GHz, outside the drawn core
.param l_series=3.0n
lseries rf_in series_mid {l_series}
rseries series_mid in {2*3.14159265*2.4e9*l_series/10}

xisolator vdd vdd_lna vss pd lna_isolator
xbias vdd vss vcas vbb vbn vdn ibp pd pd_n lna_bias
xcore in out fb vcas ibp vdd_lna vss t_n0 t_n1 t_n2 t_n3 lna_core
xbuffer out rf_out vbb vbn vdd_lna vss lna_buffer
xdetector rf_in rf_out det_out det_en sel_a sel_a_n sel_b sel_b_n vdn vdd vss lna_detector
xctrl en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 det_en sel_a sel_a_n sel_b sel_b_n
+ t0 t1 t2 t3 t_n0 t_n1 t_n2 t_n3 pd pd_n vdd vss lna_ctrl
.ends
