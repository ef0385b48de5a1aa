* wilmatch-lna supply power in normal operation
.param vdd=1.8
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 {vdd}
* en high: the amplifier runs
ven en_drive 0 {vdd}
ren en_drive en 1k
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
* tm_sel high with tm_en low: the decode must still keep the detector off
vtm_sel tm_sel_drive 0 {vdd}
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

vsource emf 0 dc 0
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
tran 1n 20u 0 20n
meas tran supply_current avg i(vdd) from=19u to=20u
meas tran supply_v avg v(vdd) from=19u to=20u
let power = -1000*supply_current*supply_v
echo "power_mw = $&power"
meas tran sel_a_v find v(xtop.xamp.sel_a) at=20u
meas tran sel_b_v find v(xtop.xamp.sel_b) at=20u
meas tran det_en_v find v(xtop.xamp.det_en) at=20u
let decode = max(max(sel_a_v, sel_b_v), det_en_v)
echo "decode_off_v = $&decode"
.endc
.end
