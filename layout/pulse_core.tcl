# pulse_core layout

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
drc off
snap internal

# geometry of the rules used here, in um
set via_pad 0.4
set via_cut 0.26
set track_space 0.4
set drop_space 0.3
set row_gap 0.45

# snap to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

set dry 0

proc draw {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

# draw a via stack from metal lo to metal hi centred on x y
# TopVia1 and TopMetal1 take their own larger sizes.
proc via_stack {x y lo hi {size 0}} {
    global via_pad via_cut
    set size [expr {max($size, $via_pad)}]
    for {set m $lo} {$m <= $hi} {incr m} {
        set pad $size
        if {$m == 5 && $hi == 6} {set pad [expr {max($size, 0.9)}]}
        if {$m == 6} {set pad [expr {max($size, 1.7)}]}
        set h [expr {$pad / 2.0}]
        draw m$m [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        if {$m == 5} {
            set c 0.31
        } else {
            set c [expr {($size - $via_pad + $via_cut) / 2.0}]
        }
        draw via$m [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    }
}

# fill a rail with Metal1 to Metal5 and, when asked, TopMetal1
proc rail_metal {x1 y1 x2 y2 top} {
    for {set m 2} {$m <= 5} {incr m} {draw m$m $x1 $y1 $x2 $y2}
    for {set m 1} {$m <= 4} {incr m} {
        draw via$m [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    if {$top >= 6} {
        draw m6 $x1 $y1 $x2 $y2
        draw via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.45}] [expr {$x2 - 0.4}] [expr {$y2 - 0.45}]
    }
}

# generate a kit device and give its cell a name of its own
# Magic names a generated cell by a short hash of its parameters and paints a
# new device into any cell that already has that name, so two devices whose
# hashes collide would share one cell holding both.
set generated 0
proc generate {gen inst args} {
    magic::gencell $gen $inst {*}$args
    set cell [instance list celldef $inst]
    cellname rename $cell ${cell}_[incr ::generated]
    return ${cell}_$::generated
}

# bounding box of one layer inside a generated cell
proc layer_box {cell layer} {
    global blk
    load $cell -silent
    box values -1000 -1000 1000 1000
    select clear
    if {$layer eq "*"} {select area} else {select area $layer}
    set bb [select bbox]
    select clear
    load $blk(name) -silent
    return $bb
}

# Every block is two device rows with a routing channel between them: NMOS
# below on a ptap rail, PMOS above under an ntap rail. Each net of a block has
# one Metal4 track in the channel. NMOS terminals reach their track by Metal3,
# PMOS terminals by Metal5, so the two rows never share a vertical layer.

# start a block: its nets in track order from the bottom of the channel, with
# "-" for an empty slot that keeps two switching tracks apart
proc begin_block {name nets {widths {}}} {
    global blk
    array unset blk
    set blk(name) $name
    load $name -silent
    set blk(nets) $nets
    set blk(widths) $widths
    set blk(devices) {}
    set blk(ports) {}
    set blk(links) {}
    set blk(rails) {}
    set blk(dnwell) 0
    set blk(rail_h) 0.6
    set blk(rail_top_metal) 1
    set blk(trunks) {}
    set blk(local) {}
    set blk(pocket) {}
    set blk(pack) 0
}

# share channel levels between nets whose tracks do not overlap; the
# guarded nets keep the levels next to them free over their length
proc pack_tracks {guarded} {
    global blk
    set blk(pack) 1
    set blk(guarded) $guarded
}

# give each net the lowest channel level that its track fits, in list order
proc assign_levels {spans} {
    global blk
    set levels {}
    set items $blk(nets)
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $items $i]
        if {$net eq "-" || ![dict exists $spans $net]} continue
        lassign [dict get $spans $net] x1 x2
        set x1 [expr {$x1 - 0.8}]
        set x2 [expr {$x2 + 0.8}]
        set guard [expr {$net in $blk(guarded)}]
        for {set level 0} {1} {incr level} {
            set free 1
            foreach placed $levels {
                lassign $placed other olevel ox1 ox2 oguard
                if {$ox2 < $x1 || $ox1 > $x2} continue
                set reach [expr {($guard || $oguard) ? 1 : 0}]
                if {abs($olevel - $level) <= $reach} {set free 0; break}
            }
            if {$free} break
        }
        lappend levels [list $net $level $x1 $x2 $guard]
    }
    return $levels
}

# a net with no track, joined only where its terminals line up
proc local_net {net} {
    global blk
    lappend blk(local) $net
}

# an isolated p-well of its own inside the deep n-well, tied to net and
# holding the listed devices
proc pocket {net devices} {
    global blk
    set blk(pocket) [list $net $devices]
}

# a net whose track is a TopMetal1 trunk of this width
proc trunk {net width} {
    global blk
    dict set blk(trunks) $net $width
}

# one MOS device: name, n or p, total W, L, fingers, rows, drain gate source
# Options: -x sets the start, or @NAME lines it up with device NAME;
# -dstep and -sstep tap the drains and sources every so many finger
# pairs, from finger -doff and -soff; -above NAME stacks the rows on NAME,
# shifted right by -xoff um and raised by -gap um; -gshift moves the gate
# tap out by that many um; -tie 1 puts a ptap under every source bus;
# -before leaves that many um free before the device.
proc mos {name type w l ng rows d gate s args} {
    global blk row_gap
    set opts [dict create -x {} -dstep 0 -sstep 0 -doff 1 -soff {} -gshift 0 -above {} -xoff 0 \
                  -gap $row_gap -tie 0 -before 0]
    foreach {k v} $args {dict set opts $k $v}
    lappend blk(devices) [list mos $name $type $w $l $ng $rows $d $gate $s $opts]
}

# one rppd array: segments of length l in a row, listed as nets along the row
# (a chain is the list of nets it joins, with its segment count)
proc resistor_array {name l chains args} {
    global blk
    set opts [dict create -x {}]
    foreach {k v} $args {dict set opts $k $v}
    lappend blk(devices) [list res $name n 0.5 $l $chains $opts]
}

# a port: net, side L or R of the block
proc pin {net side} {
    global blk
    lappend blk(ports) [list $net $side]
}

# join a rail to the track of its net at x, at the block end (end), or in
# the free space before a device (@NAME)
proc rail_link {net side x} {
    global blk
    lappend blk(links) [list $net $side $x]
}

# rails: bottom (NMOS bulk) and top (PMOS bulk) nets; an isolated NMOS row
# sits in a deep n-well, and heavy rails are stacked up to TopMetal1
proc rails {bottom top {isolated 0} {height 0.6} {metal 1}} {
    global blk
    set blk(rails) [list $bottom $top]
    set blk(dnwell) $isolated
    set blk(rail_h) $height
    set blk(rail_top_metal) $metal
}

proc net_width {net} {
    global blk
    if {[dict exists $blk(widths) $net]} {return [dict get $blk(widths) $net]}
    return 0.4
}

# record a vertical wire and stop on a clash with another net
proc claim_wire {side net x w y1 y2} {
    global blk drop_space
    set key claims_$side
    if {![info exists blk($key)]} {set blk($key) {}}
    foreach c $blk($key) {
        lassign $c cnet cx cw cy1 cy2
        if {$cnet eq $net} continue
        set lo [expr {min($y1,$y2) - 0.2}]
        set hi [expr {max($y1,$y2) + 0.2}]
        if {abs($cx - $x) < ($cw + $w) / 2.0 + $drop_space && \
                $lo < $cy2 + $drop_space && $hi > $cy1 - $drop_space} {
            error "$blk(name): $net at x=$x clashes with $cnet at x=$cx ($side side)"
        }
    }
    lappend blk($key) [list $net $x $w [expr {min($y1,$y2) - 0.2}] [expr {max($y1,$y2) + 0.2}]]
}

# place the generated rows of one MOS device and wire its straps
proc place_mos {dev base cursor} {
    global blk row_gap
    lassign $dev kind name type w l ng rows d gate s opts
    set nf [expr {$ng / $rows}]
    if {$nf * $rows != $ng} {error "$name: $ng fingers do not split into $rows rows"}
    set wf [expr {double($w) / $ng}]
    set x0 [dict get $opts -x]
    set before [dict get $opts -before]
    if {$x0 eq ""} {
        set x0 [expr {$cursor + $before}]
        set blk(gap_$name) [expr {$cursor + $before / 2.0}]
    } elseif {[string index $x0 0] eq "@"} {
        # line up with a device already placed in the other row
        set x0 [expr {max($cursor, [lindex $blk(placed_[string range $x0 1 end]) 0])}]
    }
    set below [dict get $opts -above]
    if {$below ne ""} {
        lassign $blk(placed_$below) x0 base
        set x0 [expr {$x0 + [dict get $opts -xoff]}]
        set base [expr {$base + [dict get $opts -gap]}]
    }
    set rail_bottom [lindex $blk(rails) 0]
    set rail_top [lindex $blk(rails) 1]
    set parms [list w $wf l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    if {$type eq "n"} {
        lappend parms topc 1 botc 0
        set gen sg13g2::sg13_lv_nmos
        set cont ndc
    } else {
        lappend parms topc 0 botc 1
        set gen sg13g2::sg13_lv_pmos
        set cont pdc
    }

    # generate the first row to learn its geometry
    set inst ${name}_probe
    box values 0 0 0 0
    set cell [generate $gen $inst {*}$parms]
    select cell $inst
    delete
    set cb [layer_box $cell $cont]
    set pb [layer_box $cell pc]
    set bb [layer_box $cell *]
    set height [expr {[lindex $bb 3] - [lindex $bb 1]}]

    # column centres, contact span and gate bar, relative to the cell origin
    set col0 [expr {[lindex $cb 0] + 0.08}]
    set coln [expr {[lindex $cb 2] - 0.08}]
    set pitch [expr {$nf > 0 ? ($coln - $col0) / $nf : 0}]
    set cy1 [lindex $cb 1]
    set cy2 [lindex $cb 3]
    set gy [expr {([lindex $pb 1] + [lindex $pb 3]) / 2.0}]
    set ox [lindex $bb 0]
    set oy [lindex $bb 1]
    set bus_w 0.4

    # rows grow up from the base, the NMOS source bus below each row and
    # the PMOS bus above it
    set row_pitch [expr {$height + $bus_w + 0.3 + $row_gap}]
    set xleft [expr {$x0 + 1.0}]
    set xg [expr {$xleft - 0.8 - [dict get $opts -gshift]}]
    set xs [expr {$xleft + ($coln - $col0) + 0.8}]

    for {set r 0} {$r < $rows} {incr r} {
        if {$type eq "n"} {
            set cell_y [expr {$base + $bus_w + 0.3 + $r * $row_pitch}]
        } else {
            set cell_y [expr {$base + $r * $row_pitch}]
        }
        set cell_x [grid [expr {$xleft - ($col0 - $ox)}]]
        box values $cell_x [grid $cell_y] $cell_x [grid $cell_y]
        if {!$::dry} {generate $gen ${name}_$r {*}$parms}
        set ty [expr {$cell_y - $oy}]
        set c1 [expr {$cy1 + $ty}]
        set c2 [expr {$cy2 + $ty}]
        set gyr [expr {$gy + $ty}]
        set mid [expr {($c1 + $c2) / 2.0}]
        set sh [expr {max(0.3, min($c2 - $c1, 1.4))}]
        set sy1 [expr {$mid - $sh / 2.0}]
        set sy2 [expr {$mid + $sh / 2.0}]
        if {$type eq "n"} {
            set by2 [expr {$c1 - 0.3}]
            set by1 [expr {$by2 - $bus_w}]
        } else {
            set by1 [expr {$c2 + 0.3}]
            set by2 [expr {$by1 + $bus_w}]
        }
        set side $type

        # join the sources on a bus beside the row
        draw m1 [expr {$xleft - 0.13}] $by1 [expr {$xs + 0.2}] $by2
        set bottom $by1

        # Hang the tie from the bottom of the bus, to keep its pSD 0.3 um
        # from the gates (pSD.j).
        if {[dict get $opts -tie]} {
            set bottom [expr {$by1 - 0.25}]
            draw m1 [expr {$xleft - 0.13}] $bottom [expr {$xs + 0.2}] $by2
            draw ptap [expr {$xleft - 0.13}] $bottom [expr {$xs + 0.2}] [expr {$by2 - 0.15}]
            draw ptapc [expr {$xleft + 0.02}] [expr {$bottom + 0.05}] [expr {$xs + 0.05}] [expr {$by2 - 0.2}]
        }
        if {$r == 0} {set bottom_y $bottom}
        set first_odd {}
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$xleft + $k * $pitch}]
            if {$k % 2 == 0} {
                if {$type eq "n"} {
                    draw m1 [expr {$xk - 0.1}] $by1 [expr {$xk + 0.1}] [expr {$c1 + 0.05}]
                } else {
                    draw m1 [expr {$xk - 0.1}] [expr {$c2 - 0.05}] [expr {$xk + 0.1}] $by2
                }
            } else {
                if {$first_odd eq ""} {set first_odd $xk}
                set last_odd $xk
                draw m1 [expr {$xk - 0.15}] $sy1 [expr {$xk + 0.15}] $sy2
                draw via1 [expr {$xk - 0.1}] [expr {$sy1 + 0.05}] [expr {$xk + 0.1}] [expr {$sy2 - 0.05}]
            }
        }

        # join the drains on a Metal2 strap across the row
        set sx1 [expr {min($first_odd - 0.15, ($first_odd + $last_odd) / 2.0 - 0.3)}]
        set sx2 [expr {max($last_odd + 0.15, ($first_odd + $last_odd) / 2.0 + 0.3)}]
        draw m2 $sx1 $sy1 $sx2 $sy2
        set dstep [dict get $opts -dstep]
        if {$dstep == 0} {
            set kd [expr {2 * (($nf + 1) / 4) + 1}]
            if {$kd > $nf} {set kd 1}
            set dtaps [list $kd]
        } else {
            set dtaps {}
            for {set k [dict get $opts -doff]} {$k <= $nf} {incr k [expr {2 * $dstep}]} {lappend dtaps $k}
        }
        foreach k $dtaps {
            set xk [expr {$xleft + $k * $pitch}]
            lappend blk(terms) [list $side $d [grid $xk] [grid $mid] 2 d]
        }

        # bring the gate bar out to its tap
        draw m1 $xg [expr {$gyr - 0.105}] [expr {$xleft + 0.1}] [expr {$gyr + 0.105}]
        lappend blk(terms) [list $side $gate [grid $xg] [grid $gyr] 1 g]

        # tap the source bus, unless the rail takes it
        set ybus [expr {($by1 + $by2) / 2.0}]
        set on_rail [expr {($type eq "n" && $s eq $rail_bottom && $r == 0 && $below eq "") || \
                           ($type eq "p" && $s eq $rail_top && $r == $rows - 1)}]
        if {$on_rail} {
            lappend blk(busjoins) [list $type [expr {$xleft - 0.13}] [expr {$xs + 0.2}] $by1 $by2]
        }
        if {!$on_rail || $rows > 1} {
            set sstep [dict get $opts -sstep]
            if {$sstep == 0} {
                lappend blk(terms) [list $side $s [grid $xs] [grid $ybus] 1 s]
            } else {
                # source taps sit half way between the drain taps
                set soff [dict get $opts -soff]
                if {$soff eq ""} {set soff [expr {$sstep + 1}]}
                for {set k $soff} {$k <= $nf} {incr k [expr {2 * $sstep}]} {
                    lappend blk(terms) [list $side $s [grid [expr {$xleft + $k * $pitch}]] [grid $ybus] 1 s]
                }
            }
        }
    }
    set top [expr {$type eq "n" ? $base + $bus_w + 0.3 + $rows * $row_pitch - $row_gap : \
                   $base + $rows * $row_pitch - $row_gap}]
    set blk(placed_$name) [list $x0 $top]
    set cell_x1 [expr {$xleft - ($col0 - $ox)}]
    set cell_x2 [expr {$cell_x1 + [lindex $bb 2] - [lindex $bb 0]}]
    set blk(extent_$name) [list $cell_x1 $bottom_y $cell_x2 $top]
    set next [expr {$xs + 1.0}]
    if {$below ne ""} {set next [expr {max($next, $cursor)}]}
    return [list $next $top]
}

