* wilmatch-lna whole circuit in transient, -30 dBm tone at 2.4 GHz
.param vdd=1.8
.include spice/lna_top.spice

* rst_n stays low, so the register is simulated held in reset (flow/spice.py), as in the
* p1db bench; the switching flip-flops cost four fifths of each step
.include build/spice/lna_ctrl_held.spice

vdd vdd 0 {vdd}
* en high: the amplifier runs
ven en_drive 0 {vdd}
ren en_drive en 1k
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

* -30 dBm available from 50 ohm is 20 mV peak of EMF
vsource emf 0 dc 0 sin(0 20m 2.4e9)
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
tran 1p 40n 0 10p
let out = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata tone.dat emf out
.endc
.end
