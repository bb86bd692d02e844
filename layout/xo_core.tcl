# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/xo_core.tcl
# lengths in um, origin at the lower left of the pierce part, which the regulator joins on its right edge

drc off
set out build/layout
file mkdir $out

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mcon {x y} {
    pad li $x $y 0.17
    pad m1 $x $y 0.32
    pad viali $x $y 0.17
}

proc via1 {x y} {
    pad m1 $x $y 0.32
    pad m2 $x $y 0.32
    pad via1 $x $y 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.38
    pad m3 $x $y 0.5
    pad via2 $x $y 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.5
    pad m4 $x $y 0.5
    pad via3 $x $y 0.32
}

# a kit generator in a cell of its own
proc device {name type params} {
    load $name
    box values 0 0 0 0
    set values [sky130::${type}_defaults]
    foreach {key value} $params {
        dict set values $key $value
    }
    sky130::${type}_draw $values
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# tap ring on the centre line of a box, li and metal1 all round
proc tap_ring {x1 y1 x2 y2 diff contact} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::guard_ring_draw $contact $diff
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect viali [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect viali [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# device choices that follow the netlist: follower flavour, sink rows of 8 fingers, bias resistor snake
set follower sky130_fd_pr__nfet_01v8
set sink_rows 1
set rbias_nx 18
set rbias_l 8.66

# devices

# Resistor segments stay on the 10 nm grid (8.744 um drew a sliver that failed poly.9). The bends
# shorten the extracted length, so 12 x 8.81 gives 102.99 um against 103 (18 x 8.66 gives 153.93
# against 154, and 10 x 8.0 gives 77.01 against 77).
device pierce_pair sky130_fd_pr__pfet_01v8 {w 5 l 0.5 nf 2 guard 0 topc 1 botc 0}
device pierce_xmn sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 20 guard 1 topc 0 botc 1}
device pierce_xmfol $follower {w 5 l 0.5 nf 8 guard 1 topc 0 botc 1}
device pierce_xmfsink sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 8 guard 1 topc 0 botc 1}
device pierce_xrf sky130_fd_pr__res_high_po_0p35 {w 0.35 l 8.81 nx 12 snake 1}
device pierce_xrbias sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rbias_l nx $rbias_nx snake 1]
device pierce_xcf sky130_fd_pr__cap_mim_m3_1 {w 15.5 l 15.5}
device pierce_xcxb sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}
device pierce_xcm sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}

load pierce

# floor plan: capacitors over the resistors at the bottom, the nmos row, the pmos array on top
set edge 46.6
set xcf 10.9
set ycf 14.85
set xcxb 32.7
set ycxb 11.6
set xcm 30.0
set ycm 68.5
set xn 9.6
set xf 21.8
set xs 36.1
set yn 30.5
set ys [expr {$sink_rows == 1 ? 30.0 : $yn - 1.63}]
set xa 3.6
set ya 38.5
set pitch 2.14
set rowpitch 6.2
proc cx {col} { expr {$::xa + $col * $::pitch} }
proc ry {row} { expr {$::ya + $row * $::rowpitch} }

# pmos array, 3 rows of 19 pairs with the sources outside and the drain shared

# Gates to the middle strip, for the end dummies and the bias diode. The dummy beside the diode
# shares its drain, so all its terminals sit on p and LVS drops it as a shorted dummy.
proc tie {x y} {
    rect m1 [expr {$x - 0.625}] [expr {$y + 2.525}] [expr {$x + 0.905}] [expr {$y + 2.755}]
    rect m1 [expr {$x - 0.115}] [expr {$y + 2.3}] [expr {$x + 0.115}] [expr {$y + 2.6}]
    rect m1 [expr {$x + 0.675}] [expr {$y + 2.3}] [expr {$x + 0.905}] [expr {$y + 2.6}]
}

set right [expr {[cx 18] + 2.0}]
rect nwell 1.0 [expr {$ya - 4.2}] [expr {$right + 0.6}] [expr {[ry 2] + 4.2}]
tap_ring 1.6 [expr {$ya - 3.6}] $right [expr {[ry 2] + 3.6}] nsd nsc

foreach row {0 1 2} {
    set y [ry $row]
    for {set col 0} {$col <= 18} {incr col} {
        set x [cx $col]
        place pierce_pair $x $y
        if {$col == 0 || $col == 18} {
            foreach strip {-0.79 0 0.79} {
                via1 [expr {$x + $strip}] [expr {$y - 1.4}]
            }
            tie $x $y
        } elseif {$row == 1 && $col == 9} {
            via1 [expr {$x - 0.79}] [expr {$y - 1.4}]
            via1 $x [expr {$y - 0.4}]
            tie $x $y
        } else {
            via1 [expr {$x - 0.79}] [expr {$y - 1.4}]
            via1 [expr {$x + 0.79}] [expr {$y - 1.4}]
            via1 $x [expr {$y + 0.6}]
        }
    }

    # drain and source buses
    rect m2 0.2 [expr {$y + 0.1}] [expr {[cx 17] + 0.16}] [expr {$y + 1.1}]
    via2 0.45 [expr {$y + 0.6}]
    rect m2 2.04 [expr {$y - 1.9}] [expr {[cx 18] + 0.95}] [expr {$y - 0.9}]
    rect m1 1.6 [expr {$y - 1.56}] 2.36 [expr {$y - 1.24}]
    via1 2.2 [expr {$y - 1.4}]

    # gate bar, broken round the bias diode
    set top1 [expr {$y + 2.525}]
    set top2 [expr {$y + 2.755}]
    if {$row == 1} {
        rect m1 [expr {[cx 1] - 0.625}] $top1 [expr {[cx 8] + 0.625}] $top2
        rect m1 [expr {[cx 10] - 0.625}] $top1 [expr {[cx 17] + 0.625}] $top2
        via1 [expr {[cx 8] + 0.395}] [expr {$y + 2.64}]
        via1 [expr {[cx 10] - 0.395}] [expr {$y + 2.64}]
        rect m2 [expr {[cx 8] + 0.235}] [expr {$y + 2.48}] [expr {[cx 10] - 0.235}] [expr {$y + 2.8}]
    } else {
        rect m1 [expr {[cx 1] - 0.625}] $top1 [expr {[cx 17] + 0.625}] $top2
    }
    via1 [expr {[cx 17] + 0.395}] [expr {$y + 2.64}]
    rect m2 [expr {[cx 17] + 0.235}] [expr {$y + 2.48}] [expr {[cx 18] + 1.8}] [expr {$y + 2.8}]
}

