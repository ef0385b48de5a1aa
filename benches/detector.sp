* lna_detector testbench: tap readings, square law, settling and supply current
.param vdd=1.8
.param amp_a=0.018 amp_b=0.13 phase_b=180 sa=1 sb=0 t_on=60n

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* supply and bias
Vsup vdd 0 {vdd}
Vref_sup vref_sup 0 {vdd}
Iref vref_sup vdn 25u
XMref vdn vdn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=11.16 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Ven en_src 0 {vdd}
Ren en_src det_en 1k

* tap a: 50 ohm source matched into the amplifier, 350 fF pad
Vta ta 0 dc 0 sin(0 {amp_a*1.01} 2.4g {t_on} 0 0)
Rta ta a 25
Cpad a 0 350f

* tap b: source follower output and mixer input
Vtb tb 0 dc 0.45 sin(0.45 {amp_b*1.015} 2.4g {t_on} 0 {phase_b})
Rtb tb b 40
Cmix b 0 300f

* test selects, 1 kohm edges
Vsa sa_src 0 pwl(0 {sa*vdd})
Vsan san_src 0 pwl(0 {(1-sa)*vdd})
Vsb sb_src 0 pwl(0 {sb*vdd})
Vsbn sbn_src 0 pwl(0 {(1-sb)*vdd})
Rsa sa_src sel_a 1k
Rsan san_src sel_a_n 1k
Rsb sb_src sel_b 1k
Rsbn sbn_src sel_b_n 1k

xdet a b det_out det_en sel_a sel_a_n sel_b sel_b_n vdn vdd 0 lna_detector
Cload det_out 0 10p

.control
set num_threads=1
option interp
let t_stop = 260n

* one reading: det_out with the tone off, with it on, and the tap amplitudes
* readings: tap a at 15 mV and 18 mV, then each b amplitude read on both taps
let vb_set = vector(5)
let vb_set[0] = 0.015
let vb_set[1] = 0.04
let vb_set[2] = 0.08
let vb_set[3] = 0.13
let vb_set[4] = 0.15
let idx = 0

alterparam amp_a=0.015
alterparam amp_b=0.11
alterparam sa=1
alterparam sb=0
reset
tran 10p $&t_stop 0 10p
meas tran off15 avg v(det_out) from=40n to=60n
meas tran on15 avg v(det_out) from=240n to=260n
let dva15 = (on15 - off15)*1000
echo "dva_mv_15 = $&dva15"

while idx < 5
  let vb = vb_set[idx]
  let vb_label = floor(vb*1000 + 0.5)
  set vb_s = "$&vb_label"
  alterparam amp_a=0.018
  alterparam amp_b=$&vb
  alterparam sa=1
  alterparam sb=0
  reset
  tran 10p $&t_stop 0 10p
  meas tran offa avg v(det_out) from=40n to=60n
  meas tran ona avg v(det_out) from=240n to=260n
  meas tran amax max v(a) from=250n to=260n
  meas tran amin min v(a) from=250n to=260n
  meas tran bmax max v(b) from=250n to=260n
  meas tran bmin min v(b) from=250n to=260n
  let dva = (ona - offa)*1000
  let va = (amax - amin)/2
  let vbm = (bmax - bmin)/2
  set dva_s = "$&dva"
  set va_s = "$&va"
  set vbm_s = "$&vbm"
  alterparam sa=0
  alterparam sb=1
  reset
  tran 10p $&t_stop 0 10p
  meas tran offb avg v(det_out) from=40n to=60n
  meas tran onb avg v(det_out) from=240n to=260n
  meas tran xon avg v(xdet.x) from=240n to=260n

* the readings of the two taps are kept in shell variables across the plots
  let dvb = (onb - offb)*1000
  let lawv = 10*log10(dvb/$dva_s) - 20*log10($vbm_s/$va_s)
  let va_mv = $va_s*1000
  let vbm_mv = $vbm_s*1000
  echo "reading vb_mv = $&vbm_mv va_mv = $&va_mv dva_mv = $dva_s dvb_mv = $&dvb det_out_off = $&offb x_on = $&xon"
  echo "law_error_db_$vb_s = $&lawv"
  if idx = 3
    echo "dva_mv_18 = $dva_s"
  end
  let idx = idx + 1
end

* settling after the tone turns on, tap b at 130 mV, within 1 percent of the step
alterparam amp_a=0.018
alterparam amp_b=0.13
alterparam sa=0
alterparam sb=1
reset
tran 10p $&t_stop 0 10p
meas tran s_off avg v(det_out) from=40n to=60n
meas tran s_on avg v(det_out) from=240n to=260n
let band_hi = s_on + 0.01*abs(s_on - s_off)
let band_lo = s_on - 0.01*abs(s_on - s_off)
meas tran t_hi when v(det_out)=$&band_hi cross=last
meas tran t_lo when v(det_out)=$&band_lo cross=last
let t_last = t_hi
if t_lo > t_hi
  let t_last = t_lo
end
let settle = (t_last - 60n)*1e9
echo "settle_ns = $&settle"

* supply current, enabled and disabled
meas tran i_en avg i(Vsup) from=40n to=60n
let idd = -i_en*1e6
echo "idd_ua = $&idd"
alterparam amp_b=0
alterparam amp_a=0
reset
alter @Ven[dc] = 0
op
let idd_off = -i(Vsup)*1e6
echo "idd_off_ua = $&idd_off"
.endc

.end