# place an rppd array; chains are {net_a net_b count} in order along the row
proc place_res {dev base cursor} {
    global blk
    lassign $dev kind name type w l chains opts
    set x0 [expr {[dict get $opts -x] ne "" ? [dict get $opts -x] : $cursor}]
    set nx 0
    foreach c $chains {incr nx [lindex $c 2]}
    box values [grid [expr {$x0 + 1.0}]] [grid [expr {$base + 0.7}]] [grid [expr {$x0 + 1.0}]] [grid [expr {$base + 0.7}]]
    set cell [generate sg13g2::rppd $name w $w l $l nx $nx guard 0 bar 0 vias 0]
    select cell $name
    lassign [box values] ix1 iy1 ix2 iy2
    set pads [layer_box $cell pc]
    set cbox [layer_box $cell *]
    if {$::dry} {
        select cell $name
        delete
    }

    # segment centres and pad rows from the contact pads
    set step [expr {$nx > 1 ? ([lindex $pads 2] - [lindex $pads 0] - 0.36) / ($nx - 1) : 0}]
    set x_first [expr {$ix1 + [lindex $pads 0] - [lindex $cbox 0] + 0.18}]
    set ytop [expr {$iy1 + [lindex $pads 3] - [lindex $cbox 1] - 0.08}]
    set ybot [expr {$iy1 + [lindex $pads 1] - [lindex $cbox 1] + 0.08}]

    # chain the segments in series, starting at the top
    set i 0
    foreach c $chains {
        lassign $c net_a net_b count
        for {set j 0} {$j < $count - 1} {incr j} {
            set xa [expr {$x_first + ($i + $j) * $step}]
            set yj [expr {$j % 2 == 0 ? $ybot : $ytop}]
            draw m1 [expr {$xa - 0.15}] [expr {$yj - 0.15}] [expr {$xa + $step + 0.15}] [expr {$yj + 0.15}]
        }
        set xa [expr {$x_first + $i * $step}]
        set xb [expr {$x_first + ($i + $count - 1) * $step}]
        set yb [expr {$count % 2 == 0 ? $ytop : $ybot}]
        if {$net_a eq $net_b} {
            # tie a dummy to the bottom rail beside the array
            set xo [expr {$i == 0 ? $xa - 0.75 : $xa + 0.45}]
            draw m1 $xo 0.3 [expr {$xo + 0.3}] [expr {$ytop + 0.15}]
            foreach yp [list $ytop $ybot] {
                draw m1 [expr {min($xo, $xa - 0.15)}] [expr {$yp - 0.15}] \
                    [expr {max($xo + 0.3, $xa + 0.15)}] [expr {$yp + 0.15}]
            }
        } else {
            lappend blk(terms) [list n $net_a [grid $xa] [grid $ytop] 1 r]
            lappend blk(terms) [list n $net_b [grid $xb] [grid $yb] 1 r]
        }
        incr i $count
    }
    return [list [expr {$ix2 + 1.2}] $iy2]
}

