* wilmatch-lna gain at 2.4 GHz 10 us after en rises, against the settled gain
.param vdd=1.8
.csparam supply={vdd}
.include spice/lna_top.spice

* rst_n stays low, so the register is simulated held in reset (flow/spice.py), as in the
* testmode bench; en reaches pd and pd_n through the routed decode all the same
.include build/spice/lna_ctrl_held.spice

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

* Step pacers. One edge marks the tone's start, from which the truncation-error control keeps
* about 55 ps steps, under the 8 samples a period that the Fourier fit needs. Over the window a
* 6 GHz sine on its own RC holds the steps near 25 ps; a pulse pacer would put a breakpoint at
* each corner, and the cut in step after every breakpoint costs about ten times the points.
vtone_start tone_start 0 pulse(0 1 9.9u 10p 10p 1 2)
rtone_start tone_start 0 1k
vpacer pacer 0 sin(0 1 6e9 10.0995u)
rpacer pacer paced 10
cpacer paced 0 1p
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
set wr_singlescale
set wr_vecnames

tran 1n 10.104u 10.09u 1u
let out = v(rf_out)
wrdata tone_wake.dat emf out

* Settled: en high from the DC solve, the same window, with the tone 40 ns ahead as in the
* startup bench. Nothing but the input network moves after the tone starts, and at tt the
* settled gain read with the full 200 ns lead differs by 0.002 dB, for a fifth of the steps.
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsource[sin] = [ 0 20m 2.4e9 10.06u ]
alter @vtone_start[pulse] = [ 0 1 10.06u 10p 10p 1 2 ]
tran 1n 10.104u 10.09u 1u
let out = v(rf_out)
wrdata tone_settled.dat emf out
.endc
.end
