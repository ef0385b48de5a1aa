# lna_detector layout: one row of kit devices between two routing channels

drc off
snap internal
units microns
box 0 0 0 0
load lna_detector -force

# Sizes. w is a device's whole width as in the schematic, drawn as nf fingers
# of w/nf; copies are a mirror's outputs. Every position below follows from these.
set tap_cap {w 2.8 l 2.8}
set filter_cap {w 2.8 l 2.8}
set tap_switch {w 3 l 0.15 nf 1}
set tap_ground {w 1 l 0.15 nf 1}
set squarer {w 2 l 0.25 nf 1}
set pmirror1 {w 20 l 0.5 nf 2 copies 3}
set pmirror2 {w 20 l 0.5 nf 2 copies 1}
set nmirror {w 20 l 1 nf 2 copies 3}
set gate_bias_n {w 5 l 0.25 nf 1}
set gate_bias_p {w 10 l 0.5 nf 1}
set reference_p {w 10 l 0.5 nf 1}
set reference_n {w 5 l 0.5 nf 1}
set enable_n {w 2 l 0.15 nf 1}
set pullup_p {w 1 l 0.15 nf 1}
set standing_p {w 7.2 l 0.5 nf 1}
set follower {w 50 l 0.35 nf 5}
set follower_source {w 10 l 0.5 nf 1 copies 8}

# poly resistors as snakes of an odd number of segments. Magic extracts
# segments * (l + 0.13) - 4.29 um for segments of length l, which the
# isolator's R1 shows too.
set bias_res {l 54 segments 5}
set load_res {l 21.5 segments 5}

# Floor plan
set gap 1.5
set row_base 0.0
set track 0.9

# Drawing helpers, coordinates in um on the 5 nm grid

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    set corners {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box {*}$corners
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Generated cell centred on (x, y); the kit's cells are centred on their origin
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Pins: a metal2 line from (x, y) to the channel above or below, where the
# net's bus on metal3 picks it up. Buses are drawn once every pin is known.
set pins {}

proc pin {net x y side} {
    lappend ::pins [list $net $x $y $side]
}

proc pin_via {net x y side} {
    via1 $x $y
    pin $net $x $y $side
}

# MOSFET geometry from the generator: stripe pitch, gate pad row, guard ring row
proc pitch {l nf} {
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} {
        set pitch 0.48
    }
    return $pitch
}

proc pad_offset {type} {
    if {[string match pfet* $type]} {return 0.32}
    return 0.275
}

# with no bottom gate pads the generated cell reaches this far below its
# diffusion, and its centre sits this far above the diffusion's centre
proc foot {type} {
    if {[string match pfet* $type]} {return 0.74}
    return 0.685
}

proc lift {type} {
    if {[string match pfet* $type]} {return 0.18}
    return 0.155
}

