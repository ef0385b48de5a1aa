* lna_isolator alone: drop and supply rejection into the core and buffer load
.param vdd=1.8
vdd vdd 0 dc {vdd} ac 1
* pd low: the block runs
xisolator vdd vdd_lna 0 0 lna_isolator

* core and buffer together draw about 12.6 mA from 1.43 V at tt
rload vdd_lna 0 113

.save v(vdd) v(vdd_lna) v(xisolator.gate) vdd#branch

.control
op
let drop = 1000*(v(vdd) - v(vdd_lna))
let load = -1000*i(vdd)
echo "vdd_lna_v = $&v(vdd_lna)"
echo "drop_mv = $&drop"
echo "load_ma = $&load"
echo "gate_v = $&v(xisolator.gate)"

ac dec 20 1e6 1e9
let rejection = db(v(vdd)/v(vdd_lna))
meas ac rejection_10m_db find rejection at=10e6
meas ac rejection_100m_db find rejection at=100e6
meas ac rejection_min_db min rejection from=10e6 to=100e6
.endc
.end