# place the devices, channel, rails and wires of the current block
proc end_block {} {
    global blk track_space via_pad
    set rail_height $blk(rail_h)
    set rail_bottom [lindex $blk(rails) 0]
    set rail_top [lindex $blk(rails) 1]
    set nbase [expr {$rail_height + 0.45}]

    # A packed channel needs the x span of every net first, so the rows are
    # placed once without drawing to learn them.
    set passes [expr {$blk(pack) ? {spans packed} : {listed}}]
    foreach pass $passes {
        set ::dry [expr {$pass eq "spans"}]
        set blk(terms) {}
        set blk(busjoins) {}

        # place the NMOS row
        set cursor 0.6
        set ntop $nbase
        set xmax 0
        set ties {}
        if {$blk(dnwell)} {
            lappend ties [list 0.6 {}]
            set cursor 1.6
        }
        set pocket_devices [lindex $blk(pocket) 1]
        foreach dev $blk(devices) {
            if {[lindex $dev 2] ne "n"} continue
            if {[lindex $dev 0] eq "mos"} {
                set base $nbase
                set lift lift_[lindex $dev 1]
                if {$pass eq "packed" && [info exists blk($lift)]} {set base [expr {$nbase + $blk($lift)}]}
                lassign [place_mos $dev $base $cursor] cursor top
            } else {
                lassign [place_res $dev $nbase $cursor] cursor top
            }
            set ntop [expr {max($ntop, $top)}]

            # keep every n+ diffusion of an isolated p-well near a tie (LU.b)
            # A pocket's devices carry their own ties, and a device under a
            # pocket gets a tie no higher than itself.
            set name [lindex $dev 1]
            if {$blk(dnwell) && [dict get [lindex $dev end] -above] eq "" && $name ni $pocket_devices} {
                lappend ties [list [expr {$cursor + 0.2}] $top]
                set cursor [expr {$cursor + 2.0}]
            }
            set xmax [expr {max($xmax, $cursor)}]
        }
        foreach tie $ties {
            lassign $tie x y2
            if {$y2 eq "" || [llength $pocket_devices] == 0} {set y2 $ntop}
            draw ptap [expr {$x - 0.3}] 0.3 [expr {$x + 0.3}] [expr {$y2 - 0.1}]
            draw ptapc [expr {$x - 0.15}] [expr {$rail_height + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.25}]
            draw m1 [expr {$x - 0.25}] 0.3 [expr {$x + 0.25}] [expr {$y2 - 0.2}]
        }

        # lay out the channel
        set y [expr {$ntop + 1.0}]
        if {$pass eq "packed"} {
            set heights {}
            foreach entry $levels {
                lassign $entry net level
                set old [expr {[dict exists $heights $level] ? [dict get $heights $level] : 0.4}]
                dict set heights $level [expr {max($old, [net_width $net])}]
            }
            set top_level [tcl::mathfunc::max {*}[dict keys $heights]]
            for {set level 0} {$level <= $top_level} {incr level} {
                set h [expr {[dict exists $heights $level] ? [dict get $heights $level] : 0.4}]
                set level_y($level) [expr {$y + $h / 2.0}]
                set y [expr {$y + $h + $track_space}]
            }
            foreach entry $levels {
                lassign $entry net level
                set blk(track_$net) $level_y($level)
            }
        } else {
            foreach net $blk(nets) {
                if {$net eq "-"} {
                    set y [expr {$y + 1.0}]
                    continue
                }
                set wt [net_width $net]
                set blk(track_$net) [expr {$y + $wt / 2.0}]
                set y [expr {$y + $wt + $track_space}]
            }
        }
        set pbase [expr {$y + 0.8}]

        # place the PMOS row
        set cursor 0.6
        set ptop $pbase
        foreach dev $blk(devices) {
            if {[lindex $dev 2] ne "p"} continue
            lassign [place_mos $dev $pbase $cursor] cursor top
            set ptop [expr {max($ptop, $top)}]
            set xmax [expr {max($xmax, $cursor)}]
        }
        set xmax [expr {$xmax + 1.0}]
        set xlink $xmax
        foreach lk $blk(links) {
            if {[lindex $lk 2] eq "end"} {set xmax [expr {$xmax + 1.0}]}
        }
        set blk(width) $xmax

        # collect the span of every net and give it a level
        if {$pass eq "spans"} {
            set spans {}
            foreach t $blk(terms) {
                lassign $t side net x
                dict lappend spans $net $x
            }
            foreach pt $blk(ports) {
                lassign $pt net side
                dict lappend spans $net [expr {$side eq "L" ? 0 : $xmax}]
            }
            set xl $xlink
            foreach lk $blk(links) {
                lassign $lk net side x
                if {$x eq "end"} {
                    set x [expr {$xl - 0.2}]
                    set xl [expr {$xl + 1.0}]
                } elseif {[string index $x 0] eq "@"} {
                    set x $blk(gap_[string range $x 1 end])
                }
                dict lappend spans $net $x
            }
            dict for {net xs} $spans {
                dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
            set levels [assign_levels $spans]

            # hang the NMOS devices from the channel, so that their wires to it
            # are short, and join their sources to the rail below
            foreach dev $blk(devices) {
                lassign $dev kind name type
                if {$kind ne "mos" || $type ne "n" || [dict get [lindex $dev end] -above] ne ""} continue
                set blk(lift_$name) [expr {$ntop - [lindex $blk(placed_$name) 1]}]
            }
        }
    }
    set ::dry 0

    # draw the rails with their taps
    draw ptap 0.2 0.1 [expr {$xmax - 0.2}] [expr {$rail_height - 0.1}]
    draw ptapc 0.35 0.22 [expr {$xmax - 0.35}] [expr {$rail_height - 0.22}]
    draw m1 0.2 0.05 [expr {$xmax - 0.2}] [expr {$rail_height - 0.05}]
    set ytap [expr {$ptop + 0.9}]
    set blk(top) [expr {$ytap + $rail_height + 0.6}]
    set wx1 0
    set wx2 $xmax
    if {$blk(dnwell)} {
        set wx1 -3.0
        set wx2 [expr {$xmax + 3.0}]
    }
    draw nwell $wx1 [expr {$pbase - 0.8}] $wx2 $blk(top)
    draw ntap 0.4 [expr {$ytap + 0.1}] [expr {$xmax - 0.4}] [expr {$ytap + $rail_height - 0.1}]
    draw ntapc 0.55 [expr {$ytap + 0.22}] [expr {$xmax - 0.55}] [expr {$ytap + $rail_height - 0.22}]
    draw m1 0.2 [expr {$ytap + 0.05}] [expr {$xmax - 0.2}] [expr {$ytap + $rail_height - 0.05}]
    if {$blk(rail_top_metal) > 1} {
        rail_metal 0.2 0.05 [expr {$xmax - 0.2}] [expr {$rail_height - 0.05}] $blk(rail_top_metal)
        rail_metal 0.2 [expr {$ytap + 0.05}] [expr {$xmax - 0.2}] [expr {$ytap + $rail_height - 0.05}] \
            $blk(rail_top_metal)
    }

    # widen the TopMetal1 of heavy rails outward to 6 um, 90 mA at 15 mA/um
    if {$blk(rail_top_metal) >= 6} {
        draw m6 0.2 [expr {$rail_height - 6.05}] [expr {$xmax - 0.2}] [expr {$rail_height - 0.05}]
        draw m6 0.2 [expr {$ytap + 0.05}] [expr {$xmax - 0.2}] [expr {$ytap + 6.05}]
    }
    set blk(rail_bottom_y) [expr {$rail_height / 2.0}]
    set blk(rail_top_y) [expr {$ytap + $rail_height / 2.0}]

    # join source buses to their rail
    foreach j $blk(busjoins) {
        lassign $j type x1 x2 y1 y2
        if {$type eq "n"} {
            draw m1 $x1 0.3 $x2 $y2
        } else {
            draw m1 $x1 $y1 $x2 [expr {$ytap + 0.3}]
        }
    }

    # isolate the NMOS row in a deep n-well, closed by an n-well ring on
    # three sides and by the PMOS n-well on the fourth
    if {$blk(dnwell)} {
        set top_edge [expr {$pbase - 0.8 + 1.0}]
        draw dnwell -3.0 -3.0 [expr {$xmax + 3.0}] $top_edge
        draw nwell -3.0 -3.0 -1.4 $top_edge
        draw nwell [expr {$xmax + 1.4}] -3.0 [expr {$xmax + 3.0}] $top_edge
        draw nwell -3.0 -3.0 [expr {$xmax + 3.0}] -1.4
        draw pwell -1.4 -1.4 [expr {$xmax + 1.4}] [expr {$pbase - 0.8}]
        draw ntap -2.7 -2.7 [expr {$xmax + 2.7}] -1.7
        draw ntapc -2.55 -2.55 [expr {$xmax + 2.55}] -1.85
        draw m1 -2.65 -2.65 [expr {$xmax + 2.65}] -1.75
        foreach {x1 x2} [list -2.7 -1.7 [expr {$xmax + 1.7}] [expr {$xmax + 2.7}]] {
            draw ntap $x1 -2.7 $x2 [expr {$pbase - 1.2}]
            draw ntapc [expr {$x1 + 0.15}] -2.55 [expr {$x2 - 0.15}] [expr {$pbase - 1.35}]
            draw m1 [expr {$x1 + 0.05}] -2.65 [expr {$x2 - 0.05}] [expr {$ytap + $rail_height - 0.05}]
        }
        draw m1 -2.65 [expr {$ytap + 0.05}] [expr {$xmax + 2.65}] [expr {$ytap + $rail_height - 0.05}]
    }

    # wall off the pocket with n-well: a strip under its devices and one on
    # its left, closed by the outer ring on the right and the PMOS n-well above
    if {[llength $pocket_devices] > 0} {
        set px1 1e9
        set py1 1e9
        set below_top 0
        foreach name $pocket_devices {
            lassign $blk(extent_$name) x1 y1 x2 y2
            set px1 [expr {min($px1, $x1)}]
            set py1 [expr {min($py1, $y1)}]
        }
        foreach dev $blk(devices) {
            set name [lindex $dev 1]
            if {[lindex $dev 2] ne "n" || $name in $pocket_devices} continue
            lassign $blk(extent_$name) x1 y1 x2 y2
            if {$x2 > $px1} {set below_top [expr {max($below_top, $y2)}]}
        }
        set strip_top [expr {$py1 - 0.45}]
        set strip_bottom [expr {$strip_top - 0.8}]
        if {$strip_bottom < $below_top + 0.35} {
            error "$blk(name): no room for the pocket wall under [lindex $pocket_devices 0]"
        }
        set wall_x2 [expr {$px1 - 0.4}]
        draw nwell [expr {$wall_x2 - 0.8}] $strip_bottom [expr {$xmax + 1.4}] $strip_top
        draw nwell [expr {$wall_x2 - 0.8}] $strip_bottom $wall_x2 [expr {$pbase - 0.8}]
        set blk(pocket_wall) [list [expr {$wall_x2 - 0.8}] $strip_bottom $wall_x2 $strip_top]
    }

    # tap rails for nets that also have a track
    foreach lk $blk(links) {
        lassign $lk net side x
        if {$x eq "end"} {
            set x [expr {$xlink - 0.2}]
            set xlink [expr {$xlink + 1.0}]
        } elseif {[string index $x 0] eq "@"} {
            set x $blk(gap_[string range $x 1 end])
        }
        if {$side eq "n"} {
            lappend blk(terms) [list n $net [grid $x] [grid $blk(rail_bottom_y)] 1 r]
        } else {
            lappend blk(terms) [list p $net [grid $x] [grid $blk(rail_top_y)] 1 r]
        }
    }

    # drop every terminal to its track
    foreach net $blk(nets) {set span_$net {}}
    set blk(nets) [lsearch -all -inline -not -exact $blk(nets) -]
    set groups [dict create]
    foreach t $blk(terms) {
        lassign $t side net x y from kind
        if {![info exists blk(track_$net)] && $net ne $rail_bottom && $net ne $rail_top && \
                $net ni $blk(local)} {
            error "$blk(name): net $net has no track"
        }
        dict lappend groups "$side $net $x" [list $y $from $kind]
    }
    dict for {key points} $groups {
        lassign $key side net x
        if {[info exists blk(track_$net)]} {
            set yt $blk(track_$net)
            set ys [list $yt]
        } elseif {$net in $blk(local)} {
            set yt {}
            set ys {}
        } else {
            # a rail net: run the wire to the rail instead
            set yt [expr {$side eq "n" ? $blk(rail_bottom_y) : $blk(rail_top_y)}]
            set ys [list $yt]
        }
        set w [net_width $net]
        set wd [expr {min(max($w, 0.3), 1.0)}]
        foreach p $points {
            lassign $p y from kind
            lappend ys $y
            set pad [expr {$kind eq "d" ? $wd : 0}]
            if {$side eq "n"} {
                if {$from < 3} {via_stack $x $y $from 3 $pad}
            } else {
                via_stack $x $y $from 5 $pad
            }
        }
        set wc [expr {max($wd, $via_pad)}]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set lo [expr {[info exists blk(track_$net)] ? 4 : 1}]
        if {[dict exists $blk(trunks) $net]} {
            # a trunk is reached through Metal4 and Metal5 pads, which both rows must respect
            claim_wire n $net $x $wc $y1 $y2
            claim_wire p $net $x 0.9 [expr {$yt - 0.45}] [expr {$yt + 0.45}]
            draw m3 [expr {$x - $wd/2}] $y1 [expr {$x + $wd/2}] $y2
            via_stack $x $yt 3 6 [expr {max($via_pad, $wd)}]
        } elseif {$side eq "n"} {
            claim_wire n $net $x $wc $y1 $y2
            draw m3 [expr {$x - $wd/2}] $y1 [expr {$x + $wd/2}] $y2
            if {$yt ne ""} {
                via_stack $x $yt [expr {min($lo, 3)}] [expr {max($lo, 3)}] [expr {max($via_pad, $wd)}]
            }
        } else {
            claim_wire p $net $x $wc $y1 $y2
            draw m5 [expr {$x - $wd/2}] $y1 [expr {$x + $wd/2}] $y2
            if {$yt ne ""} {via_stack $x $yt $lo 5 [expr {max($via_pad, $wd)}]}
        }
        if {[info exists blk(track_$net)]} {lappend span_$net $x}
    }

    # draw the tracks, out to the block edge for ports
    foreach net $blk(nets) {
        set xs [set span_$net]
        foreach pt $blk(ports) {
            lassign $pt pnet side
            if {$pnet ne $net} continue
            lappend xs [expr {$side eq "L" ? 0 : $xmax}]
        }
        if {[llength $xs] == 0} continue
        set w [net_width $net]
        set yt $blk(track_$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set x1 [expr {max($x1, 0)}]
        set x2 [expr {min($x2, $xmax)}]
        if {[dict exists $blk(trunks) $net]} {
            set tw [dict get $blk(trunks) $net]
            draw m6 [expr {$x1 - 0.7}] [expr {$yt - $tw/2}] [expr {$x2 + 0.7}] [expr {$yt + $tw/2}]
        } else {
            draw m4 $x1 [expr {$yt - $w/2}] $x2 [expr {$yt + $w/2}]
        }
        puts "track $blk(name) $net: x [format %.2f $x1] to [format %.2f $x2], y [format %.2f $yt]"
    }

    # label the ports and rails
    foreach pt $blk(ports) {
        lassign $pt net side
        set xl [expr {$side eq "L" ? 0.2 : $xmax - 0.2}]
        box values [grid $xl] [grid $blk(track_$net)] [grid $xl] [grid $blk(track_$net)]
        label $net c [expr {[dict exists $blk(trunks) $net] ? "m6" : "m4"}]
    }

    # name the inner nets, so that the extracted netlist reads like the schematic
    set port_nets {}
    foreach pt $blk(ports) {lappend port_nets [lindex $pt 0]}
    foreach net $blk(nets) {
        if {$net in $port_nets || [llength [set span_$net]] == 0} continue
        set xl [tcl::mathfunc::min {*}[set span_$net]]
        box values [grid $xl] [grid $blk(track_$net)] [grid $xl] [grid $blk(track_$net)]
        label $net c [expr {[dict exists $blk(trunks) $net] ? "m6" : "m4"}]
    }
    box values 0.4 [grid $blk(rail_bottom_y)] 0.4 [grid $blk(rail_bottom_y)]
    label $rail_bottom c m1
    box values 0.4 [grid $blk(rail_top_y)] 0.4 [grid $blk(rail_top_y)]
    label $rail_top c m1
    global track railpos
    foreach net $blk(nets) {set track($blk(name),$net) $blk(track_$net)}
    set railpos($blk(name)) [list $blk(rail_bottom_y) $blk(rail_top_y) $rail_height]
    save $blk(name)
    return [list $xmax $blk(top)]
}

# splitter
begin_block splitter {VSS IN N1 N2 OUTP OUTN VDD}
rails VSS VDD
pin IN L
pin OUTP R
pin OUTN R
#   name type  W    L    ng rows  d    g    s
mos M1   n     0.4  0.13 1  1     N1   IN   VSS
mos M3   n     1    0.13 2  1     OUTP N1   VSS
mos M9   n     0.5  0.13 1  1     OUTP OUTN VSS
mos M5   n     0.5  0.13 1  1     IN   VDD  N2
mos M7   n     1    0.13 2  1     OUTN N2   VSS
mos M11  n     0.5  0.13 1  1     OUTN OUTP VSS
mos M2   p     1.6  0.13 1  1     N1   IN   VDD
mos M4   p     2    0.13 2  1     OUTP N1   VDD
mos M10  p     1    0.13 1  1     OUTP OUTN VDD
mos M6   p     1    0.13 1  1     N2   VSS  IN
mos M8   p     2    0.13 2  1     OUTN N2   VDD
mos M12  p     1    0.13 1  1     OUTN OUTP VDD
rail_link VSS n end
rail_link VDD p end
set size(splitter) [end_block]


# delay cell
# XN and XP set the delay through their capacitance and swing in opposite
# directions, so each runs between empty slots, and their PMOS loads sit
# over the input pair to keep both short.
begin_block delay_cell {XN XP INP INN TAIL NREF VSS VDD VCTRL SN SP NA NB LN LP DN1 DP1 DN2 DP2 OUTN OUTP} {OUTN 1.0 XN 0.2 XP 0.2 SN 0.2 SP 0.2 LN 0.2 LP 0.2 NA 0.2 NB 0.2 TAIL 0.2}
pack_tracks {XN XP OUTN}
rails VSS VDD
pin INP L
pin INN L
pin VCTRL L
pin OUTP R
pin OUTN R
#   name type  W    L    ng  rows  d    g     s
resistor_array R1 10 {{VSS VSS 1} {VDD NREF 15} {VSS VSS 1}}
mos M1   n     1    0.5  1   1     NREF NREF  VSS
mos M2   n     24   0.5  24  1     TAIL NREF  VSS
mos M7   n     1    0.3  1   1     SN   XN    VSS
mos M3   n     2    0.13 2   1     XN   INP   TAIL
mos M4   n     2    0.13 2   1     XP   INN   TAIL
mos M9   n     1    0.3  1   1     SP   XP    VSS
mos M13  n     2    0.13 1   1     LN   SN    NA   -before 1.6
mos M14  n     2    0.13 1   1     NA   LP    VSS
mos M17  n     2    0.13 1   1     LP   SP    NB
mos M18  n     2    0.13 1   1     NB   LN    VSS
mos M19  n     2    0.13 1   1     DN1  LP    VSS
mos M21  n     2    0.13 1   1     DP1  LN    VSS
mos M23  n     64   0.13 32  1     DN2  DN1   VSS
mos M25  n     88   0.13 44  1     OUTN DN2   VSS  -dstep 5
mos M27  n     1    0.13 1   1     DP2  DP1   VSS
mos M29  n     1    0.13 1   1     OUTP DP2   VSS
mos M8   p     2    0.3  1   1     SN   XN    VDD  -x @M7
mos M31  p     1.2  1.42 1   1     XN   VSS   VDD
mos M5   p     1.05 0.35 1   1     XN   VCTRL VDD  -x @M3
mos M6   p     1.05 0.35 1   1     XP   VCTRL VDD  -x @M4
mos M32  p     1.2  1.42 1   1     XP   VSS   VDD
mos M10  p     2    0.3  1   1     SP   XP    VDD  -x @M9
mos M11  p     2    0.13 1   1     LN   SN    VDD
mos M12  p     2    0.13 1   1     LN   LP    VDD
mos M15  p     2    0.13 1   1     LP   SP    VDD
mos M16  p     2    0.13 1   1     LP   LN    VDD
mos M20  p     12   0.13 6   1     DN1  LP    VDD
mos M22  p     12   0.13 6   1     DP1  LN    VDD
mos M24  p     16   0.13 8   1     DN2  DN1   VDD
mos M26  p     440  0.13 220 4     OUTN DN2   VDD  -dstep 5 -sstep 5
mos M28  p     2    0.13 1   1     DP2  DP1   VDD
mos M30  p     2    0.13 1   1     OUTP DP2   VDD
rail_link VDD p 1.2
rail_link VSS n @M13
set size(delay_cell) [end_block]

# edge gate
begin_block edge_gate {B - Y - A} {A 1.0 Y 1.0}
rails VSS A
pin A L
pin B L
pin Y R
#   name type  W    L    ng rows  d    g     s
mos M2   n     120  0.13 60 2     Y    B     VSS  -dstep 5 -sstep 5
mos M1   p     280  0.13 140 4    Y    B     A    -dstep 5 -sstep 5
rail_link A p end
set size(edge_gate) [end_block]

# pulse buffer and driver, sharing one isolated p-well on VSSRF
# The driver's switch and cascode rows share one column grid, shifted by a
# finger, so that each MID wire rises straight from switch drains to cascode
# sources and each D wire from cascode drains to the trunk.
begin_block output_stage {D IN INB G VDDRF} {INB 0.6 G 1.0 MID 1.0 VSSRF 1.0 D 1.0}
rails VSSRF VDDRF 1 2.0 6
trunk D 6.0
local_net MID
pocket MID {driver_M2 driver_M3}
pin IN L
pin D R
pin G R
#   name        type  W    L    ng   rows  d     g     s
mos buffer_M2   n     88   0.13 44   2     INB   IN    VSSRF -dstep 5 -sstep 5
mos buffer_M4   n     110  0.13 55   5     G     INB   VSSRF -dstep 5 -sstep 5
mos driver_M1   n     116  0.13 58   1     MID   G     VSSRF -dstep 3
mos driver_M2   n     560  0.13 280  5     D     VDDRF MID   -dstep 3 -doff 3 -sstep 3 -soff 0 -above driver_M1 -xoff 0.51 -gshift 1.7 -gap 1.9 -tie 1
mos driver_M3   n     40   0.13 20   1     VDDRF D     MID   -dstep 3 -doff 1 -sstep 3 -soff 0 -above driver_M2 -gshift 3.0 -tie 1
mos buffer_M1   p     160  0.13 80   2     INB  IN    VDDRF -dstep 5 -sstep 5
mos buffer_M3   p     240  0.13 120  4     G    INB   VDDRF -dstep 5 -sstep 5
rail_link VDDRF p end
set size(output_stage) [end_block]

# top cell
load pulse_core -silent
set blk(name) pulse_core

proc place {cell name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $name
}

# a pin position of a placed block
proc at {cell x y net} {
    global track
    return [expr {$y + $track($cell,$net)}]
}

# label a port of pulse_core on a shape drawn in the top cell
proc port_label {net layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    box values [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]] \
        [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]]
    label $net c $layer
    port make
}

