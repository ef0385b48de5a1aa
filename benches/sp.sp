* wilmatch-lna input match from an .sp analysis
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

* port 2 at 1 Mohm loads rf_out like an open circuit, so the 300 fF stays the only load
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 1e6
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
sp dec 40 10e6 20e9
let s11_db = db(s_1_1)
meas sp s11_max_db max s11_db from=0.8e9 to=2.5e9
meas sp s11_0g8_db find s11_db at=0.8e9
meas sp s11_1g6_db find s11_db at=1.6e9
meas sp s11_2g4_db find s11_db at=2.4e9
.endc
.end
