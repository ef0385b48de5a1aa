* wilmatch-lna input match at one trim code, held by nodesets on the register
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

* port 2 at 1 Mohm leaves the 300 fF as the only load on rf_out
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 1e6
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
op
let half = v(vdd)/2
let code = (v(xtop.xamp.t0) gt half) + 2*(v(xtop.xamp.t1) gt half) + 4*(v(xtop.xamp.t2) gt half) + 8*(v(xtop.xamp.t3) gt half)
echo "code = $&code"

sp lin 171 0.8e9 2.5e9
let s11_db = db(s_1_1)
meas sp s11_max_db max s11_db
echo "s11_max_db = $&s11_max_db"
.endc
.end
