R_F bank of lna_core: R_F at each of the 16 codes, at 1 MHz and at 2.4 GHz
.param vdd=1.8
.csparam supply={vdd}
vdd vdd 0 {vdd}

* bias from its schematic netlist, which the deck reads itself, as benches/core.sp does
.include build/xschem/lna_bias.spice
* pd low and pd_n at vdd: the reference runs
xbias vdd 0 vcas vbb vbn vdn ibp 0 vdd lna_bias
vlna vdd_lna 0 {vdd-0.37}

* switch gates through 1 kohm, as the register drives them
vt_n0 d0 0 0
rt_n0 d0 t_n0 1k
vt_n1 d1 0 0
rt_n1 d1 t_n1 1k
vt_n2 d2 0 0
rt_n2 d2 t_n2 1k
vt_n3 d3 0 0
rt_n3 d3 t_n3 1k

* The loop is closed at DC through 1 MH, so fb, out and the gate sit at V_GS1 as in the amplifier
* and each switch sees its own source voltage. At AC the loop is open, and 1 A goes into fb, then
* into in, which reaches the gate through C_in; the two give the Z matrix of the path from fb to
* the gate, and R_F is the series element of its pi equivalent, -1/y21, so the bank's own
* capacitance to the substrate is left out of it.
xcore in out fb vcas ibp vdd_lna 0 t_n0 t_n1 t_n2 t_n3 lna_core
lloop out fb 1meg
ifb 0 fb dc 0 ac 1
iin 0 in dc 0 ac 0
rin in 0 1g

.save v(fb) v(xcore.gate)

.control
let r_dc = vector(16)
let r_rf = vector(16)
let code = 0
while code < 16
  let bit = code % 2
  alter vt_n0 dc = (1 - bit)*supply
  let bit = floor(code/2) % 2
  alter vt_n1 dc = (1 - bit)*supply
  let bit = floor(code/4) % 2
  alter vt_n2 dc = (1 - bit)*supply
  let bit = floor(code/8)
  alter vt_n3 dc = (1 - bit)*supply
  foreach frequency 1e6 2.4e9
    alter ifb acmag = 1
    alter iin acmag = 0
    ac lin 1 $frequency $frequency
    let z11 = v(fb)
    let z21 = v(xcore.gate)
    set first = $curplot
    alter ifb acmag = 0
    alter iin acmag = 1
    ac lin 1 $frequency $frequency
    let series = real(({$first}.z11*v(xcore.gate) - v(fb)*{$first}.z21)/{$first}.z21)
    if $frequency = 1e6
      let const.r_dc[const.code] = series
    else
      let const.r_rf[const.code] = series
    end
    destroy all
  end
  let code = code + 1
end

* steps and their spread, at 1 MHz and at 2.4 GHz
let steps = r_dc[1,15] - r_dc[0,14]
let trim_step_ohm = mean(steps)
let trim_step_error_lsb = maximum(abs(steps - trim_step_ohm)) / trim_step_ohm
let steps_rf = r_rf[1,15] - r_rf[0,14]
let trim_step_rf_ohm = mean(steps_rf)
let trim_step_error_rf_lsb = maximum(abs(steps_rf - trim_step_rf_ohm)) / trim_step_rf_ohm
let trim_monotonic = (minimum(steps) gt 0) * (minimum(steps_rf) gt 0)
echo "trim_monotonic = $&trim_monotonic"
echo "trim_step_error_lsb = $&trim_step_error_lsb"
echo "trim_step_error_rf_lsb = $&trim_step_error_rf_lsb"
echo "trim_step_ohm = $&trim_step_ohm"
echo "trim_step_rf_ohm = $&trim_step_rf_ohm"
foreach point 0 3 15
  let value = r_dc[$point]
  echo "rf_code{$point}_ohm = $&value"
  let value = r_rf[$point]
  echo "rf_code{$point}_rf_ohm = $&value"
end
print r_dc r_rf
.endc
.end
