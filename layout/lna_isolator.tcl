# lna_isolator: native follower with its gate filter and the vdd_lna decoupling
load lna_isolator
snap internal
units microns

# coordinates in um, rounded to the 5 nm grid
proc rect {layer args} {
    set corners {}
    foreach value $args {
        lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box {*}$corners
    paint $layer
}

# place a generated cell with its origin at x y (every generated cell here is centred on its origin)
proc place {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# floorplan: caps in two rows at the south, the native above the vdd_lna caps, R1 above the gate cap,
# the power-down switches east of R1 (M2 by its top end, M3 over the gate strip)
set column 33.06
set col0 20.0
set row_low 22.0
set xn 201.83
set yn 77.0
set length 0.6
set finger [expr {$length + 0.29}]
set half [expr {100 * $finger}]
set xr 50.0
set yr 79.0
set width 304.6
set height 100.1
set xm2 59.5
set ym2 83.5
set xm3 57.5
set ym3 74.0

# devices
place c1 [expr {$col0 + $column}] [expr {$row_low + 15.8}] \
    sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 3 ny 2
place c2a [expr {$col0 + 5 * $column}] [expr {$row_low + 15.8}] \
    sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 5 ny 2
place c2b [expr {$col0 + 8 * $column}] [expr {$row_low + 31.6}] \
    sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1
place m1 $xn $yn sky130_fd_pr__nfet_03v3_nvt \
    w 10 l $length nf 200 guard 1 topc 0 botc 1
place r1 $xr $yr sky130_fd_pr__res_high_po_0p35 \
    l 10.26 nx 11 snake 1 guard 1
place m2 $xm2 $ym2 sky130_fd_pr__pfet_01v8 w 2 l 0.5 nf 1 topc 1 botc 0
place m3 $xm3 $ym3 sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 topc 1 botc 0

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
    rect psc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0 0 $width 2.0  0 [expr {$height - 2.0}] $width $height \
                           0 0 2.0 $height  [expr {$width - 2.0}] 0 $width $height] {
    rect m1 $x1 $y1 $x2 $y2
}

# cap bottom plates: generator strips joined on met4 at the south, then down to the ring
set xleft [expr {$col0 - 15.93}]
set xright [expr {$col0 + 8 * $column + 15.93}]
rect m4 $xleft 3.0 $xright 5.8
for {set col 0} {$col < 8} {incr col} {
    set xs [expr {$col0 + $col * $column + 15.41}]
    rect m4 $xs 5.7 [expr {$xs + 0.52}] 6.3
}
set xs [expr {$col0 + 8 * $column + 15.43}]
rect m4 $xs 5.7 [expr {$xs + 0.48}] 38.6
rect m3 $xleft 2.6 $xright 5.6
rect m2 $xleft 1.0 $xright 4.1
rect via3 [expr {$xleft + 0.5}] 4.3 [expr {$xright - 0.5}] 5.4
rect via2 [expr {$xleft + 0.5}] 2.8 [expr {$xright - 0.5}] 3.9
rect via1 [expr {$xleft + 0.5}] 1.1 [expr {$xright - 0.5}] 1.8

# cap top plates: gate bus over C1, vdd_lna bus over C2
set xsplit [expr {$col0 + 2 * $column + 15.93}]
rect m4 $xleft 69.85 $xsplit 72.0
rect m4 [expr {$xsplit + 1.2}] 69.85 $xright 72.0
for {set col 0} {$col < 9} {incr col} {
    set xs [expr {$col0 + $col * $column - 0.99}]
    rect m4 $xs 68.2 [expr {$xs + 0.52}] 70.0
}

# vdd_lna: met3 from the native's source strap down to the C2 bus
rect m3 [expr {$xsplit + 1.2}] 70.0 $xright 76.5
rect via3 [expr {$xsplit + 1.6}] 70.1 [expr {$xright - 0.4}] 71.8

# native straps: sources (even stripes) to vdd_lna below the centre, drains to vdd above
set sx1 [expr {$xn - $half - 0.27}]
set sx2 [expr {$xn + $half + 0.27}]
rect m2 $sx1 [expr {$yn - 4.7}] $sx2 [expr {$yn - 0.5}]
rect m2 $sx1 [expr {$yn + 0.5}] $sx2 [expr {$yn + 4.9}]
for {set k -100} {$k <= 100} {incr k} {
    set x [expr {$xn + $finger * $k}]
    if {$k % 2 == 0} {
        set y1 [expr {$yn - 2.6}]
    } else {
        set y1 [expr {$yn + 0.6}]
    }
    rect m1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y1 + 2.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 2.0}]
}
rect via2 [expr {$sx1 + 0.2}] [expr {$yn - 4.6}] [expr {$sx2 - 0.2}] [expr {$yn - 3.0}]

# vdd: one met3 sheet over the drain strap, R1 and the north edge
rect m3 $xleft [expr {$yn + 0.5}] $xright $height
rect via2 [expr {$sx1 + 0.2}] [expr {$yn + 3.0}] [expr {$sx2 - 0.2}] [expr {$yn + 4.7}]

# rt: R1 top end to the drain of M2 (west stripe)
rect mcon [expr {$xr + 4.065}] [expr {$yr + 3.0}] [expr {$xr + 4.235}] [expr {$yr + 4.85}]
rect m1 [expr {$xr + 3.9}] [expr {$yr + 2.8}] [expr {$xr + 4.4}] [expr {$yr + 5.0}]
rect m1 [expr {$xr + 3.9}] [expr {$ym2 - 0.8}] [expr {$xm2 - 0.28}] [expr {$ym2 - 0.4}]