# horizontal Metal4 and vertical Metal5 of one route
proc hwire {x1 x2 y w} {draw m4 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]}
proc vwire {x y1 y2 w} {
    draw m5 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
    via_stack $x $y1 4 5 $w
    via_stack $x $y2 4 5 $w
}

# join a rail end to a Metal2 strap with Metal1
proc rail_to_strap {x_rail x_strap y h} {
    draw m1 $x_rail [expr {$y - $h/2}] $x_strap [expr {$y + $h/2}]
    via_stack $x_strap $y 1 2 [expr {min($h, 1.0)}]
}

lassign $size(splitter) split_w split_h
lassign $size(delay_cell) delay_w delay_h
lassign $size(edge_gate) gate_w gate_h
lassign $size(output_stage) out_w out_h

# floorplan: splitter, the delay pair stacked in one orientation, edge gate, output stage
set delay_x [expr {$split_w + 12.0}]
set tuned_y 0.0
set fixed_y [expr {$delay_h + 2.0}]
set split_y [expr {($fixed_y + $delay_h) / 2.0 - $split_h / 2.0}]
set gate_x [expr {$delay_x + $delay_w + 10.0}]
set out_x [expr {$gate_x + $gate_w + 13.0}]
set out_y 3.0

# centre the edge gate between the cell outputs, so that the A and B routes are mirror images
set a_y [at delay_cell 0 $fixed_y OUTN]
set b_y [at delay_cell 0 $tuned_y OUTN]
set gate_y [expr {($a_y + $b_y) / 2.0 - ($track(edge_gate,A) + $track(edge_gate,B)) / 2.0}]