# A row of MOSFETs in one generated cell, every finger on one gate net. devices
# is a list of drain nets, one a device, each nf fingers wide; neighbouring
# devices share a source stripe, or a drain stripe where their drains are one
# net. Gates leave upwards from a bar over the top pads, bodies downwards from
# the guard ring. Options: diode (the first device), base (the row's foot),
# source and drain (above, below, or the height of a local bus), body (0 leaves
# the ring to the substrate).
proc mos_row {name type x w l nf gate source devices body {options {}}} {
    set options [dict merge {diode 0 base "" source below drain "" body 1} $options]
    set base [dict get $options base]
    if {$base eq ""} {set base $::row_base}
    set source_side [dict get $options source]
    set drain_side [dict get $options drain]
    if {$drain_side eq ""} {
        if {$source_side eq "above"} {set drain_side below} else {set drain_side above}
    }

    set count [expr {$nf * [llength $devices]}]
    set pitch [pitch $l $nf]
    if {$count > 1 && $l < 0.33} {
        error "$name: short fingers put every other gate pad at the bottom"
    }
    # metal1 only on the 40 % of each stripe that meets its via, so neighbouring
    # stripes face each other on local interconnect alone; the generator's
    # source stripes are the even ones
    set up {}
    foreach side [list $source_side $drain_side] {
        lappend up [expr {$side eq "above" || ([string is double $side] && $side > $base + $w / 2.0)}]
    }
    if {$nf % 2 == 1} {set up [lreverse $up]}
    lassign [lmap value $up {if {$value} {string cat +40} else {string cat -40}}] even odd
    set size [place $name sky130_fd_pr__$type 0 0 w $w l $l nf $count \
                  guard 1 botc 0 viagb 100 viasrc $even viadrn $odd]
    set width [lindex $size 0]
    set xc [expr {$x + $width / 2.0}]
    set yc [expr {$base + [foot $type] + $w / 2.0}]
    select cell $name
    move to [expr {$xc - $width / 2.0}]um [expr {$yc + [lift $type] - [lindex $size 1] / 2.0}]um
    select clear

    # stripes: sources where the parity of nf puts them, drains between
    set xfirst [expr {$xc - $count * $pitch / 2.0}]
    for {set k 0} {$k <= $count} {incr k} {
        set xs [expr {$xfirst + $k * $pitch}]
        if {($k + $nf) % 2 == 0} {
            set net $source
            set side $source_side
        } else {
            set finger [expr {$k > 0 ? $k - 1 : 0}]
            set net [lindex $devices [expr {$finger / $nf}]]
            set side $drain_side
        }
        if {$side eq "above" || ([string is double $side] && $side > $yc)} {
            set yv [expr {$yc + $w / 2.0 - 0.215}]
        } else {
            set yv [expr {$yc - $w / 2.0 + 0.215}]
        }
        pin_via $net $xs $yv $side
    }

    # gate bar over the top pads, out to the west
    set ypad [expr {$yc + $w / 2.0 + [pad_offset $type]}]
    set xgate [expr {$xfirst - 0.6}]
    set xlast [expr {$xfirst + ($count - 0.5) * $pitch}]
    rect m1 [expr {$xgate - 0.16}] [expr {$ypad - 0.115}] [expr {$xlast + 0.15}] [expr {$ypad + 0.115}]
    pin_via $gate $xgate $ypad above
    if {[dict get $options diode]} {
        set xdrain [expr {$xfirst + ($nf % 2 == 0 ? $pitch : 0)}]
        rect m1 [expr {$xdrain - 0.115}] [expr {$yc + $w / 2.0 - 0.3}] \
            [expr {$xdrain + 0.115}] $ypad
    }

    # guard ring, south side
    if {[dict get $options body]} {
        pin_via $body $xgate [expr {$yc - $w / 2.0 - 0.475}] below
    }
    return [expr {$x + $width}]
}

# Squarer M1 and dummy M2 in one cell of four fingers: an end dummy, M1, M2,
# an end dummy. Stripes from the west: vss, d1, vss, d2, vss. The end dummies'
# gates tie to their outer stripes.
proc squarer {x w l nf g_side} {
    if {$nf != 1} {
        error "squarer: the row holds one finger of M1 and one of M2"
    }
    set pitch [pitch $l 4]
    set size [place squarer sky130_fd_pr__nfet_01v8_lvt 0 0 w $w l $l nf 4 \
                  guard 1 viagl 100]
    set width [lindex $size 0]
    set xc [expr {$x + $width / 2.0}]
    set yc [expr {$::row_base + $w / 2.0 + 0.995}]
    select cell squarer
    move to [expr {$xc - $width / 2.0}]um [expr {$yc - [lindex $size 1] / 2.0}]um
    select clear
    set xs [expr {$xc - 2 * $pitch}]
    set ypad [expr {$w / 2.0 + 0.275}]
    set ring [expr {$w / 2.0 + 0.785}]
    set half [expr {max($l - 0.04, 0.29) / 2.0}]

    # vss stripes from the middle, drains from their top ends
    foreach k {0 2 4} {
        pin_via vss [expr {$xs + $k * $pitch}] $yc below
    }
    pin_via d1 [expr {$xs + $pitch}] [expr {$yc + $w / 2.0 - 0.215}] above
    pin_via d2 [expr {$xs + 3 * $pitch}] [expr {$yc + $w / 2.0 - 0.215}] above

    # end dummies: pad to the outer stripe
    foreach {k finger sign} {0 0 -1 4 3 1} {
        set xp [expr {$xs + ($finger + 0.5) * $pitch}]
        set xo [expr {$xs + $k * $pitch}]
        set yp [expr {$yc + $sign * $ypad}]
        rect m1 [expr {$xp - $half}] [expr {$yp - 0.115}] $xo [expr {$yp + 0.115}]
        rect m1 [expr {$xo - 0.115}] [expr {$yc + $sign * ($w / 2.0 - 0.3)}] \
            [expr {$xo + 0.115}] [expr {$yp + $sign * 0.115}]
    }

    # M1 gate leaves upwards on the west, M2 gate downwards on the east
    set yout [expr {$ring + 0.6}]
    foreach {finger sign net xv side} [list 1 1 g [expr {$xs - 0.6}] $g_side 2 -1 gd [expr {$xs + 4 * $pitch + 0.6}] below] {
        set xp [expr {$xs + ($finger + 0.5) * $pitch}]
        rect m1 [expr {$xp - $half}] [expr {$yc + $sign * ($ypad - 0.115)}] \
            [expr {$xp + $half}] [expr {$yc + $sign * ($yout + 0.115)}]
        rect m1 $xp [expr {$yc + $sign * ($yout - 0.115)}] $xv [expr {$yc + $sign * ($yout + 0.115)}]
        pin_via $net $xv [expr {$yc + $sign * $yout}] $side
    }

    # guard ring, west side
    pin_via vss [expr {$xc - $width / 2.0 + 0.21}] $yc below
    return [expr {$x + $width}]
}

