# lna_core layout: the kit's device generators, wiring drawn as rectangles

drc off
snap internal
box 0 0 0 0
load lna_core

# internal units are 5 nm
proc rect {layer x0 y0 x1 y1} {
    box values [expr {round($x0 * 200)}] [expr {round($y0 * 200)}] \
        [expr {round($x1 * 200)}] [expr {round($y1 * 200)}]
    paint $layer
}

# via tiles with their metals grown so every enclosure rule holds
proc via1 {x0 y0 x1 y1 {mx 0.03} {my 0.03}} {
    rect m1 [expr {$x0 - $mx}] [expr {$y0 - $my}] [expr {$x1 + $mx}] [expr {$y1 + $my}]
    rect m2 [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
    rect via1 $x0 $y0 $x1 $y1
}

proc via2 {x0 y0 x1 y1} {
    rect m2 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect via2 $x0 $y0 $x1 $y1
}

proc via3 {x0 y0 x1 y1} {
    rect m3 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect m4 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect via3 $x0 $y0 $x1 $y1
}

proc place {name x y device args} {
    set x [expr {round($x * 200)}]
    set y [expr {round($y * 200)}]
    box values $x $y $x $y
    eval magic::gencell sky130::$device $name $args
}

# NMOS generator at w 5, l 0.15: stripe k and finger k centres from the ring's lower left
# corner; odd fingers have their gate pad at the bottom, even ones at the top
proc nstripe {x k} { return [expr {$x + 0.57 + 0.48 * $k}] }
proc nfinger {x k} { return [expr {$x + 0.33 + 0.48 * $k}] }

# PMOS generator at w 5, l 0.35: every finger has a gate pad at each end
proc pstripe {x k} { return [expr {$x + 0.57 + 0.64 * $k}] }
proc pfinger {x k} { return [expr {$x + 0.25 + 0.64 * $k}] }

# via from a source or drain stripe to a bar on metal2 between y0 and y1
proc stripe_via {xc y0 y1} {
    via1 [expr {$xc - 0.13}] $y0 [expr {$xc + 0.13}] $y1
}

# contact from an end stripe's local interconnect to metal1 where the generator left none
proc stripe_mcon {xc y0 y1} {
    rect mcon [expr {$xc - 0.085}] $y0 [expr {$xc + 0.085}] $y1
}

# via from a gate pad centred at (xc, yc) to a gate bar on metal2
proc pad_via {xc yc} {
    via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}] 0.03 0
}