# vbp trunk, the bias diode's drain and vdd out to the joining edge
set x [expr {[cx 18] + 1.4}]
rect m2 $x [expr {[ry 0] + 2.48}] [expr {$x + 0.4}] [expr {[ry 2] + 2.8}]
rect m2 $x [expr {[ry 1] + 2.4}] $edge [expr {[ry 1] + 2.8}]
set x [cx 9]
set y [expr {[ry 1] - 0.4}]
rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.74}] [expr {$y + 0.16}]
via2 [expr {$x + 0.55}] $y
rect m3 [expr {$x + 0.3}] [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
rect m1 [expr {$right - 0.1}] [expr {[ry 0] + 2.8}] $edge [expr {[ry 0] + 3.4}]

# transconductor, follower and sink, all with the gate bar below
place pierce_xmn $xn $yn
place pierce_xmfol $xf $yn
set bar1 [expr {$yn - 2.735}]
set bar2 [expr {$yn - 2.505}]

for {set k 0} {$k <= 20} {incr k} {
    set x [expr {$xn + ($k - 10) * 0.79}]
    if {$k % 2} { via1 $x [expr {$yn + 1.3}] } else { via1 $x [expr {$yn - 1.0}] }
}
rect m2 0.2 [expr {$yn + 0.8}] [expr {$xn + 9 * 0.79 + 0.16}] [expr {$yn + 1.8}]
via2 0.45 [expr {$yn + 1.3}]
rect m2 [expr {$xn - 10 * 0.79 - 0.16}] [expr {$yn - 1.5}] [expr {$xn + 10 * 0.79 + 0.16}] [expr {$yn - 0.5}]
foreach side {-1 1} {
    set ring [expr {$xn + $side * 8.47}]
    set x [expr {$xn + $side * 7.9}]
    rect m1 [expr {min($ring, $x) - 0.13}] [expr {$yn - 2.0}] [expr {max($ring, $x) + 0.13}] [expr {$yn + 2.0}]
    rect viali [expr {$ring - 0.085}] [expr {$yn - 1.8}] [expr {$ring + 0.085}] [expr {$yn + 1.8}]
}
rect m1 [expr {$xn - 7.735}] $bar1 [expr {$xn + 7.9}] $bar2

for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$xf + ($k - 4) * 0.79}]
    if {$k % 2} { via1 $x [expr {$yn + 1.3}] } else { via1 $x [expr {$yn - 1.0}] }
}
rect m2 [expr {$xf - 3 * 0.79 - 0.16}] [expr {$yn + 0.8}] [expr {$xf + 3 * 0.79 + 0.16}] [expr {$yn + 1.8}]
rect m2 [expr {$xf - 4 * 0.79 - 0.16}] [expr {$yn - 1.5}] [expr {$xf + 4 * 0.79 + 0.16}] [expr {$yn - 0.5}]
rect m1 [expr {$xf - 2.995}] $bar1 [expr {$xf + 2.995}] $bar2
set y [expr {$ya - 3.25}]
rect m2 [expr {$xf - 0.2}] [expr {$yn + 1.8}] [expr {$xf + 0.2}] [expr {$y + 0.16}]
via1 $xf $y
rect m1 [expr {$xf - 0.16}] [expr {$ya - 3.6}] [expr {$xf + 0.16}] $y

# sink rows share their ring lines and take the gate from the edge
for {set row 0} {$row < $sink_rows} {incr row} {
    set y [expr {$ys + $row * 3.26}]
    place pierce_xmfsink $xs $y
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$xs + ($k - 4) * 2.29}]
        if {$k % 2} { via1 $x [expr {$y - 0.445}] } else { via1 $x [expr {$y + 0.655}] }
    }
    rect m2 [expr {$xs - 3 * 2.29 - 0.16}] [expr {$y - 0.745}] [expr {$xs + 3 * 2.29 + 0.16}] [expr {$y - 0.145}]
    rect m2 [expr {$xs - 4 * 2.29 - 0.16}] [expr {$y + 0.355}] [expr {$xs + 4 * 2.29 + 0.16}] [expr {$y + 0.955}]
    foreach side {-1 1} {
        set ring [expr {$xs + $side * 9.73}]
        set x [expr {$xs + $side * 9.16}]
        rect m1 [expr {min($ring, $x) - 0.13}] [expr {$y - 0.7}] [expr {max($ring, $x) + 0.13}] [expr {$y + 1.0}]
        rect viali [expr {$ring - 0.085}] [expr {$y - 0.6}] [expr {$ring + 0.085}] [expr {$y + 0.9}]
    }
    rect m1 [expr {$xs - 8.995}] [expr {$y - 1.235}] $edge [expr {$y - 1.005}]
}
rect m1 [expr {$edge - 0.3}] [expr {$ys - 1.235}] $edge [expr {$y - 1.005}]
rect m2 [expr {$xf + 4 * 0.79}] [expr {$ys - 0.7}] [expr {$xs - 3 * 2.29}] [expr {$ys - 0.2}]
rect m2 [expr {$xf + 4 * 0.79}] [expr {$ys - 0.7}] [expr {$xf + 4 * 0.79 + 0.5}] [expr {$yn - 0.5}]

