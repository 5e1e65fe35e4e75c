set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
snap internal

# internal units: 0.005 um
proc u {um} {return [expr {int(round($um * 200.0))}]}
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc via2 {x y} {rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]}
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]
}
# port label, numbered in the schematic's port order
set ports {vdd vss top d8 d7 d6 d5 d4 d3 d2 d1 d0}
proc pin {name layer x y} {
    box [u [expr {$x-0.1}]] [u [expr {$y-0.1}]] [u [expr {$x+0.1}]] [u [expr {$y+0.1}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

load sar_dac

# GRID
# Units of 3 x 3 um on a 4.8 um pitch: the 1.8 um gaps keep each bottom plate 1.34 um from
# its neighbours' MIM (capm.11) with its via2 tab out in the gap below it.
set pitch 4.8
set cap 3.0
set ncol 32
set nrow 16
proc ux {c} {return [expr {$c * $::pitch}]}
proc uy {r} {return [expr {$r * $::pitch}]}

# BIT MAP
# Columns pair up about the core's vertical axis (15 with 16, 14 with 17, ...). Pair d from
# the centre holds bit 8 - k, where 2^k is the largest power of two dividing d, so each bit's
# columns spread over the core: bit 8 every other pair, bit 7 every fourth, 6 and 5 at 4, 12
# and 8. The centre pair holds bit 4 (half a column each) and bits 3 to 0 with the dummy,
# column 15 the point image of column 16, so that every bit is point-symmetric about the
# core's centre and bit 0 and the dummy sit at it.
set mixed16 {3 3 3 3 2 2 1 0 4 4 4 4 4 4 4 4}
proc colbit {c} {
    set d [expr {$c >= 16 ? $c - 16 : 15 - $c}]
    if {$d == 0} {return mixed}
    set k 0
    while {$d % 2 == 0} {set d [expr {$d / 2}]; incr k}
    return [expr {8 - $k}]
}
proc unitbit {c r} {
    set b [colbit $c]
    if {$b ne "mixed"} {return $b}
    if {$c == 16} {return [lindex $::mixed16 $r]}
    set b [lindex $::mixed16 [expr {15 - $r}]]
    return [expr {$b == 0 ? "dummy" : $b}]
}

# BIT LINE TRACKS
# One metal2 track under each column, at the unit's centre; the centre pair has five, mirrored.
set track16 {4 1.5 3 0.5 2 1.0 1 2.0 0 2.5}
set track15 {4 1.5 3 2.5 2 2.0 1 1.0 dummy 0.5}
proc trackx {c b} {
    if {$c == 16} {return [expr {[ux $c] + [dict get $::track16 $b]}]}
    if {$c == 15} {return [expr {[ux $c] + [dict get $::track15 $b]}]}
    return [expr {[ux $c] + 1.5}]
}

# UNIT
# MIM over its metal3 bottom plate, with its tab into the gap below at its track (tx = "":
# a stub on the plate's centre, no via). The top plate's one contact sits at the edge facing
# its column's strap, so that no metal4 lies over the MIM: Magic's sky130 rules place capm
# below metal3 and extract metal4 over a MIM as coupling to its bottom plate (0.78 fF a unit
# for a strap along the row, against 0.2 fF for this contact and its strap in the gap).
proc side {c} {return [expr {$c % 2 ? "right" : "left"}]}
proc unit {c r tx via} {
    set x [ux $c]
    set y [uy $r]
    rect metal3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+$::cap+0.14}] [expr {$y+$::cap+0.14}]
    rect mimcap $x $y [expr {$x+$::cap}] [expr {$y+$::cap}]
    set ym [expr {$y + $::cap/2}]
    if {[side $c] eq "left"} {
        rect mimcc [expr {$x+0.1}] [expr {$ym-0.16}] [expr {$x+0.42}] [expr {$ym+0.16}]
        rect metal4 [expr {$x-0.9}] [expr {$ym-0.175}] [expr {$x+0.43}] [expr {$ym+0.175}]
    } else {
        rect mimcc [expr {$x+$::cap-0.42}] [expr {$ym-0.16}] [expr {$x+$::cap-0.1}] [expr {$ym+0.16}]
        rect metal4 [expr {$x+$::cap-0.43}] [expr {$ym-0.175}] [expr {$x+$::cap+0.9}] [expr {$ym+0.175}]
    }
    if {$tx eq ""} {set tx [expr {$x + 1.5}]}
    rect metal3 [expr {$tx-0.2}] [expr {$y-0.42}] [expr {$tx+0.2}] $y
    if {$via} {via2 $tx [expr {$y-0.24}]}
}

# CORE
set tracks [dict create]
set count [dict create]
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        set b [unitbit $c $r]
        set tx [trackx $c $b]
        unit $c $r $tx 1
        dict incr count $b
        # track from the column's top unit of this bit
        dict set tracks $c,$b [list $tx [expr {[uy $r]-0.05}]]
    }
}
foreach b {8 7 6 5 4 3 2 1 0 dummy} n {256 128 64 32 16 8 4 2 1 1} {
    if {[dict get $count $b] != $n} {error "bit $b has [dict get $count $b] units, not $n"}
}

