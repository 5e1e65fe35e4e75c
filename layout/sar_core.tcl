set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
set tmp [file join $out gen]
file mkdir $tmp
set sclib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
addpath $sclib/mag
snap internal

# internal units: 0.005 um
proc u {um} {return [expr {int(round($um * 200.0))}]}
set draw 0
proc rect {layer x1 y1 x2 y2} {
    if {!$::draw} return
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# READ NETLIST
proc read_spice {files} {
    set subs [dict create]
    foreach f $files {
        set fh [open $f]
        set lines {}
        foreach l [split [read $fh] "\n"] {
            set l [string trim $l]
            if {[string match "+*" $l]} {
                lset lines end "[lindex $lines end] [string range $l 1 end]"
            } else {
                lappend lines $l
            }
        }
        close $fh
        set cur ""
        foreach l $lines {
            set l [string tolower $l]
            if {$l eq "" || [string index $l 0] eq "*"} continue
            if {[lindex $l 0] eq ".subckt"} {
                set cur [lindex $l 1]
                dict set subs $cur ports [lrange $l 2 end]
                dict set subs $cur insts {}
            } elseif {[lindex $l 0] eq ".ends"} {
                set cur ""
            } elseif {$cur ne "" && [string index $l 0] eq "x"} {
                set toks {}
                set pars [dict create]
                foreach t [lrange $l 1 end] {
                    if {[string first "=" $t] > 0} {
                        lassign [split $t =] k v
                        dict set pars $k $v
                    } else {
                        lappend toks $t
                    }
                }
                dict with subs $cur {
                    lappend insts [list [lindex $l 0] [lrange $toks 0 end-1] [lindex $toks end] $pars]
                }
            }
        }
    }
    return $subs
}

# kit cell ports in the kit's SPICE order
proc kit_ports {sclib cells} {
    set res [dict create]
    set fh [open $sclib/spice/sky130_fd_sc_hd.spice]
    foreach l [split [read $fh] "\n"] {
        if {[string match -nocase ".subckt *" $l]} {
            set n [string tolower [lindex $l 1]]
            if {$n in $cells} {dict set res $n [lrange $l 2 end]}
        }
    }
    close $fh
    return $res
}

set subs [read_spice [list $root/spice/sar_core.spice $root/spice/sar_cmp.spice $root/spice/sar_bias.spice]]
set core [dict get $subs sar_core]
set ports [dict get $core ports]

# FLATTEN ONE LEVEL
# devices: name -> {model nodes pars}; internal nets get the instance name as prefix
set devs [dict create]
foreach inst [dict get $core insts] {
    lassign $inst iname inodes imodel ipars
    set sub [dict get $subs $imodel]
    set map [dict create]
    foreach p [dict get $sub ports] n $inodes {dict set map $p $n}
    foreach d [dict get $sub insts] {
        lassign $d dname dnodes dmodel dpars
        set nodes {}
        foreach n $dnodes {
            if {[dict exists $map $n]} {lappend nodes [dict get $map $n]} else {lappend nodes ${iname}_$n}
        }
        set short [string range $dname 1 end]
        if {[dict exists $devs $short]} {error "two devices named $dname"}
        dict set devs $short [list $dmodel $nodes $dpars]
    }
}
set cells {}
dict for {n d} $devs {
    if {[string match sky130_fd_sc_hd__* [lindex $d 0]]} {lappend cells [lindex $d 0]}
}
set kport [kit_ports $sclib [lsort -unique $cells]]
set vdd vdd
set vss vss

# PLACEMENT PLAN
# Rows from the bottom, each a list of groups; a group is a list of devices. Std-cell groups
# stand apart for the n-well spacing. The pair is split into four fingers a side in a
# common-centroid ABBAABBA line with dummies; the bias diode sits amid the ten tail units.
# The trim elements stand in compact rows next to the pair, element j mirrored with its
# equal 32-j about the pair's axis, so integ_p and integ_n stay short; their decoder,
# whose selects are static, stands further out.
set plan {}
set tails [lsort -dictionary [lmap n [dict keys $devs] {if {[regexp {^mt[0-9]+$} $n]} {set n} else continue}]]
set half [expr {[llength $tails] / 2}]
lappend plan [list [concat [lrange $tails 0 $half-1] mb [lrange $tails $half end]]]
set pairline {dummy0 m1a m2a m2b m1b m1c m2c m2d m1d dummy1}
lappend plan [list {mo1 mbp1 mbp2 mbp3 mr1 mg1 m5 mr3 m3 cf1} $pairline {cf2 m4 mr4 m6 mg2 mr2 mbn3 mbn2 mbn1 mo2}]
set ntrim 0
dict for {n d} $devs {if {[regexp {^sp([0-9]+)$} $n -> k]} {set ntrim [expr {max($ntrim,$k)}]}}
# The trim array stands in three rows stacked above the pair: the integ_p switches, the
# capacitors, the integ_n switches, element j in one slot of all three, 1 at the left to
# 31 at the right, so j and 32-j mirror about the pair's axis. The integ_p row stands
# upside down, so that the two switch rows mirror each other about the capacitors; integ_p
# runs above its row and integ_n below its own, over no other column, and each element's
# own node is one straight metal2 column through its slot.
set slots {}
for {set j 1} {$j <= $ntrim} {incr j} {lappend slots $j}
set stackrole [dict create]
foreach role {sp ce sn} {
    dict set stackrole [llength $plan] $role
    lappend plan [list [lmap j $slots {set x $role$j}]]
}
set belowrows [list 1]
# bias switch, output latch, decoder heads
lappend plan [list {mpdp mpdn msw mcl} {set reset hold hold_n} {sign row1 row2 row3 row4} {row5 row6 row7 col1 col2 col3}]
# decoder slices, three to a tap group, in two rows: odd elements in the first, even in
# the second, each in the slots' order, so that each select runs nearly straight up
foreach par {1 0} {
    set groups {}
    set g {}
    foreach j $slots {
        if {$j % 2 != $par} continue
        lappend g seln$j sel$j
        if {[llength $g] == 6} {lappend groups $g; set g {}}
    }
    if {[llength $g]} {lappend groups $g}
    lappend plan $groups
}

# plan names: the instance names without their x
set byname [dict create]
dict for {n d} $devs {dict set byname $n $n}

# SPLIT THE PAIR
# m1, m2 -> four parallel fingers each, W/4; netgen merges parallel devices.
foreach p {m1 m2} {
    set full [dict get $byname $p]
    lassign [dict get $devs $full] model nodes pars
    set w [expr {[dict get $pars w] / 4.0}]
    dict set pars w $w
    foreach s {a b c d} {
        dict set devs ${full}$s [list $model $nodes $pars]
        dict set byname $p$s ${full}$s
    }
    dict unset devs $full
    dict unset byname $p
    set pmodel $model
    set ppars $pars
}
foreach dm {dummy0 dummy1} {
    dict set devs $dm [list $pmodel [list $vss $vss $vss $vss] $ppars]
    dict set byname $dm $dm
}

# NETLIST CHANGES
# A planned device missing from the netlist is left out; a device the plan does not name
# goes into a last row, its std cells four to a tap group. LVS judges the result.
set plan [lmap row $plan {
    set row [lmap g $row {
        set g [lmap s $g {
            if {[dict exists $byname $s]} {set s} else {puts "not in the netlist, left out: $s"; continue}
        }]
        if {![llength $g]} continue
        set g
    }]
    if {![llength $row]} continue
    set row
}]
set used {}
foreach row $plan {foreach g $row {foreach n $g {lappend used $n}}}
set rest {}
set restc {}
dict for {s full} $byname {
    if {$s ni $used} {
        if {[string match sky130_fd_sc_hd__* [lindex [dict get $devs $full] 0]]} {lappend restc $s} else {lappend rest $s}
    }
}
if {[llength $rest] || [llength $restc]} {
    puts "placed in an extra row: $rest $restc"
    set g {}
    if {[llength $rest]} {lappend g $rest}
    for {set i 0} {$i < [llength $restc]} {incr i 4} {lappend g [lrange $restc $i $i+3]}
    lappend plan $g
}

# DEVICE GEOMETRY
# Each generated device is saved once and its contacts read back: gate, source, drain
# contact boxes, the ring's box and the drawn extent.
set geo [dict create]
proc mag_rects {file} {
    set fh [open $file]
    set layer ""
    set r [dict create]
    foreach l [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[lindex $l 0] eq "rect"} {dict lappend r $layer [lrange $l 1 4]}
        if {[lindex $l 0] eq "string" && [lindex $l 1] eq "FIXED_BBOX"} {dict set r FIXED [lrange $l 2 5]}
    }
    close $fh
    return $r
}
proc device_geo {model w l tmp} {
    global geo
    set key "$model $w $l"
    if {[dict exists $geo $key]} {return [dict get $geo $key]}
    load gen_probe
    box 0 0 0 0
    magic::gencell sky130::$model probe w $w l $l nf 1 guard 1 botc 0
    set c [instance list celldef probe]
    load $c
    save $tmp/$c
    set r [mag_rects $tmp/$c.mag]
    load gen_probe
    select cell probe
    delete
    set vl [lsort -real -index 1 [lmap v [dict get $r viali] {list [expr {([lindex $v 0]+[lindex $v 2])/2}] [expr {([lindex $v 1]+[lindex $v 3])/2}] {*}$v}]]
    # the gate contact lies highest; source left, drain right
    set gate [lindex $vl end]
    set sd [lsort -real -index 0 [lrange $vl 0 end-1]]
    set ext {1e9 1e9 -1e9 -1e9}
    dict for {lay rs} $r {
        if {$lay in {checkpaint FIXED}} continue
        foreach v $rs {
            set ext [list [expr {min([lindex $ext 0],[lindex $v 0])}] [expr {min([lindex $ext 1],[lindex $v 1])}] \
                          [expr {max([lindex $ext 2],[lindex $v 2])}] [expr {max([lindex $ext 3],[lindex $v 3])}]]
        }
    }
    set grect {}
    foreach lay {nmos pmos nmoslvt pmoslvt pmoshvt} {
        if {[dict exists $r $lay]} {set grect [lindex [dict get $r $lay] 0]}
    }
    set nw {}
    if {[dict exists $r nwell]} {set nw [lindex [dict get $r nwell] 0]}
    set g [dict create gate $gate src [lindex $sd 0] drn [lindex $sd end] fixed [dict get $r FIXED] ext $ext \
               grect $grect poly [dict get $r poly] nwell $nw]
    dict set geo $key $g
    return $g
}

