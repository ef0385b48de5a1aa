* wilmatch-lna gain at 2.4 GHz after the supply ramps from zero, fast and slow ramps
.param vdd=1.8
.csparam supply={vdd}
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k

* the tone starts 200 ns before the 4 ns window, 20 us after the ramp ends
vsource emf 0 dc 0 sin(0 20m 2.4e9 29.8u)
rsource emf rf_in 50

* step pacer: its edges are breakpoints a few ps apart over the last 20 ns, because the
* truncation-error control alone takes 55 ps steps over a 20 mV tone
vpacer pacer 0 pulse(0 1 29.98u 2p 2p 3p 10p)
rpacer pacer 0 1k
xtop rf_in rf_out det_out tm_en tm_sel vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
set wr_singlescale
set wr_vecnames

* 10 us ramp; uic so the circuit starts unpowered, not from its operating point
tran 1n 30.004u 29.99u 20n uic
let out = v(rf_out)
wrdata tone_ramp_10us.dat emf out

* 1 ms ramp
alter @vdd[pwl] = [ 0 0 1m $&supply ]
alter @vsource[sin] = [ 0 20m 2.4e9 1.0198m ]
alter @vpacer[pulse] = [ 0 1 1.01998m 2p 2p 3p 10p ]
tran 1n 1.020004m 1.01999m 20n uic
let out = v(rf_out)
wrdata tone_ramp_1ms.dat emf out
.endc
.end
