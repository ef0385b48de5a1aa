* lna_core alone: gate to out gain into the buffer, with the pad, inductor and bias around it
.param vdd=1.8
vdd vdd 0 {vdd}

* bias from its schematic and the buffer as extracted (its wire load is gone from the
* schematic), both read by the deck itself so the row stays on the core alone
.include build/xschem/lna_bias.spice
.include build/merged/lna_buffer.spice

* vdd_lna at the isolator's drop below vdd, one source for the core and one for the buffer
vlna vdd_lna 0 {vdd-0.37}
vlna_buffer vdd_lna_buffer 0 {vdd-0.37}

* pd low and pd_n at vdd: the reference runs
xbias vdd 0 vcas vbb vbn vdn ibp 0 vdd lna_bias

* R_F bank at the reset code 0011, its switch gates driven through 1 kohm as the register does
rt_n0 t_n0 0 1k
rt_n1 t_n1 0 1k
rt_n2 t_n2 vdd 1k
rt_n3 t_n3 vdd 1k

* 50 ohm source, pad and series inductor as in spice/lna_top.spice
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50
cpad rf_in 0 350f
.param l_series=3.0n
lseries rf_in series_mid {l_series}
rseries series_mid in {2*3.14159265*2.4e9*l_series/10}

* fb joined to out, as lna_top does
xcore in out out vcas ibp vdd_lna 0 t_n0 t_n1 t_n2 t_n3 lna_core
xbuffer out rf_out vbb vbn vdd_lna_buffer 0 lna_buffer
cmixer rf_out 0 300f

.save v(in) v(out) v(xcore.gate) v(xcore.drain1) v(vcas) v(ibp) i(vlna)

.control
op
let core_ma = -1000*i(vlna)
let gate_v = v(xcore.gate)
let out_v = v(out)
let drain1_v = v(xcore.drain1)
echo "core_ma = $&core_ma"
echo "gate_v = $&gate_v"
echo "out_v = $&out_v"
echo "drain1_v = $&drain1_v"

ac lin 3 0.8e9 2.4e9
let core_gain = db(v(out)/v(xcore.gate))
meas ac core_gain_0g8_db find core_gain at=0.8e9
meas ac core_gain_2g4_db find core_gain at=2.4e9
.endc
.end