place splitter Xsplit 0 $split_y
place delay_cell Xfixed $delay_x $fixed_y
place delay_cell Xtuned $delay_x $tuned_y
place edge_gate Xgate $gate_x $gate_y
place output_stage Xout $out_x $out_y

# split the clock to both cells
set column_p [expr {$split_w + 3.0}]
set column_n [expr {$split_w + 5.0}]
foreach {net pin column} [list OUTP INP $column_p OUTN INN $column_n] {
    set ys [at splitter 0 $split_y $net]
    hwire [expr {$split_w - 0.3}] [expr {$column + 0.2}] $ys 0.4
    set yf [at delay_cell 0 $fixed_y $pin]
    set yt [at delay_cell 0 $tuned_y $pin]
    hwire [expr {$column - 0.2}] [expr {$delay_x + 0.3}] $yf 0.4
    hwire [expr {$column - 0.2}] [expr {$delay_x + 0.3}] $yt 0.4
    vwire $column [expr {min($ys, $yt)}] [expr {max($ys, $yf)}] 0.4
    via_stack $column $ys 4 5
}

# join the delay cell outputs to the edge gate, equal in length and width
set column_ab [expr {$delay_x + $delay_w + 5.0}]
set gate_a [at edge_gate 0 $gate_y A]
set gate_b [at edge_gate 0 $gate_y B]
foreach {src dst} [list $a_y $gate_a $b_y $gate_b] {
    hwire [expr {$delay_x + $delay_w - 0.3}] [expr {$column_ab + 0.5}] $src 1.0
    hwire [expr {$column_ab - 0.5}] [expr {$gate_x + 0.3}] $dst 1.0
    vwire $column_ab [expr {min($src, $dst)}] [expr {max($src, $dst)}] 1.0
}
set route_a [expr {$gate_x - $delay_x - $delay_w + abs($a_y - $gate_a)}]
set route_b [expr {$gate_x - $delay_x - $delay_w + abs($b_y - $gate_b)}]
puts "routes A and B: [format %.2f $route_a] and [format %.2f $route_b] um"