# capacitors with the resistors under them, the bottom plates taken out at the right margin
place pierce_xcf $xcf $ycf
place pierce_xcxb $xcxb $ycxb
place pierce_xrf $xcf 15.5 180
place pierce_xrbias $xcxb 17.0 180

set xrf1 [expr {$xcf - 4.565}]
set xrf2 [expr {$xcf + 4.565}]
set xrb1 [expr {$xcxb - 0.415 * ($rbias_nx - 1)}]
set xrb2 [expr {$xcxb + 0.415 * ($rbias_nx - 1)}]
foreach {x y1 y2} [list $xrf1 18.4 19.3  $xrf2 18.4 19.3  $xrb1 19.9 20.8  $xrb2 19.9 20.8] {
    mcon $x $y1
    via1 $x $y2
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# vss under the capacitors
set x1 [expr {$xcf + 7.6}]
via2 $x1 22.0
rect m2 [expr {$x1 - 0.19}] 21.85 20.3 22.15
rect m2 20.0 21.85 20.3 25.4
set x [expr {$xcf + 5.305}]
mcon $x 20.0
via1 [expr {$x + 0.6}] 20.0
rect m1 $x 19.84 [expr {$x + 0.6}] 20.16
rect m2 [expr {$x + 0.6}] 19.84 [expr {$x1 + 0.15}] 20.16
rect m2 [expr {$x1 - 0.15}] 19.84 [expr {$x1 + 0.15}] 22.0

set x1 [expr {$xcxb + 10.8}]
via2 $x1 22.0
rect m2 [expr {$x1 - 0.15}] 19.84 [expr {$x1 + 0.15}] 25.4
set x [expr {$xrb2 + 0.74}]
mcon $x 20.0
via1 [expr {$x + 0.6}] 20.0
rect m1 $x 19.84 [expr {$x + 0.6}] 20.16
rect m2 [expr {$x + 0.6}] 19.84 $x1 20.16

# vss track and the nmos rings
rect m2 2.84 25.0 $edge 25.4
foreach x {3.0 44.0} y [list [expr {$yn - 3.13}] [expr {$ys - 1.63}]] {
    mcon $x $y
    via1 $x 25.2
    rect m1 [expr {$x - 0.16}] 25.2 [expr {$x + 0.16}] $y
}

# xo
rect m3 0.2 0.0 0.7 [expr {[ry 2] + 0.85}]
via2 0.45 19.3
rect m2 0.45 19.15 [expr {$xrf1 + 0.16}] 19.45

# fg from the resistor to the follower gate and the capacitor top plate
rect m2 [expr {$xrf2 - 0.15}] 19.3 [expr {$xrf2 + 0.15}] 24.45
rect m2 [expr {$xrf2 - 0.15}] 24.15 19.16 24.45
via2 $xrf2 24.3
via3 [expr {$xrf2 - 0.665}] 24.3
rect m3 [expr {$xrf2 - 0.915}] 24.05 [expr {$xrf2 + 0.25}] 24.55
rect m4 [expr {$xrf2 - 0.915}] 22.3 [expr {$xrf2 - 0.415}] 24.55
via1 19.0 24.3
rect m1 18.85 24.3 19.15 $bar2

# xi from the transconductor gate to the bias resistor and the edge
rect m1 [expr {$xn + 7.6}] 26.1 [expr {$xn + 7.9}] $bar2
via1 [expr {$xn + 7.75}] 26.1
rect m2 [expr {$xn + 7.59}] 25.95 $edge 26.25
rect m1 [expr {$xrb1 - 0.15}] 19.9 [expr {$xrb1 + 0.15}] 26.1
via1 $xrb1 26.1
rect m2 [expr {$xrb1 - 0.15}] 0.0 [expr {$xrb1 + 0.15}] 20.8

# xb from the bias resistor to the sink drain and the capacitor top plate
rect m2 [expr {$xrb2 - 0.15}] 20.8 [expr {$xrb2 + 0.15}] 24.3
via2 $xrb2 24.3
via3 $xrb2 24.95
for {set row 0} {$row < $sink_rows} {incr row} {
    via2 $xrb2 [expr {$ys + $row * 3.26 - 0.445}]
}
rect m3 [expr {$xrb2 - 0.25}] 24.05 [expr {$xrb2 + 0.25}] [expr {$ys + ($sink_rows - 1) * 3.26 - 0.195}]
rect m4 [expr {$xrb2 - 0.25}] 22.3 [expr {$xrb2 + 0.25}] 25.2

# miller capacitor above the pmos array, bottom plate on xo from the trunk, top plate down the
# joining edge to xi. The generator puts the bottom plate's metal4 strip on the right margin, so the
# top plate leaves from its lower edge.
place pierce_xcm $xcm $ycm
rect m3 0.2 [expr {[ry 2] + 0.85}] 0.7 [expr {$ycm + 0.25}]
rect m3 0.2 [expr {$ycm - 0.25}] [expr {$xcm - 11.73}] [expr {$ycm + 0.25}]
set x [expr {$xcm + 9.0}]
set y [expr {$ycm - 12.0}]
rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$ycm - 10.5}]
rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] 45.75 [expr {$y + 0.25}]
rect m4 45.25 26.1 45.75 [expr {$y + 0.25}]
via2 45.5 26.1
via3 45.5 26.1

# regulator part, cell regulator: every device of vittoz_regulator but XMpd, which sits in the pierce
# source array. Origin on the joining edge, y as in the pierce part.

