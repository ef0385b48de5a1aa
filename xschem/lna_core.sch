v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: cascoded common source with shunt feedback} 0 -520 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -400 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=ibp}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=vdd_lna}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=t_n0}
C {devices/ipin.sym} -400 -120 0 0 {name=p9 lab=t_n1}
C {devices/ipin.sym} -400 -80 0 0 {name=p10 lab=t_n2}
C {devices/ipin.sym} -400 -40 0 0 {name=p11 lab=t_n3}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
T {C_in 9 pF DC block, 7 ohm at 2.4 GHz; bottom plate (115 fF to substrate) on the gate, which at 7 ohm from in is the same RF node} 30 -20 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gate}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M1
W=10
L=0.15
nf=2
mult=60
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {M1 600 um at L 0.15, low V_T: V_GS1 near 0.7 V leaves more of vdd_lna across R_L, so g_m holds near 120 mS at ff, 85 C; 5 um fingers for gate resistance, drawn as four arrays of 30 with their gates fed from both ends} 440 190 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
W=10
L=0.15
nf=2
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {cascode half of M1: its drain and C_GD sit on out, which sets the match at 2.5 GHz; M1 still keeps 150 mV of V_DS margin; drawn over M1; M2 and M4 carry metal1 on part of each stripe only, so out's stripe coupling is about 50 fF} 440 -10 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}

C {sky130_fd_pr/res_high_po_5p73.sym} 800 0 0 0 {name=R1
L=7.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {R_F base 520 ohm, the whole of R_F at code 15 with every leg open; the legs bring it to the untrimmed 384 ohm at the reset code 0011 and to 360 ohm at code 0, so the range reaches ff, 85 C with low resistors} 830 -10 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=vss}

T {R_F bank: leg k is 2^k units in parallel and a switch of 2^k unit switches, closed by t_nk, so the code raises R_F, every leg's switch is the same fraction of it, and every unit has the same RC at 2.4 GHz} 800 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=RB0A
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=lr00p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 800 230 0 0 {name=lr00m sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 780 200 0 0 {name=lr00b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 200 0 0 {name=RB1A
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=lr10p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1500 230 0 0 {name=lr10m sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=lr10b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 300 0 0 {name=RB1B
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=lr11p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1500 330 0 0 {name=lr11m sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1480 300 0 0 {name=lr11b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 200 0 0 {name=RB2A
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 170 0 0 {name=lr20p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2200 230 0 0 {name=lr20m sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=lr20b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 300 0 0 {name=RB2B
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 270 0 0 {name=lr21p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2200 330 0 0 {name=lr21m sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2180 300 0 0 {name=lr21b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 400 0 0 {name=RB2C
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 370 0 0 {name=lr22p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2200 430 0 0 {name=lr22m sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2180 400 0 0 {name=lr22b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 500 0 0 {name=RB2D
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=lr23p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2200 530 0 0 {name=lr23m sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2180 500 0 0 {name=lr23b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 200 0 0 {name=RB3A
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 170 0 0 {name=lr30p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2900 230 0 0 {name=lr30m sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 2880 200 0 0 {name=lr30b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 300 0 0 {name=RB3B
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 270 0 0 {name=lr31p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2900 330 0 0 {name=lr31m sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 2880 300 0 0 {name=lr31b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 400 0 0 {name=RB3C
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 370 0 0 {name=lr32p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2900 430 0 0 {name=lr32m sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 2880 400 0 0 {name=lr32b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 500 0 0 {name=RB3D
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 470 0 0 {name=lr33p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2900 530 0 0 {name=lr33m sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 2880 500 0 0 {name=lr33b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 200 0 0 {name=RB3E
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3050 170 0 0 {name=lr34p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3050 230 0 0 {name=lr34m sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3030 200 0 0 {name=lr34b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 300 0 0 {name=RB3F
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3050 270 0 0 {name=lr35p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3050 330 0 0 {name=lr35m sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3030 300 0 0 {name=lr35b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 400 0 0 {name=RB3G
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3050 370 0 0 {name=lr36p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3050 430 0 0 {name=lr36m sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3030 400 0 0 {name=lr36b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 500 0 0 {name=RB3H
L=15.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3050 470 0 0 {name=lr37p sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3050 530 0 0 {name=lr37m sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3030 500 0 0 {name=lr37b sig_type=std_logic lab=vss}
T {unit 16.8 kohm of 0.35 um poly, 0.6 fF of body: identical units in parallel keep the legs binary at 2.4 GHz as well as at DC, where units in series put the smallest leg's capacitance on its whole length; 0.35 um for the least capacitance per ohm} 830 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MS0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 870 0 1 {name=ls0d sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 780 900 0 0 {name=ls0g sig_type=std_logic lab=t_n0}
C {devices/lab_pin.sym} 820 930 0 1 {name=ls0s sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 900 0 1 {name=ls0b sig_type=std_logic lab=vss}
T {unit switch W 2 um, low V_T: at ss with its source at V_GS1 an nfet_01v8 stays off; copies of one unit keep every switch in one width bin, and on it is 5 % of its leg at tt and 11 % at ss, 85 C; at the gate end, where the swing is smallest} 860 890 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=MS1
W=2
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 870 0 1 {name=ls1d sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=ls1g sig_type=std_logic lab=t_n1}
C {devices/lab_pin.sym} 1520 930 0 1 {name=ls1s sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 900 0 1 {name=ls1b sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 900 0 0 {name=MS2
W=2
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 870 0 1 {name=ls2d sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2180 900 0 0 {name=ls2g sig_type=std_logic lab=t_n2}
C {devices/lab_pin.sym} 2220 930 0 1 {name=ls2s sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2220 900 0 1 {name=ls2b sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 900 0 0 {name=MS3
W=2
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 870 0 1 {name=ls3d sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 2880 900 0 0 {name=ls3g sig_type=std_logic lab=t_n3}
C {devices/lab_pin.sym} 2920 930 0 1 {name=ls3s sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2920 900 0 1 {name=ls3b sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 200 0 0 {name=MSD0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 170 0 1 {name=lsd0d sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 3580 200 0 0 {name=lsd0g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 230 0 1 {name=lsd0s sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 3620 200 0 1 {name=lsd0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 400 0 0 {name=MSD1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 370 0 1 {name=lsd1d sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3580 400 0 0 {name=lsd1g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 430 0 1 {name=lsd1s sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3620 400 0 1 {name=lsd1b sig_type=std_logic lab=vss}
T {dummy fingers at the ends of the switch row, for LVS: each is held off by its gate on vss,
with its drain and source on the one net of the stripe it shares, leg0 at the west end and
gate at the east end, so neither carries current; LVS drops only dummies with every pin on one
net, and these keep their body on vss. The bank's dummy units have every pin on vss and are
dropped} 3660 180 0 0 0.3 0.3 {}

C {sky130_fd_pr/res_high_po_5p73.sym} 800 -300 0 0 {name=R2
L=5.08
model=res_high_po_5p73
spiceprefix=X
mult=3}
T {R_L 120 ohm as three 360 ohm bars 5.73 um wide, so each carries 2 mA, 0.35 mA per um of width; above 120 ohm the out pole spoils S11 at 2.5 GHz} 830 -310 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l16 sig_type=std_logic lab=vdd_lna}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=M3
W=10
L=0.35
nf=2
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
T {diode for the 100 uA of ibp; low-V_T device so ibp keeps 0.3 V at ss, -40 C; drawn in the middle of the M4 row between dummies} 1340 -310 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l19 sig_type=std_logic lab=vdd_lna}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l20 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l21 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l22 sig_type=std_logic lab=vdd_lna}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -100 0 0 {name=M4
W=10
L=0.35
nf=2
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {I_P 3 mA, 30 times the diode, so the core current holds when vdd_lna is low; no wider, because its drain adds to the out node} 1340 -110 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l23 sig_type=std_logic lab=vdd_lna}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l24 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l26 sig_type=std_logic lab=vdd_lna}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF across the mirror's V_SG: filters the ibp sink's noise, which the mirror would copy 30 times into out, and holds V_SG against vdd_lna ripple} 1730 -310 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l31 sig_type=std_logic lab=vdd_lna}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=l32 sig_type=std_logic lab=ibp}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
T {9 pF holds the cascode gate at M2: without it the out swing reaches vcas through C_GD of M2 and M1 loses a tenth of its g_m} 2030 -310 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l33 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l34 sig_type=std_logic lab=vss}
