* wilmatch-lna operating point, taken at the end of a transient
.param vdd=1.8
.include spice/lna_top.spice
.include spice/lna_ctrl.spice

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

.save v(xtop.xamp.in) v(xtop.out) v(xtop.xamp.vdd_lna) v(rf_out) v(xtop.xamp.xcore.gate) v(xtop.xamp.vcas) v(xtop.xamp.vbb) v(xtop.xamp.ibp)
.save @m.xtop.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xtop.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xtop.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xtop.xamp.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xamp.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xtop.xamp.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtop.xamp.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xamp.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xtop.xamp.xisolator.xm1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xtop.xamp.xisolator.xm1.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xtop.xamp.xisolator.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
.save @m.xtop.xamp.xbuffer.xm1.msky130_fd_pr__nfet_01v8[id] @m.xtop.xamp.xbuffer.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xamp.xbuffer.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xtop.xamp.xbuffer.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xamp.xbuffer.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xtop.xamp.xbias.xm14a.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xamp.xbias.xm14a.msky130_fd_pr__nfet_01v8[vdsat]

.control
tran 10n 10u 0 20n

* node voltages
meas tran vgs1_v find v(xtop.xamp.xcore.gate) at=10u
meas tran out_v find v(xtop.out) at=10u
meas tran vdd_lna_v find v(xtop.xamp.vdd_lna) at=10u
meas tran rf_out_v find v(rf_out) at=10u
meas tran vcas_v find v(xtop.xamp.vcas) at=10u
meas tran vbb_v find v(xtop.xamp.vbb) at=10u
meas tran ibp_v find v(xtop.xamp.ibp) at=10u

* currents
let core = 1000*@m.xtop.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
meas tran core_ma find core at=10u
let gm1 = 1000*@m.xtop.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
meas tran gm1_ms find gm1 at=10u
let pmos_current = 1000*@m.xtop.xamp.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran pmos_ma find pmos_current at=10u
let isolator_current = 1000*@m.xtop.xamp.xisolator.xm1.msky130_fd_pr__nfet_03v3_nvt[id]
meas tran isolator_ma find isolator_current at=10u
let buffer_current = 1000*@m.xtop.xamp.xbuffer.xm1.msky130_fd_pr__nfet_01v8[id]
meas tran buffer_ma find buffer_current at=10u

* saturation margins, V_DS - V_DSsat in mV
let m1 = 1000*(abs(@m.xtop.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtop.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let m2 = 1000*(abs(@m.xtop.xamp.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtop.xamp.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let pmos = 1000*(abs(@m.xtop.xamp.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xamp.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let native = 1000*(abs(@m.xtop.xamp.xisolator.xm1.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xtop.xamp.xisolator.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
let follower = 1000*(abs(@m.xtop.xamp.xbuffer.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtop.xamp.xbuffer.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let buffer_sink = 1000*(abs(@m.xtop.xamp.xbuffer.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtop.xamp.xbuffer.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let ibp_sink = 1000*(abs(@m.xtop.xamp.xbias.xm14a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtop.xamp.xbias.xm14a.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran m1_margin_mv find m1 at=10u
meas tran m2_margin_mv find m2 at=10u
meas tran pmos_margin_mv find pmos at=10u
meas tran native_margin_mv find native at=10u
meas tran follower_margin_mv find follower at=10u
meas tran buffer_sink_margin_mv find buffer_sink at=10u
meas tran ibp_sink_margin_mv find ibp_sink at=10u
.endc
.end
