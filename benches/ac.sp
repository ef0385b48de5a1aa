* wilmatch-lna gain from the 50 ohm source EMF to the mixer input
.param vdd=1.8
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 {vdd}
* en high: the amplifier runs
ven en_drive 0 {vdd}
ren en_drive en 1k
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

vsource emf 0 dc 0 ac 1
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
ac lin 171 0.8e9 2.5e9
let gain = db(2*v(rf_out)/v(emf))
meas ac gain_min_db min gain
meas ac gain_0g8_db find gain at=0.8e9
meas ac gain_1g6_db find gain at=1.6e9
meas ac gain_2g4_db find gain at=2.4e9
.endc
.end
