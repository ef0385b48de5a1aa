* wilmatch-lna supply current 1 ms after en falls, and settled, with en low
.param vdd=1.8
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

vdd vdd 0 {vdd}
* en falls at 100 ns from the running DC solve
ven en_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
ren en_drive en 1k
* tm_en and tm_sel high: the decode must keep the detector and tap b off with en low
vtm_en tm_en_drive 0 {vdd}
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 {vdd}
rtm_sel tm_sel_drive tm_sel 1k
.include benches/reset_pins.spice

vsource emf 0 dc 0
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
* Gear integration, because at 1 us steps the trapezoid rings in the supply current of this
* stiff netlist by several microamperes. vdd_lna collapses within a microsecond of en falling
* and then creeps back up as the native's leakage charges its 20 pF, which takes tens of
* milliseconds, so the current 1 ms after en falls still carries part of that charge.
option method=gear
tran 10n 1.0001m 0 1u
meas tran pd_supply_current avg i(vdd) from=0.99m to=1.0001m
let idd = -1e6*pd_supply_current
echo "idd_ua = $&idd"
meas tran idd_0u5 find i(vdd) at=0.6u
meas tran idd_10u find i(vdd) at=10.1u
meas tran idd_100u find i(vdd) at=100.1u
let idd_0u5_ua = -1e6*idd_0u5
let idd_10u_ua = -1e6*idd_10u
let idd_100u_ua = -1e6*idd_100u
echo "idd_0u5_ua = $&idd_0u5_ua"
echo "idd_10u_ua = $&idd_10u_ua"
echo "idd_100u_ua = $&idd_100u_ua"
meas tran vdd_lna_v find v(xtop.xamp.vdd_lna) at=1m
meas tran sel_a_v find v(xtop.xamp.sel_a) at=1m
meas tran sel_b_v find v(xtop.xamp.sel_b) at=1m
meas tran det_en_v find v(xtop.xamp.det_en) at=1m
let decode = max(max(sel_a_v, sel_b_v), det_en_v)
echo "decode_off_v = $&decode"

* settled: the DC solve with en low
alter @ven[pwl] = [ 0 0 1 0 ]
op
let idd_settled = -1e6*i(vdd)
echo "idd_settled_ua = $&idd_settled"
.endc
.end