# finger patterns, row 0 then row 1, both read from the left. The second nmos row is the first
# reversed, with one threshold finger given to the hysteresis sink and one Ib finger left as a
# dummy.
set regulator_pmos_pattern {dummy detg det rep detg det rep detg detg det rep detg det rep detg dummy dummy detg rep det detg rep det dummy detg rep det detg rep det detg dummy}
set regulator_nmos_pattern {dummy ib ith ref ir ib ith ref ib ith ref ib ir ith ib ref ib ith ref ib ir ith ib ref ith ib ref ir ib ith ref ib ith ib ref ith ir ib ref ith ib dummy dummy dummy ith ref ib ir ith ref ib ith ib ref ith ib ir ref ib ith ref ib ihys ir ib ref ith ib ref ib ith ir ib ref ith ib ref ith ib ir ref ith ib dummy}

# capacitor columns, both rows alike
set regulator_mim_pattern {dummy Ca Cc Ca Cc Ca dummy}

# the right edge clears the nmos ring by 3.3 um
set regulator_right [expr {7.3 + ([llength $regulator_nmos_pattern] / 4 - 1) * 5.14 + 6.6}]

# pin stubs, level with the pierce part's on the joining edge
set regulator_pins [list \
    XI {metal2 0 25.95 0.5 26.25} \
    VSS {metal2 0 25.0 0.5 25.4} \
    IREF {metal1 0 28.765 0.5 28.995} \
    VDD {metal1 0 41.3 0.5 41.9} \
    P {metal3 0 44.05 0.5 44.55} \
    VBP {metal2 0 47.1 0.5 47.5} \
    EN [list metal2 [expr {$regulator_right - 0.5}] 29.95 $regulator_right 30.25] \
    AGOOD [list metal2 [expr {$regulator_right - 0.5}] 32.05 $regulator_right 32.35]]

proc regulator_devices {} {
    device regulator_pmos_unit sky130_fd_pr__pfet_01v8 {w 5 l 0.5 nf 2 guard 0 topc 1 botc 0}
    device regulator_nmos_unit sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 2 guard 0 topc 1 botc 0}
    device regulator_mim_unit sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}
    device regulator_xcvr sky130_fd_pr__cap_mim_m3_1 {w 31.5 l 31.5}
    device regulator_xccmp sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}
    device regulator_xcp sky130_fd_pr__cap_mim_m3_1 {w 15.5 l 15.5}
    device regulator_xccf sky130_fd_pr__cap_mim_m3_1 {w 15.5 l 15.5}

    # The bends shorten the extracted length: 4 x 5.94 um gives 19.99 um and 7 x 12.2 um gives
    # 82.02 um.
    device regulator_xrg sky130_fd_pr__res_high_po_0p35 {w 0.35 l 5.94 nx 4 snake 1}
    device regulator_xrbp sky130_fd_pr__res_high_po_0p35 {w 0.35 l 12.2 nx 7 snake 1}

    # trigger, inverter and enable devices, nmos gates up and pmos gates down
    device regulator_n05 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device regulator_n1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device regulator_p1 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
    device regulator_p2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}

    # comparator devices
    device regulator_n2l1 sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 1 guard 0 topc 1 botc 0}
    device regulator_n2l2 sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 guard 0 topc 1 botc 0}
    device regulator_p2l1 sky130_fd_pr__pfet_01v8 {w 2 l 1 nf 1 guard 0 topc 0 botc 1}
    device regulator_p1l1 sky130_fd_pr__pfet_01v8 {w 1 l 1 nf 1 guard 0 topc 0 botc 1}
}

proc regulator_stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc regulator_m3 {x y1 y2} {
    rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

proc regulator_link {x y1 y2} {
    regulator_m3 $x [expr {min($y1, $y2) - 0.25}] [expr {max($y1, $y2) + 0.25}]
}

# tap strip with li and metal1 along its length
proc regulator_tap {x1 x2 y diff contact} {
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.145}] [expr {$x2 - 0.1}] [expr {$y + 0.145}]
}