# res_high_po_0p35 snake standing on the row: the west end at the bottom, the
# east end at the top, each to its channel. The substrate under it is vss
# through the rings around.
proc resistor {name x spec top bottom {top_side above} {bottom_side below}} {
    set segments [dict get $spec segments]
    set l [expr {([dict get $spec l] + 4.29) / $segments - 0.13}]
    set size [place $name sky130_fd_pr__res_high_po_0p35 0 0 l $l nx $segments snake 1 guard 0]
    set width [lindex $size 0]
    set xc [expr {$x + $width / 2.0}]
    set yc [expr {$::row_base + [lindex $size 1] / 2.0}]
    select cell $name
    move to [expr {$xc - $width / 2.0}]um [expr {$yc - [lindex $size 1] / 2.0}]um
    select clear

    # end contacts: 2.16 um of poly each, at the bottom and the top of the box
    set xend [expr {($segments - 1) * 0.415}]
    set ybottom [expr {$::row_base + 1.08}]
    foreach sign {1 -1} net [list $top $bottom] side [list $top_side $bottom_side] {
        set xp [expr {$xc + $sign * $xend}]
        set yp [expr {$sign > 0 ? $ybottom + $l - 2.16 : $ybottom}]
        rect mcon [expr {$xp - 0.085}] [expr {$yp - 0.085}] [expr {$xp + 0.085}] [expr {$yp + 0.085}]
        pin_via $net $xp $yp $side
    }
    return [expr {$x + $width}]
}

# MIM capacitor centred at x and standing on base: top plate on metal4, bottom
# plate on metal3 with the generator's metal4 strip on its east side. Returns
# the top plate's centre, the strip's x and the box's top.
proc capacitor {name xc base w l} {
    set size [place $name sky130_fd_pr__cap_mim_m3_1 0 0 w $w l $l]
    set yc [expr {$base + [lindex $size 1] / 2.0}]
    select cell $name
    move to [expr {$xc - [lindex $size 0] / 2.0}]um $base
    select clear
    return [list [expr {$xc - 0.73}] $yc [expr {$xc + $w / 2.0 + 0.67}] [expr {$base + [lindex $size 1]}]]
}

# metal4 from a capacitor plate to its net's bus
set drops {}
proc drop {net x y side} {
    lappend ::drops [list $net $x $y $side]
}

proc sized {name spec type x gate source drains body {options {}}} {
    set nf [dict get $spec nf]
    mos_row $name $type $x [expr {[dict get $spec w] / double($nf)}] [dict get $spec l] $nf \
        $gate $source $drains $body $options
}

# Devices, west to east

