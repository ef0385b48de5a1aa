# lna_buffer layout: source follower in its isolated p-well, in um from the lower left corner

load lna_buffer -force
snap internal
drc off

# Helpers

# internal units are 5 nm
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# Contacts are painted last, because metal painted over a contact in Magic can cut it
set contacts {}

proc contact {layer x1 y1 x2 y2} {
    lappend ::contacts [list $layer $x1 $y1 $x2 $y2]
}

proc via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    contact via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    contact via2 $x1 $y1 $x2 $y2
}

proc mcon {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    contact mcon $x1 $y1 $x2 $y2
}

# kit device with the lower left of its guard ring's centre line (or a MIM's bottom plate) at x y
proc place {name x y device args} {
    box values [expr {round($x * 200)}] [expr {round($y * 200)}] \
        [expr {round($x * 200)}] [expr {round($y * 200)}]
    eval magic::gencell sky130::$device $name $args
}

# Floorplan: C_C on the west facing the core's out, R_B beside it, the sink's two rows along
# the south next to vbn, the follower above them in its deep n-well, out's spine on the east

set width 93.5
set height 36.5

set xc 3.0
set yc 3.0
set xr 37.2
set yr 3.8
set xs 41.0
set ys_low 3.0
set ys_high 9.26
set xf 56.7
set yf 20.4
set xspine 88.5

# follower stripes and fingers at w 5, l 0.15; sink stripes at w 5, l 1
proc fstripe {k} { return [expr {$::xf + 0.57 + 0.48 * $k}] }
proc ffinger {k} { return [expr {$::xf + 0.81 + 0.48 * $k}] }
proc sstripe {k} { return [expr {$::xs + 0.57 + 1.29 * $k}] }

# Devices

place c1 $xc $yc sky130_fd_pr__cap_mim_m3_1 w 30 l 30
place r1 $xr $yr sky130_fd_pr__res_high_po_0p35 l 20 guard 1
place m2a $xs $ys_high sky130_fd_pr__nfet_01v8 w 5 l 1 nf 35 guard 1 topc 0 botc 1 \
    viasrc +40 viadrn -40
place m2b $xs $ys_low sky130_fd_pr__nfet_01v8 w 5 l 1 nf 35 guard 1 topc 0 botc 1 \
    viasrc +40 viadrn -40
place m1 $xf $yf sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 56 guard 1 \
    viasrc -40 viadrn +40

# Deep n-well under the follower, with the kit's n-well ring and its n-tap ring at the edge
set dx1 [expr {$xf - 2.185}]
set dy1 [expr {$yf - 2.185}]
set dx2 [expr {$xf + 30.205}]
set dy2 [expr {$yf + 8.755}]
box values [expr {round($dx1 * 200)}] [expr {round($dy1 * 200)}] \
    [expr {round($dx2 * 200)}] [expr {round($dy2 * 200)}]
sky130::deep_nwell_draw

# vss ring of substrate contacts
foreach {x1 y1 x2 y2} [list 0 0 $width 0.8  0 [expr {$height - 0.8}] $width $height \
                           0 0 0.8 $height  [expr {$width - 0.8}] 0 $width $height] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.2 0.2 [expr {$width - 0.2}] 0.6 \
                           0.2 [expr {$height - 0.6}] [expr {$width - 0.2}] [expr {$height - 0.2}] \
                           0.2 0.2 0.6 [expr {$height - 0.2}] \
                           [expr {$width - 0.6}] 0.2 [expr {$width - 0.2}] [expr {$height - 0.2}]] {
    contact psc $x1 $y1 $x2 $y2
    contact mcon $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0 0 $width 2.0  0 [expr {$height - 2.0}] $width $height \
                           0 0 2.0 $height  [expr {$width - 2.0}] 0 $width $height] {
    rect m1 $x1 $y1 $x2 $y2
}

# Sink rows: even stripes (drains) to out at the top, odd (sources) to vss at the bottom,
# gate pads along the bottom joined on metal1 and taken west to the vbn line
foreach y0 [list $ys_low $ys_high] {
    for {set k 0} {$k <= 35} {incr k} {
        set x [sstripe $k]
        if {$k % 2 == 0} {
            via1 [expr {$x - 0.13}] [expr {$y0 + 3.7}] [expr {$x + 0.13}] [expr {$y0 + 5.6}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$y0 + 0.94}] [expr {$x + 0.13}] [expr {$y0 + 2.87}]
        }
    }
    rect m2 [expr {$xs + 0.4}] [expr {$y0 + 3.67}] [expr {$xspine + 2.0}] [expr {$y0 + 5.63}]
    via2 [expr {$xspine + 0.2}] [expr {$y0 + 3.75}] [expr {$xspine + 1.8}] [expr {$y0 + 5.55}]
    rect m2 [expr {[sstripe 1] - 0.16}] [expr {$y0 + 0.91}] [expr {$width - 0.7}] [expr {$y0 + 2.9}]
    via1 [expr {$width - 1.7}] [expr {$y0 + 0.94}] [expr {$width - 0.9}] [expr {$y0 + 2.87}]
    rect m1 [expr {$xs - 1.0}] [expr {$y0 + 0.395}] [expr {$xs + 45.555}] [expr {$y0 + 0.625}]
    via1 [expr {$xs - 1.0}] [expr {$y0 + 0.38}] [expr {$xs - 0.74}] [expr {$y0 + 0.64}]
}

