* lna_core two-port seen from the gate, for the model

vdd vdd 0 {vdd}
* pd low: the block runs
xisolator vdd vdd_lna 0 0 lna_isolator
* pd low and pd_n at vdd: the reference runs
xbias vdd 0 vcas vbb vbn vdn ibp 0 vdd lna_bias

* R_F bank at the model bench's trim_code, each t_n the complement of its bit through 1 kohm,
* as the register drives it
vt_n0 t_n0_drive 0 {vdd*(1 - floor(trim_code/1)%2)}
rt_n0 t_n0_drive t_n0 1k
vt_n1 t_n1_drive 0 {vdd*(1 - floor(trim_code/2)%2)}
rt_n1 t_n1_drive t_n1 1k
vt_n2 t_n2_drive 0 {vdd*(1 - floor(trim_code/4)%2)}
rt_n2 t_n2_drive t_n2 1k
vt_n3 t_n3_drive 0 {vdd*(1 - floor(trim_code/8)%2)}
rt_n3 t_n3_drive t_n3 1k

xcore in out out vcas ibp vdd_lna 0 t_n0 t_n1 t_n2 t_n3 lna_core

* the buffer draws its current through the isolator too, which sets vdd_lna
vbuffer_in buffer_in 0 dc 0.82
xbuffer buffer_in rf_out vbb vbn vdd_lna 0 lna_buffer
cmixer rf_out 0 300f

* port 1 at in, port 2 at out through a block, so the core keeps its own DC point
vport1 in 0 dc 0 ac 1
vport2 port2 0 dc 0 ac 0
cblock port2 out 1
hshort short 0 vport2 1

.control
set wr_singlescale
set wr_vecnames

* drive at in, out held
ac lin 60 0.1e9 6e9
let i1 = -i(vport1)
let i2 = -i(vport2)
let vg = v(xcore.gate)
wrdata core_port1.dat i1 i2 vg

* drive at out, in held
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 60 0.1e9 6e9
let i1 = -i(vport1)
let i2 = -i(vport2)
let vg = v(xcore.gate)
wrdata core_port2.dat i1 i2 vg

* short-circuit noise current into out, both ports held
noise v(short) vport1 lin 60 0.1e9 6e9
setplot previous
wrdata core_noise.dat onoise_spectrum
.endc
.end