# Taps: two identical cells, each a capacitor with its grounding switch and
# select switch straight above it, so na and nb see the same wiring. The bus
# of na or nb is drawn onto the top edge of its bottom plate, because other
# metal3 must keep 1.34 um from a MIM. A vss shield on metal4 east of each
# bottom-plate strip keeps the other tap's plate off na and nb. The switches'
# rings reach vss through the substrate.
set cap_top [expr {$row_base + [dict get $tap_cap l] + 0.4}]
set tap_bus [expr {$cap_top + 0.1}]
set switch_base [expr {$tap_bus + 0.6}]
set switch_height [expr {max([dict get $tap_switch w] / double([dict get $tap_switch nf]), \
                             [dict get $tap_ground w] / double([dict get $tap_ground nf])) + 1.68}]
set g_bus [expr {$switch_base + $switch_height + 0.6}]

set x 1.0
foreach tap {a b} ground {MHA MHB} select {MSA MSB} bottom {na nb} sel {sel_a sel_b} cap {CCA CCB} {
    set left $x
    set x [sized $ground $tap_ground nfet_01v8 $x ${sel}_n $bottom vss vss \
               [list base $switch_base source $tap_bus body 0]]
    set x [sized $select $tap_switch nfet_01v8_lvt [expr {$x + $gap}] $sel $bottom g vss \
               [list base $switch_base source $tap_bus drain $g_bus body 0]]
    lassign [capacitor $cap [expr {($left + $x) / 2.0}] $row_base \
                 [dict get $tap_cap w] [dict get $tap_cap l]] xtop ytop xstrip
    set plate($tap) [list $xtop $ytop]
    drop vss [expr {$xstrip + 0.9}] $cap_top below
    set x [expr {$x + $gap}]
}

set x [expr {[squarer $x [dict get $squarer w] [dict get $squarer l] \
                   [dict get $squarer nf] $g_bus] + $gap}]
set x [expr {[resistor RG $x $bias_res g vg $g_bus] + $gap}]
set x [expr {[resistor RD $x $bias_res vg gd] + $gap}]

# mirrors: each diode beside its copies in one cell, MPM2 first so that x
# starts at MPM1
set copies [lrepeat [dict get $pmirror2 copies] d3]
set x [expr {[sized MPM2 $pmirror2 pfet_01v8 $x d2 vdd [list d2 {*}$copies] vdd {diode 1}] + $gap}]
set copies [lrepeat [dict get $pmirror1 copies] x]
set x [expr {[sized MPM1 $pmirror1 pfet_01v8 $x d1 vdd [list d1 {*}$copies] vdd {diode 1}] + $gap}]
set copies [lrepeat [dict get $nmirror copies] x]
set x [expr {[sized MNM3 $nmirror nfet_01v8 $x d3 vss [list d3 {*}$copies] vss {diode 1}] + $gap}]
set x [expr {[sized MPO $standing_p pfet_01v8 $x pb vdd x vdd] + $gap}]

# load and readout
set x [expr {[resistor RL $x $load_res x vss] + $gap}]
set right [expr {$x + [dict get $filter_cap w] + 1.86}]
lassign [capacitor CX [expr {($x + $right) / 2.0}] $row_base \
             [dict get $filter_cap w] [dict get $filter_cap l]] xtop ytop xstrip
drop x $xtop [expr {$ytop + [dict get $filter_cap l] / 2.0 - 0.3}] above
drop vss $xstrip [expr {$ytop - [dict get $filter_cap l] / 2.0}] below
set x [expr {$right + $gap}]
set x [expr {[sized MSF $follower pfet_01v8_lvt $x x det_out vss det_out] + $gap}]
set copies [lrepeat [dict get $follower_source copies] det_out]
set x [expr {[sized MPS $follower_source pfet_01v8 $x pb vdd $copies vdd {source above}] + $gap}]

# bias and enable
set x [expr {[sized MNG $gate_bias_n nfet_01v8_lvt $x vg vss vg vss {diode 1}] + $gap}]
set x [expr {[sized MPG $gate_bias_p pfet_01v8 $x pb vdd vg vdd] + $gap}]
set x [expr {[sized MPB $reference_p pfet_01v8 $x pb vdd pb vdd {diode 1}] + $gap}]
set x [expr {[sized MPU $pullup_p pfet_01v8 $x det_en vdd pb vdd] + $gap}]
set x [expr {[sized MEN $enable_n nfet_01v8 $x det_en nb1 pb vss] + $gap}]
set x [expr {[sized MB1 $reference_n nfet_01v8 $x vdn vss nb1 vss {source above}] + $gap}]