# vbn line to the south edge
rect m2 [expr {$xs - 1.1}] 0.2 [expr {$xs - 0.64}] [expr {$ys_high + 0.7}]

# Follower: even stripes (sources) to out at the bottom, odd (drains) to vdd_lna at the top
for {set k 0} {$k <= 56} {incr k} {
    set x [fstripe $k]
    if {$k % 2 == 0} {
        via1 [expr {$x - 0.13}] [expr {$yf + 0.94}] [expr {$x + 0.13}] [expr {$yf + 2.87}]
    } else {
        via1 [expr {$x - 0.13}] [expr {$yf + 3.7}] [expr {$x + 0.13}] [expr {$yf + 5.63}]
    }
}

# body: the p-well's guard ring on its east side to the source strap
mcon [expr {$xf + 27.935}] [expr {$yf + 0.9}] [expr {$xf + 28.105}] [expr {$yf + 2.9}]
via1 [expr {$xf + 27.89}] [expr {$yf + 0.94}] [expr {$xf + 28.15}] [expr {$yf + 2.87}]

# out: source strap east to the spine, spine down to the sink rows, port on the east edge
rect m2 [expr {$xf + 0.3}] [expr {$yf + 0.9}] [expr {$xspine + 2.0}] [expr {$yf + 2.9}]
via2 [expr {$xspine + 0.2}] [expr {$yf + 1.0}] [expr {$xspine + 1.8}] [expr {$yf + 2.8}]
rect m3 $xspine [expr {$ys_low + 3.67}] [expr {$xspine + 2.0}] [expr {$yf + 2.9}]
rect m3 $xspine 16.4 [expr {$width - 0.1}] 17.6

# gate: both pad rows joined west of the fingers, then a metal2 bus to R_B and C_C
rect m1 [expr {$xf - 0.86}] [expr {$yf + 0.395}] [expr {[ffinger 54] + 0.165}] [expr {$yf + 0.625}]
rect m1 [expr {$xf - 0.86}] [expr {$yf + 5.945}] [expr {[ffinger 55] + 0.165}] [expr {$yf + 6.175}]
via1 [expr {$xf - 0.83}] [expr {$yf + 0.38}] [expr {$xf - 0.57}] [expr {$yf + 0.64}]
via1 [expr {$xf - 0.83}] [expr {$yf + 5.93}] [expr {$xf - 0.57}] [expr {$yf + 6.19}]
rect m2 [expr {$xf - 0.86}] [expr {$yf + 0.35}] [expr {$xf - 0.54}] [expr {$yf + 6.22}]
rect m2 [expr {$xc + 30.85}] 24.0 [expr {$xf - 0.54}] 25.0
via2 [expr {$xc + 30.95}] 24.1 [expr {$xc + 31.75}] 24.9
rect m2 [expr {$xr + 0.55}] 24.0 [expr {$xr + 0.93}] 28.5
via1 [expr {$xr + 0.61}] 26.7 [expr {$xr + 0.87}] 28.4

# vbb: R_B's lower end to the south edge
via1 [expr {$xr + 0.61}] 4.5 [expr {$xr + 0.87}] 6.4
rect m2 [expr {$xr + 0.54}] 0.2 [expr {$xr + 0.94}] 6.45

# vdd_lna: drain strap and the n-well ring's north side up to a metal3 plate and the north edge
rect m2 [expr {$xf + 0.8}] [expr {$yf + 3.67}] [expr {$xf + 27.2}] [expr {$yf + 5.66}]
via2 [expr {$xf + 1.0}] [expr {$yf + 3.8}] [expr {$xf + 27.0}] [expr {$yf + 5.5}]
set yring [expr {$dy2 + 0.03}]
mcon [expr {$xf + 0.5}] [expr {$yring - 0.085}] [expr {$xf + 27.5}] [expr {$yring + 0.085}]
rect m1 [expr {$xf + 0.44}] [expr {$yring - 0.145}] [expr {$xf + 27.56}] [expr {$yring + 1.0}]
via1 [expr {$xf + 0.5}] [expr {$yring + 0.4}] [expr {$xf + 27.5}] [expr {$yring + 0.7}]
via2 [expr {$xf + 0.5}] [expr {$yring + 0.9}] [expr {$xf + 27.5}] [expr {$yring + 1.3}]
rect m2 [expr {$xf + 0.44}] [expr {$yring + 0.3}] [expr {$xf + 27.56}] [expr {$yring + 1.4}]
rect m3 [expr {$xf + 0.5}] [expr {$yf + 3.6}] [expr {$xf + 27.5}] [expr {$height - 0.2}]

# Contacts

foreach item $contacts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Ports in the schematic's order

proc pin {name layer x1 y1 x2 y2 index} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
    port make $index
}

pin in m4 4.0 16.0 6.0 20.0 1
pin out m3 91.5 16.4 93.4 17.6 2
pin vbb m2 [expr {$xr + 0.54}] 0.2 [expr {$xr + 0.94}] 1.2 3
pin vbn m2 [expr {$xs - 1.1}] 0.2 [expr {$xs - 0.64}] 1.2 4
pin vdd_lna m3 65.0 35.0 75.0 36.3 5
pin vss m1 10.0 0.2 20.0 1.8 6

# Check and write

select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc listall count total]"
save lna_buffer
gds write lna_buffer.gds
quit -noprompt