# carry the pulse to the output stage
set column_y [expr {$gate_x + $gate_w + 5.0}]
set y_src [at edge_gate 0 $gate_y Y]
set y_dst [at output_stage 0 $out_y IN]
hwire [expr {$gate_x + $gate_w - 0.3}] [expr {$column_y + 0.5}] $y_src 1.0
hwire [expr {$column_y - 0.5}] [expr {$out_x + 0.3}] $y_dst 1.0
vwire $column_y [expr {min($y_src, $y_dst)}] [expr {max($y_src, $y_dst)}] 1.0

# fill the corner between the two Metal4 runs, which can come too close for M4.b
draw m4 [expr {$column_y - 0.5}] [expr {min($y_src, $y_dst) - 0.5}] [expr {$column_y + 0.5}] \
    [expr {max($y_src, $y_dst) + 0.5}]

# supply the splitter, the delay pair and the edge gate from two straps in each gap
set strap_vss [expr {$split_w + 8.0}]
set strap_vdd [expr {$split_w + 10.0}]
set strap_vss_right [expr {$delay_x + $delay_w + 8.0}]
foreach {cell x y w} [list splitter 0 $split_y $split_w delay_cell $delay_x $fixed_y $delay_w \
                          delay_cell $delay_x $tuned_y $delay_w edge_gate $gate_x $gate_y $gate_w] {
    lassign $railpos($cell) rail_bottom rail_top height
    set h [expr {$height - 0.1}]
    if {$cell eq "splitter"} {
        rail_to_strap [expr {$w - 0.3}] $strap_vss [expr {$y + $rail_bottom}] $h
        rail_to_strap [expr {$w - 0.3}] $strap_vdd [expr {$y + $rail_top}] $h
    } elseif {$cell eq "delay_cell"} {
        rail_to_strap [expr {$x + 0.3}] $strap_vss [expr {$y + $rail_bottom}] $h
        rail_to_strap [expr {$x + 0.3}] $strap_vdd [expr {$y + $rail_top}] $h
        rail_to_strap [expr {$x + $w - 0.3}] $strap_vss_right [expr {$y + $rail_bottom}] $h
    } else {
        rail_to_strap [expr {$x + 0.3}] $strap_vss_right [expr {$y + $rail_bottom}] $h
    }
}
set low [expr {min($split_y, $tuned_y, $gate_y)}]
set high [expr {max($fixed_y + $delay_h, $split_y + $split_h)}]
draw m2 [expr {$strap_vss - 0.5}] $low [expr {$strap_vss + 0.5}] $high
draw m2 [expr {$strap_vdd - 0.5}] $low [expr {$strap_vdd + 0.5}] $high
draw m2 [expr {$strap_vss_right - 0.5}] [expr {min($tuned_y, $gate_y)}] [expr {$strap_vss_right + 0.5}] \
    [expr {max($fixed_y, $gate_y + $gate_h)}]

