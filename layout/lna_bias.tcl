# lna_bias layout, in um

load lna_bias -force
snap internal
drc off

# Helpers

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contacts are painted last, because metal painted over a contact in Magic can cut it
set contacts {}

proc contact {layer x1 y1 x2 y2} {
    lappend ::contacts [list $layer $x1 $y1 $x2 $y2]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    contact via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via1 and via2 stacked, met1 to met3
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Horizontal and vertical wires by centre line
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Substrate and well taps: diffusion, contact row, li, mcon row, met1
proc tap {kind x1 y1 x2 y2} {
    set inset 0.25
    if {$kind eq "n"} {
        set diff ntap
        set cont ntapc
    } else {
        set diff ptap
        set cont ptapc
    }
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    contact $cont [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    contact mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Kit device with its origin at (x, y). dx and dy are the offsets from the
# box corner to the generated cell's origin, read once from the GDS.
proc device {type name x y dx dy params {rotate 0}} {
    if {$rotate} {
        box [expr {$x - $dy}]um [expr {$y - $dx}]um [expr {$x - $dy}]um [expr {$y - $dx}]um
    } else {
        box [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x - $dx}]um [expr {$y - $dy}]um
    }
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params guard 0
    if {$rotate} {
        rotate 90
    }
}

# Outline

set width 102.7
set height 93.0
set ring 1.2

tap p 0 0 $width $ring
tap p 0 [expr {$height - $ring}] $width $height
tap p 0 0 $ring $height
tap p [expr {$width - $ring}] 0 $width $height

# vss spine on the east of the arrays, and a tap row under the NMOS array
tap p 40.8 51.0 41.6 [expr {$height - $ring}]
tap p 0 51.0 40.8 51.8

# latch-up: a tap row under M17 and M18, which sit more than 15 um from the spine
tap p 41.6 52.0 80.0 52.8

# NMOS array: M1, its K units and the ibp sink in one common-centroid row

set nmos_y 58.0
set nmos_units {dummy M14A M2A M14B M2B M1 M2C M14C M2D M14D dummy}
set nmos_bus {vss 54.0 ns 56.0 ng 58.0 pg 60.0 ibp 62.0}
array set nmos_nets {
    dummy {vss vss vss}
    M14A {vss ibp vss} M14B {vss ibp vss} M14C {vss ibp vss} M14D {vss ibp vss}
    M2A {ns pg ns} M2B {ns pg ns} M2C {ns pg ns} M2D {ns pg ns}
    M1 {vss ng vss}
}

# buses
hwire m2 0.6 71.3 54.0 0.5
hwire m2 2.9 55.6 56.0 0.5
hwire m2 2.9 60.3 58.0 0.5
hwire m2 2.9 65.3 60.0 0.5
hwire m2 2.9 40.0 62.0 0.5
via1 0.6 54.0
via1 41.2 54.0

set index 0
foreach unit $nmos_units {
    set x [expr {4.5 + 3.4 * $index}]
    if {$unit eq "dummy"} {
        set name [format "MDN%d" $index]
    } else {
        set name $unit
    }
    device nfet_01v8 $name $x $nmos_y 1.435 5.44 {w 10 l 1 nf 2}
    foreach dx {-1.29 0 1.29} net $nmos_nets($unit) {
        set bus_y [dict get $nmos_bus $net]
        via1 [expr {$x + $dx}] $bus_y
    }
    if {$unit eq "dummy"} {
        # gates, sources and drain all on vss
        rect m1 [expr {$x - 1.405}] [expr {$nmos_y + 4.6}] [expr {$x + 1.405}] [expr {$nmos_y + 5.39}]
        rect m1 [expr {$x - 1.405}] [expr {$nmos_y - 5.39}] [expr {$x + 1.405}] [expr {$nmos_y - 4.6}]
    }
    if {$unit eq "M1"} {
        # diode: drain stripe to both gate bars
        rect m1 [expr {$x - 0.115}] [expr {$nmos_y + 4.9}] [expr {$x + 0.115}] [expr {$nmos_y + 5.3}]
        rect m1 [expr {$x - 0.115}] [expr {$nmos_y - 5.3}] [expr {$x + 0.115}] [expr {$nmos_y - 4.9}]
    }
    incr index
}

# gate bars over units 1 to 9
rect m1 [expr {4.5 + 3.4 - 1.125}] [expr {$nmos_y + 5.16}] [expr {4.5 + 3.4 * 9 + 1.125}] [expr {$nmos_y + 5.39}]
rect m1 [expr {4.5 + 3.4 - 1.125}] [expr {$nmos_y - 5.39}] [expr {4.5 + 3.4 * 9 + 1.125}] [expr {$nmos_y - 5.16}]

# PMOS array: mirror and its copies, interdigitated in one n-well

set pmos_y 77.0
set pmos_units {dummy M5 M10 M3 M4 M8 M12 M6 dummy}
set pmos_bus {vdd 68.6 pg 71.4 ng 74.2 vbn 77.0 vdn 79.8 vcas 82.6 vbb 85.4}
array set pmos_nets {
    dummy vdd M5 vbn M10 vcas M3 ng M4 pg M8 vdn M12 vbb M6 vbn
}

rect nwell 4.6 64.4 38.4 89.6
tap n 5.0 64.8 38.0 65.6
tap n 5.0 88.4 38.0 89.2
tap n 5.0 64.8 5.8 89.2
tap n 37.2 64.8 38.0 89.2

hwire m2 4.5 66.2 68.6 0.6
hwire m2 6.0 37.0 71.4 0.6
hwire m2 6.0 37.0 74.2 0.6
hwire m2 6.0 44.9 77.0 0.6
hwire m2 6.0 48.7 79.8 0.6
hwire m2 6.0 74.5 82.6 0.6
hwire m2 6.0 59.8 85.4 0.6
via1 5.4 68.6
via1 37.6 68.6

set index 0
foreach unit $pmos_units {
    set x [expr {7.9 + 3.4 * $index}]
    if {$unit eq "dummy"} {
        set name [format "MDP%d" $index]
    } else {
        set name $unit
    }
    device pfet_01v8 $name $x $pmos_y 1.615 10.5 {w 20 l 1 nf 2}
    via1 [expr {$x - 1.29}] 68.6
    via1 [expr {$x + 1.29}] 68.6
    via1 $x [dict get $pmos_bus $pmos_nets($unit)]
    if {$unit eq "dummy"} {
        rect m1 [expr {$x - 1.405}] [expr {$pmos_y + 9.6}] [expr {$x + 1.405}] [expr {$pmos_y + 10.435}]
        rect m1 [expr {$x - 1.405}] [expr {$pmos_y - 10.435}] [expr {$x + 1.405}] [expr {$pmos_y - 9.6}]
    }
    if {$unit eq "M4"} {
        rect m1 [expr {$x - 0.115}] [expr {$pmos_y + 9.9}] [expr {$x + 0.115}] [expr {$pmos_y + 10.3}]
        rect m1 [expr {$x - 0.115}] [expr {$pmos_y - 10.3}] [expr {$x + 0.115}] [expr {$pmos_y - 9.9}]
    }
    incr index
}

rect m1 [expr {7.9 + 3.4 - 1.125}] [expr {$pmos_y + 10.205}] [expr {7.9 + 3.4 * 7 + 1.125}] [expr {$pmos_y + 10.435}]
rect m1 [expr {7.9 + 3.4 - 1.125}] [expr {$pmos_y - 10.435}] [expr {7.9 + 3.4 * 7 + 1.125}] [expr {$pmos_y - 10.205}]

# met3 trunks

vwire m3 9.6 68.4 $height 0.6
via2 9.6 68.6
vwire m3 13.0 76.8 $height 0.6
via2 13.0 77.0
vwire m3 16.4 79.6 $height 0.6
via2 16.4 79.8
vwire m3 19.8 61.8 $height 0.6
via2 19.8 62.0
vwire m3 23.2 59.8 71.6 0.6
via2 23.2 60.0
via2 23.2 71.4
vwire m3 26.6 57.8 74.4 0.6
via2 26.6 58.0
via2 26.6 74.2
vwire m3 30.0 48.7 $height 0.6
via2 30.0 82.6
vwire m3 33.4 50.1 $height 0.6
via2 33.4 85.4

# C1 on vcas, C2 on vbb, four units each. The generator puts an array's
# origin 0.6 um below and left of the box corner.

foreach {name x} {C1 25.96 C2 76.38} {
    box [expr {$x + 0.6}]um 25.1um [expr {$x + 0.6}]um 25.1um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22 l 21.9 nx 2 ny 2
    # top plates of the two columns
    rect m4 [expr {$x - 13.52}] 47.9 [expr {$x - 13.0}] 49.4
    rect m4 [expr {$x + 11.54}] 47.9 [expr {$x + 12.06}] 49.4
    rect m4 [expr {$x - 13.52}] 48.6 [expr {$x + 12.06}] 49.4
}

# bottom plates to the south ring through a met3 strip
rect m3 1.5 0.2 100.84 1.8
for {set x 3.0} {$x < 100.0} {set x [expr {$x + 4.0}]} {
    via12 $x 0.6
}

# vcas and vbb trunks down to the top plates
via3 30.0 49.0
via3 33.4 50.4
rect m4 33.15 50.0 63.38 50.8
rect m4 62.86 49.0 63.38 50.8

# East side, lower

# R1, ns to vss
device res_high_po_1p41 R1 49.8 56.0 0.705 6.605 {l 9.05} 1
rect m1 41.6 55.6 43.6 56.4
via1 55.3 56.0

# M17: gate on ng, drain on su
device nfet_01v8 M17 60.0 55.88 0.54 2.285 {w 4 l 0.5 nf 1 botc 0}
via1 60.0 58.0
via1 59.605 54.0
via12 60.395 56.5

# M18: gate on su, drain on pg
device nfet_01v8 M18 64.0 58.5 0.79 0.785 {w 1 l 1 nf 1 botc 0}
rect m1 64.53 57.9 65.2 58.3
rect m1 64.9 57.9 65.2 60.13
via1 65.05 60.0
rect m1 63.24 53.87 63.47 58.0
via1 63.355 54.0
via12 64.0 59.12

# su on met3
vwire m3 60.395 56.3 59.32 0.4
hwire m3 60.195 66.055 59.12 0.4
vwire m3 65.855 58.92 66.62 0.4

# start-up pair in its own n-well, M15 gate on pd, M16 gate on vss
rect nwell 63.2 65.4 77.2 69.4
tap n 63.5 66.0 64.3 68.6
via1 63.9 68.6
device pfet_01v8 M15 71.0 68.0 5.47 0.53 {w 0.42 l 10 nf 1 topc 0}
device pfet_01v8 M16 71.0 66.6 5.47 0.7 {w 0.42 l 10 nf 1 botc 0}
rect m1 66.2 66.835 75.8 67.065
rect m1 66.2 67.535 75.8 67.765
via12 71.0 66.95
vwire m3 71.0 53.8 67.15 0.4
via2 71.0 54.0
# sp: M15 drain to M16 source, round the east end of the gate bars
rect m1 76.03 67.97 76.9 68.39
rect m1 76.03 66.21 76.9 66.63
rect m1 76.6 66.21 76.9 68.39
rect m1 65.74 67.97 65.97 68.73
via1 65.855 68.6
via12 65.855 66.42

# Power-down switches

# M19, pg to vdd, in a tongue of the start-up well so that its tap serves both
rect nwell 63.2 62.4 65.2 65.6
device pfet_01v8 M19 64.105 63.4 0.72 0.905 {w 1 l 0.5 nf 1 topc 0} 1
rect m1 63.9 63.68 64.3 66.1
rect m1 63.94 60.0 64.26 63.12
via1 64.1 60.0
hwire m1 62.0 63.4 63.4 0.26
via12 62.0 63.4
vwire m3 62.0 63.2 $height 0.6

# M21 on su and M20 on ng, sources straight down to the tap row
device nfet_01v8 M21 67.2 55.8 0.54 0.785 {w 1 l 0.5 nf 1 botc 0}
device nfet_01v8 M20 69.4 55.8 0.54 0.785 {w 1 l 0.5 nf 1 botc 0}
rect m1 67.48 52.4 67.71 55.3
rect m1 68.89 52.4 69.12 55.3
via12 66.805 55.645
hwire m3 65.655 67.005 55.645 0.4
vwire m3 65.855 55.445 59.12 0.4
via1 69.795 55.645
vwire m2 69.795 55.645 58.0 0.32
hwire m2 60.0 69.955 58.0 0.5

# pd: both switch gates and M15
rect m1 66.97 56.305 69.63 56.535
via12 68.3 56.42
via12 68.3 67.65
vwire m3 68.3 56.22 $height 0.6

# East side, upper

hwire m2 40.9 47.9 76.0 0.5
via1 41.2 76.0

# M7, buffer-sink diode on vbn
device nfet_01v8 M7 44.0 78.0 0.79 2.785 {w 5 l 1 nf 1 topc 0}
via1 43.355 76.0
via1 44.645 77.0
rect m1 44.3 75.265 44.76 75.8

# M9, detector-sink diode on vdn
device nfet_01v8 M9 48.0 78.0 0.54 2.785 {w 5 l 0.5 nf 1 topc 0}
via1 47.605 76.0
via1 48.395 79.8
rect m1 48.05 75.265 48.51 75.8

# R2, cs to vss
device res_high_po_0p69 R2 57.0 84.0 0.345 14.68 {l 25.2} 1
rect m1 41.6 83.7 42.6 84.3

# M11, cascode-gate replica: source on R2, gate and drain on vcas
device nfet_01v8 M11 74.0 84.0 0.365 0.835 {w 1.1 l 0.15 nf 1 topc 0}
rect m1 71.5 83.75 73.895 84.25
rect m1 74.105 82.47 74.335 83.605
via1 74.22 82.6

# R3, vbb to bd
device res_high_po_0p69 R3 79.0 87.0 0.345 20.555 {l 36.95} 1
via1 59.5 85.4
rect m1 59.35 85.27 59.65 86.8

# M13, follower-gate replica diode on bd
device nfet_01v8 M13 98.5 84.0 0.365 1.285 {w 2 l 0.15 nf 1 topc 0}
rect m1 98.605 82.765 98.835 86.8
via1 98.28 84.0
hwire m2 98.12 102.1 84.0 0.26
via1 101.94 84.0

# Contacts

foreach item $contacts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Ports in the schematic's order, and the probed start-up node

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

pin vdd m3 9.3 92.4 9.9 93.0 1
pin vss m1 50.0 92.0 51.0 93.0 2
pin vcas m3 29.7 92.4 30.3 93.0 3
pin vbb m3 33.1 92.4 33.7 93.0 4
pin vbn m3 12.7 92.4 13.3 93.0 5
pin vdn m3 16.1 92.4 16.7 93.0 6
pin ibp m3 19.5 92.4 20.1 93.0 7
pin pd m3 68.0 92.4 68.6 93.0 8
pin pd_n m3 61.7 92.4 62.3 93.0 9

box 65.655um 62.0um 66.055um 62.4um
label su c m3

# Check and write

select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc listall count total]"
save lna_bias
gds write lna_bias.gds
quit -noprompt
