# The sampling switch drawn by coordinates, in um from the block's lower left corner.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
snap internal

# internal units: 0.005 um
proc u {um} {return [expr {int(round($um * 200.0))}]}
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
# contact square of side s at (x, y): Magic draws a via with its border and writes the cut
proc cut {layer s x y} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc mcon {x y} {
    cut viali 0.17 $x $y
    rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# via1 on a source/drain strip: the strips are 0.23 um wide, so metal1 is widened under it
proc via1 {x y} {
    cut via1 0.26 $x $y
    rect metal1 [expr {$x-0.145}] [expr {$y-0.16}] [expr {$x+0.145}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
proc via2 {x y} {
    cut via2 0.28 $x $y
    rect metal2 [expr {$x-0.15}] [expr {$y-0.185}] [expr {$x+0.15}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc via3 {x y} {
    cut via3 0.32 $x $y
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# DEVICE AT ITS CENTRE
# The generator draws each device centred on its own origin, guard ring included.
proc device {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args guard 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[u $x] - ($x1+$x2)/2}]
    set dy [expr {[u $y] - ($y1+$y2)/2}]
    if {$dx} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]}
    if {$dy} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]}
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {($x1+$x2)/2 != [u $x] || ($y1+$y2)/2 != [u $y]} {error "$name: not placed at $x $y"}
}

load sar_switch
select top cell
erase *

# PLAN
#   vdd rail =========================================
#          [MP  lvt, 2 fingers]  [MIP]    one n-well
#   out ▐  -------------- on bus -------------- on  ▌ in
#   (m4)   [MN  1 finger      ]  [MIN]
#   vss rail =========================================
# MN and MP stand in one column, X on MN's east strip and MP's middle one, on one metal2
# line; X leaves west on metal3 to a metal4 pin at the edge that faces the DAC's X spine.
set xtg 2.5                      ;# the gate's column: X's line
set xn [expr {$xtg - 0.22}]      ;# MN's centre: its east strip on X's line
set xinv 5.5                     ;# the inverter's column
set yn 5.995                     ;# MN's centre: its ring's lower side on the vss rail
set ygap [expr {$yn + 6.145}]    ;# on bus, 0.43 um above MN's ring
set yp [expr {$yn + 9.965}]      ;# MP's centre: its n-well 0.65 um above MN's p-well
set ypc [expr {$yp - 0.18}]      ;# MP's diffusion centre (gate contacts on top only)
set ymin [expr {$yn + 4.79}]     ;# MIN's ring top level with MN's
set ymip [expr {$yn + 7.885}]    ;# MIP's n-well bottom level with MP's
set ytop [expr {$yp + 3.51}]     ;# the vdd rail's top, over MP's ring
set width 7.5

# DEVICES
# MN is one 10 um finger: the model's nfet_01v8 leaks up to 17 pA/um at fast, 70 C, in
# fingers of 5 um or less, against about 0.5 pA/um from 7 um up
# (doc/failures/switch-finger-leakage.md).
# MP is two 5 um fingers, X on their shared middle diffusion.
device mn sky130_fd_pr__nfet_01v8 $xn $yn w 10 l 0.15 nf 1 botc 0
device mp sky130_fd_pr__pfet_01v8_lvt $xtg $yp w 5 l 0.35 nf 2 botc 0
device min sky130_fd_pr__nfet_01v8 $xinv $ymin w 0.42 l 0.15 nf 1 botc 0
device mip sky130_fd_pr__pfet_01v8 $xinv $ymip w 0.84 l 0.15 nf 1 botc 0
# MIP upside down: its gate faces MIN's across the on bus
select cell mip
upsidedown
# one n-well for MP and MIP
rect nwell [expr {$xtg+1.4}] [expr {$ymip-1.34}] [expr {$xinv-1.0}] [expr {$ymip+1.34}]

# RAILS
# MN's ring lies on the vss rail and MP's under the vdd rail, each with a row of contacts.
rect metal1 0 0 $width 0.48
rect metal1 0 [expr {$ytop-0.48}] $width $ytop
foreach dx {-0.54 -0.18 0.18 0.54} {mcon [expr {$xn+$dx}] [expr {$yn-5.63}]}
foreach dx {-0.9 -0.54 -0.18 0.18 0.54 0.9} {mcon [expr {$xtg+$dx}] [expr {$yp+3.155}]}
# MIN's and MIP's rings where their source strips cross them
mcon [expr {$xinv-0.22}] [expr {$ymin-0.84}]
mcon [expr {$xinv-0.22}] [expr {$ymip+1.075}]

