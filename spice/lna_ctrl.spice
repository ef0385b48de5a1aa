* wilmatch-lna test-mode decode from sky130_fd_sc_hd cells

* tm_en low opens both switches and turns the detector off, whatever tm_sel is
.subckt lna_ctrl tm_en tm_sel det_en sel_a sel_a_n sel_b sel_b_n vdd vss
xenable tm_en vss vss vdd vdd det_en sky130_fd_sc_hd__buf_1
xsel_a tm_sel tm_en vss vss vdd vdd sel_a sky130_fd_sc_hd__and2b_1
xsel_a_n tm_sel tm_en vss vss vdd vdd sel_a_n sky130_fd_sc_hd__nand2b_1
xsel_b tm_en tm_sel vss vss vdd vdd sel_b sky130_fd_sc_hd__and2_1
xsel_b_n tm_en tm_sel vss vss vdd vdd sel_b_n sky130_fd_sc_hd__nand2_1
.ends
