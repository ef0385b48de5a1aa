* wilmatch-lna test-mode gain read through the detector, against the .ac gain
.param vdd=1.8
.csparam supply={vdd}
.include spice/lna_top.spice

* rst_n stays low through every analysis here, so the register is simulated held in reset: its
* flip-flops as the kit's tie cells at their reset outputs, with the decode and the output
* drivers of t and t_n as routed (flow/spice.py). The switching register cost four fifths of
* each step.
.include build/spice/lna_ctrl_held.spice

vdd vdd 0 {vdd}
* en high: the amplifier runs
ven en_drive 0 {vdd}
ren en_drive en 1k
vtm_en tm_en_drive 0 {vdd}
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

* -25 dBm available from 50 ohm is 35.57 mV peak of EMF
vsource emf 0 dc 0 ac 1 sin(0 35.57m 2.4e9)
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
set tone = 35.57m

* Each reading runs 55 ns from the DC solve and is averaged over its last 5 ns, after the
* detector's 50 ns settling; a 25 ps step limit keeps 16 points a period of the tone. The
* tone-off readings run as long: the DC solve leaves det_out up to about 1 mV from its
* settled value, depending on where the solve started, and that is 0.3 dB of a tap-a rise.

* tap a (rf_in), tone on and off
tran 1p 55n 0 25p
meas tran det_out_v avg v(det_out) from=50n to=55n
set a_on = "$&det_out_v"
alter @vsource[sin] = [ 0 0 2.4e9 ]
tran 10p 55n 0 100p
meas tran det_out_v avg v(det_out) from=50n to=55n
set a_off = "$&det_out_v"

* tap b (rf_out)
alter vtm_sel dc = $&supply
alter @vsource[sin] = [ 0 $tone 2.4e9 ]
tran 1p 55n 0 25p
meas tran det_out_v avg v(det_out) from=50n to=55n
set b_on = "$&det_out_v"
alter @vsource[sin] = [ 0 0 2.4e9 ]
tran 10p 55n 0 100p
meas tran det_out_v avg v(det_out) from=50n to=55n
set b_off = "$&det_out_v"

* loss of each tap path from its node to the squarer gate
alter vtm_sel dc = 0
ac lin 1 2.4e9 2.4e9
let path_a = db(v(xtop.xamp.xdetector.g)/v(rf_in))
set path_a = "$&path_a"
alter vtm_sel dc = $&supply
ac lin 1 2.4e9 2.4e9
let path_b = db(v(xtop.xamp.xdetector.g)/v(rf_out))
set path_b = "$&path_b"

* reference: normal operation, detector off and both switches open
alter vtm_en dc = 0
alter vtm_sel dc = 0
ac lin 1 2.4e9 2.4e9
let ac_gain = db(v(rf_out)/v(rf_in))
let dva = 1000*($a_on - $a_off)
let dvb = 1000*($b_on - $b_off)
let test_gain = 10*log10(dvb/dva)
let gain_error = test_gain - ac_gain
echo "dva_mv = $&dva"
echo "dvb_mv = $&dvb"
echo "test_gain_db = $&test_gain"
echo "ac_gain_db = $&ac_gain"
echo "gain_error_db = $&gain_error"
echo "path_a_db = $path_a"
echo "path_b_db = $path_b"
.endc
.end
