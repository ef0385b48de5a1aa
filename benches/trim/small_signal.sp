* wilmatch-lna gain, tester's ratio and noise at one trim code, held by nodesets on the register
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

.include benches/trim/held_pins.spice

* noiseless source resistor: its own noise is added at 290 K afterwards
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
op
let half = v(vdd)/2
let code = (v(xtop.xamp.t0) gt half) + 2*(v(xtop.xamp.t1) gt half) + 4*(v(xtop.xamp.t2) gt half) + 8*(v(xtop.xamp.t3) gt half)
echo "code = $&code"

ac lin 171 0.8e9 2.5e9
let gain = db(2*v(rf_out)/v(emf))
let ratio = db(v(rf_out)/v(rf_in))
meas ac gain_min_db min gain
meas ac gain_2g4_db find gain at=2.4e9
meas ac ratio_2g4_db find ratio at=2.4e9
echo "gain_min_db = $&gain_min_db"
echo "gain_2g4_db = $&gain_2g4_db"
echo "ratio_2g4_db = $&ratio_2g4_db"

noise v(rf_out) vsource lin 3 0.8e9 2.4e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