# label the ports of pulse_core
set y_in [at splitter 0 $split_y IN]
port_label IN m4 -2.0 [expr {$y_in - 0.2}] 0.3 [expr {$y_in + 0.2}]
set y_fix [at delay_cell 0 $fixed_y VCTRL]
port_label VFIX m4 [expr {$delay_x - 2.0}] [expr {$y_fix - 0.2}] [expr {$delay_x + 0.3}] [expr {$y_fix + 0.2}]
set y_tune [at delay_cell 0 $tuned_y VCTRL]
port_label VTUNE m4 [expr {$delay_x - 2.0}] [expr {$y_tune - 0.2}] [expr {$delay_x + 0.3}] [expr {$y_tune + 0.2}]
set y_d [at output_stage 0 $out_y D]
port_label D m6 [expr {$out_x + $out_w - 1.0}] [expr {$y_d - 3.0}] [expr {$out_x + $out_w + 0.7}] [expr {$y_d + 3.0}]
set y_g [at output_stage 0 $out_y G]
port_label G m4 [expr {$out_x + $out_w - 1.0}] [expr {$y_g - 0.5}] [expr {$out_x + $out_w}] [expr {$y_g + 0.5}]
port_label VDD m2 [expr {$strap_vdd - 0.5}] [expr {$high - 1.0}] [expr {$strap_vdd + 0.5}] $high
port_label VSS m2 [expr {$strap_vss - 0.5}] [expr {$high - 1.0}] [expr {$strap_vss + 0.5}] $high
lassign $railpos(output_stage) rail_bottom rail_top height
port_label VDDRF m6 [expr {$out_x + 0.2}] [expr {$out_y + $rail_top - $height/2 + 0.05}] \
    [expr {$out_x + 2.2}] [expr {$out_y + $rail_top + $height/2 - 0.05}]
# VSSRF is taken at the driver end of its rail, beside D, to keep the pulse loop short
port_label VSSRF m6 [expr {$out_x + $out_w - 2.2}] [expr {$out_y + 0.05}] [expr {$out_x + $out_w - 0.2}] \
    [expr {$out_y + $height - 0.05}]

# name MID as the extracted netlist will call it, on the Metal3 pad of one of its terminals
# The terms still hold the output stage's, the last block drawn, in its own coordinates.
lassign [lsearch -inline -index 1 $blk(terms) MID] side net x_mid y_mid
set x_mid [expr {$out_x + $x_mid}]
set y_mid [expr {$out_y + $y_mid}]
draw m3 [expr {$x_mid - 0.2}] [expr {$y_mid - 0.2}] [expr {$x_mid + 0.2}] [expr {$y_mid + 0.2}]
box values [grid $x_mid] [grid $y_mid] [grid $x_mid] [grid $y_mid]
label Xdriver_MID c m3
save pulse_core

# write the views
writeall force
load pulse_core
gds write pulse_core.gds
quit -noprompt