# RING
# One ring of units, bottom plates at vss, so that every core unit has units on all sides;
# their tabs are stubs facing the core.
for {set c -1} {$c <= $ncol} {incr c} {
    unit $c -1 "" 0
    unit $c $nrow "" 0
}
for {set r 0} {$r < $nrow} {incr r} {
    unit -1 $r "" 0
    unit $ncol $r "" 0
}

# X STRAPS AND SPINE
# Columns pair up (-1 with 0, 1 with 2, ... 31 with 32), each pair's units facing one metal4
# strap in the gap between them, so every unit has a strap on one side and a clear gap on the
# other; the straps rise into one spine along a channel clear of metal3 above the ring, from
# the left edge (switch) to the right edge (comparator).
set ytop_ring [expr {[uy $nrow] + $cap}]
set xl [expr {[ux -1] - 1.6}]
set xr [expr {[ux [expr {$ncol+1}]] - $pitch + $cap + 1.6}]
set ysp [expr {$ytop_ring + 0.14 + 1.0}]
set spw 0.6
for {set c -1} {$c < $ncol} {incr c 2} {
    set x [expr {[ux $c] + $cap + 0.9}]
    rect metal4 [expr {$x-0.15}] [expr {[uy -1]+$cap/2-0.175}] [expr {$x+0.15}] [expr {$ysp+$spw}]
}
rect metal4 $xl $ysp $xr [expr {$ysp+$spw}]

# FRAME
# Metal3 at vss joining the ring's plates on their outer sides; the top row's plates join
# across the column gaps at their outer edge.
set yb [expr {[uy -1] - 1.6}]
rect metal3 $xl $yb [expr {[ux -1] - 0.14}] [expr {$ytop_ring + 0.14}]
rect metal3 [expr {[ux $ncol] + $cap + 0.14}] $yb $xr [expr {$ytop_ring + 0.14}]
rect metal3 $xl $yb $xr [expr {[uy -1] - 0.14}]
rect metal3 [ux -1] [expr {$ytop_ring - 0.36}] [expr {[ux $ncol] + $cap}] [expr {$ytop_ring + 0.14}]

# SHUNT
# Strips of 1.48 x 46.5 um, whose ratio to the unit holds over the MIM's width bias (the
# reasons and the refit are in tools/gen_dac.py), each 7.66 units, and one shorter strip on
# the same rule that trims the shunt; one contact at each strip's foot, on the spine.
set sw 1.48
set sl 46.5
set nstrip 52
set trim_w 1.55
set trim_l 21.0
set spitch [expr {$sw + 1.5}]
set xc [expr {([ux -1] + [ux $ncol] + $cap) / 2.0}]
set sx0 [expr {$xc - (($nstrip + 1) * $spitch - 1.5) / 2.0}]
set sy0 [expr {$ysp + $spw + 1.0 + 0.14}]
for {set k 0} {$k <= $nstrip} {incr k} {
    set x [expr {$sx0 + $k*$spitch}]
    lassign [expr {$k < $nstrip ? [list $sw $sl] : [list $trim_w $trim_l]}] w l
    rect mimcap $x $sy0 [expr {$x+$w}] [expr {$sy0+$l}]
    set xm [expr {$x + $w/2}]
    rect mimcc [expr {$xm-0.16}] [expr {$sy0+0.1}] [expr {$xm+0.16}] [expr {$sy0+0.42}]
    rect metal4 [expr {$xm-0.175}] $ysp [expr {$xm+0.175}] [expr {$sy0+0.43}]
}
set ytop [expr {$sy0 + $sl + 0.14}]
rect metal3 [expr {$sx0-0.14}] [expr {$sy0-0.14}] [expr {$x+$w+0.14}] $ytop
# to the frame across the channel, under the spine at both ends
rect metal3 $xl [expr {$ytop_ring + 0.14}] [expr {$xl+1.46}] $ytop
rect metal3 [expr {$xr-1.46}] [expr {$ytop_ring + 0.14}] $xr $ytop
rect metal3 $xl [expr {$ytop-1.0}] $xr $ytop

