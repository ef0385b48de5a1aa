* wilmatch-lna gain at 2.4 GHz after the supply ramps from zero, fast and slow ramps
.param vdd=1.8
.csparam supply={vdd}
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 pwl(0 0 10u {vdd})
* en tied to the supply, so the part wakes as the supply ramps
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

* the tone starts 40 ns before the 4 ns window, 20 us after the ramp ends; the input network
* settles within about 36 ns of the tone's start
vsource emf 0 dc 0 sin(0 20m 2.4e9 29.96u)
rsource emf rf_in 50

* Step pacers. The ramps run at a 1 us step limit, so one edge marks the tone's start, from
* which the truncation-error control keeps about 55 ps steps. That is under the 8 samples a
* period that the Fourier fit needs, so over the window a 6 GHz sine on its own RC holds the
* steps near 25 ps (a pulse pacer's breakpoints cut the step after each corner, at about ten
* times the points).
vtone_start tone_start 0 pulse(0 1 29.96u 10p 10p 1 2)
rtone_start tone_start 0 1k
vpacer pacer 0 sin(0 1 6e9 29.9995u)
rpacer pacer paced 10
cpacer paced 0 1p
xtop rf_in rf_out det_out vdd tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
set wr_singlescale
set wr_vecnames

* 10 us ramp; uic so the circuit starts unpowered, not from its operating point
tran 1n 30.004u 29.99u 1u uic
let out = v(rf_out)
wrdata tone_ramp_10us.dat emf out

* 1 ms ramp
alter @vdd[pwl] = [ 0 0 1m $&supply ]
alter @vsource[sin] = [ 0 20m 2.4e9 1.01996m ]
alter @vtone_start[pulse] = [ 0 1 1.01996m 10p 10p 1 2 ]
alter @vpacer[sin] = [ 0 1 6e9 1.0199995m ]
tran 1n 1.020004m 1.01999m 1u uic
let out = v(rf_out)
wrdata tone_ramp_1ms.dat emf out
.endc
.end
