* wilmatch-lna input compression at 2.4 GHz, tone sweep from -35 to -5 dBm
.param vdd=1.8
.include spice/lna_top.spice

* rst_n stays low through the sweep, so the register is simulated held in reset (flow/spice.py)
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

vsource emf 0 dc 0 sin(0 10m 2.4e9)
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
set wr_singlescale
set wr_vecnames

* EMF peaks for -35 to -5 dBm available, in 3 dB steps
* 30 ns a level lets the buffer's coupling network settle after the DC shift of large tones;
* the 10 ps step limit keeps 40 points a period and the run within its time-out
foreach amplitude 11.25m 15.89m 22.44m 31.7m 44.77m 63.25m 89.34m 126.2m 178.3m 251.8m 355.7m
  alter @vsource[sin] = [ 0 $amplitude 2.4e9 ]
  tran 1p 30n 0 10p
  let out = v(rf_out)
  wrdata level_{$amplitude}.dat emf out
end
.endc
.end
