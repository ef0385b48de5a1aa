* lna_buffer alone: gain from the core's output into the mixer input at 2.5 GHz
.param vdd=1.8
vdd vdd 0 {vdd}

* isolator and bias from their schematic netlists, which the deck reads itself: listed as cells
* without a layout they would hold the row to the schematic
.include build/xschem/lna_isolator.spice
.include build/xschem/lna_bias.spice

* pd low: the block runs
xisolator vdd vdd_lna 0 0 lna_isolator
* pd low and pd_n at vdd: the reference runs
xbias vdd 0 vcas vbb vbn vdn ibp 0 vdd lna_bias

* the core's draw on vdd_lna and the PMOS diode that ibp pulls from
rcore_load vdd_lna 0 160
rcore_pmos vdd_lna ibp 7k

* the core's output: about 80 ohm at 0.82 V
vcore core_emf 0 dc 0.82 ac 1
rcore core_emf out 80
xbuffer out rf_out vbb vbn vdd_lna 0 lna_buffer
cmixer rf_out 0 300f
cdetector_tap rf_out 0 16f

.control
ac lin 3 0.8e9 2.5e9
let buffer_gain = mag(v(rf_out)/v(out))
meas ac buffer_gain_2g5 find buffer_gain at=2.5e9
meas ac buffer_gain_0g8 find buffer_gain at=0.8e9
.endc
.end
