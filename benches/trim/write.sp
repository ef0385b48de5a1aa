* wilmatch-lna trim code written through the register, for the state that the small-signal decks start from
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

* the same write as a reading's; the clock is low and trim_we low from 52 ns
vrst_n rst_n_drive 0 pwl(0 0 1n 0 1.2n {vdd})
rrst_n rst_n_drive rst_n 1k
vclk clk_drive 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 9.8n 20n)
rclk clk_drive clk 1k
vtrim_we trim_we_drive 0 pwl(0 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0)
rtrim_we trim_we_drive trim_we 1k
vtrim_d0 trim_d0_drive 0 {vdd*b0}
rtrim_d0 trim_d0_drive trim_d0 1k
vtrim_d1 trim_d1_drive 0 {vdd*b1}
rtrim_d1 trim_d1_drive trim_d1 1k
vtrim_d2 trim_d2_drive 0 {vdd*b2}
rtrim_d2 trim_d2_drive trim_d2 1k
vtrim_d3 trim_d3_drive 0 {vdd*b3}
rtrim_d3 trim_d3_drive trim_d3 1k

vsource emf 0 dc 0
rsource emf rf_in 50
xtop rf_in rf_out det_out en tm_en tm_sel clk rst_n trim_we trim_d0 trim_d1 trim_d2 trim_d3 vdd 0 lna_top
cmixer rf_out 0 300f
ctester det_out 0 10p

.control
tran 0.1n 60n 0 0.5n
set wr_singlescale
set wr_vecnames
* every node at the end is written here by the trim bench
.endc
.end
