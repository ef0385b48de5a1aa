* wilmatch-lna operating point, taken at the end of a transient
.param vdd=1.8
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 {vdd}
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k

vsource emf 0 dc 0
rsource emf rf_in 50
xtop rf_in rf_out det_out tm_en tm_sel vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

* node voltages only, so the same deck reads the extracted core
.save v(vdd) v(xtop.out) v(xtop.xamp.vdd_lna) v(rf_out) v(xtop.xamp.xcore.gate) v(xtop.xamp.xcore.drain1)
.save v(xtop.xamp.vcas) v(xtop.xamp.vbb) v(xtop.xamp.ibp) i(vdd)

.control
tran 10n 10u 0 20n

* rail and bias voltages
meas tran vdd_v find v(vdd) at=10u
meas tran vgs1_v find v(xtop.xamp.xcore.gate) at=10u
meas tran out_v find v(xtop.out) at=10u
meas tran drain1_v find v(xtop.xamp.xcore.drain1) at=10u
meas tran vdd_lna_v find v(xtop.xamp.vdd_lna) at=10u
meas tran rf_out_v find v(rf_out) at=10u
meas tran vcas_v find v(xtop.xamp.vcas) at=10u
meas tran vbb_v find v(xtop.xamp.vbb) at=10u
meas tran ibp_v find v(xtop.xamp.ibp) at=10u
meas tran idd_a find i(vdd) at=10u

* drain-source voltages of the devices that must stay saturated, in mV
let idd_ma = -1000*idd_a
let m1_vds_mv = 1000*drain1_v
let m2_vds_mv = 1000*(out_v - drain1_v)
let pmos_vsd_mv = 1000*(vdd_lna_v - out_v)
let native_drop_mv = 1000*(vdd_v - vdd_lna_v)
let follower_vds_mv = 1000*(vdd_lna_v - rf_out_v)
let buffer_sink_vds_mv = 1000*rf_out_v
let ibp_sink_vds_mv = 1000*ibp_v
echo "idd_ma = $&idd_ma"
echo "m1_vds_mv = $&m1_vds_mv"
echo "m2_vds_mv = $&m2_vds_mv"
echo "pmos_vsd_mv = $&pmos_vsd_mv"
echo "native_drop_mv = $&native_drop_mv"
echo "follower_vds_mv = $&follower_vds_mv"
echo "buffer_sink_vds_mv = $&buffer_sink_vds_mv"
echo "ibp_sink_vds_mv = $&ibp_sink_vds_mv"
.endc
.end
