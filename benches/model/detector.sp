* lna_detector taps and square law, for the model
.csparam supply={vdd}

vdd vdd 0 {vdd}
* pd low: the block runs
xisolator vdd vdd_lna 0 0 lna_isolator
* pd low and pd_n at vdd: the reference runs
xbias vdd 0 vcas vbb vbn vdn ibp 0 vdd lna_bias
xcore core_in core_out core_out vcas ibp vdd_lna 0 t_n0 t_n1 t_n2 t_n3 lna_core
rt_n0 t_n0 0 1k
rt_n1 t_n1 0 1k
rt_n2 t_n2 vdd 1k
rt_n3 t_n3 vdd 1k

vcore_in core_in 0 0

* the taps driven as ideal ports, at the DC levels of rf_in and rf_out
vtap_a a 0 dc 0 ac 1 sin(0 0 2.4e9)
vtap_b b 0 dc 0.45 ac 0 sin(0.45 0 2.4e9)

* decode outputs: tm_en low, then tap a, then tap b
vdet_en det_en 0 0
vsel_a sel_a 0 0
vsel_a_n sel_a_n 0 {vdd}
vsel_b sel_b 0 0
vsel_b_n sel_b_n 0 {vdd}
xdet a b det_out det_en sel_a sel_a_n sel_b sel_b_n vdn vdd 0 lna_detector
ctester det_out 0 10p

.control
set wr_singlescale
set wr_vecnames

* the taps' load on rf_in in normal operation
ac lin 60 0.1e9 6e9
let itap = -i(vtap_a)
wrdata detector_tap.dat itap

* test mode, tap a. The tone-off readings take a coarse step, because nothing moves at
* 2.4 GHz; every reading is the mean over the last 20 ns of 100 ns, by which det_out has
* settled (detector bench, detector_settle).
alter vdet_en dc = $&supply
alter vsel_a dc = $&supply
alter vsel_a_n dc = 0
echo "tap amplitude reading" > detector_law.txt
tran 10p 100n 0 100p
meas tran reading avg v(det_out) from=80n to=100n
echo "a 0 $&reading" >> detector_law.txt
foreach amplitude 10m 25m
  alter @vtap_a[sin] = [ 0 $amplitude 2.4e9 ]
  tran 1p 100n 0 10p
  meas tran reading avg v(det_out) from=80n to=100n
  echo "a $amplitude $&reading" >> detector_law.txt
end
alter @vtap_a[sin] = [ 0 0 2.4e9 ]

* tap b
alter vsel_a dc = 0
alter vsel_a_n dc = $&supply
alter vsel_b dc = $&supply
alter vsel_b_n dc = 0
tran 10p 100n 0 100p
meas tran reading avg v(det_out) from=80n to=100n
echo "b 0 $&reading" >> detector_law.txt
foreach amplitude 60m 130m
  alter @vtap_b[sin] = [ 0.45 $amplitude 2.4e9 ]
  tran 1p 100n 0 10p
  meas tran reading avg v(det_out) from=80n to=100n
  echo "b $amplitude $&reading" >> detector_law.txt
end
.endc
.end
