lna_bias testbench: start-up from a supply ramp, settled bias, ripple from vdd, power-down and wake
.param vdd=1.8
.param tramp=10u
.param asleep=0
.param twake=1u

vdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd * asleep} {tramp} {vdd})

* pd and pd_n as lna_ctrl drives them from vdd. With asleep = 0 they stay at 0 and vdd through the
* ramp; with asleep = 1 the supply is up from the DC solve, pd is high until twake, then falls
vdown down 0 pwl(0 {asleep} {twake} {asleep} {twake + 10n} 0)
bpd pd 0 v = v(vdd) * v(down)
bpdn pd_n 0 v = v(vdd) * (1 - v(down))
xbias vdd 0 vcas vbb vbn vdn ibp pd pd_n lna_bias

* buffer sink, 70 units of the vbn diode
vbuf sink 0 0.45
xmbuf sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=70 m=70

* detector sink, one unit of the vdn diode
vdet det 0 0.45
xmdet det vdn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* core PMOS diode on vdd_lna, as drawn in lna_core
vlna lna 0 1.5
xmdiode ibp ibp lna lna sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vdd vcas vbb vbn vdn ibp xbias.su vdd#branch vbuf#branch vdet#branch vlna#branch

* fast ramp
tran 20n 60u
meas tran m_vcas_v avg v(vcas) from=50u to=60u
meas tran m_vbb_v avg v(vbb) from=50u to=60u
meas tran m_vbn_v avg v(vbn) from=50u to=60u
meas tran m_vdn_v avg v(vdn) from=50u to=60u
meas tran m_ibp_v avg v(ibp) from=50u to=60u
meas tran m_su_v avg v(xbias.su) from=50u to=60u
meas tran ilna avg i(vlna) from=50u to=60u
meas tran ibuf avg i(vbuf) from=50u to=60u
meas tran idet avg i(vdet) from=50u to=60u
meas tran isupply avg i(vdd) from=50u to=60u
meas tran m_vdd_v avg v(vdd) from=50u to=60u
let vbb_headroom_v = m_vdd_v - m_vbb_v
let ibp_ua = -ilna*1e6
let ivbn_ua = -ibuf*1e6/70
let ibuf_ma = -ibuf*1e3
let ivdn_ua = -idet*1e6
let idd_ua = -isupply*1e6
let startup_10us = ibp_ua gt 50
echo "vcas_v = $&m_vcas_v"
echo "vbb_v = $&m_vbb_v"
echo "vbb_headroom_v = $&vbb_headroom_v"
echo "vbn_v = $&m_vbn_v"
echo "vdn_v = $&m_vdn_v"
echo "ibp_v = $&m_ibp_v"
echo "ibp_ua = $&ibp_ua"
echo "ivbn_ua = $&ivbn_ua"
echo "ibuf_ma = $&ibuf_ma"
echo "ivdn_ua = $&ivdn_ua"
echo "idd_ua = $&idd_ua"
echo "su_v = $&m_su_v"
echo "startup_10us = $&startup_10us"

* ripple from vdd
ac dec 10 1e6 1e9
meas ac m_vbb_ripple_10meg_db find vdb(vbb) at=10e6
meas ac m_vcas_ripple_10meg_db find vdb(vcas) at=10e6
meas ac m_vbb_ripple_100meg_db find vdb(vbb) at=100e6
meas ac m_vcas_ripple_100meg_db find vdb(vcas) at=100e6
echo "vbb_ripple_10meg_db = $&m_vbb_ripple_10meg_db"
echo "vcas_ripple_10meg_db = $&m_vcas_ripple_10meg_db"
echo "vbb_ripple_100meg_db = $&m_vbb_ripple_100meg_db"
echo "vcas_ripple_100meg_db = $&m_vcas_ripple_100meg_db"

* slow ramp
alterparam tramp=1m
reset
tran 1u 1.1m
meas tran ilna_slow avg i(vlna) from=1.05m to=1.1m
meas tran isupply_slow avg i(vdd) from=1.05m to=1.1m
let ibp_1ms_ua = -ilna_slow*1e6
let idd_1ms_ua = -isupply_slow*1e6
let startup_1ms = ibp_1ms_ua gt 50
echo "ibp_1ms_ua = $&ibp_1ms_ua"
echo "idd_1ms_ua = $&idd_1ms_ua"
echo "startup_1ms = $&startup_1ms"

* power-down from the DC solve, then wake at twake
alterparam asleep=1
reset
tran 10n 3u 0 10n
meas tran ilna_pd avg i(vlna) from=0.5u to=1u
meas tran isupply_pd avg i(vdd) from=0.5u to=1u
meas tran ilna_wake find i(vlna) at=3u
let pd_ibp_na = -ilna_pd*1e9
let pd_idd_na = -isupply_pd*1e9
let wake_ibp_ua = -ilna_wake*1e6
let wake = wake_ibp_ua gt 50
echo "pd_ibp_na = $&pd_ibp_na"
echo "pd_idd_na = $&pd_idd_na"
echo "wake_ibp_ua = $&wake_ibp_ua"
echo "wake = $&wake"
.endc
.end
