v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Square-law detector for the test-mode gain reading. The selected tap reaches the squarer M1 through a matched coupling capacitor and a series-shunt switch, and M2 is its quiet twin. The difference of their currents is filtered on x and read by the follower MSF.} -100 -1100 0 0 0.4 0.4 {}
C {devices/ipin.sym} -100 -1000 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -100 -970 0 0 {name=p2 lab=b}
C {devices/opin.sym} -60 -940 0 0 {name=p3 lab=det_out}
C {devices/ipin.sym} -100 -910 0 0 {name=p4 lab=det_en}
C {devices/ipin.sym} -100 -880 0 0 {name=p5 lab=sel_a}
C {devices/ipin.sym} -100 -850 0 0 {name=p6 lab=sel_a_n}
C {devices/ipin.sym} -100 -820 0 0 {name=p7 lab=sel_b}
C {devices/ipin.sym} -100 -790 0 0 {name=p8 lab=sel_b_n}
C {devices/ipin.sym} -100 -760 0 0 {name=p9 lab=vdn}
C {devices/iopin.sym} -100 -730 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -100 -700 0 0 {name=p11 lab=vss}

T {tap coupling} 0 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=CCA model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
T {16 fF keeps the load on rf_in under 20 fF with its trace, matched to CCB} 30 -560 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=na}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CCB model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
T {same as CCA so that both taps see one divider} 30 -360 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l4 sig_type=std_logic lab=nb}

T {tap mux} 400 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -500 0 0 {name=MSA
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {low-V_T 3 um: its source sits at the squarer's V_GS, where a regular device keeps almost no overdrive at ss, -40 C and 1.62 V. 3 um against 2 um narrows the spread of the tap-b path at ss_cold; wider costs the tap-a reading through its channel capacitance} 440 -560 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l9 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l10 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l11 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=MHA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1 um: shorts na while tap b is read, so the rf_in tone cannot leak into g; small, so the tap divider keeps its swing} 440 -420 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l14 sig_type=std_logic lab=sel_a_n}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -260 0 0 {name=MSB
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {same as MSA so that both paths match} 440 -300 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l18 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l19 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MHB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1 um: shorts nb while tap a is read, because rf_out carries a tone four times larger} 440 -180 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l22 sig_type=std_logic lab=sel_b_n}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l24 sig_type=std_logic lab=vss}

T {squarer bias} 900 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -500 0 0 {name=RG
L=54
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {50 kohm, twenty times the reactance of node g at 2.4 GHz, and 2 ns to recharge g after a select change} 930 -560 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l27 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l28 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -380 0 0 {name=RD
L=54
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RG so that the dummy gate sits at the same bias} 930 -420 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l30 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l31 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -260 0 0 {name=MNG
W=5
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {5 um at 25 uA, so M1 and M2 (2 um) share its current density; L 0.25 um as theirs, because at 0.15 um the drain-induced shift left M1 a sixth of this current at ss_cold} 940 -300 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l33 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l34 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -140 0 0 {name=MPG
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1:1 with MPB, 25 uA into MNG} 940 -180 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l39 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l40 sig_type=std_logic lab=vdd}

T {reference and enable} 1400 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -380 0 0 {name=MB1
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1:1 copy of the vdn diode, 25 uA} 1440 -420 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l41 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l42 sig_type=std_logic lab=vdn}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MEN
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {cascode-position switch, drops a few mV at 25 uA} 1440 -540 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l46 sig_type=std_logic lab=det_en}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l47 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -260 0 0 {name=MPB
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {PMOS reference diode, 25 uA} 1440 -300 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -260 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l51 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -260 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -140 0 0 {name=MPU
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {pulls pb to vdd when disabled, which turns off every PMOS source and with them M1, M2 and MSF} 1440 -180 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l54 sig_type=std_logic lab=det_en}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l55 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l56 sig_type=std_logic lab=vdd}

