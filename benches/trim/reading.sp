* wilmatch-lna test-mode reading at a trim code that the register holds, tone on and off at each tap
.csparam supply={vdd}
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 {vdd}
* en high: the amplifier runs
ven en_drive 0 {vdd}
ren en_drive en 1k
vtm_en tm_en_drive 0 {vdd}
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k

.include benches/trim/held_pins.spice

* -25 dBm available from 50 ohm is 35.57 mV peak of EMF
vsource emf 0 dc 0 sin(0 35.57m 2.4e9)
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.save v(det_out) v(vdd) v(xtop.xamp.t0) v(xtop.xamp.t1) v(xtop.xamp.t2) v(xtop.xamp.t3)

.control
set tone = 35.57m

* the code that the DC solution holds
op
let half = supply/2
let code = (v(xtop.xamp.t0) gt half) + 2*(v(xtop.xamp.t1) gt half) + 4*(v(xtop.xamp.t2) gt half) + 8*(v(xtop.xamp.t3) gt half)
echo "code = $&code"

* As in the testmode bench: every reading runs 55 ns and is averaged over its last 5 ns
tran 1p 55n 0 25p
meas tran reading avg v(det_out) from=50n to=55n
echo "a_on_v = $&reading"
alter @vsource[sin] = [ 0 0 2.4e9 ]
tran 10p 55n 0 100p
meas tran reading avg v(det_out) from=50n to=55n
echo "a_off_v = $&reading"

alter vtm_sel dc = $&supply
alter @vsource[sin] = [ 0 $tone 2.4e9 ]
tran 1p 55n 0 25p
meas tran reading avg v(det_out) from=50n to=55n
echo "b_on_v = $&reading"
alter @vsource[sin] = [ 0 0 2.4e9 ]
tran 10p 55n 0 100p
meas tran reading avg v(det_out) from=50n to=55n
echo "b_off_v = $&reading"
.endc
.end
