* lna_buffer from the core's output into the mixer input, for the model

vdd vdd 0 {vdd}
* pd low: the block runs
xisolator vdd vdd_lna 0 0 lna_isolator
* pd low and pd_n at vdd: the reference runs
xbias vdd 0 vcas vbb vbn vdn ibp 0 vdd lna_bias

* R_F bank at the reset code 0011
rt_n0 t_n0 0 1k
rt_n1 t_n1 0 1k
rt_n2 t_n2 vdd 1k
rt_n3 t_n3 vdd 1k

* the core biased on its own, so vdd_lna and ibp sit where they do in the amplifier
xcore core_in core_out core_out vcas ibp vdd_lna 0 t_n0 t_n1 t_n2 t_n3 lna_core
vcore_in core_in 0 0

* the core's output as an ideal port, so the buffer's own input admittance is read
vport out 0 dc 0.82 ac 1
xbuffer out rf_out vbb vbn vdd_lna 0 lna_buffer
cmixer rf_out 0 300f

* the detector idles on rf_out in normal operation
xdetector 0 rf_out det_out 0 0 vdd 0 vdd vdn vdd 0 lna_detector
ctester det_out 0 10p

.control
set wr_singlescale
set wr_vecnames
ac lin 60 0.1e9 6e9
let gain = v(rf_out)/v(out)
let iin = -i(vport)
wrdata buffer_ac.dat gain iin
noise v(rf_out) vport lin 60 0.1e9 6e9
setplot previous
wrdata buffer_noise.dat onoise_spectrum
.endc
.end