T {squarer and dummy} 0 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {low-V_T 2 um: moderate inversion, a small gate keeps most of the tap swing on g, and its low gate level leaves the switches their overdrive. L 0.25 um: less drain-induced shift, so its current follows MNG more closely over the corners, and the offset against M2 holds x in range (at 0.15 um the test-mode error spread over 0.97 dB)} 40 240 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l58 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 330 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M2
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {dummy, same as M1 with no signal} 40 400 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l61 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l62 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 20 470 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l64 sig_type=std_logic lab=vss}

T {difference mirrors} 400 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPD1
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {W 20, L 0.5 um: a quarter of the gate that W 40, L 1 um had, so d1 settles within the reading at ss_hot, where M1 runs at a few uA; the gate still shorts the 2.4 GHz current of M1} 440 240 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 270 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l66 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 330 0 1 {name=l67 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=MPM1A
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {three separate copies of MPD1, a gain of 3 on the squarer current, so RL can stay small for a fast node x; apart so that mismatch draws each} 440 400 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 410 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 440 0 0 {name=l70 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 470 0 1 {name=l71 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 440 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 440 0 0 {name=MPM1B
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 410 0 1 {name=l69b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 440 0 0 {name=l70b sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 470 0 1 {name=l71b sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 440 0 1 {name=l72b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=MPM1C
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 410 0 1 {name=l69c sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 440 0 0 {name=l70c sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 740 470 0 1 {name=l71c sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 740 440 0 1 {name=l72c sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 580 0 0 {name=MPD2
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MPD1, so M1 and M2 see the same drain voltage} 440 540 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 550 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 580 0 0 {name=l74 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 610 0 1 {name=l75 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 580 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=MPM2
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1:1 copy of the dummy current into MND3} 440 680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 690 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 720 0 0 {name=l78 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 750 0 1 {name=l79 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 420 720 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MND3
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {low current density, so MNM3 stays saturated with x down at 0.2 V} 940 240 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 920 270 0 1 {name=l81 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 880 300 0 0 {name=l82 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 920 330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MNM3A
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {three separate copies of MND3 take 3 times the dummy current out of x, matching MPM1A to MPM1C} 940 400 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 920 410 0 1 {name=l85 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 880 440 0 0 {name=l86 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 920 470 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 440 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 440 0 0 {name=MNM3B
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 410 0 1 {name=l85b sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1040 440 0 0 {name=l86b sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1080 470 0 1 {name=l87b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 440 0 1 {name=l88b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 440 0 0 {name=MNM3C
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 410 0 1 {name=l85c sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1200 440 0 0 {name=l86c sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l87c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l88c sig_type=std_logic lab=vss}

T {low-pass and follower} 1400 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 300 0 0 {name=RL
L=21.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {20.5 kohm: half the 41 kohm that gave the largest tap-a reading, because the squarer's offset moved x by 0.17 V rms over mismatch and put one part in ten near the sink's triode edge; halved, x keeps about three sigma to either end of its range at tt and ss_cold, for half the reading} 1430 240 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l89 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 440 0 0 {name=CX model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
T {16 fF: with 41 kohm the same few ns as 32 fF had with 20 kohm, which strips 4.8 GHz} 1430 400 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1400 410 0 1 {name=l92 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MSF
W=50
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {low-V_T, wide and in its own well tied to det_out, so its current source MPS stays saturated at ss, -40 C and 1.62 V} 1840 240 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l96 sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l97 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l99 sig_type=std_logic lab=det_out}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MPS
W=10
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {200 uA, 8 times MPB, slews 10 pF by 0.5 V in 25 ns} 1840 400 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l101 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l102 sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPO
W=7.2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {standing 18 uA into x at tt, twice the old 9 uA for half of RL, so x still idles near 0.36 V and either sign of squarer offset stays within the follower's range at 1.62 V} 1840 590 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l121 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l122 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {end dummies of the squarer row, gate and source on vss; each shares a drain stripe with M1 or M2, so LVS keeps them} 40 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 580 0 0 {name=MDA
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 1 {name=l130 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 580 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 610 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 580 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 580 0 0 {name=MDB
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 550 0 1 {name=l134 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 140 580 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 610 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 580 0 1 {name=l137 sig_type=std_logic lab=vss}
