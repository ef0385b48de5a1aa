v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_isolator: native follower makes a quiet vdd_lna from vdd} 0 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p2 lab=vdd_lna}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p4 lab=pd}

C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {about 110 kohm with 11 pF puts the filter pole near 140 kHz, so ripple from 10 MHz up is gone from the gate,
and the gate recharges within 10 us of en rising (time constant about 1.9 us at ss_hot with M2);
drawn as one snake of 11 segments} 30 -10 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
T {11 pF holds the gate; more than the gate's own C_GD so drain ripple stays off it; six 30 x 30 um units} 30 190 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 0 0 0 {name=M1
W=2000
L=0.6
nf=200
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
T {native 2 mm at L 0.6: V_T stays positive under body bias, so it stays saturated with V_DS = V_GS; drops 0.37 V at 12.6 mA (tt);
drawn as one array of 200 fingers of 10 um inside one thick-oxide and native marker} 640 -10 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l8 sig_type=std_logic lab=vdd_lna}
C {devices/lab_pin.sym} 620 0 0 1 {name=l9 sig_type=std_logic lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
T {20 pF on vdd_lna holds the core's RF current local; eleven 30 x 30 um units south of the native, on the core side} 630 190 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 600 170 0 0 {name=l10 sig_type=std_logic lab=vdd_lna}
C {devices/lab_pin.sym} 600 230 0 0 {name=l11 sig_type=std_logic lab=vss}

T {Power-down: pd high opens R1 at vdd and pulls the gate to vss, so vdd_lna falls and the native carries only leakage} 0 400 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 lab=pd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l14 lab=rt}
C {devices/lab_pin.sym} 20 600 0 1 {name=l15 lab=vdd}
T {W 2 L 0.5 opens R1 at vdd: about 7 kohm on at ss_cold by hand, 6 % of R1, so the wake time constant moves little; L 0.5 keeps it tight off with 1.8 V across it} 60 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l16 lab=gate}
C {devices/lab_pin.sym} 580 600 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 620 630 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l19 lab=vss}
T {W 1 L 0.5 pulls the gate to vss: 11 pF in well under 1 us; off, its leakage drops under 1 mV across R1} 660 620 0 0 0.3 0.3 {}