# M2 source and n-well ring to vdd, up to the met3 sheet
rect m1 [expr {$xm2 + 0.28}] [expr {$ym2 - 0.8}] [expr {$xm2 + 2.2}] [expr {$ym2 + 0.4}]
rect mcon [expr {$xm2 + 0.88}] [expr {$ym2 - 1.4}] [expr {$xm2 + 1.05}] [expr {$ym2 + 1.4}]
rect m1 [expr {$xm2 + 0.82}] [expr {$ym2 - 1.46}] [expr {$xm2 + 1.11}] [expr {$ym2 + 1.46}]
rect via1 [expr {$xm2 + 1.4}] [expr {$ym2 - 0.7}] [expr {$xm2 + 2.1}] [expr {$ym2 + 0.3}]
rect m2 [expr {$xm2 + 1.3}] [expr {$ym2 - 0.8}] [expr {$xm2 + 3.7}] [expr {$ym2 + 0.4}]
rect via2 [expr {$xm2 + 2.5}] [expr {$ym2 - 0.65}] [expr {$xm2 + 3.5}] [expr {$ym2 + 0.25}]

# gate: R1 bottom end, native gate strip and the C1 bus
set gy1 [expr {$yn - 5.6}]
set gy2 [expr {$yn - 5.005}]
rect mcon [expr {$xr - 4.235}] [expr {$yr - 4.85}] [expr {$xr - 4.065}] [expr {$yr - 3.0}]
rect m1 [expr {$xr - 4.4}] $gy1 [expr {$xr - 3.9}] [expr {$yr - 2.7}]
rect m1 [expr {$xr - 4.4}] $gy1 [expr {$xn + $half - $finger / 2 + 0.28}] $gy2
rect m2 71.5 70.0 95.2 72.2
rect m3 59.5 70.0 83.0 72.2
rect via1 84.5 [expr {$gy1 + 0.05}] 94.5 [expr {$gy2 - 0.05}]
rect via2 72.2 70.3 82.5 71.9
rect via3 60.0 70.3 70.0 71.9

# guard rings of R1 and the native to the vss ring
rect mcon [expr {$xr - 4.975}] [expr {$yr - 4.0}] [expr {$xr - 4.805}] [expr {$yr + 4.0}]
rect m1 [expr {$xr - 5.035}] [expr {$yr - 4.06}] [expr {$xr - 4.745}] [expr {$yr + 4.06}]
rect m1 2.0 [expr {$yr}] [expr {$xr - 4.745}] [expr {$yr + 2.0}]
set xg [expr {$xn + $half + 0.67}]
rect mcon [expr {$xg - 0.085}] [expr {$yn - 3.5}] [expr {$xg + 0.085}] [expr {$yn + 3.5}]
rect m1 [expr {$xg - 0.145}] [expr {$yn - 3.56}] [expr {$xg + 0.145}] [expr {$yn + 3.56}]
rect m1 [expr {$xg - 0.145}] [expr {$yn - 1.0}] [expr {$width - 2.0}] [expr {$yn + 1.0}]

# M3: drain down to the gate strip, source and p-tap ring west to R1's guard ring
rect m1 [expr {$xm3 + 0.28}] [expr {$gy2 - 0.1}] [expr {$xm3 + 0.51}] [expr {$ym3 + 0.345}]
rect mcon [expr {$xm3 - 1.05}] [expr {$ym3 - 0.6}] [expr {$xm3 - 0.88}] [expr {$ym3 + 0.3}]
rect mcon [expr {$xr + 4.805}] [expr {$ym3 - 0.6}] [expr {$xr + 4.975}] [expr {$ym3 + 0.3}]
rect m1 [expr {$xr + 4.745}] [expr {$ym3 - 0.66}] [expr {$xm3 - 0.28}] [expr {$ym3 + 0.345}]

# pd: one met2 line from the north edge down past both gates
rect m2 [expr {$xm3 - 0.2}] [expr {$ym3 + 2.1}] [expr {$xm3 + 0.2}] $height
rect m1 [expr {$xm3 - 0.23}] [expr {$ym3 + 0.505}] [expr {$xm3 + 0.23}] [expr {$ym3 + 2.6}]
rect via1 [expr {$xm3 - 0.13}] [expr {$ym3 + 2.2}] [expr {$xm3 + 0.13}] [expr {$ym3 + 2.46}]
rect m1 [expr {$xm3 - 0.3}] [expr {$ym2 + 1.025}] [expr {$xm2 + 0.23}] [expr {$ym2 + 1.4}]
rect via1 [expr {$xm3 - 0.13}] [expr {$ym2 + 1.08}] [expr {$xm3 + 0.13}] [expr {$ym2 + 1.34}]

# ports and the probed gate net
box 140um 95um 150um 98um
label vdd c metal3
port make 1
box 200um 70.2um 210um 71.6um
label vdd_lna c metal3
port make 2
box 10um 0.2um 20um 1.8um
label vss c metal1
port make 3
box [expr {$xm3 - 0.2}]um [expr {$height - 1.0}]um [expr {$xm3 + 0.2}]um ${height}um
label pd c metal2
port make 4
box 70um ${gy1}um 75um ${gy2}um
label gate c metal1

select top cell
drc check
drc catchup
puts "DRC errors: [drc listall count total]"
save lna_isolator
gds write lna_isolator.gds
quit -noprompt
