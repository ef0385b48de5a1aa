* wilmatch-lna supply rejection from vdd to the mixer input
.param vdd=1.8
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 dc {vdd} ac 1
* en high: the amplifier runs
ven en_drive 0 {vdd}
ren en_drive en 1k
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

vsource emf 0 dc 0 ac 0
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
ac dec 40 10e6 100e6
let rejection = -db(v(rf_out))
meas ac psrr_min_db min rejection
meas ac psrr_10m_db find rejection at=10e6
meas ac psrr_100m_db find rejection at=100e6
.endc
.end
