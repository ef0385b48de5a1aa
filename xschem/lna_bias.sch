v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=vcas}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=vbb}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=vdn}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=ibp}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=pd_n}
T {Constant-gm core} 0 -700 0 0 0.5 0.5 {}
T {Drawn in layout/lna_bias.tcl; every unit of W 40 or W 20 is drawn as two fingers, which LVS merges} 0 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M3 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=ng}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {W 40 L 1, wide for a low V_SG at 1.62 V} 60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=M4 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l7 lab=pg}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l8 lab=vdd}
T {diode of the PMOS mirror, 25 uA a unit; the seven units share one row, M5 M10 M3 M4 M8 M12 M6, with a dummy at each end} 560 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 lab=ng}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=vss}
T {W 20 L 1, near weak inversion so ibp saturates early} 60 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M2A W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l15 lab=ns}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l16 lab=vss}
T {K = 4 units of M1, drawn apart for matching: one row M14 M2 M14 M2 M1 M2 M14 M2 M14 with a tied-off dummy at each end} 560 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M2B W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l17 lab=pg}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l18 lab=ng}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l19 lab=ns}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l20 lab=vss}
T {unit of K} 960 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=M2C W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l23 lab=ns}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l24 lab=vss}
T {unit of K} 1360 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=M2D W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l25 lab=pg}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l26 lab=ng}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l27 lab=ns}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l28 lab=vss}
T {unit of K} 1760 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 -100 0 0 {name=R1 L=9.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l29 lab=ns}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l31 lab=vss}
T {about 2.4 kohm, sets 25 uA with K = 4; W 1.41 L 9.05 reads 2362 ohm at tt with its end resistance} 560 -80 0 0 0.3 0.3 {}
T {Start-up} 0 100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M15 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l33 lab=pd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l34 lab=sp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=vdd}
T {W 0.42 L 10, two in series keep the pull-up under 1 uA; drawn apart in their own n-well; gate on pd, so the pull-up is off in power-down and starts the loop again when en rises} 60 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M16 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l36 lab=sp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 20 430 0 1 {name=l38 lab=su}
C {devices/lab_pin.sym} 20 400 0 1 {name=l39 lab=vdd}
T {L 10 each, a single L 20 fails in the ss models} 60 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M17 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l40 lab=su}
C {devices/lab_pin.sym} 480 400 0 0 {name=l41 lab=ng}
C {devices/lab_pin.sym} 520 430 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l43 lab=vss}
T {sense, pulls su low once ng rises} 560 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M18 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l44 lab=pg}
C {devices/lab_pin.sym} 980 400 0 0 {name=l45 lab=su}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l47 lab=vss}
T {pulls pg low while the loop is off} 1060 420 0 0 0.3 0.3 {}
T {Mirror outputs} 0 600 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 20 830 0 1 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l51 lab=vdd}
T {two units give 50 uA} 60 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M6 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 480 800 0 0 {name=l53 lab=pg}
C {devices/lab_pin.sym} 520 830 0 1 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 520 800 0 1 {name=l55 lab=vdd}
T {unit} 560 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M7 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l59 lab=vss}
T {W 5 L 1, the unit of the buffer sink; long, so the sink adds little noise at rf_out} 560 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M8 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l61 lab=pg}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l62 lab=vdn}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l63 lab=vdd}
T {one unit, 25 uA} 1060 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M9 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l64 lab=vdn}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l65 lab=vdn}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l67 lab=vss}
T {W 5 L 0.5, the unit of the detector sink} 1060 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M14A W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l68 lab=ibp}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l69 lab=ng}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l71 lab=vss}
T {4 units of M1 give 100 uA} 1560 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M14B W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l72 lab=ibp}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l73 lab=ng}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l75 lab=vss}
T {unit, V_DSsat about 0.1 V} 2060 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1000 0 0 {name=M14C W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l76 lab=ibp}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l77 lab=ng}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l79 lab=vss}
T {unit} 2560 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=M14D W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l80 lab=ibp}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l81 lab=ng}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l83 lab=vss}
T {unit} 3060 1020 0 0 0.3 0.3 {}
T {Cascode and follower gate bias} 0 1300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M10 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l85 lab=pg}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l86 lab=vcas}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l87 lab=vdd}
T {one unit, 25 uA} 60 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M11 W=1.1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l88 lab=vcas}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l89 lab=vcas}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l90 lab=cs}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l91 lab=vss}
T {22.5 uA/um against 30 uA/um in the 300 um cascode M2, so V_DS of M1 sits 40 mV under the 0.3 V across R2 and keeps 250 mV at ss_cold; source on R2 for its body effect} 60 1720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1900 0 0 {name=R2 L=25.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l92 lab=cs}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l94 lab=vss}
T {about 12 kohm, 0.3 V for V_DS of M1; W 0.69 L 25.2 reads 12.39 kohm at tt} 60 1920 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1700 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=21.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l95 lab=vcas}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l96 lab=vss}
T {about 4 pF against ripple from vdd; four 22 x 21.9 um units give 3.91 pF, since Magic draws a MIM side of 30 um at most} 560 1720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=M12 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l98 lab=pg}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l99 lab=vbb}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l100 lab=vdd}
T {one unit, 25 uA} 1060 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1700 0 0 {name=R3 L=36.95 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l101 lab=vbb}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l102 lab=bd}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l103 lab=vss}
T {about 18 kohm, 0.45 V sets rf_out; W 0.69 L 36.95 reads 17.93 kohm at tt} 1060 1720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l104 lab=bd}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l105 lab=bd}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=l107 lab=vss}
T {12.5 uA/um as in the follower} 1060 1920 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1700 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=21.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1670 0 0 {name=l108 lab=vbb}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l109 lab=vss}
T {about 4 pF against ripple from vdd, four units as C1} 1560 1720 0 0 0.3 0.3 {}

T {Power-down} 0 2200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l111 lab=pd_n}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l112 lab=pg}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l113 lab=vdd}
T {W 1 L 0.5 pulls pg to vdd with pd_n low, so every PMOS mirror output is off; about 2.5 pF of mirror gates in well under 1 us} 60 2420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l114 lab=ng}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l115 lab=pd}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l117 lab=vss}
T {W 1 L 0.5 pulls ng to vss with pd high, so the ibp sink and the reference's NMOS are off; about 1.6 pF of gates} 560 2420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l118 lab=su}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l119 lab=pd}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l121 lab=vss}
T {W 1 L 0.5 holds su low with pd high, so M18 cannot pull pg low against M19; released, it lets the pull-up start the loop} 1060 2420 0 0 0.3 0.3 {}