# std cell labels: pin -> list of {xc yc}
proc cell_info {sclib cell} {
    set fh [open $sclib/mag/$cell.mag]
    set pins [dict create]
    set bb {}
    foreach l [split [read $fh] "\n"] {
        if {[lindex $l 0] eq "flabel" && [lindex $l 1] eq "locali"} {
            lassign [lrange $l 3 6] x1 y1 x2 y2
            dict lappend pins [string tolower [lindex $l end]] [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
        }
        if {[lindex $l 0] eq "string" && [lindex $l 1] eq "FIXED_BBOX"} {set bb [lrange $l 2 5]}
    }
    close $fh
    return [list $pins $bb]
}

# PIN RECORDS
# A pin is {net x y}: x is its metal2 column, y where the column starts.
proc via1_at {x y} {
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    rect metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    rect metal2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
}
proc mcon_at {x y} {
    rect viali [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    rect metal1 [expr {$x-29}] [expr {$y-23}] [expr {$x+29}] [expr {$y+23}]
}

set dxs {0}
for {set i 2} {$i <= 300} {incr i 2} {lappend dxs $i -$i}

# PLACE ONE ROW
# Returns the row's pins {net x y} and its height; draws only when ::draw is set.
proc place_row {row ybot} {
    global byname devs sclib kport tmp vdd vss
    set colgap [u 0.46]
    set items {}
    set total 0
    set prevkind ""
    set prevpfet 0
    set hmax 0
    foreach grp $row {
        set first 1
        foreach s $grp {
            set full [dict get $byname $s]
            lassign [dict get $devs $full] model nodes pars
            if {[string match sky130_fd_sc_hd__* $model]} {
                lassign [cell_info $sclib $model] cpins bb
                set wdt [expr {[lindex $bb 2]-[lindex $bb 0]}]
                set kind cell
                set h [u 2.72]
            } else {
                set g [device_geo $model [dict get $pars w] [dict get $pars l] $tmp]
                lassign [dict get $g ext] ex1 ey1 ex2 ey2
                set wdt [expr {$ex2-$ex1}]
                set h [expr {$ey2-$ey1}]
                set kind mos
            }
            set hmax [expr {max($hmax,$h)}]
            if {$prevkind ne ""} {
                if {$kind eq "cell" && $prevkind eq "cell"} {
                    set gap 0
                } elseif {$kind eq "cell" || $prevkind eq "cell"} {
                    set gap [u 1.6]
                } elseif {[string match *pfet* $model] && $prevpfet} {
                    # n-wells of neighbouring pmos merge
                    set gap 0
                } else {
                    set gap [u 0.3]
                }
                set total [expr {$total+$gap}]
            }
            if {$kind eq "cell" && $first} {
                # two tap cells open every std-cell group; their columns carry the rails
                lappend items [list tap "" $total]
                set total [expr {$total+[u 0.92]}]
            }
            lappend items [list $kind $s $total]
            set total [expr {$total+$wdt}]
            set prevkind $kind
            set prevpfet [string match *pfet* $model]
            set first 0
        }
    }
    set x0 [expr {-($total/2)}]
    set x0 [expr {($x0/2)*2}]
    set pins {}
    foreach it $items {
        lassign $it kind s xo
        set x [expr {$x0+$xo}]
        if {[dict exists $::fixedx $s]} {set x [dict get $::fixedx $s]}
        if {$kind eq "tap"} {
            if {$::draw} {
                box $x $ybot $x $ybot
                getcell sky130_fd_sc_hd__tapvpwrvgnd_1
                box [expr {$x+92}] $ybot [expr {$x+92}] $ybot
                getcell sky130_fd_sc_hd__tapvpwrvgnd_1
            }
            set cx [expr {$x+46}]
            via1_at $cx $ybot
            lappend pins [list $vss $cx $ybot]
            set cx [expr {$x+138}]
            via1_at $cx [expr {$ybot+[u 2.72]}]
            lappend pins [list $vdd $cx [expr {$ybot+[u 2.72]}]]
            continue
        }
        set full [dict get $byname $s]
        lassign [dict get $devs $full] model nodes pars
        if {$kind eq "cell"} {
            lassign [cell_info $sclib $model] cpins bb
            if {$::draw} {
                box $x $ybot $x $ybot
                getcell $model
            }
            set pnames [dict get $kport $model]
            set cellw [expr {[lindex $bb 2]-[lindex $bb 0]}]
            # one column per signal pin, at least 0.4 um apart, near a pin label
            set taken {}
            set pads {}
            set sig {}
            foreach p $pnames n $nodes {
                set p [string tolower $p]
                if {$p in {vgnd vnb vpb vpwr}} {
                    set want [expr {$p in {vgnd vnb} ? $vss : $vdd}]
                    if {$n ne $want} {error "$full: $p on $n"}
                    continue
                }
                lappend sig [list $p $n [llength [dict get $cpins $p]]]
            }
            foreach pn [lsort -integer -index 2 $sig] {
                lassign $pn p n _
                set best ""
                foreach lab [dict get $cpins $p] {
                    lassign $lab lx ly
                    # the via stays clear of the rails' metal1
                    set vy [expr {min(max($ly,110),430)}]
                    foreach dx $::dxs {
                        set cx [expr {$lx+$dx}]
                        if {$cx < 44 || $cx > $cellw-44} continue
                        set clash 0
                        foreach t $taken {if {abs($t-$cx) < 88} {set clash 1}}
                        set r [list [expr {min($lx,$cx)-29}] [expr {min($ly,$vy)-32}] [expr {max($lx,$cx)+29}] [expr {max($ly,$vy)+32}]]
                        foreach q $pads {
                            if {[lindex $r 0] < [lindex $q 2]+30 && [lindex $q 0] < [lindex $r 2]+30 && \
                                [lindex $r 1] < [lindex $q 3]+30 && [lindex $q 1] < [lindex $r 3]+30} {set clash 1}
                        }
                        if {!$clash} {set best [list $lx $ly $cx $r $vy]; break}
                    }
                    if {$best ne ""} break
                }
                if {$best eq ""} {error "$full: no column for pin $p"}
                lassign $best lx ly cx r vy
                lappend taken $cx
                lappend pads $r
                set ax [expr {$x+$lx}]
                set ay [expr {$ybot+$ly}]
                set bx [expr {$x+$cx}]
                set by [expr {$ybot+$vy}]
                mcon_at $ax $ay
                rect metal1 [expr {min($ax,$bx)-23}] [expr {$ay-23}] [expr {max($ax,$bx)+23}] [expr {$ay+23}]
                rect metal1 [expr {$bx-23}] [expr {min($ay,$by)}] [expr {$bx+23}] [expr {max($ay,$by)}]
                via1_at $bx $by
                lappend pins [list $n $bx $by]
            }
            continue
        }
        # transistor with its guard ring, upside down where listed in flipy
        set flip [expr {$s in $::flipy}]
        set g [device_geo $model [dict get $pars w] [dict get $pars l] $tmp]
        lassign [dict get $g ext] ex1 ey1 ex2 ey2
        lassign [dict get $g fixed] fx1 fy1 fx2 fy2
        if {$::draw} {
            box [expr {$x+($fx1-$ex1)}] [expr {$ybot+($fy1-$ey1)}] [expr {$x+($fx1-$ex1)}] [expr {$ybot+($fy1-$ey1)}]
            magic::gencell sky130::$model $full w [dict get $pars w] l [dict get $pars l] nf 1 guard 1 botc 0
            if {$flip} {
                select cell $full
                set before [box values]
                upsidedown
                select cell $full
                if {[box values] ne $before} {error "$full: flipped from $before to [box values]"}
                select clear
            }
        }
        # ODD LENGTHS
        # The generator centres the gate, so a length of an odd number of 5 nm steps comes
        # out 5 nm long; the drain side of the gate loses one step again.
        set want [u [dict get $pars l]]
        lassign [dict get $g grect] gx1 gy1 gx2 gy2
        if {$gx2-$gx1 == $want+1} {
          if {$::draw} {
            set c [instance list celldef $full]
            load $c
            set diff [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
            box [expr {$gx2-1}] $gy1 $gx2 $gy2
            foreach t {nmos pmos nmoslvt pmoslvt pmoshvt} {erase $t}
            paint $diff
            foreach pr [dict get $g poly] {
                lassign $pr a b c2 d
                if {$c2 == $gx2} {
                    box [expr {$gx2-1}] $b $gx2 $d
                    erase poly
                }
            }
            load sar_core
          }
        } elseif {$gx2-$gx1 != $want} {
            error "$full: gate drawn [expr {$gx2-$gx1}] for $want"
        }
        # device origin in the top cell
        set ox [expr {$x-$ex1}]
        set oy [expr {$ybot-$ey1}]
        lassign $nodes nd ng ns nb
        set body [expr {[string match *pfet* $model] ? $vdd : $vss}]
        if {$nb ne $body} {error "$full: body on $nb"}
        lassign [dict get $g src] sx sy
        lassign [dict get $g drn] dx dy
        lassign [dict get $g gate] gx gy
        if {$flip} {
            set oy [expr {$ybot+$ey2}]
            set sy [expr {-$sy}]
            set dy [expr {-$dy}]
            set gy [expr {-$gy}]
        }
        # the row's n-well, one piece
        set nw [dict get $g nwell]
        if {[llength $nw]} {
            lassign $nw nx1 ny1 nx2 ny2
            if {$flip} {lassign [list [expr {-$ny2}] [expr {-$ny1}]] ny1 ny2}
            lappend ::rownw [list [expr {$ox+$nx1}] [expr {$oy+$ny1}] [expr {$ox+$nx2}] [expr {$oy+$ny2}]]
        }
        set sx [expr {$ox+$sx}]
        set sy [expr {$oy+$sy}]
        set dx [expr {$ox+$dx}]
        set dy [expr {$oy+$dy}]
        set gy [expr {$oy+$gy}]
        set gx [expr {$ox+$gx}]
        via1_at $sx $sy
        lappend pins [list $ns $sx $sy]
        via1_at $dx $dy
        lappend pins [list $nd $dx $dy]
        # gate: metal1 stub past the drain to its own column
        set gcx [expr {$dx+$colgap}]
        rect metal1 $gx [expr {$gy-23}] [expr {$gcx+26}] [expr {$gy+23}]
        via1_at $gcx $gy
        lappend pins [list $ng $gcx $gy]
        # guard ring: top side, left of the source column
        set rcx [expr {$sx-$colgap}]
        set rcy [expr {$oy+$fy2}]
        mcon_at $rcx $rcy
        via1_at $rcx $rcy
        lappend pins [list $body $rcx $rcy]
    }
    return [list $pins $hmax]
}

# SLOTS OF THE STACKED TRIM ROWS
# One pitch for all three rows. The capacitor stands so that its gate column falls on the
# switches' source column, where the element's node runs straight up through the slot.
proc rel_geo {s} {
    global byname devs tmp
    lassign [dict get $devs [dict get $byname $s]] model nodes pars
    set g [device_geo $model [dict get $pars w] [dict get $pars l] $tmp]
    lassign [dict get $g ext] ex1 ey1 ex2 ey2
    return [list [expr {$ex2-$ex1}] [expr {[lindex [dict get $g src] 0]-$ex1}] [expr {[lindex [dict get $g drn] 0]-$ex1}]]
}
set fixedx [dict create]
set flipy [lmap j $slots {set x sp$j}]
set colgap [u 0.46]
set mincol [u 0.4]
set pitch 0
set cleft {}
foreach j $slots {
    lassign [rel_geo sp$j] wp sxp dxp
    lassign [rel_geo sn$j] wn sxn dxn
    if {$wp != $wn || $sxp != $sxn || $dxp != $dxn} {error "sp$j and sn$j differ in size"}
    lassign [rel_geo ce$j] wc sxc dxc
    set pitch [expr {max($pitch, $wp, $dxp - $sxp + 2*$colgap + $mincol, $dxc - $sxc + 2*$colgap + $mincol)}]
    lappend cleft [list [expr {$sxp - $dxc - $colgap}] $wc]
}
for {set k 0} {$k < [llength $slots]-1} {incr k} {
    lassign [lindex $cleft $k] l0 w0
    lassign [lindex $cleft $k+1] l1 w1
    set pitch [expr {max($pitch, $l0 + $w0 + [u 0.3] - $l1)}]
}
set pitch [expr {($pitch+1)/2*2}]
set mid [expr {([llength $slots]-1)/2.0}]
set k 0
foreach j $slots {
    set base [expr {int(round(($k-$mid)*$pitch - $wp/2.0))}]
    dict set fixedx sp$j $base
    dict set fixedx sn$j $base
    dict set fixedx ce$j [expr {$base + [lindex $cleft $k 0]}]
    incr k
}
puts "trim slots: [llength $slots] at [expr {$pitch/200.0}] um"

# TRACKS
# Above every row runs a channel of metal3 tracks, one net a track segment; every pin rises
# on its own metal2 column to its net's track, and a net in several rows joins its tracks
# by one metal4 column. The integ_p switches' row sends its columns down instead.
# The integrating and latch nodes set the comparator's speed and the trim's reach: their
# tracks lie nearest their rows, for the shortest columns, one empty track apart.
set quiet {xcmp_integ_p xcmp_integ_n xcmp_latch_p xcmp_latch_n}
set elemnets xcmp_elem*
# Left-edge assignment of one row's nets to metal3 tracks; a net in several rows also
# reaches its metal4 column.
proc assign_tracks {pins m4col} {
    set span [dict create]
    foreach p $pins {
        lassign $p n x
        if {[dict exists $span $n]} {
            lassign [dict get $span $n] a b
            dict set span $n [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {
            dict set span $n [list $x $x]
        }
    }
    dict for {n ab} $span {
        if {[dict exists $m4col $n]} {
            lassign $ab a b
            set c [dict get $m4col $n]
            dict set span $n [list [expr {min($a,$c)}] [expr {max($b,$c)}]]
        }
    }
    set order [lsort -integer -index 1 [lmap {n ab} $span {list $n [lindex $ab 0] [lindex $ab 1]}]]
    set ends {}
    set track [dict create]
    set quiet {}
    foreach e $order {
        lassign $e n a b
        if {$n in $::quiet} {lappend quiet $e; continue}
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + [u 1.0] > $a} {incr k}
        if {$k == [llength $ends]} {lappend ends $b} else {lset ends $k $b}
        dict set track $n [list $k $a $b]
    }
    # quiet nets first, nearest their devices, an empty track between them and the rest
    set q 0
    foreach e [lsort -index 0 $quiet] {
        lassign $e n a b
        dict set track $n [list $q $a $b]
        incr q 2
    }
    dict for {n kab} $track {
        if {$n ni $::quiet} {dict set track $n [lreplace $kab 0 0 [expr {[lindex $kab 0]+$q}]]}
    }
    return [list $track [expr {[llength $ends]+$q}]]
}

# DRY RUN: columns only
set draw 0
load sar_core
set rowpins {}
foreach row $plan {
    lassign [place_row $row 0] p h
    lappend rowpins $p
}
set netrows [dict create]
set netxs [dict create]
set r 0
foreach p $rowpins {
    foreach q $p {
        lassign $q n x
        dict lappend netrows $n $r
        dict lappend netxs $n $x
    }
    incr r
}
set m4col [dict create]
set m4used {}
# quiet nets first, nearest the pair's axis
set nets [concat [lmap n $quiet {if {[dict exists $netrows $n]} {set n} else continue}] \
                 [lmap n [dict keys $netrows] {if {$n in $quiet} continue; set n}]]
foreach n $nets {
    if {[string match $elemnets $n]} continue
    set rs [dict get $netrows $n]
    if {[llength [lsort -unique $rs]] < 2} continue
    set xs [lsort -integer [dict get $netxs $n]]
    set c [expr {[lindex $xs [expr {[llength $xs]/2}]] / [u 1.0] * [u 1.0]}]
    set k 0
    while {1} {
        set t [expr {$c + (($k % 2) ? 1 : -1) * (($k+1)/2) * [u 1.0]}]
        if {$t ni $m4used} break
        incr k
    }
    lappend m4used $t
    dict set m4col $n $t
    # no other column within 3 um of a quiet one
    if {$n in $quiet} {
        foreach d {1 2 3} {lappend m4used [expr {$t-$d*[u 1.0]}] [expr {$t+$d*[u 1.0]}]}
    }
}

# BUS ORDER
# Of two buses below a row, the lower one's columns cross the upper one: in each pair of
# quiet nets the order alternates over the rows so that both sides cross as often.
set busorder [dict create]
foreach {a b} $quiet {
    set rows {}
    foreach r $belowrows {
        set ca 0
        set cb 0
        foreach q [lindex $rowpins $r] {
            if {[lindex $q 0] eq $a} {incr ca}
            if {[lindex $q 0] eq $b} {incr cb}
        }
        if {$ca + $cb} {lappend rows [list $r $ca $cb]}
    }
    set best -1
    for {set m 0} {$m < (1 << [llength $rows])} {incr m} {
        set fa 0
        set fb 0
        set i 0
        foreach rc $rows {
            if {($m >> $i) & 1} {incr fa [lindex $rc 1]} else {incr fb [lindex $rc 2]}
            incr i
        }
        if {$best < 0 || abs($fa-$fb) < $bestd} {set best $m; set bestd [expr {abs($fa-$fb)}]}
    }
    set i 0
    foreach rc $rows {
        set r [lindex $rc 0]
        if {($best >> $i) & 1} {dict lappend busorder $r $b $a} else {dict lappend busorder $r $a $b}
        incr i
    }
}

# DRAW
set draw 1
load sar_core
select top cell
erase *
set ybot 0
set tracky [dict create]
set trackx [dict create]
set straight [dict create]
set r 0
foreach row $plan {
    set role [expr {[dict exists $stackrole $r] ? [dict get $stackrole $r] : ""}]
    # Below the pair's row: the quiet nets' buses (integ_p, integ_n, latch_p, latch_n),
    # crossed by no other column.
    set down {}
    if {[dict exists $busorder $r]} {set down [dict get $busorder $r]}
    set room [expr {[llength $down]*[u 1.6]}]
    # The two switch rows face each other across the capacitors, the integ_p row upside
    # down: integ_p's bus lies above its row and integ_n's below its own, and the selects
    # and wells leave outwards.
    if {$role eq "sn"} {
        set down [lmap n $quiet {if {[string match *integ_n $n]} {set n} else continue}]
        set room [expr {[llength $down]*[u 1.6]}]
    }
    if {$role eq "sp"} {
        set down {}
        set opins [lmap q [lindex $rowpins $r] {
            set n [lindex $q 0]
            if {$n in $quiet || [string match $elemnets $n]} continue
            set q
        }]
        lassign [assign_tracks $opins $m4col] otrack notr
        set room [expr {$notr*[u 0.8]}]
    }
    if {$room} {set ybot [expr {$ybot + $room + [u 0.4]}]}
    set rownw {}
    lassign [place_row $row $ybot] pins h
    # the switches' wells stand apart by less than the well spacing: join them
    if {$role in {sp sn}} {
        set x1 [tcl::mathfunc::min {*}[lmap b $rownw {lindex $b 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap b $rownw {lindex $b 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap b $rownw {lindex $b 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap b $rownw {lindex $b 3}]]
        rect nwell $x1 $y1 $x2 $y2
    }
    if {$role ne ""} {
        # the element's own node: one straight column, drawn after the rows
        set pins [lmap q $pins {
            lassign $q n x y
            if {[string match $elemnets $n]} {dict lappend straight $n [list $x $y]; continue}
            set q
        }]
    }
    set up {}
    set dn {}
    foreach q $pins {
        if {[lindex $q 0] in $down || ($role eq "sp" && [lindex $q 0] ni $quiet)} {
            lappend dn $q
        } else {
            lappend up $q
        }
    }
    lassign [assign_tracks $up $m4col] track ntr
    set ch [expr {$ybot+$h+[u 1.0]}]
    # the stacked rows stand close, for short element nodes
    if {$role in {sp ce}} {set ch [expr {$ybot+$h+[u [expr {$role eq "sp" ? 0.2 : 0.1}]]}]}
    dict for {n kab} $track {
        lassign $kab k a b
        dict set track $n [list [expr {$ch + $k*[u 0.8] + [u 0.4]}] $a $b]
    }
    set k 0
    foreach n $down {
        set xs [lmap q $dn {if {[lindex $q 0] ne $n} continue; lindex $q 1}]
        if {![llength $xs]} continue
        if {[dict exists $m4col $n]} {lappend xs [dict get $m4col $n]}
        set xs [lsort -integer $xs]
        dict set track $n [list [expr {$ybot - [u 0.6] - $k*[u 1.6]}] [lindex $xs 0] [lindex $xs end]]
        incr k
    }
    if {$role eq "sp"} {
        lassign [assign_tracks [lmap q $dn {if {[lindex $q 0] in $quiet} continue; set q}] $m4col] otrack notr
        dict for {n kab} $otrack {
            lassign $kab kk a b
            dict set track $n [list [expr {$ybot - [u 0.6] - $kk*[u 0.8]}] $a $b]
        }
    }
    dict for {n tab} $track {
        lassign $tab ty a b
        dict set tracky $n $r $ty
        dict set trackx $n $r $a
        # at least 0.8 um of track, for the metal3 minimum area
        if {$b-$a < 80} {set a [expr {($a+$b)/2-40}]; set b [expr {$a+80}]}
        rect metal3 [expr {$a-40}] [expr {$ty-40}] [expr {$b+40}] [expr {$ty+40}]
    }
    foreach q $pins {
        lassign $q n x y
        set ty [dict get $tracky $n $r]
        rect metal2 [expr {$x-26}] $y [expr {$x+26}] $ty
        rect via2 [expr {$x-28}] [expr {$ty-28}] [expr {$x+28}] [expr {$ty+28}]
        rect metal2 [expr {$x-28}] [expr {$ty-37}] [expr {$x+28}] [expr {$ty+37}]
        rect metal3 [expr {$x-33}] [expr {$ty-40}] [expr {$x+33}] [expr {$ty+40}]
    }
    set ybot [expr {$ch + $ntr*[u 0.8] + [u 1.2]}]
    if {$role eq "sp"} {set ybot [expr {$ch + [u 1.0]}]}
    if {$role eq "ce"} {set ybot [expr {$ch + [u 0.8]}]}
    incr r
}

# ELEMENT NODES
dict for {n xys} $straight {
    set xs [lsort -unique [lmap p $xys {lindex $p 0}]]
    if {[llength $xs] != 1 || [llength $xys] != 3} {error "$n: pins not in one column: $xys"}
    set ys [lsort -integer [lmap p $xys {lindex $p 1}]]
    rect metal2 [expr {$xs-26}] [lindex $ys 0] [expr {$xs+26}] [lindex $ys end]
}

# METAL4 COLUMNS
dict for {n c} $m4col {
    set ys [lsort -integer [dict values [dict get $tracky $n]]]
    rect metal4 [expr {$c-40}] [lindex $ys 0] [expr {$c+40}] [lindex $ys end]
    foreach ty $ys {
        rect via3 [expr {$c-32}] [expr {$ty-32}] [expr {$c+32}] [expr {$ty+32}]
        rect metal3 [expr {$c-38}] [expr {$ty-40}] [expr {$c+38}] [expr {$ty+40}]
        rect metal4 [expr {$c-40}] [expr {$ty-40}] [expr {$c+40}] [expr {$ty+40}]
    }
}

# PORT LABELS
# on each port's metal3 track, in the lowest row that has it
set idx 0
foreach p $ports {
    incr idx
    if {![dict exists $tracky $p]} {error "port $p has no pin in the layout"}
    set rr [lindex [lsort -integer [dict keys [dict get $tracky $p]]] 0]
    set ty [dict get $tracky $p $rr]
    set x [dict get $trackx $p $rr]
    box [expr {$x-30}] [expr {$ty-30}] [expr {$x+30}] [expr {$ty+30}]
    label $p FreeSans 0.3um 0 0 0 c metal3
    port make $idx
}

# WRITE
select top cell

gds write $out/sar_core.gds
puts "sar_core: [llength $plan] rows, [dict size $devs] devices"
quit -noprompt