# OUT (X)
# MN's east strip (upper half) and MP's middle strip on one metal2 line
foreach dy {1.0 2.5 4.0} {via1 $xtg [expr {$yn+$dy}]}
foreach dy {-1.5 0 1.5} {via1 $xtg [expr {$ypc+$dy}]}
rect metal2 [expr {$xtg-0.13}] [expr {$yn+0.84}] [expr {$xtg+0.13}] [expr {$ypc+1.66}]
# west on metal3 to the metal4 pin at the edge
via2 $xtg $ygap
rect metal3 0 [expr {$ygap-0.2}] [expr {$xtg+0.2}] [expr {$ygap+0.2}]
via3 0.3 $ygap
rect metal4 0 [expr {$ygap-1.0}] 0.6 [expr {$ygap+1.0}]

# IN
# MN's west strip (lower half, away from X's line) and MP's outer strips up via stacks to
# one metal3 bar a device, east to the pin.
set xin [expr {$width-0.6}]
set yni [expr {$yn-2.5}]
via1 [expr {$xtg-0.44}] $yni
via2 [expr {$xtg-0.44}] $yni
rect metal3 [expr {$xtg-0.64}] [expr {$yni-0.2}] $width [expr {$yni+0.2}]
foreach dx {-0.64 0.64} {
    via1 [expr {$xtg+$dx}] $ypc
    via2 [expr {$xtg+$dx}] $ypc
}
rect metal3 [expr {$xtg-0.84}] [expr {$ypc-0.2}] $width [expr {$ypc+0.2}]
rect metal3 $xin [expr {$yni-0.2}] $width [expr {$ypc+0.2}]

# ON
# MN's gate and the inverter's gates on the bus, east to the pin
rect metal1 [expr {$xn-0.145}] [expr {$yn+5.005}] [expr {$xn+0.145}] [expr {$ygap+0.15}]
rect metal1 [expr {$xn-0.145}] [expr {$ygap-0.15}] $width [expr {$ygap+0.15}]
rect metal1 [expr {$xinv-0.145}] [expr {$ymin+0.215}] [expr {$xinv+0.145}] [expr {$ygap+0.15}]
rect metal1 [expr {$xinv-0.145}] [expr {$ygap-0.15}] [expr {$xinv+0.145}] [expr {$ymip-0.445}]

# INVERTER SUPPLIES
# west strips are sources: MIN's down to vss, MIP's up to vdd
rect metal1 [expr {$xinv-0.335}] 0 [expr {$xinv-0.105}] [expr {$ymin-0.365}]
rect metal1 [expr {$xinv-0.335}] [expr {$ymip+0.6}] [expr {$xinv-0.105}] $ytop

# ON_N
# the inverter's drains up one metal2 line, west over MP, down to MP's two gate contacts
via1 [expr {$xinv+0.22}] [expr {$ymin-0.155}]
via1 [expr {$xinv+0.22}] [expr {$ymip+0.18}]
rect metal2 [expr {$xinv+0.09}] [expr {$ymin-0.315}] [expr {$xinv+0.35}] [expr {$yp+3.3}]
rect metal2 [expr {$xtg-0.13}] [expr {$yp+3.04}] [expr {$xinv+0.35}] [expr {$yp+3.3}]
rect metal1 [expr {$xtg-0.475}] [expr {$yp+2.525}] [expr {$xtg+0.475}] [expr {$yp+2.845}]
via1 $xtg [expr {$yp+2.685}]
rect metal2 [expr {$xtg-0.13}] [expr {$yp+2.525}] [expr {$xtg+0.13}] [expr {$yp+3.3}]

# PORT LABELS
proc pin {name layer x1 y1 x2 y2 index} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}
pin vdd metal1 0 [expr {$ytop-0.48}] 0.6 $ytop 1
pin vss metal1 0 0 0.6 0.48 2
pin in metal3 $xin [expr {$yni-0.2}] $width [expr {$yni+0.2}] 3
pin out metal4 0 [expr {$ygap-1.0}] 0.6 [expr {$ygap+1.0}] 4
pin on metal1 [expr {$width-0.6}] [expr {$ygap-0.15}] $width [expr {$ygap+0.15}] 5

# WRITE
select top cell
gds write $out/sar_switch.gds
puts "sar_switch: $width x $ytop um"
quit -noprompt
