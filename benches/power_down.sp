* wilmatch-lna supply current with en low, from a transient
.param vdd=1.8
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 {vdd}
* en low: powered down
ven en_drive 0 0
ren en_drive en 1k
* tm_en and tm_sel high: the decode must keep the detector and tap b off with en low
vtm_en tm_en_drive 0 {vdd}
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 {vdd}
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

vsource emf 0 dc 0
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
* The run starts from the DC solve with en low, the state that vdd_lna reaches only after
* milliseconds when en falls, because its 20 pF then drains through leakage alone.
tran 10n 2u 0 20n
meas tran pd_supply_current avg i(vdd) from=1u to=2u
let idd = -1e6*pd_supply_current
echo "idd_ua = $&idd"
meas tran vdd_lna_v find v(xtop.xamp.vdd_lna) at=2u
meas tran sel_a_v find v(xtop.xamp.sel_a) at=2u
meas tran sel_b_v find v(xtop.xamp.sel_b) at=2u
meas tran det_en_v find v(xtop.xamp.det_en) at=2u
let decode = max(max(sel_a_v, sel_b_v), det_en_v)
echo "decode_off_v = $&decode"
.endc
.end
