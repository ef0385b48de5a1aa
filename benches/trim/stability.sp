* wilmatch-lna shunt-feedback loop at one trim code held by nodesets on the register, Tian's probe
.include spice/lna_top.spice
.include build/spice/lna_ctrl.spice

* lna_amp one level down, as lna_top is in the write deck, so its nodesets reach the same nodes
.subckt loop_top rf_in rf_out out fb det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd vss
xamp rf_in rf_out out fb det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd vss lna_amp
.ends

vdd vdd 0 {vdd}
* en high: the amplifier runs
ven en_drive 0 {vdd}
ren en_drive en 1k
vtm_en tm_en_drive 0 0
rtm_en tm_en_drive tm_en 1k
vtm_sel tm_sel_drive 0 0
rtm_sel tm_sel_drive tm_sel 1k

.include benches/trim/held_pins.spice

vsource emf 0 dc 0
rsource emf rf_in 50
xtop rf_in rf_out out fb det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 loop_top
cmixer rf_out 0 300f
ctester det_out 0 10p

* probe: series voltage from out to fb, shunt current into out
vprobe fb out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
op
let half = v(vdd)/2
let code = (v(xtop.xamp.t0) gt half) + 2*(v(xtop.xamp.t1) gt half) + 4*(v(xtop.xamp.t2) gt half) + 8*(v(xtop.xamp.t3) gt half)
echo "code = $&code"

ac dec 40 1e6 50e9
let vx_v = v(out)
let vy_v = v(fb)

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1e6 50e9
let ix = 1 + i(vprobe)
let iy = -i(vprobe)

* T from the two injections, so the loop's bilateral paths are counted
let tv = -ac1.vx_v/ac1.vy_v
let ti = ix/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop
.endc
.end