set east $x

# Channels: one metal3 bus a net on each side of the row, and the local buses
# of the taps at their own heights
set top 0.0
foreach item [concat $pins $drops] {
    lassign $item net x y side
    set top [expr {max($top, $y)}]
    if {[string is double $side]} {
        set top [expr {max($top, $side)}]
    }
}
set top [expr {$top + 1.0}]
set bottom [expr {$row_base - 1.5}]

# x, the filter node, takes the track nearest the row with a spare one beside it
set order(above) {x spare}
set order(below) {}
set locals {}
foreach item [concat $pins $drops] {
    lassign $item net x y side
    if {[string is double $side]} {
        if {[lsearch $locals [list $net $side]] < 0} {
            lappend locals [list $net $side]
        }
    } elseif {[lsearch $order($side) $net] < 0} {
        lappend order($side) $net
    }
    lappend span($side,$net) $x
}
proc bus_y {side net} {
    if {[string is double $side]} {
        return $side
    }
    set index [lsearch $::order($side) $net]
    if {$side eq "above"} {
        return [expr {$::top + $index * $::track}]
    }
    return [expr {$::bottom - $index * $::track}]
}

# nets on both sides meet on a metal4 trunk east of the row
set trunk_x [expr {$east + 0.5}]
foreach net $order(above) {
    if {[lsearch $order(below) $net] >= 0} {
        lappend span(above,$net) $trunk_x
        lappend span(below,$net) $trunk_x
        rect m4 [expr {$trunk_x - 0.25}] [bus_y below $net] [expr {$trunk_x + 0.25}] [bus_y above $net]
        via3 $trunk_x [bus_y below $net]
        via3 $trunk_x [bus_y above $net]
        set trunk_x [expr {$trunk_x + 1.2}]
    }
}

foreach item $pins {
    lassign $item net x y side
    set yb [bus_y $side $net]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yb
    via2 $x $yb
}
foreach item $drops {
    lassign $item net x y side
    set yb [bus_y $side $net]
    rect m4 [expr {$x - 0.24}] $y [expr {$x + 0.24}] $yb
    via3 $x $yb
}
set buses {}
foreach side {above below} {
    foreach net $order($side) {
        if {$net ne "spare"} {
            lappend buses [list $net $side]
        }
    }
}
foreach item [concat $buses $locals] {
    lassign $item net side
    set xs [lsort -real $span($side,$net)]
    set yb [bus_y $side $net]
    rect m3 [expr {[lindex $xs 0] - 0.4}] [expr {$yb - 0.2}] [expr {[lindex $xs end] + 0.4}] [expr {$yb + 0.2}]
}

# Ports in the schematic's order; a and b sit on their top plates, so the tap
# wire is the plate itself
set index 1
foreach net {a b det_out det_en sel_a sel_a_n sel_b sel_b_n vdn vdd vss} {
    if {[info exists plate($net)]} {
        lassign $plate($net) xp yp
        rect m4 [expr {$xp - 0.3}] [expr {$yp - 0.3}] [expr {$xp + 0.3}] [expr {$yp + 0.3}]
        label $net c metal4
    } else {
        if {[lsearch $order(above) $net] >= 0} {set side above} else {set side below}
        set xs [lsort -real $span($side,$net)]
        set xp [lindex $xs 0]
        set yb [bus_y $side $net]
        rect m3 [expr {$xp - 0.25}] [expr {$yb - 0.2}] [expr {$xp + 0.25}] [expr {$yb + 0.2}]
        label $net c metal3
    }
    port make $index
    incr index
}

# probed by the test-mode bench
set xs [lsort -real $span($g_bus,g)]
rect m3 [expr {[lindex $xs 0] - 0.4}] [expr {$g_bus - 0.2}] [expr {[lindex $xs 0] + 0.1}] [expr {$g_bus + 0.2}]
label g c metal3

# Check and write
select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc listall count total]"
save lna_detector
gds write lna_detector.gds
quit -noprompt
