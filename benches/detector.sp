* lna_detector alone: tap readings, square law, settling and supply current
.param vdd=1.8
.csparam supply={vdd}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply vdn 25u
xmbias vdn vdn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
ven enable_drive 0 {vdd}
ren enable_drive det_en 1k

* tap a: the 50 ohm source matched into the amplifier, with the pad
vtap_a source_a 0 dc 0 sin(0 18m 2.4e9)
rtap_a source_a a 25
cpad a 0 350f

* tap b: the buffer's output and the mixer input
vtap_b source_b 0 dc 0.45 sin(0.45 80m 2.4e9)
rtap_b source_b b 40
cmixer b 0 300f

* selects from 1 kohm
vsel_a sel_a_drive 0 {vdd}
rsel_a sel_a_drive sel_a 1k
vsel_a_n sel_a_n_drive 0 0
rsel_a_n sel_a_n_drive sel_a_n 1k
vsel_b sel_b_drive 0 0
rsel_b sel_b_drive sel_b 1k
vsel_b_n sel_b_n_drive 0 {vdd}
rsel_b_n sel_b_n_drive sel_b_n 1k

xdet a b det_out det_en sel_a sel_a_n sel_b sel_b_n vdn vdd 0 lna_detector
ctester det_out 0 10p

.control

* Each run lasts 100 ns and is read over its last 20 ns. The reading settles within 0.02 dB
* by 50 ns, and 150 ns runs read the same figures to 0.001 dB.

* tap a at 18 mV, then with its tone off; both tones run, so leakage is in the readings
tran 1p 100n 0 10p
meas tran reading avg v(det_out) from=80n to=100n
meas tran early avg v(det_out) from=50n to=55n
set a_on = "$&reading"
set a_early = "$&early"
meas tran supply_current avg i(vdd) from=80n to=100n
let idd = -1e6*supply_current
set idd = "$&idd"
alter @vtap_a[sin] = [ 0 0 2.4e9 ]
tran 1p 100n 0 10p
meas tran reading avg v(det_out) from=80n to=100n
set a_off = "$&reading"
let dva = 1000*($a_on - $a_off)
set dva = "$&dva"
echo "dva_18_mv = $dva"

* the tone reaches det_out within 50 ns of the start
let settle = abs(10*log10(($a_early - $a_off)/($a_on - $a_off)))
echo "settle_50ns_db = $&settle"
echo "idd_on_ua = $idd"

* tap a at 15 mV
alter @vtap_a[sin] = [ 0 15m 2.4e9 ]
tran 1p 100n 0 10p
meas tran reading avg v(det_out) from=80n to=100n
let dva15 = 1000*(reading - $a_off)
echo "dva_15_mv = $&dva15"

* tap b from 15 to 130 mV against tap a at 18 mV
alter @vtap_a[sin] = [ 0 18m 2.4e9 ]
alter vsel_a dc = 0
alter vsel_a_n dc = $&supply
alter vsel_b dc = $&supply
alter vsel_b_n dc = 0
alter @vtap_b[sin] = [ 0.45 0 2.4e9 ]
tran 1p 100n 0 10p
meas tran reading avg v(det_out) from=80n to=100n
set b_off = "$&reading"
set index = 0
foreach amplitude 15m 40m 80m 130m
  alter @vtap_b[sin] = [ 0.45 $amplitude 2.4e9 ]
  tran 1p 100n 0 10p
  meas tran reading avg v(det_out) from=80n to=100n
  let dvb = 1000*(reading - $b_off)
  let law = 10*log10(dvb/$dva) - 20*log10($amplitude/18m)
  echo "law_error_{$amplitude}_db = $&law"
  let index = $index + 1
  set index = "$&index"
  set law_$index = "$&law"
end
compose laws values ($law_1) ($law_2) ($law_3) ($law_4)
let worst = vecmax(abs(laws))
echo "law_error_db = $&worst"

* disabled
alter ven dc = 0
alter @vtap_b[sin] = [ 0.45 0 2.4e9 ]
alter @vtap_a[sin] = [ 0 0 2.4e9 ]
tran 1n 2u 0 10n
meas tran supply_current avg i(vdd) from=1.8u to=2u
let idd_off = -1e6*supply_current
echo "idd_off_ua = $&idd_off"
.endc
.end