# BUSES
# Metal3, one a bit below the frame, bit 8 on top; each track drops to its own.
proc busy {b} {return [expr {-7.3 - (8-$b)*1.0}]}
# driver of each bit: under a column gap beside its lines, either side of the spine
set drvgap {8 10 7 11 6 12 5 13 4 14 3 16 2 17 1 18 0 19}
proc gapx {g} {return [expr {[ux $g] + $::cap + 0.9}]}
set busx [dict create]
dict for {key tr} $tracks {
    lassign [split $key ,] c b
    lassign $tr tx ty
    if {$b eq "dummy"} {
        # the dummy's plate to the frame at vss
        rect metal2 [expr {$tx-0.14}] [expr {$yb+0.4}] [expr {$tx+0.14}] $ty
        via2 $tx [expr {$yb+0.7}]
        continue
    }
    set y [busy $b]
    rect metal2 [expr {$tx-0.14}] [expr {$y-0.2}] [expr {$tx+0.14}] $ty
    via2 $tx $y
    dict lappend busx $b $tx
}
foreach {b g} $drvgap {
    set xs [concat [dict get $busx $b] [expr {[gapx $g] + 0.22}]]
    set y [busy $b]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$y-0.25}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$y+0.25}]
}

# DRIVERS
# Inverter per bit (plate = NOT d), the kit's devices with their guard rings: pmos over nmos,
# gates joined on metal1, drains on a metal2 riser to the bit's bus, input down to the edge.
set nw {8 0.63}
set pw {8 1.26 7 0.84}
# rails: vss's top and vdd's bottom edge on the guard rings' metal1
set yvss [expr {[busy 0] - 7.4}]
set yvdd [expr {$yvss + 5.4}]
set ypin [expr {$yvss - 1.6}]
foreach {b g} $drvgap {
    set x [gapx $g]
    set wn [expr {[dict exists $nw $b] ? [dict get $nw $b] : 0.42}]
    set wp [expr {[dict exists $pw $b] ? [dict get $pw $b] : 0.42}]
    set yn [expr {$yvss + 0.515 + $wn/2}]
    set yp [expr {$yvdd - 0.54 - $wp/2}]
    box [u [expr {$x-0.79}]] [u [expr {$yn-0.63-$wn/2}]] [u [expr {$x-0.79}]] [u [expr {$yn-0.63-$wn/2}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 mn$b w $wn l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
    box [u [expr {$x-0.79}]] [u [expr {$yp-0.655-$wp/2}]] [u [expr {$x-0.79}]] [u [expr {$yp-0.655-$wp/2}]]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp$b w $wp l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100
    # sources to the rails
    rect metal1 [expr {$x-0.335}] [expr {$yn-$wn/2-0.52}] [expr {$x-0.105}] [expr {$yn-$wn/2-0.15}]
    rect metal1 [expr {$x-0.335}] [expr {$yp+$wp/2+0.17}] [expr {$x-0.105}] [expr {$yp+$wp/2+0.55}]
    # gates
    set g1 [expr {$yn+$wn/2+0.005}]
    set g2 [expr {$yp-$wp/2-0.025}]
    rect metal1 [expr {$x-0.145}] $g1 [expr {$x+0.145}] $g2
    set yg [expr {($yn + $wn/2 + 0.715 + $yp - $wp/2 - 0.74) / 2.0}]
    rect metal1 [expr {$x-0.5}] [expr {$yg-0.16}] [expr {$x+0.145}] [expr {$yg+0.16}]
    via1 [expr {$x-0.32}] $yg
    rect metal2 [expr {$x-0.46}] $ypin [expr {$x-0.18}] [expr {$yg+0.16}]
    pin d$b metal2 [expr {$x-0.32}] [expr {$ypin+0.2}]
    # drains to the bus
    via1 [expr {$x+0.22}] [expr {$yn-0.155}]
    via1 [expr {$x+0.22}] [expr {$yp+0.18}]
    set y [busy $b]
    rect metal2 [expr {$x+0.08}] [expr {$yn-0.315}] [expr {$x+0.36}] [expr {$y+0.2}]
    via2 [expr {$x+0.22}] $y
}
set xd0 [expr {[gapx 9] - 0.5}]
set xd1 [expr {[gapx 20] + 0.5}]
rect metal1 $xd0 [expr {$yvss-0.6}] $xd1 $yvss
rect metal1 $xd0 $yvdd $xd1 [expr {$yvdd+0.6}]
# vss rail to the frame at both ends
foreach g {9 20} {
    set x [gapx $g]
    via1 $x [expr {$yvss-0.3}]
    rect metal2 [expr {$x-0.25}] [expr {$yvss-0.46}] [expr {$x+0.25}] [expr {$yb+1.0}]
    via2 $x [expr {$yb+0.7}]
}

# PORTS
pin vdd metal1 [gapx 9] [expr {$yvdd+0.3}]
pin vss metal3 [expr {$xl+0.8}] [expr {$yb+0.8}]
pin top metal4 [expr {$xl+0.3}] [expr {$ysp+$spw/2}]

# WRITE
select top cell
gds write $out/sar_dac.gds
set bb [box values]
puts [format "sar_dac: %.1f x %.1f um, %d units, %d strips" \
    [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}] \
    [expr {512 + 2*($ncol+2) + 2*$nrow}] [expr {$nstrip + 1}]]
quit -noprompt
