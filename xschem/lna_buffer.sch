v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_buffer: AC-coupled source follower into the mixer input} 0 -420 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -300 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vbb}
C {devices/ipin.sym} -400 -220 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vdd_lna}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {C_C 1.9 pF, against about 150 fF at the follower gate with its C_GD: at 1 pF the divider held the gain at ff, 85 C to 0.76} 30 -10 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gate}

C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R_B 20 kohm: with C_C the high-pass sits near 8 MHz, far below the band} 30 190 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1
W=10
L=0.15
nf=2
mult=28
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {follower 280 um: g_m 45 mS at 3.4 mA against 300 fF at 2.5 GHz (212 ohm), and low enough output noise; body on source in its own p-well over deep n-well, so no body effect} 640 -10 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6 sig_type=std_logic lab=vdd_lna}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 0 0 1 {name=l9 sig_type=std_logic lab=out}

C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2
W=5
L=1
nf=1
mult=70
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {sink 70 times the vbn diode (W 5, L 1), 3.4 mA; L 1 lowers its noise current against L 0.5} 640 190 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l13 sig_type=std_logic lab=vss}