# Two rows of two-finger units, the second mirrored so that both face one gate bus. A unit has
# its source in the middle and a drain of its own on each side, so any two members can share it,
# and a finger whose gate is its drain is tied across on metal1.
# members: name {drain gate}; slots: bus net and height above its row; extents: bus net {x1 x2};
# geometry: unit pitch, drain strip and gate offsets, gate pad and drain strip extents.
proc regulator_array {unit pattern members gate source slots extents x0 y0 gap geometry} {
    lassign $geometry pitch strip finger pad_low pad_high strip_low strip_high
    set pad [expr {($pad_low + $pad_high) / 2.0}]
    set columns [expr {[llength $pattern] / 2}]

    foreach row {0 1} {
        set y [expr {$y0 + $row * $gap}]
        set dir [expr {1 - 2 * $row}]
        set fingers [lrange $pattern [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        set present [list $source]

        for {set k 0} {$k < $columns / 2} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            place $unit $x $y [expr {$row ? "v" : 0}]
            via1 $x [expr {$y + $dir * [dict get $slots $source]}]

            foreach side {-1 1} member [lrange $fingers [expr {2 * $k}] [expr {2 * $k + 1}]] {
                lassign [dict get $members $member] drain net
                set xs [expr {$x + $side * $strip}]
                set xg [expr {$x + $side * $finger}]
                set xi [expr {$x + $side * 0.165}]
                set xo [expr {$xs + $side * 0.115}]
                if {$net eq $drain} {
                    rect m1 $xi [expr {$y + $dir * $pad_low}] $xo [expr {$y + $dir * $pad_high}]
                    rect m1 [expr {$xs - 0.115}] [expr {$y + $dir * $strip_high}] \
                        [expr {$xs + 0.115}] [expr {$y + $dir * $pad_high}]
                }
                if {$net eq $gate} {
                    via1 $xg [expr {$y + $dir * $pad}]
                }
                if {[dict exists $slots $drain]} {
                    set slot [dict get $slots $drain]
                    via1 $xs [expr {$y + $dir * $slot}]
                    if {$slot - 0.16 < $strip_low} {
                        rect m1 [expr {$xs - 0.115}] [expr {$y + $dir * ($slot - 0.16)}] \
                            [expr {$xs + 0.115}] [expr {$y + $dir * $strip_low}]
                    }
                    lappend present $drain
                }
            }
        }

        foreach {net slot} $slots {
            if {$net in $present} {
                lassign [dict get $extents $net] x1 x2
                set yb [expr {$y + $dir * $slot}]
                rect m2 $x1 [expr {$yb - 0.15}] $x2 [expr {$yb + 0.15}]
            }
        }
    }

    lassign [dict get $extents $gate] x1 x2
    rect m2 $x1 [expr {$y0 + $pad - 0.16}] $x2 [expr {$y0 + $gap - $pad + 0.16}]
}

proc regulator {} {
    global regulator_pmos_pattern regulator_nmos_pattern regulator_mim_pattern regulator_pins
    global regulator_right
    regulator_devices
    load regulator

    # floor plan, in bands from the bottom: capacitor array; pmos array, resistors, trigger and
    # its filter; nmos mirror array; the vr, comparator and core bias capacitors
    set right $regulator_right
    set xm0 6.33
    set mpitch 13.0
    set ym {6.2 17.6}
    set yvdd 23.5
    set yxi 24.35
    set yvss 25.2
    set xp0 6.0
    set ya 31.2
    set xn0 7.3
    set yn 48.0
    set xg 26.2
    set xb 32.4
    set yb 34.7
    set yg 36.0
    set xtrunk_c 29.3
    set xtrunk_vr 30.3
    set xtrunk_p 2.3
    set xtrunk_vdd 64.1
    set xiref 1.2
    set yvbp 42.5
    set ycap 56.4
    set yvia3 54.9

    # supply and crystal buses over the capacitor array
    rect m2 3.8 [expr {$yvdd - 0.2}] $right [expr {$yvdd + 0.2}]
    rect m2 0 [expr {$yvss - 0.2}] $right [expr {$yvss + 0.2}]

    # capacitor array, top plates on g through a bus between the rows, dummies shorted to vdd
    set ybridge1 [expr {[lindex $ym 0] + 5.2}]
    set ybridge2 [expr {[lindex $ym 1] - 5.2}]
    set ytop [expr {[lindex $ym 1] + 5.2}]
    set gbus1 [expr {($ybridge1 + $ybridge2) / 2.0 - 0.2}]
    set gbus2 [expr {$gbus1 + 0.4}]
    set col 0
    set gbus {}
    foreach kind $regulator_mim_pattern {
        set x [expr {$xm0 + $col * $mpitch}]
        foreach y $ym {
            place regulator_mim_unit $x $y
        }
        rect m3 [expr {$x - 5.93}] $ybridge1 [expr {$x + 5.93}] $ybridge2
        if {$kind eq "dummy"} {
            foreach y $ym {
                rect m4 [expr {$x + 4.0}] [expr {$y - 1.0}] [expr {$x + 5.5}] [expr {$y + 1.0}]
            }
        } else {
            lappend gbus $x
            rect m4 [expr {$x - 1.0}] [expr {[lindex $ym 0] + 4.8}] [expr {$x + 1.0}] $gbus2
            rect m4 [expr {$x - 1.0}] $gbus1 [expr {$x + 1.0}] [expr {[lindex $ym 1] - 4.8}]
        }
        if {$kind eq "Cc"} {
            rect m3 [expr {$x - 1.5}] $ytop [expr {$x + 0.5}] [expr {$yxi + 0.25}]
            set xi_end [expr {$x + 0.5}]
        } else {
            rect m3 [expr {$x - 1.5}] $ytop [expr {$x + 0.5}] [expr {$yvdd + 0.25}]
            via2 [expr {$x - 0.5}] $yvdd
        }
        incr col
    }
    rect m4 [expr {[lindex $gbus 0] - 1.0}] $gbus1 [expr {[lindex $gbus end] + 1.0}] $gbus2
    rect m3 0.75 [expr {$yxi - 0.25}] $xi_end [expr {$yxi + 0.25}]

    # detector, replica and agood copy
    set pmembers {det {P G} rep {VR VR} detg {C G} dummy {VDD VDD}}
    set pslots {VDD 1.8 VR 0.8 P -0.2 C -1.2}
    set pring1 [expr {$xp0 - 2.0}]
    set pring2 [expr {$xp0 + ([llength $regulator_pmos_pattern] / 4 - 1) * 2.14 + 2.0}]
    set pextents [list VDD [list $pring1 $pring2] VR [list $pring1 [expr {$xtrunk_vr + 0.25}]] \
        P [list [expr {$xtrunk_p - 0.25}] [expr {$xb - 2.33}]] C [list $pring1 [expr {$xtrunk_c + 0.25}]] \
        G [list [expr {$xp0 - 1.0}] [expr {$xg - 1.085}]]]
    rect nwell [expr {$pring1 - 0.6}] [expr {$ya - 4.2}] [expr {$pring2 + 0.6}] [expr {$ya + 10.2}]
    tap_ring $pring1 [expr {$ya - 3.6}] $pring2 [expr {$ya + 9.6}] nsd nsc
    regulator_array regulator_pmos_unit $regulator_pmos_pattern $pmembers G VDD $pslots $pextents \
        $xp0 $ya 6.0 {2.14 0.79 0.395 2.525 2.755 -2.68 2.32}
    foreach y [list [expr {$ya + 1.8}] [expr {$ya + 4.2}]] {
        via1 $pring1 $y
        via1 $pring2 $y
    }

    # vdd from the edge to the ring and down to the capacitor bus
    lassign [dict get $regulator_pins VDD] layer x1 y1 x2 y2
    rect m1 0 $y1 [expr {$pring1 + 0.145}] $y2
    rect m1 [expr {$pring1 - 0.145}] [expr {$ya + 9.6}] [expr {$pring1 + 0.145}] $y2
    rect m1 [expr {$pring1 - 0.145}] $yvdd [expr {$pring1 + 0.145}] [expr {$ya - 3.6}]
    via1 $pring1 $yvdd

    # g down to the top plates
    set x [expr {$xm0 + $mpitch - 2.1}]
    via2 $x [expr {$ya + 3.0}]
    via3 $x [expr {$ya + 3.0}]
    rect m4 [expr {$x - 0.5}] [expr {$ytop - 1.0}] [expr {$x + 0.5}] [expr {$ya + 3.25}]

    # nmos mirror array
    set nmembers {ref {IREF IREF} ib {P IREF} ir {VR IREF} ith {C IREF} ihys {H IREF} dummy {VSS VSS}}
    set nslots {VSS 0.5 P -0.2 VR -0.9 C -1.6 H -2.3}
    set nring1 [expr {$xn0 - 3.3}]
    set columns [expr {[llength $regulator_nmos_pattern] / 2}]
    set nring2 [expr {$xn0 + ($columns / 2 - 1) * 5.14 + 3.3}]

    # the single hysteresis finger, wherever the pattern puts it
    set index [lsearch $regulator_nmos_pattern ihys]
    set column [expr {$index % $columns}]
    set xh [expr {$xn0 + $column / 2 * 5.14 + ($column % 2 ? 2.29 : -2.29)}]
    set yhys [expr {$index < $columns ? $yn - 2.3 : $yn + 5.3}]
    set nextents [list VSS [list $nring1 $nring2] P [list [expr {$xtrunk_p - 0.25}] $nring2] \
        VR [list $nring1 $nring2] C [list $nring1 [expr {$right - 1.35}]] \
        H [list [expr {min($xh, 55.22) - 0.25}] [expr {max($xh, 55.22) + 0.25}]] \
        IREF [list [expr {$xiref - 0.15}] $nring2]]
    tap_ring $nring1 [expr {$yn - 3.2}] $nring2 [expr {$yn + 6.2}] psd psc
    regulator_array regulator_nmos_unit $regulator_nmos_pattern $nmembers IREF VSS $nslots $nextents \
        $xn0 $yn 3.0 {5.14 2.29 1.145 1.005 1.235 -1.155 0.845}
    foreach y [list [expr {$yn + 0.5}] [expr {$yn + 2.5}]] {
        via1 $nring1 $y
        via1 $nring2 $y
    }

    # p trunk along the joining edge
    regulator_m3 $xtrunk_p [expr {$ya - 0.45}] [expr {$yn + 3.45}]
    foreach y [list [expr {$ya - 0.2}] [expr {$ya + 6.2}] [expr {$yn - 0.2}] [expr {$yn + 3.2}]] {
        via2 $xtrunk_p $y
    }
    lassign [dict get $regulator_pins P] layer x1 y1 x2 y2
    rect m3 0 $y1 $xtrunk_p $y2

    # iref from the edge up to the gate bus
    lassign [dict get $regulator_pins IREF] layer x1 y1 x2 y2
    rect m1 0 $y1 [expr {$xiref + 0.16}] $y2
    via1 $xiref [expr {($y1 + $y2) / 2.0}]
    rect m2 [expr {$xiref - 0.15}] [expr {($y1 + $y2) / 2.0}] [expr {$xiref + 0.15}] [expr {$yn + 1.5}]

    # xi from the edge to the crystal bus
    lassign [dict get $regulator_pins XI] layer x1 y1 x2 y2
    rect m2 0 $y1 1.19 $y2
    via2 1.0 [expr {($y1 + $y2) / 2.0}]
    rect m3 0.75 [expr {$yxi - 0.25}] 1.25 [expr {$y2 + 0.1}]

    # vbp round the nmos ring to the bias resistor and its switch
    lassign [dict get $regulator_pins VBP] layer x1 y1 x2 y2
    rect m2 0 $y1 0.66 $y2
    via1 0.5 [expr {($y1 + $y2) / 2.0}]
    rect m1 0.35 [expr {$yvbp - 0.15}] 0.65 [expr {($y1 + $y2) / 2.0}]
    rect m1 0.35 [expr {$yvbp - 0.15}] 43.94 [expr {$yvbp + 0.15}]

    # c and vr trunks up through the nmos array
    regulator_m3 $xtrunk_c [expr {$ya - 1.45}] [expr {$yvia3 + 0.25}]
    regulator_m3 $xtrunk_vr [expr {$ya + 0.55}] [expr {$yvia3 + 0.25}]
    foreach y [list [expr {$ya - 1.2}] [expr {$ya + 7.2}] [expr {$yn - 1.6}] [expr {$yn + 4.6}]] {
        via2 $xtrunk_c $y
    }
    foreach y [list [expr {$ya + 0.8}] [expr {$ya + 5.2}] [expr {$yn - 0.9}] [expr {$yn + 3.9}]] {
        via2 $xtrunk_vr $y
    }
    via3 $xtrunk_c $yvia3
    via3 $xtrunk_vr $yvia3

    # g and vbp resistors
    place regulator_xrg $xg $yg
    place regulator_xrbp $xb $yb
    foreach x [list [expr {$xg - 1.245}] [expr {$xg + 1.245}]] {
        mcon $x [expr {$yg - 1.9}]
    }
    via1 [expr {$xg - 1.245}] [expr {$ya + 3.0}]
    rect m1 [expr {$xg - 1.4}] [expr {$ya + 3.0}] [expr {$xg - 1.09}] [expr {$yg - 1.9}]
    via1 [expr {$xg + 1.245}] [expr {$ya + 0.8}]
    rect m1 [expr {$xg + 1.09}] [expr {$ya + 0.8}] [expr {$xg + 1.4}] [expr {$yg - 1.9}]
    mcon [expr {$xb - 2.49}] [expr {$yb - 5.0}]
    via1 [expr {$xb - 2.49}] [expr {$ya - 0.2}]
    rect m1 [expr {$xb - 2.64}] [expr {$yb - 5.0}] [expr {$xb - 2.34}] [expr {$ya - 0.2}]
    mcon [expr {$xb + 2.49}] [expr {$yb + 5.0}]
    rect m1 [expr {$xb + 2.34}] [expr {$yb + 5.0}] [expr {$xb + 2.64}] [expr {$yvbp + 0.15}]
    foreach {x y} [list $xg [expr {$yg - 3.535}] $xb [expr {$yb - 6.665}]] {
        mcon $x $y
        rect m1 [expr {$x - 0.15}] $yvss [expr {$x + 0.15}] $y
        via1 $x $yvss
    }

    # vss up to the nmos ring
    set x 35.6
    via2 $x $yvss
    regulator_m3 $x [expr {$yvss - 0.25}] [expr {$yn - 2.95}]
    regulator_stack $x [expr {$yn - 3.2}]

    # trigger, inverter and enable devices, gate tracks between the nmos and pmos rows
    # column: x, then nmos and pmos as cell, left strip, right strip and gate
    set logic {
        38.0 {regulator_n1 IREF VSS ENB} {}
        40.0 {regulator_n1 C VSS ENB} {}
        42.0 {regulator_n05 ENB VSS EN} {regulator_p1 ENB VDD EN}
        44.0 {} {regulator_p1 VBP VDD EN}
        46.0 {regulator_n05 N1 SN E} {regulator_p1 N1 SP E}
        48.0 {regulator_n05 SN VSS E} {regulator_p1 SP VDD E}
        50.5 {} {regulator_p1 SP VSS N1}
        53.0 {regulator_n1 AGOOD VSS N1} {regulator_p2 AGOOD VDD N1}
        55.0 {regulator_n1 C H N1} {}
        58.8 {regulator_n1 E VSS ENB} {regulator_p1 D VDD EN}
        61.7 {regulator_n2l2 E VSS IREF} {regulator_p1l1 E VDD D}
        67.0 {regulator_n2l1 D T C} {regulator_p2l1 D VDD M}
        70.0 {regulator_n2l1 M T VR} {regulator_p2l1 M VDD M}
        73.6 {regulator_n2l2 T VSS IREF} {}
    }
    # gate pad edge, strip offset and strip extent of each cell
    set shapes {
        regulator_n05 {0.485 0.22 -0.405 0.095} regulator_n1 {0.735 0.22 -0.655 0.345}
        regulator_p1 {-0.755 0.22 -0.32 0.68} regulator_p2 {-1.255 0.22 -0.82 1.18}
        regulator_n2l1 {1.235 0.645 -1.155 0.845} regulator_n2l2 {1.235 1.145 -1.155 0.845}
        regulator_p2l1 {-1.255 0.645 -0.82 1.18} regulator_p1l1 {-0.755 0.645 -0.32 0.68}
    }
    set ygate_n 28.9
    set ygate_p 32.75
    # the comparator's nets share the tracks to the right of the trigger's
    set tracks {ENB 29.4 EN 30.1 E 30.8 N1 31.5 AGOOD 32.2 IREF 29.4 C 30.8 D 31.5 VR 31.5}
    set ytap_p 36.6
    # strips that end on a track below the nmos or above the pmos; the rest take a via stack
    set nmos_tracks {VSS 25.2 C 26.0 SN 26.7 T 26.0 E 26.7}
    set pmos_tracks {VDD 36.6 SP 35.8}

    rect nwell 36.6 [expr {$ygate_p - 0.1}] 75.0 [expr {$ytap_p + 0.5}]
    regulator_tap 36.8 75.4 $yvss psd psc
    regulator_tap 36.8 74.6 $ytap_p nsd nsc
    foreach x {37.5 45.0 56.0 65.0 72.0} {
        via1 $x $yvss
        via1 $x $ytap_p
    }

    set stacks {}
    set reach {}
    foreach {x nmos pmos} $logic {
        foreach device [list $nmos $pmos] kind {n p} ygate [list $ygate_n $ygate_p] \
            targets [list $nmos_tracks $pmos_tracks] {
            if {$device eq ""} continue
            lassign $device cell left net_right gate
            lassign [dict get $shapes $cell] edge strip low high
            set y [expr {$ygate - $edge}]
            place $cell $x $y
            set yl [expr {$y + $low}]
            set yh [expr {$y + $high}]
            foreach net [list $left $net_right] xs [list [expr {$x - $strip}] [expr {$x + $strip}]] {
                if {[dict exists $targets $net]} {
                    set yt [dict get $targets $net]
                    rect m1 [expr {$xs - 0.115}] [expr {min($yt, $yl)}] [expr {$xs + 0.115}] [expr {max($yt, $yh)}]
                    if {$net ni {VSS VDD}} { via1 $xs $yt }
                } else {
                    set ystack [expr {($yl + $yh) / 2.0}]
                    regulator_stack $xs $ystack
                    dict set stacks $net $kind [list $xs $ystack]
                }
            }
            if {![dict exists $tracks $gate]} continue
            set yt [dict get $tracks $gate]
            rect m1 [expr {$x - 0.115}] [expr {min($yt, $ygate)}] [expr {$x + 0.115}] [expr {max($yt, $ygate)}]
            via1 $x $yt
            dict lappend reach $gate $x
        }
    }

    # metal3 links from the via stacks
    foreach net {ENB N1 AGOOD} {
        lassign [dict get $stacks $net n] x y1
        lassign [dict get $stacks $net p] x y2
        regulator_link $x $y1 $y2
        via2 $x [dict get $tracks $net]
        dict lappend reach $net $x
    }
    foreach {net kind target} [list IREF n [expr {$yn + 1.5}] H n $yhys \
        VSS p $yvss VBP p $yvbp] {
        lassign [dict get $stacks $net $kind] x y
        regulator_link $x $y $target
        via2 $x $target
    }
    lassign [dict get $stacks VBP p] x y
    via1 $x $yvbp

    # comparator: e to the trigger's track, d and m from the nmos to the pmos strips, the load
    # gates joined at their pads, and c, vr and iref from the mirror array's buses
    set x 61.055
    regulator_m3 $x [expr {[dict get $nmos_tracks E] - 0.25}] 33.935
    via2 $x [dict get $nmos_tracks E]
    via2 $x [dict get $tracks E]
    dict lappend reach E $x
    set x 58.58
    regulator_link $x 33.685 [dict get $tracks D]
    via2 $x [dict get $tracks D]
    dict lappend reach D $x
    foreach x {66.355 69.355} {
        regulator_link $x 27.51 34.185
    }
    via2 66.355 [dict get $tracks D]
    via3 66.355 [dict get $tracks E]
    dict lappend reach D 66.355
    rect m1 66.52 32.75 70.48 32.98
    rect m1 69.24 32.75 69.6 33.3
    foreach {net x target} [list C 67.9 [expr {$yn - 1.6}] VR 71.0 [expr {$yn - 0.9}] IREF 74.4 [expr {$yn + 1.5}]] {
        set y [dict get $tracks $net]
        regulator_link $x $y $target
        via2 $x $y
        via2 $x $target
        dict lappend reach $net $x
    }
    set x 39.78
    regulator_stack $x 26.0
    regulator_link $x 26.0 [expr {$yn - 1.6}]
    via2 $x [expr {$yn - 1.6}]

    # tracks, en and agood out to the right edge
    set xcf [expr {$right - 11.3}]
    dict lappend reach EN $right
    dict lappend reach AGOOD $right
    foreach {net y} $tracks {
        set xs [dict get $reach $net]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {min($right, [tcl::mathfunc::max {*}$xs] + 0.2)}] [expr {$y + 0.15}]
    }
    foreach {net x1 x2} {C 39.6 55.0 SN 45.9 48.1 E 58.38 61.255 T 67.445 72.655} {
        set y [dict get $nmos_tracks $net]
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    set y [dict get $pmos_tracks SP]
    rect m2 45.6 [expr {$y - 0.15}] 50.5 [expr {$y + 0.15}]
    rect m2 36.8 [expr {$ytap_p - 0.15}] [expr {$xtrunk_vdd + 0.25}] [expr {$ytap_p + 0.15}]

    # comparator output capacitor, top plate from d's link
    set ycf 34.0
    place regulator_xccf $xcf $ycf
    set y [dict get $tracks E]
    rect m4 [expr {66.355 - 0.25}] [expr {$y - 0.25}] [expr {$xcf - 7.0}] [expr {$y + 0.25}]
    rect m3 [expr {$xcf + 0.8}] [expr {$yvss - 0.25}] [expr {$xcf + 1.8}] [expr {$ycf - 7.0}]
    via2 [expr {$xcf + 1.3}] $yvss

    # comparator, vr and core bias capacitors
    place regulator_xccmp 15.93 [expr {$ycap + 11.2}]
    place regulator_xcvr 45.74 [expr {$ycap + 15.95}]
    place regulator_xcp 71.1 [expr {$ycap + 7.95}]
    rect m3 10.75 [expr {$yn + 5.95}] 11.25 [expr {$ycap + 0.1}]
    regulator_stack 11.0 [expr {$yn + 6.2}]
    regulator_m3 $xtrunk_vdd [expr {$yvdd - 0.25}] [expr {$ycap + 0.4}]
    via2 $xtrunk_vdd $yvdd
    via2 $xtrunk_vdd $ytap_p
    rect m4 24.55 [expr {$yvia3 - 0.25}] [expr {$xtrunk_c + 0.25}] [expr {$yvia3 + 0.25}]
    rect m4 24.55 [expr {$yvia3 - 0.25}] 25.05 [expr {$ycap + 0.9}]
    rect m4 [expr {$xtrunk_vr - 0.25}] [expr {$yvia3 - 0.25}] [expr {$xtrunk_vr + 0.25}] [expr {$ycap + 0.9}]
    set x 66.0
    via2 $x [expr {$yn + 3.2}]
    regulator_m3 $x [expr {$yn + 2.95}] [expr {$yvia3 + 0.25}]
    via3 $x $yvia3
    rect m4 [expr {$x - 0.25}] [expr {$yvia3 - 0.25}] [expr {$x + 0.25}] [expr {$ycap + 0.9}]

    # pin stubs
    foreach {name shape} $regulator_pins {
        lassign $shape layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }
}

regulator

# core
load xo_core
place pierce 0 0
place regulator $edge 0
foreach name {EN AGOOD} {
    lassign [dict get $regulator_pins $name] layer x1 y1 x2 y2
    pin $name $layer [expr {$edge + $x1}] $y1 [expr {$edge + $x2}] $y2
}
pin XI metal2 [expr {$xrb1 - 0.15}] 0.0 [expr {$xrb1 + 0.15}] 0.5
pin XO metal3 0.2 0.0 0.7 0.5
pin IREF metal1 [expr {$edge - 0.5}] [expr {$ys - 1.235}] $edge [expr {$ys - 1.005}]
pin VDD metal1 [expr {$edge - 0.5}] [expr {[ry 0] + 2.8}] $edge [expr {[ry 0] + 3.4}]
pin VSS metal2 [expr {$edge - 0.5}] 25.0 $edge 25.4

# A GDS written after 'lef write' in the same session loses the RPM layer of the resistors.
gds write $out/xo_core.gds
lef write $out/xo_core.lef
