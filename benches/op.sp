* wilmatch-lna operating point at the reset code, taken at the end of a transient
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

vsource emf 0 dc 0
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

* node voltages only, so the same deck reads the extracted core
.save v(vdd) v(xtop.out) v(xtop.xamp.vdd_lna) v(rf_out) v(xtop.xamp.xcore.gate) v(xtop.xamp.xcore.drain1)
.save v(xtop.xamp.vcas) v(xtop.xamp.vbb) v(xtop.xamp.ibp) i(vdd)
.save v(xtop.xamp.t0) v(xtop.xamp.t1) v(xtop.xamp.t2) v(xtop.xamp.t3)

.control
tran 10n 10u 0 20n

* R_F carries no DC, so the trim code moves none of these
meas tran vdd_v find v(vdd) at=10u
meas tran out_v find v(xtop.out) at=10u
meas tran drain1_v find v(xtop.xamp.xcore.drain1) at=10u
meas tran vdd_lna_v find v(xtop.xamp.vdd_lna) at=10u
meas tran rf_out_v find v(rf_out) at=10u
meas tran ibp_v find v(xtop.xamp.ibp) at=10u
meas tran idd_a find i(vdd) at=10u
meas tran t0_v find v(xtop.xamp.t0) at=10u
meas tran t1_v find v(xtop.xamp.t1) at=10u
meas tran t2_v find v(xtop.xamp.t2) at=10u
meas tran t3_v find v(xtop.xamp.t3) at=10u

* drain-source voltages of the devices that must stay saturated, in mV
let idd_ma = -1000*idd_a
let m1_vds_mv = 1000*drain1_v
let m2_vds_mv = 1000*(out_v - drain1_v)
let pmos_vsd_mv = 1000*(vdd_lna_v - out_v)
let native_drop_mv = 1000*(vdd_v - vdd_lna_v)
let follower_vds_mv = 1000*(vdd_lna_v - rf_out_v)
let buffer_sink_vds_mv = 1000*rf_out_v
let ibp_sink_vds_mv = 1000*ibp_v
let code = (t0_v gt vdd_v/2) + 2*(t1_v gt vdd_v/2) + 4*(t2_v gt vdd_v/2) + 8*(t3_v gt vdd_v/2)
let reset_code = code eq 3
echo "idd_ma = $&idd_ma"
echo "m1_vds_mv = $&m1_vds_mv"
echo "m2_vds_mv = $&m2_vds_mv"
echo "pmos_vsd_mv = $&pmos_vsd_mv"
echo "native_drop_mv = $&native_drop_mv"
echo "follower_vds_mv = $&follower_vds_mv"
echo "buffer_sink_vds_mv = $&buffer_sink_vds_mv"
echo "ibp_sink_vds_mv = $&ibp_sink_vds_mv"
echo "reset_code = $&reset_code"
.endc
.end
