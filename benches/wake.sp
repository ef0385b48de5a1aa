* wilmatch-lna gain at 2.4 GHz 10 us after en rises, against the settled gain
.param vdd=1.8
.csparam supply={vdd}
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 {vdd}
* en rises at 100 ns from the powered-down DC solve
ven en_drive 0 pwl(0 0 100n 0 101n {vdd})
ren en_drive en 1k
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

* the tone starts 200 ns before the 4 ns window, which opens 10 us after en rises
vsource emf 0 dc 0 sin(0 20m 2.4e9 9.9u)
rsource emf rf_in 50

* Step pacers, as in the startup bench: one edge marks the tone's start, and a breakpoint every
* 50 ps over the window gives the Fourier fit enough samples a period.
vtone_start tone_start 0 pulse(0 1 9.9u 10p 10p 1 2)
rtone_start tone_start 0 1k
vpacer pacer 0 pulse(0 1 10.0995u 10p 10p 5p 50p)
rpacer pacer 0 1k
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
set wr_singlescale
set wr_vecnames

tran 1n 10.104u 10.09u 1u
let out = v(rf_out)
wrdata tone_wake.dat emf out

* settled: en high from the DC solve, the same tone and window
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
tran 1n 10.104u 10.09u 1u
let out = v(rf_out)
wrdata tone_settled.dat emf out
.endc
.end
