* wilmatch-lna whole circuit: gain and noise from the 50 ohm source, for the model's comparison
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

* noiseless source resistor: the model adds its noise at 290 K
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
set wr_singlescale
set wr_vecnames
ac lin 60 0.1e9 6e9
let gain = 2*v(rf_out)/v(emf)
wrdata top_ac.dat gain
noise v(rf_out) vsource lin 60 0.1e9 6e9
setplot previous
wrdata top_noise.dat inoise_spectrum
.endc
.end