# substrate contact strip with metal1 over it
proc tap_strip {x0 y0 x1 y1} {
    rect psd [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
    rect psc $x0 $y0 $x1 $y1
    rect li [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    rect mcon $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
}

proc net_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

proc port_label {name layer x0 y0 x1 y1} {
    net_label $name $layer $x0 $y0 $x1 $y1
    port make
}

# Geometry, in um from the lower left corner: C_in on the west edge, C6 along the south,
# M1, M2 and the PMOS row stacked in the middle, the resistors east, the vdd_lna bus north,
# the R_F bank's unit row south of M1, east of C6's upper row, with its switches east of its
# top end

set width 177.0
set height 108.0

# ring height of the NMOS arrays, ring width of the PMOS row
set nh 6.57
set pw 43.38

set xm1 93.5
set ym1 70.5
set xm2 111.0
set ym2 78.07
set xp 106.31
set yp 87.0
set xrf 166.0
set yrf 67.0
set lrf 7.9
set xrl 151.7
set yrl 87.0

# R_F bank: lower left corners of the row of 0.35 um units and of the switch row (the
# generators' cells reach 0.21 um past the point they are placed at)
set xb 143.8
set yb 34.8
set xs 161.67
set ys 52.5

# out bars: via rows on the out stripes of M2 and of the PMOS row, relative to each ring
set m2out0 4.0
set m2out1 4.8
set pout0 1.2
set pout1 2.0
set strap 1.5

# MIM units: the lower left corner of each bottom plate
set cin_units {{2.5 2.5} {2.5 36.5} {2.5 70.5} {36.5 2.5} {36.5 36.5}}
set c5_unit {36.5 70.5}
set c6_units {{74.0 2.5} {108.0 2.5} {142.0 2.5} {74.0 36.5} {108.0 36.5}}

# Devices

# M1: four arrays of 30 fingers with a dummy at each end
for {set i 0} {$i < 4} {incr i} {
    place m1_$i [expr {$xm1 + 17.5 * $i}] $ym1 sky130_fd_pr__nfet_01v8_lvt \
        w 5 l 0.15 nf 32 guard 1 viagb 90 viagt 90 viagl 100 viagr 100
}

# M2 over the middle of M1. On M2 and the PMOS row each stripe carries metal1 over only the
# part that meets its bar (drains above the sources on M2, below on the PMOS row), which
# halves the side-wall capacitance between out and its neighbours.
for {set i 0} {$i < 2} {incr i} {
    place m2_$i [expr {$xm2 + 17.5 * $i}] $ym2 sky130_fd_pr__nfet_01v8 \
        w 5 l 0.15 nf 32 guard 1 viagb 90 viagt 90 viagl 100 viagr 100 viasrc +40 viadrn -40
}

# M4 | M3 | M4 in one row: fingers 1, 32, 35 and 66 are dummies, 33 and 34 are M3
place pmos $xp $yp sky130_fd_pr__pfet_01v8_lvt \
    w 5 l 0.35 nf 66 guard 1 viagl 100 viagr 100 viasrc -40 viadrn +40

place rf $xrf $yrf sky130_fd_pr__res_high_po_5p73 l $lrf nx 1 guard 1 viagl 100 viagr 100
place rl $xrl $yrl sky130_fd_pr__res_high_po_5p73 l 5.08 nx 3 guard 1 viagl 100 viagr 100

# R_F bank: seventeen units of 0.35 um poly in one row, a dummy at each end; the switches as
# seventeen fingers of W 2 um, a dummy at each end
place rbank [expr {$xb + 0.21}] [expr {$yb + 0.21}] sky130_fd_pr__res_high_po_0p35 l 15.9 nx 17 guard 1 \
    viagl 100 viagr 100
place rsw [expr {$xs + 0.21}] [expr {$ys + 0.21}] sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 17 guard 1 viagb 100

set n 0
foreach unit $cin_units {
    place cin_$n [lindex $unit 0] [lindex $unit 1] sky130_fd_pr__cap_mim_m3_1 w 30 l 30
    incr n
}
place c5 [lindex $c5_unit 0] [lindex $c5_unit 1] sky130_fd_pr__cap_mim_m3_1 w 30 l 30
set n 0
foreach unit $c6_units {
    place c6_$n [lindex $unit 0] [lindex $unit 1] sky130_fd_pr__cap_mim_m3_1 w 30 l 30
    incr n
}

# M1 wiring

for {set i 0} {$i < 4} {incr i} {
    set x [expr {$xm1 + 17.5 * $i}]

    # sources and dummies to the vss bar, drains to the drain1 bar
    for {set k 0} {$k <= 32} {incr k} {
        set xc [nstripe $x $k]
        if {$k % 2 == 1 || $k == 0 || $k == 32} {
            stripe_via $xc [expr {$ym1 + 0.95}] [expr {$ym1 + 2.55}]
        } else {
            stripe_via $xc [expr {$ym1 + 3.15}] [expr {$ym1 + 5.55}]
        }
    }

    # gate pads to the bars; the dummies' pads go to their own stripes
    for {set k 2} {$k <= 31} {incr k} {
        if {$k % 2 == 1} {
            pad_via [nfinger $x $k] [expr {$ym1 + 0.51}]
        } else {
            pad_via [nfinger $x $k] [expr {$ym1 + 6.06}]
        }
    }
    rect m1 [expr {$x + 0.455}] [expr {$ym1 + 0.395}] [expr {$x + 1.165}] [expr {$ym1 + 1.0}]
    rect m1 [expr {$x + 15.335}] [expr {$ym1 + 5.7}] [expr {$x + 16.045}] [expr {$ym1 + 6.175}]

    # end stripes to the guard ring on both sides
    rect m1 [expr {$x + 0.0}] [expr {$ym1 + 1.0}] [expr {$x + 0.6}] [expr {$ym1 + 5.5}]
    rect m1 [expr {$x + 15.9}] [expr {$ym1 + 1.0}] [expr {$x + 16.5}] [expr {$ym1 + 5.5}]
}

# rings of neighbouring arrays joined, and M1's ring to M2's
for {set i 0} {$i < 3} {incr i} {
    set x [expr {$xm1 + 17.5 * $i + 16.5}]
    rect m1 [expr {$x - 0.115}] $ym1 [expr {$x + 1.115}] [expr {$ym1 + $nh}]
}
rect m1 $xm2 [expr {$ym1 + $nh - 0.115}] [expr {$xm2 + 34.0}] [expr {$ym2 + 0.115}]

# bars across the row
set xm1e [expr {$xm1 + 69.0}]
rect m2 [expr {$xm1 + 0.3}] [expr {$ym1 + 0.92}] [expr {$xm1e - 0.3}] [expr {$ym1 + 2.58}]
rect m2 [expr {$xm1 + 0.3}] [expr {$ym1 + 3.12}] [expr {$xm1e - 0.3}] [expr {$ym1 + 5.58}]
rect m2 89.5 [expr {$ym1 + 0.35}] 165.5 [expr {$ym1 + 0.67}]
rect m2 89.5 [expr {$ym1 + 5.90}] 172.2 [expr {$ym1 + 6.22}]

# drain1 on metal3 over its bar
for {set x [expr {$xm1 + 0.6}]} {$x < $xm1e - 1.0} {set x [expr {$x + 2.0}]} {
    via2 $x [expr {$ym1 + 3.3}] [expr {$x + 1.0}] [expr {$ym1 + 5.4}]
}
rect m3 [expr {$xm1 + 0.5}] [expr {$ym1 + 3.2}] [expr {$xm1e - 0.5}] [expr {$ym1 + 5.5}]

# gate fed from both ends: metal3 risers join the top and bottom bars
foreach xg {89.6 163.6} {
    via2 $xg [expr {$ym1 + 0.37}] [expr {$xg + 1.8}] [expr {$ym1 + 0.65}]
    via2 $xg [expr {$ym1 + 5.92}] [expr {$xg + 1.8}] [expr {$ym1 + 6.20}]
    rect m3 [expr {$xg - 0.05}] [expr {$ym1 + 0.35}] [expr {$xg + 1.85}] [expr {$ym1 + 6.22}]
}

# sources down to the vss bus
for {set x [expr {$xm1 + 1.0}]} {$x < $xm1e - 1.0} {set x [expr {$x + 4.0}]} {
    via2 $x [expr {$ym1 + 1.05}] [expr {$x + 1.5}] [expr {$ym1 + 2.45}]
    rect m3 [expr {$x - 0.05}] 63.5 [expr {$x + 1.55}] [expr {$ym1 + 2.5}]
}
rect m3 93.0 63.5 [expr {$width - 0.35}] 66.5

# M2 wiring

for {set i 0} {$i < 2} {incr i} {
    set x [expr {$xm2 + 17.5 * $i}]

    for {set k 0} {$k <= 32} {incr k} {
        set xc [nstripe $x $k]
        if {$k == 0 || $k == 32} {
            stripe_mcon $xc [expr {$ym2 + 1.05}] [expr {$ym2 + 2.45}]
        }
        if {$k % 2 == 1 || $k == 0 || $k == 32} {
            stripe_via $xc [expr {$ym2 + 0.95}] [expr {$ym2 + 2.55}]
        } else {
            stripe_via $xc [expr {$ym2 + $m2out0}] [expr {$ym2 + $m2out1}]
        }
    }
    for {set k 2} {$k <= 31} {incr k} {
        if {$k % 2 == 1} {
            pad_via [nfinger $x $k] [expr {$ym2 + 0.51}]
        } else {
            pad_via [nfinger $x $k] [expr {$ym2 + 6.06}]
        }
    }
    rect m1 [expr {$x + 0.455}] [expr {$ym2 + 0.395}] [expr {$x + 1.165}] [expr {$ym2 + 1.0}]
    rect m1 [expr {$x + 15.335}] [expr {$ym2 + 5.6}] [expr {$x + 16.045}] [expr {$ym2 + 6.175}]
}
rect m1 [expr {$xm2 + 16.385}] $ym2 [expr {$xm2 + 17.615}] [expr {$ym2 + $nh}]

set xm2e [expr {$xm2 + 34.0}]
rect m2 [expr {$xm2 + 0.3}] [expr {$ym2 + 0.92}] [expr {$xm2e - 0.3}] [expr {$ym2 + 2.58}]
rect m2 [expr {$xm2 + 0.3}] [expr {$ym2 + $m2out0 - 0.03}] [expr {$xm2e - 0.3}] [expr {$ym2 + $m2out1 + 0.03}]
rect m2 108.3 [expr {$ym2 + 0.35}] [expr {$xm2e - 0.3}] [expr {$ym2 + 0.67}]
rect m2 108.3 [expr {$ym2 + 5.90}] [expr {$xm2e - 0.3}] [expr {$ym2 + 6.22}]

# drain1 straps from M1 up to M2
for {set x [expr {$xm2 + 0.6}]} {$x < $xm2e - 1.0} {set x [expr {$x + 2.0}]} {
    via2 $x [expr {$ym2 + 1.05}] [expr {$x + 1.0}] [expr {$ym2 + 2.45}]
}
rect m3 [expr {$xm2 + 0.5}] [expr {$ym2 + 0.97}] [expr {$xm2e - 0.5}] [expr {$ym2 + 2.53}]
for {set x [expr {$xm2 + 1.5}]} {$x < $xm2e - 1.0} {set x [expr {$x + 4.0}]} {
    rect m3 $x [expr {$ym1 + 3.2}] [expr {$x + 1.5}] [expr {$ym2 + 2.53}]
}

# vcas riser at the west end
via2 108.4 [expr {$ym2 + 0.37}] 110.6 [expr {$ym2 + 0.65}]
via2 108.4 [expr {$ym2 + 5.92}] 110.6 [expr {$ym2 + 6.20}]
rect m3 108.35 [expr {$ym2 + 0.35}] 110.65 [expr {$ym2 + 6.22}]

# PMOS row wiring

for {set k 0} {$k <= 66} {incr k} {
    set xc [pstripe $xp $k]
    if {$k == 33} {
        continue
    } elseif {$k % 2 == 0 && (($k >= 2 && $k <= 30) || ($k >= 36 && $k <= 64))} {
        stripe_via $xc [expr {$yp + $pout0}] [expr {$yp + $pout1}]
    } else {
        if {$k % 2 == 0} {
            stripe_mcon $xc [expr {$yp + 3.9}] [expr {$yp + 5.5}]
            rect m1 [expr {$xc - 0.115}] [expr {$yp + 3.77}] [expr {$xc + 0.115}] [expr {$yp + 5.8}]
        }
        stripe_via $xc [expr {$yp + 3.8}] [expr {$yp + 5.6}]
    }
}

# gate pads to the ibp bars; each dummy's pads go to the stripes on both its sides
foreach k {1 32 35 66} {
    set xc [pfinger $xp $k]
    rect m1 [expr {$xc - 0.435}] [expr {$yp + 0.79}] [expr {$xc + 0.435}] [expr {$yp + 0.96}]
    rect m1 [expr {$xc - 0.155}] [expr {$yp + 0.395}] [expr {$xc + 0.155}] [expr {$yp + 0.96}]
    rect m1 [expr {$xc - 0.435}] [expr {$yp + 5.55}] [expr {$xc + 0.435}] [expr {$yp + 5.87}]
    rect m1 [expr {$xc - 0.155}] [expr {$yp + 5.70}] [expr {$xc + 0.155}] [expr {$yp + 6.265}]
}
for {set k 2} {$k <= 65} {incr k} {
    if {$k == 32 || $k == 35} {
        continue
    }
    pad_via [pfinger $xp $k] [expr {$yp + 0.51}]
    pad_via [pfinger $xp $k] [expr {$yp + 6.15}]
}

# M3 is a diode: its drain stripe joins its two top gate pads
rect m1 [expr {[pfinger $xp 33] - 0.16}] [expr {$yp + 6.02}] [expr {[pfinger $xp 34] + 0.16}] [expr {$yp + 6.28}]
set xc [pstripe $xp 33]
rect m1 [expr {$xc - 0.115}] [expr {$yp + 5.6}] [expr {$xc + 0.115}] [expr {$yp + 6.1}]

# end stripes to the n-well ring
rect m1 $xp [expr {$yp + 1.0}] [expr {$xp + 0.6}] [expr {$yp + 5.5}]
rect m1 [expr {$xp + $pw - 0.6}] [expr {$yp + 1.0}] [expr {$xp + $pw}] [expr {$yp + 5.5}]

set xpe [expr {$xp + $pw}]
rect m2 [expr {$xp + 0.3}] [expr {$yp + $pout0 - 0.03}] $width [expr {$yp + $pout1 + 0.03}]
rect m2 [expr {$xp + 0.3}] [expr {$yp + 3.77}] [expr {$xpe - 0.3}] [expr {$yp + 5.63}]
rect m2 103.0 [expr {$yp + 0.35}] [expr {$xpe - 0.3}] [expr {$yp + 0.67}]
rect m2 103.0 [expr {$yp + 5.99}] [expr {$xpe - 0.3}] [expr {$yp + 6.31}]

# ibp riser at the west end, fed from the ibp line
via2 103.1 [expr {$yp + 0.37}] 105.2 [expr {$yp + 0.65}]
via2 103.1 [expr {$yp + 6.01}] 105.2 [expr {$yp + 6.29}]
via2 103.2 [expr {$yp + 2.6}] 105.1 [expr {$yp + 3.9}]
rect m3 103.05 [expr {$yp + 0.32}] 105.25 [expr {$yp + 6.34}]
rect m2 70.0 [expr {$yp + 2.5}] 105.25 [expr {$yp + 4.0}]

# out straps from M2 up to the PMOS row
for {set x [expr {$xm2 + 1.5}]} {$x < $xm2e - 1.0} {set x [expr {$x + 4.0}]} {
    via2 $x [expr {$ym2 + $m2out0 + 0.05}] [expr {$x + $strap}] [expr {$ym2 + $m2out1 - 0.05}]
    via2 $x [expr {$yp + $pout0 + 0.05}] [expr {$x + $strap}] [expr {$yp + $pout1 - 0.05}]
    rect m3 [expr {$x - 0.05}] [expr {$ym2 + $m2out0}] [expr {$x + $strap + 0.05}] [expr {$yp + $pout1}]
}

# R_L's 6 mA reaches the straps on a wider bar doubled on metal3
rect m2 141.0 [expr {$yp + 0.92}] $width [expr {$yp + 2.58}]
rect m3 141.0 [expr {$yp + 0.97}] [expr {$width - 0.5}] [expr {$yp + 2.53}]
for {set x 145.5} {$x < 172.0} {set x [expr {$x + 3.0}]} {
    via2 $x [expr {$yp + 1.07}] [expr {$x + 1.0}] [expr {$yp + 2.43}]
}

# vdd_lna straps up to the bus
for {set x [expr {$xp + 1.0}]} {$x < $xpe - 2.0} {set x [expr {$x + 4.0}]} {
    via2 $x [expr {$yp + 3.85}] [expr {$x + 1.5}] [expr {$yp + 5.55}]
    via3 $x 102.0 [expr {$x + 1.5}] 105.0
    rect m3 [expr {$x - 0.05}] [expr {$yp + 3.8}] [expr {$x + 1.55}] 105.06
}

# Resistors

# R_F base: top contact down to the gate bar on metal2, bottom contact to fb on the east edge
set yrft [expr {$yrf + 2.85 + $lrf}]
via1 [expr {$xrf + 1.0}] $yrft [expr {$xrf + 5.86}] [expr {$yrft + 1.6}]
rect m2 [expr {$xrf + 0.97}] [expr {min($ym1 + 5.90, $yrft - 0.03)}] \
    [expr {$xrf + 5.89}] [expr {max($ym1 + 6.22, $yrft + 1.63)}]
via1 [expr {$xrf + 1.0}] [expr {$yrf + 0.95}] [expr {$xrf + 5.86}] [expr {$yrf + 2.35}]
rect m2 [expr {$xrf + 0.9}] [expr {$yrf + 0.92}] $width [expr {$yrf + 2.38}]
port_label fb m2 [expr {$width - 1.0}] [expr {$yrf + 0.92}] $width [expr {$yrf + 2.38}]

# switch row: stripe k and finger k centres; fingers 1 and 17 are dummies, 2 is MS0, 3 and 4
# MS1, 5 to 8 MS2, 9 to 16 MS3. Stripe 1 is leg0, 3 leg1, 5 and 7 leg2, 9 to 15 leg3; the
# even stripes are sources on the gate. Diffusion spans ys+0.995..2.995.
proc sstripe {k} { return [expr {$::xs + 0.78 + 0.48 * $k}] }
proc sfinger {k} { return [expr {$::xs + 0.54 + 0.48 * $k}] }

# R_F bank. Unit i of the row has its centre at runit i; its heads' metal1 spans y
# yb+0.805..2.91 (bottom, all on fb) and yb+18.70..20.805 (top, on the legs). The top heads
# sit level with the switches' drains. Units 0 and 16 are dummies with both heads on vss.
proc runit {i} { return [expr {$::xb + 0.95 + 0.83 * $i}] }
set rbot0 [expr {$yb + 0.805}]
set rbot1 [expr {$yb + 2.91}]
set rtop0 [expr {$yb + 18.70}]
set rtop1 [expr {$yb + 20.805}]

# Leg of units 1 to 15: legs 1 to 3 in a common-centroid order about the middle of units 1
# to 14, leg0 on unit 15, next to its switch. A fully interleaved order puts leg3 beside
# every other unit, and that head-to-head coupling alone broke the 2.4 GHz steps, so the
# units go in small groups and any two legs meet at most twice.
set bank_order {3 3 1 2 2 3 3 3 3 2 2 1 3 3 0}
proc unit_leg {i} { return [lindex $::bank_order [expr {$i - 1}]] }

# An open leg's node couples into the closed legs beside it, and the current through that
# coupling reaches the gate, so the legs stop being binary at 2.4 GHz. The top heads get a
# grounded metal1 strip in every gap, the stubs above them a grounded metal2 strip, the leg
# buses on metal3 have grounded strips between them, and the drops of leg1 and leg2 a grounded
# metal4 strip.
for {set i 0} {$i < 16} {incr i} {
    set xm [expr {([runit $i] + [runit [expr {$i + 1}]]) / 2}]
    rect m1 [expr {$xm - 0.07}] [expr {$yb + 18.6}] [expr {$xm + 0.07}] [expr {$yb + 21.25}]
}
rect m1 [expr {$xb + 0.1}] [expr {$yb + 20.95}] [expr {$xb + 15.08}] [expr {$yb + 21.25}]
for {set i 0} {$i < 16} {incr i} {
    set xm [expr {([runit $i] + [runit [expr {$i + 1}]]) / 2}]
    via1 [expr {$xm - 0.13}] [expr {$yb + 20.97}] [expr {$xm + 0.13}] [expr {$yb + 21.23}]
    rect m2 [expr {$xm - 0.07}] [expr {$yb + 20.94}] [expr {$xm + 0.07}] 61.4
}

# buses above the row, leg3 lowest so that its eight stubs are the shortest and cross no
# other bus; each unit of legs 1 to 3 has a metal2 stub from its top head up to its bus,
# and the grounded metal3 strips sit between the buses
set leg_bus {0 61.0 59.1 57.2}
set leg_drain [list 0 164.3 [sstripe 7] [sstripe 12]]
for {set i 1} {$i <= 14} {incr i} {
    set xc [runit $i]
    set yc [lindex $leg_bus [unit_leg $i]]
    via1 [expr {$xc - 0.13}] [expr {$yb + 20.45}] [expr {$xc + 0.13}] [expr {$yb + 20.71}]
    rect m2 [expr {$xc - 0.1}] [expr {$yb + 20.42}] [expr {$xc + 0.1}] $yc
    via2 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
}
foreach leg {1 2 3} {
    set first [expr {[lsearch $bank_order $leg] + 1}]
    set yc [lindex $leg_bus $leg]
    rect m3 [expr {[runit $first] - 0.2}] [expr {$yc - 0.15}] [expr {[lindex $leg_drain $leg] + 0.2}] [expr {$yc + 0.15}]
}
foreach y {58.15 60.05 61.95} {
    rect m3 [expr {$xb + 0.05}] [expr {$y - 0.15}] [expr {[sstripe 12] + 0.6}] [expr {$y + 0.15}]
    via2 [expr {$xb + 0.06}] [expr {$y - 0.14}] [expr {$xb + 0.34}] [expr {$y + 0.14}]
}
rect m2 [expr {$xb + 0.05}] [expr {$yb + 21.0}] [expr {$xb + 0.35}] 62.2
via1 [expr {$xb + 0.07}] [expr {$yb + 21.0}] [expr {$xb + 0.33}] [expr {$yb + 21.26}]

# dummies: both heads to the ring's sides, which are on vss
foreach {x0 x1} [list [expr {$xb + 0.2}] [expr {[runit 0] + 0.125}] \
                     [expr {[runit 16] - 0.125}] [expr {$xb + 15.0}]] {
    rect m1 $x0 $rbot0 $x1 $rbot1
    rect m1 $x0 $rtop0 $x1 $rtop1
}

# fb along the bottom heads, east below the switch row and up the east side to R_F
set yfb [expr {$yb + 1.6}]
for {set i 1} {$i <= 15} {incr i} {
    via1 [expr {[runit $i] - 0.13}] [expr {$yfb - 0.13}] [expr {[runit $i] + 0.13}] [expr {$yfb + 0.13}]
}
rect m2 [expr {[runit 1] - 0.16}] [expr {$yfb - 0.16}] 173.2 [expr {$yfb + 0.16}]
rect m2 172.6 [expr {$yfb - 0.16}] 173.2 [expr {$yrf + 2.38}]


# drains on metal2 low across the row, each leg on its own segment; stripe 0 joins leg0, so
# the dummy finger 1 has its drain and source on leg0
set yd0 [expr {$ys + 1.1}]
set yd1 [expr {$ys + 1.6}]
foreach k {0 1 3 5 7 9 11 13 15} {
    stripe_via [sstripe $k] $yd0 $yd1
}
foreach {k0 k1} {0 1 3 3 5 7 9 15} {
    rect m2 [expr {[sstripe $k0] - 0.16}] [expr {$yd0 - 0.03}] [expr {[sstripe $k1] + 0.16}] [expr {$yd1 + 0.03}]
}

# sources high across the row, stripe 17 with them, so the dummy finger 17 sits on the gate
set ys0 [expr {$ys + 2.4}]
set ys1 [expr {$ys + 2.9}]
for {set k 2} {$k <= 17} {incr k 2} {
    stripe_via [sstripe $k] $ys0 $ys1
}
stripe_via [sstripe 17] $ys0 $ys1
rect m2 [expr {[sstripe 2] - 0.16}] [expr {$ys0 - 0.03}] [expr {[sstripe 17] + 0.16}] [expr {$ys1 + 0.03}]

# sources up to the gate bar on a metal2 riser, past the vss bus on metal3
rect m2 163.3 [expr {$ys0 - 0.03}] 164.0 [expr {$ym1 + 0.67}]

# legs 1 to 3 drop on metal4 from their buses over the source bar and the other buses into
# their drain segments; leg1's segment is widened east to take its vias clear of stripe 3's
rect m2 [expr {[sstripe 3] - 0.16}] [expr {$yd0 - 0.03}] 164.5 [expr {$yd1 + 0.03}]
foreach leg {1 2 3} {
    set xd [lindex $leg_drain $leg]
    set yc [lindex $leg_bus $leg]
    via2 [expr {$xd - 0.15}] [expr {$yd0 + 0.13}] [expr {$xd + 0.15}] [expr {$yd0 + 0.43}]
    via3 [expr {$xd - 0.16}] [expr {$yd0 + 0.12}] [expr {$xd + 0.16}] [expr {$yd0 + 0.44}]
    rect m3 [expr {$xd - 0.22}] [expr {$yd0 + 0.06}] [expr {$xd + 0.22}] [expr {$yd0 + 0.66}]
    rect m4 [expr {$xd - 0.15}] [expr {$yd0 + 0.1}] [expr {$xd + 0.15}] [expr {$yc + 0.1}]
    via3 [expr {$xd - 0.16}] [expr {$yc - 0.16}] [expr {$xd + 0.16}] [expr {$yc + 0.16}]
    net_label leg$leg m3 [expr {$xd - 0.2}] [expr {$yc - 0.2}] [expr {$xd + 0.2}] [expr {$yc + 0.2}]
}

# the metal4 shield, tied to the top metal3 shield
rect m4 164.9 [expr {$yd0 + 0.05}] 165.2 62.6
rect m3 164.83 61.8 165.27 62.6
via3 164.89 62.22 165.21 62.54

# leg0 straight east from unit 15's top head into its segment
set y0 [expr {($yd0 + $yd1) / 2}]
via1 [expr {[runit 15] - 0.13}] [expr {$y0 - 0.13}] [expr {[runit 15] + 0.13}] [expr {$y0 + 0.13}]
rect m2 [expr {[runit 15] - 0.16}] [expr {$y0 - 0.16}] [sstripe 0] [expr {$y0 + 0.16}]
net_label leg0 m2 160.0 [expr {$y0 - 0.16}] 160.5 [expr {$y0 + 0.16}]

# gates: each switch's fingers joined by a poly strip along the top pads, and a metal1 strap
set ypad0 [expr {$ys + 1.995 + 1.11}]
set ypad1 [expr {$ys + 1.995 + 1.44}]
foreach {k0 k1} {3 4 5 8 9 16} {
    rect poly [expr {[sfinger $k0] - 0.075}] $ypad0 [expr {[sfinger $k1] + 0.165}] $ypad1
}
foreach {k0 k1} {6 8 10 16} {
    rect m1 [expr {[sfinger $k0] - 0.145}] [expr {$ypad0 + 0.05}] [expr {[sfinger $k1] + 0.145}] [expr {$ypad1 - 0.05}]
}

# t_n lines on metal1 north of the row, the westmost switch on the highest; metal2 over the
# outer ring to the east edge
foreach {k y name} {2 58.75 t_n0 4 58.15 t_n1 6 57.55 t_n2 10 56.95 t_n3} {
    set xc [sfinger $k]
    rect m1 [expr {$xc - 0.145}] [expr {$ypad0 + 0.05}] [expr {$xc + 0.145}] [expr {$y + 0.15}]
    rect m1 [expr {$xc - 0.145}] [expr {$y - 0.15}] 174.4 [expr {$y + 0.15}]
    via1 174.05 [expr {$y - 0.13}] 174.31 [expr {$y + 0.13}]
    rect m2 174.02 [expr {$y - 0.16}] $width [expr {$y + 0.16}]
    port_label $name m2 [expr {$width - 1.0}] [expr {$y - 0.16}] $width [expr {$y + 0.16}]
}

# dummy fingers' gates down to the ring, which is on vss
foreach k {1 17} {
    set xc [sfinger $k]
    rect m1 [expr {$xc - 0.145}] [expr {$ys + 0.2}] [expr {$xc + 0.145}] [expr {$ys + 1.995 - 1.16}]
}

# the other fingers' bottom pads, unused since the poly strip joins each switch, grown to
# metal1's least area
for {set k 3} {$k <= 15} {incr k 2} {
    set xc [sfinger $k]
    rect m1 [expr {$xc - 0.145}] [expr {$ys + 0.48}] [expr {$xc + 0.145}] [expr {$ys + 0.835}]
}

# the switch row's ring and the bank's ring to the outer ring
rect m1 [expr {$xs + 9.0}] [expr {$ys + 0.095}] [expr {$width - 0.5}] [expr {$ys + 0.325}]
rect m1 [expr {$xb + 14.9}] 45.0 [expr {$width - 0.5}] 46.0

# R_L: bottom contacts on the out bar, top contacts up to the vdd_lna bus
for {set i 0} {$i < 3} {incr i} {
    set x0 [expr {$xrl + 0.7 + 6.21 * $i}]
    set x1 [expr {$xrl + 6.16 + 6.21 * $i}]
    via1 $x0 [expr {$yrl + $pout0}] $x1 [expr {$yrl + $pout1}]
    via1 $x0 [expr {$yrl + 8.0}] $x1 [expr {$yrl + 9.45}]
    via2 $x0 [expr {$yrl + 8.0}] $x1 [expr {$yrl + 9.45}]
    via3 $x0 102.0 $x1 105.0
    rect m3 [expr {$x0 - 0.05}] [expr {$yrl + 7.95}] [expr {$x1 + 0.05}] 105.06
}

# resistor guard rings to the outer ring
rect m1 [expr {$xrl + 19.2}] [expr {$yrl + 4.0}] [expr {$width - 0.5}] [expr {$yrl + 6.0}]
rect m1 [expr {$xrf + 6.8}] [expr {$yrf + 3.5}] [expr {$width - 0.5}] [expr {$yrf + 6.5}]

# Capacitors

# C_in top plates joined on metal4 combs between the rows, in on the west edge
rect m4 0.0 33.5 66.5 35.9
rect m4 0.0 67.5 32.5 69.9
foreach x {8.0 42.0} {
    rect m4 $x 32.4 [expr {$x + 19.0}] 33.6
    rect m4 $x 35.8 [expr {$x + 19.0}] 37.0
}
rect m4 8.0 66.4 27.0 67.6
rect m4 8.0 69.8 27.0 71.0

# C_in bottom plates joined into the gate
rect m3 8.0 32.8 27.0 36.6
rect m3 8.0 66.8 27.0 70.6
rect m3 42.0 32.8 61.0 36.6
rect m3 34.2 10.0 36.6 25.0
rect m3 34.2 44.0 36.6 59.0
# metal3 keeps 1.34 um from the plates of C5 and C6 on its way
rect m3 66.0 66.8 68.36 69.3
rect m3 66.0 68.1 91.45 69.3
rect m3 89.55 68.1 91.45 [expr {$ym1 + 0.5}]

# C5 between vdd_lna and ibp
rect m4 40.0 100.4 63.0 101.6
rect m3 68.0 [expr {$yp + 2.5}] 71.5 [expr {$yp + 4.0}]
via2 70.1 [expr {$yp + 2.6}] 71.4 [expr {$yp + 3.9}]
rect m2 70.0 0.0 71.5 [expr {$yp + 4.0}]

# C6 top plates (vcas) on a comb, bottom plates (vss) joined and on the vss bus
rect m4 74.0 33.5 174.0 35.9
foreach x {74.0 108.0 142.0} {
    rect m4 [expr {$x + 6.0}] 32.4 [expr {$x + 25.0}] 33.6
}
foreach x {74.0 108.0} {
    rect m4 [expr {$x + 6.0}] 35.8 [expr {$x + 25.0}] 37.0
    rect m3 [expr {$x + 6.0}] 32.8 [expr {$x + 25.0}] 36.6
}
rect m3 105.8 10.0 108.1 25.0
rect m3 139.8 10.0 142.1 25.0

# vcas up to M2 on metal4
rect m4 108.45 66.4 110.55 [expr {$ym2 + 5.6}]
via3 108.5 [expr {$ym2 + 1.0}] 110.5 [expr {$ym2 + 5.5}]

# vdd_lna bus
rect m4 36.6 101.5 172.0 105.5

# Substrate ring

set r0 0.515
set r1 0.685
tap_strip $r0 $r0 [expr {$width - $r0}] $r1
tap_strip $r0 [expr {$height - $r1}] [expr {$width - $r0}] [expr {$height - $r0}]
tap_strip $r0 $r0 $r1 [expr {$height - $r0}]
tap_strip [expr {$width - $r1}] $r0 [expr {$width - $r0}] [expr {$height - $r0}]
rect m1 0.1 0.1 [expr {$width - 0.1}] 1.1
rect m1 0.1 [expr {$height - 1.1}] [expr {$width - 0.1}] [expr {$height - 0.1}]
rect m1 0.1 0.1 1.1 [expr {$height - 0.1}]
rect m1 [expr {$width - 1.1}] 0.1 [expr {$width - 0.1}] [expr {$height - 0.1}]

# vss bus down to the ring, and C6's bottom plates down to its south side
via2 [expr {$width - 0.95}] 63.8 [expr {$width - 0.25}] 66.2
via1 [expr {$width - 0.95}] 63.8 [expr {$width - 0.25}] 66.2
foreach x {74.0 108.0 142.0} {
    rect m3 [expr {$x + 2.0}] 0.3 [expr {$x + 28.0}] 2.6
    via2 [expr {$x + 2.1}] 0.4 [expr {$x + 27.9}] 0.85
    via1 [expr {$x + 2.1}] 0.4 [expr {$x + 27.9}] 0.85
}

# Ports

port_label in m4 0.0 33.5 1.5 35.9
port_label out m2 [expr {$width - 1.0}] [expr {$yp + $pout0 - 0.03}] $width [expr {$yp + $pout1 + 0.03}]
port_label vcas m4 80.0 0.0 84.0 3.0
port_label ibp m2 70.0 0.0 71.5 1.0
port_label vdd_lna m4 120.0 105.5 124.0 $height
port_label vss m1 10.0 0.1 20.0 1.1

# probed inner nets
net_label gate m3 89.55 [expr {$ym1 + 2.0}] 91.45 [expr {$ym1 + 4.0}]
net_label drain1 m3 [expr {$xm1 + 1.0}] [expr {$ym1 + 3.3}] [expr {$xm1 + 3.0}] [expr {$ym1 + 5.4}]

select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc listall count total]"

save lna_core
gds write lna_core.gds
quit -noprompt
