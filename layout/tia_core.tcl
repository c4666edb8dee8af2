# tia_core layout: main and replica TIA from the PDK's Magic device generators
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tia_core.tcl
# Writes build/layout/tia_core.gds.

# Device sizes. w is one finger, and every device is two instances of nf fingers
# in mos_order (M1: 2 x 10 x 5 um = 100 um)
set m1_model  sky130_fd_pr__nfet_01v8_lvt
set m1_w      5.0
set m1_l      0.15
set m1_nf     10
set m2_model  sky130_fd_pr__nfet_01v8
set m2_w      5.0
set m2_l      0.15
set m2_nf     9
set mp_model  sky130_fd_pr__pfet_01v8
set mp_w      4.0
set mp_l      0.25
set mp_nf     12

# Resistor segments and capacitors
set rl_w      5.73
set rl_l      3.2
set rf_w      1.41
set rf_l      5.3
set rb_w      0.35
set rb_l      50
set rb_count  4
set cb_side   32
set cd_side   11.2
set lift_w    1.41
set lift_l    5.3

# Matching order, A = main, B = replica, D = dummy
set mos_order {A B B A}
set res_order {D A B B A D}

# Five main and five replica lift segments cannot share a centroid in a row of
# ten, so a dummy takes the middle slot (A at -5 -2 1 2 4 and B at -4 -3 -1 3 5
# pitches from it)
set lift_order {D A B B A B D A A B A B D}

# Pitches and clearances (um)
set track_w     0.5
set track_space 0.3
set riser_w     0.6
set riser_space 0.6
set device_gap  0.6
set row_gap     1.5
set ring_clear  1.0
set block_gap   2.0

set out_gds build/layout/tia_core.gds

# Drawing helpers

proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# A via with both metals grown along y, since a via's own metal meets the
# enclosure rules only where the wire around it is wider than the via
proc via {layer below above x y size} {
    set half [expr {$size / 2.0}]
    set long [expr {$half + 0.04}]
    foreach metal [list $below $above] {
        rect $metal [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {via via1 metal1 metal2 $x $y 0.26}
proc via2 {x y} {via via2 metal2 metal3 $x $y 0.32}
proc via3 {x y} {via via3 metal3 metal4 $x $y 0.36}

proc generate {device args} {
    return [magic::gencell_makecell sky130::$device {*}$args]
}

# res_high_po comes in fixed widths, one generator each (0.35 -> _0p35)
proc res_device {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# Bounding box of a cell relative to its origin, in um
proc cell_bbox {cell} {
    box 0 0 0 0
    set instance [getcell $cell child 0 0 parent 0 0]
    select cell $instance
    set values [box values]
    delete
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Horizontal metal2 tracks are collected while the devices are placed, and
# drawn once the riser bus is known: each runs from its net's riser to xend.
set tracks {}
set extent {1e9 1e9 -1e9 -1e9}

proc track {net ylo yhi xend} {
    global tracks
    lappend tracks [list $net $ylo $yhi $xend]
}

proc grow_extent {x0 y0 x1 y1} {
    global extent
    lassign $extent ex0 ey0 ex1 ey1
    set extent [list [expr {min($ex0, $x0)}] [expr {min($ey0, $y0)}] \
                     [expr {max($ex1, $x1)}] [expr {max($ey1, $y1)}]]
}

# Finger pitch of a MOS generator, from the bounding boxes of nf and nf + 1
proc finger_pitch {model w l nf} {
    set one [generate $model w $w l $l nf $nf guard 0]
    set two [generate $model w $w l $l nf [expr {$nf + 1}] guard 0]
    lassign [cell_bbox $one] a0 - a1 -
    lassign [cell_bbox $two] b0 - b1 -
    return [expr {($b1 - $b0) - ($a1 - $a0)}]
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {$item ne "" && [lsearch -exact $result $item] < 0} {lappend result $item}
    }
    return $result
}

# One row of MOS instances in the matching order. gate, source and drain map
# A and B to nets. Gate contacts alternate top and bottom, so each instance
# gets a metal1 strap on both sides, each reaching its own metal2 gate track.
proc mos_row {prefix model w l nf gate source drain x0 y0} {
    global mos_order track_w track_space device_gap

    set cell [generate $model w $w l $l nf $nf guard 0]
    set pitch [finger_pitch $model $w $l $nf]
    lassign [cell_bbox $cell] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]

    set gate_nets [unique [list [dict get $gate A] [dict get $gate B]]]
    set sd_nets [unique [list [dict get $source A] [dict get $source B] \
                              [dict get $drain A] [dict get $drain B]]]
    set track_pitch [expr {$track_w + $track_space}]
    set gate_band [expr {0.16 + [llength $gate_nets] * $track_pitch}]
    set yc [expr {$y0 + $gate_band + $w / 2.0}]
    set strap_half [expr {($nf - 1) / 2.0 * $pitch + 0.15}]

    set sd_pitch [expr {$w / [llength $sd_nets]}]
    set sd_width [expr {min($track_w, $sd_pitch - 0.3)}]
    foreach net $sd_nets {
        set k [lsearch -exact $sd_nets $net]
        set sd_y($net) [expr {$yc - $w / 2.0 + ($k + 0.5) * $sd_pitch}]
    }
    foreach net $gate_nets {
        set j [lsearch -exact $gate_nets $net]
        set top_lo($net) [expr {$yc + $w / 2.0 + 0.16 + $j * $track_pitch}]
        set bottom_hi($net) [expr {$yc - $w / 2.0 - 0.16 - $j * $track_pitch}]
    }

    set x [expr {$x0 - $bx0}]
    set index 0
    foreach role $mos_order {
        incr index
        place $cell ${prefix}_$index $x $yc

        set g [dict get $gate $role]
        set s0 [expr {$x - $strap_half}]
        set s1 [expr {$x + $strap_half}]
        set top_hi [expr {$top_lo($g) + $track_w}]
        set bottom_lo [expr {$bottom_hi($g) - $track_w}]
        rect metal1 $s0 [expr {$yc + $w / 2.0 + 0.16}] $s1 $top_hi
        rect metal1 $s0 $bottom_lo $s1 [expr {$yc - $w / 2.0 - 0.16}]
        for {set vx [expr {$s0 + 0.3}]} {$vx < $s1 - 0.2} {set vx [expr {$vx + 1.5}]} {
            via1 $vx [expr {$top_lo($g) + $track_w / 2.0}]
            via1 $vx [expr {$bottom_hi($g) - $track_w / 2.0}]
        }

        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [dict get [expr {$k % 2 ? $drain : $source}] $role]
            via1 $sx $sd_y($net)
        }
        set x [expr {$x + $width + $device_gap}]
    }
    set xend [expr {$x - $device_gap + 0.3}]

    foreach net $sd_nets {
        track $net [expr {$sd_y($net) - $sd_width / 2.0}] [expr {$sd_y($net) + $sd_width / 2.0}] $xend
    }
    foreach net $gate_nets {
        track $net $top_lo($net) [expr {$top_lo($net) + $track_w}] $xend
        track $net [expr {$bottom_hi($net) - $track_w}] $bottom_hi($net) $xend
    }
    set top [expr {$yc + $w / 2.0 + $gate_band}]
    grow_extent $x0 $y0 $xend $top
    return [list $x0 $y0 $xend $top]
}

# Guard ring through the kit's own ring drawing, in a cell of its own so that
# its boundary property does not land on the top cell
proc guard_ring {name kind box_um} {
    lassign $box_um x0 y0 x1 y1
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set params [dict merge $sky130::ruleset $types \
        {full_metal 1 rlcov 100 tbcov 100 glc 1 grc 1 gtc 1 gbc 1 \
         viagl 100 viagr 100 viagt 0 viagb 0}]
    cellname create $name
    pushstack $name
    box 0 0 0 0
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params
    popstack
    place $name ${name}_0 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    grow_extent [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
}

# One generated row of count segments, its bounding box and its segment pitch
proc res_row {device w l count} {
    set cell [generate $device w $w l $l nx $count guard 1 viagl 100 viagr 100]
    set single [generate $device w $w l $l nx 1 guard 1]
    lassign [cell_bbox $cell] bx0 by0 bx1 by1
    lassign [cell_bbox $single] sx0 - sx1 -
    set pitch [expr {($bx1 - $bx0 - ($sx1 - $sx0)) / ($count - 1)}]
    return [list $cell $bx0 $by0 $bx1 $by1 $pitch]
}

# A row of resistor segments in res_order. near and far list, for each
# segment index, its net at the near end (toward the channel) and the far end.
# Segments of one net on the far side are joined there; near-side nets go
# down (side -1) or up (side 1) on metal1 stubs to channel tracks, leftmost
# segment on the nearest track.
proc res_array {prefix device w l near far side x0 y0 labels} {
    global res_order track_w track_space
    set count [llength $res_order]
    lassign [res_row $device $w $l $count] cell bx0 by0 bx1 by1 pitch
    set half_pad [expr {min($w, 1.0) / 2.0}]

    set track_pitch [expr {$track_w + $track_space}]
    set near_nets [unique $near]
    set channel_nets {}
    foreach net $near_nets {
        if {[lsearch -exact [dict keys $labels] $net] < 0} {lappend channel_nets $net}
    }
    set channel [expr {[llength $channel_nets] * $track_pitch + 0.6}]

    set xc [expr {$x0 - $bx0}]
    if {$side < 0} {
        set yc [expr {$y0 + $channel - $by0}]
    } else {
        set yc [expr {$y0 - $by0}]
    }
    place $cell ${prefix}_0 $xc $yc

    for {set k 0} {$k < $count} {incr k} {
        set seg_x($k) [expr {$xc + ($k - ($count - 1) / 2.0) * $pitch}]
    }
    set near_y [expr {$yc + $side * ($l / 2.0 + 1.0)}]
    set far_y [expr {$yc - $side * ($l / 2.0 + 1.0)}]
    set near_edge [expr {$side < 0 ? $yc + $by0 : $yc + $by1}]

    # dummies shorted end to end and tied to the ring beside them
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $res_order $k] ne "D"} continue
        set px $seg_x($k)
        rect metal1 [expr {$px - $half_pad}] [expr {$yc - $l / 2.0 - 1.8}] \
                    [expr {$px + $half_pad}] [expr {$yc + $l / 2.0 + 1.8}]
        if {$k == 0} {
            rect metal1 [expr {$xc + $bx0 + 0.2}] [expr {$yc - 0.3}] $px [expr {$yc + 0.3}]
        } else {
            rect metal1 $px [expr {$yc - 0.3}] [expr {$xc + $bx1 - 0.2}] [expr {$yc + 0.3}]
        }
    }

    # far side: adjacent segments on metal1, others on a metal2 strap
    foreach net [unique $far] {
        set members [lsearch -all -exact $far $net]
        set first [lindex $members 0]
        set last [lindex $members end]
        if {$last - $first == 1} {
            rect metal1 $seg_x($first) [expr {$far_y - 0.3}] $seg_x($last) [expr {$far_y + 0.3}]
        } else {
            rect metal2 [expr {$seg_x($first) - 0.25}] [expr {$far_y - 0.25}] \
                        [expr {$seg_x($last) + 0.25}] [expr {$far_y + 0.25}]
            foreach k $members {via1 $seg_x($k) $far_y}
        }
    }

    # near side
    set slot 0
    foreach net $near_nets {
        set members [lsearch -all -exact $near $net]
        set first [lindex $members 0]
        set last [lindex $members end]
        if {$last != $first} {
            rect metal1 $seg_x($first) [expr {$near_y - 0.3}] $seg_x($last) [expr {$near_y + 0.3}]
        }
        if {[dict exists $labels $net]} {
            box [um [expr {$seg_x($first) - 0.1}]] [um [expr {$near_y - 0.1}]] \
                [um [expr {$seg_x($first) + 0.1}]] [um [expr {$near_y + 0.1}]]
            label $net c metal1
            continue
        }
        set ty [expr {$near_edge + $side * (0.4 + $slot * $track_pitch)}]
        set tlo [expr {min($ty, $ty + $side * $track_w)}]
        set thi [expr {max($ty, $ty + $side * $track_w)}]
        set sx $seg_x($first)
        rect metal1 [expr {$sx - 0.25}] $near_y [expr {$sx + 0.25}] [expr {$side < 0 ? $tlo : $thi}]
        via1 $sx [expr {($tlo + $thi) / 2.0}]
        track $net $tlo $thi [expr {$sx + 0.25}]
        incr slot
    }

    set top [expr {$side < 0 ? $yc + $by1 : $near_edge + $channel}]
    grow_extent $x0 $y0 [expr {$xc + $bx1}] $top
    return [list $x0 $y0 [expr {$xc + $bx1}] $top]
}

# A row of series chains beside a res_array row of the same unit. chains maps
# A and B to the nets along each chain, and every segment turns the chain, so
# its junctions alternate between the bottom and the top. Each pad reaches a
# metal2 track on its side. Chain ends and the dummies' tie run to the bus, and
# junctions only between their own pads. Tracks of the row beside that lie in
# this row's top channel (below shared_top) are joined by their own net and
# stepped around by the others.
proc res_chain {prefix device w l chains tie x0 y0 shared_top} {
    global lift_order tracks track_w track_space
    set count [llength $lift_order]
    lassign [res_row $device $w $l $count] cell bx0 by0 bx1 by1 pitch
    set half_pad [expr {min($w, 1.0) / 2.0}]
    set track_pitch [expr {$track_w + $track_space}]

    set xc [expr {$x0 - $bx0}]
    set yc [expr {$y0 - $by0}]
    place $cell ${prefix}_0 $xc $yc

    set outer [list $tie]
    foreach nets [dict values $chains] {
        lappend outer [lindex $nets 0] [lindex $nets end]
    }

    # pads of each net, top and bottom
    set pads(1) {}
    set pads(-1) {}
    foreach role [dict keys $chains] {set next($role) 0}
    for {set k 0} {$k < $count} {incr k} {
        set px [expr {$xc + ($k - ($count - 1) / 2.0) * $pitch}]
        set seg_x($k) $px
        set role [lindex $lift_order $k]
        if {$role eq "D"} {
            rect metal1 [expr {$px - $half_pad}] [expr {$yc - $l / 2.0 - 1.8}] \
                        [expr {$px + $half_pad}] [expr {$yc + $l / 2.0 + 1.8}]
            if {$k == 0} {
                rect metal1 [expr {$xc + $bx0 + 0.2}] [expr {$yc - 0.3}] $px [expr {$yc + 0.3}]
            } elseif {$k == $count - 1} {
                rect metal1 $px [expr {$yc - 0.3}] [expr {$xc + $bx1 - 0.2}] [expr {$yc + 0.3}]
            }
            dict lappend pads(-1) $tie $k
            continue
        }
        set nets [dict get $chains $role]
        set i $next($role)
        incr next($role)
        set upper [lindex $nets $i]
        set lower [lindex $nets [expr {$i + 1}]]
        if {$i % 2} {lassign [list $lower $upper] upper lower}
        dict lappend pads(1) $upper $k
        dict lappend pads(-1) $lower $k
    }

    set bottom 0
    set top 0
    foreach side {1 -1} {
        set edge [expr {$side > 0 ? $yc + $by1 : $yc + $by0}]
        set pad_y [expr {$yc + $side * ($l / 2.0 + 1.0)}]

        # slots held by the row beside, as {net right end}
        set taken {}
        if {$side > 0} {
            foreach entry $tracks {
                lassign $entry net ylo yhi xend
                if {$ylo < $edge || $yhi > $shared_top} continue
                set slot [expr {round(($ylo - $edge - 0.4) / $track_pitch)}]
                while {[llength $taken] <= $slot} {lappend taken {"" -1e9}}
                lset taken $slot [list $net $xend]
            }
        }

        # chain ends first, on the nearest free slots, then junctions from the left
        set nets [dict keys $pads($side)]
        set ends {}
        set junctions {}
        foreach net $nets {
            if {[lsearch -exact $outer $net] >= 0} {lappend ends $net} else {lappend junctions $net}
        }
        foreach net [concat $ends $junctions] {
            set members [dict get $pads($side) $net]
            set left [expr {$seg_x([lindex $members 0]) - 0.25}]
            set right [expr {$seg_x([lindex $members end]) + 0.25}]
            set is_end [expr {[lsearch -exact $ends $net] >= 0}]
            set slot -1
            for {set j 0} {$j < [llength $taken]} {incr j} {
                lassign [lindex $taken $j] held held_end
                if {$is_end ? $held eq $net : $held_end + $track_space < $left} {
                    set slot $j
                    break
                }
            }
            if {$slot < 0} {
                set slot [llength $taken]
                lappend taken {"" -1e9}
            }
            lset taken $slot [list $net $right]

            set ty [expr {$edge + $side * (0.4 + $slot * $track_pitch)}]
            set tlo [expr {min($ty, $ty + $side * $track_w)}]
            set thi [expr {max($ty, $ty + $side * $track_w)}]
            foreach k $members {
                set sx $seg_x($k)
                rect metal1 [expr {$sx - 0.25}] $pad_y [expr {$sx + 0.25}] [expr {$side < 0 ? $tlo : $thi}]
                via1 $sx [expr {($tlo + $thi) / 2.0}]
            }
            if {$is_end} {
                track $net $tlo $thi $right
            } else {
                rect metal2 $left $tlo $right $thi
            }
        }
        set reach [expr {$edge + $side * ([llength $taken] * $track_pitch + 0.6)}]
        if {$side > 0} {set top $reach} else {set bottom $reach}
    }

    grow_extent $x0 $bottom [expr {$xc + $bx1}] $top
    return [list $x0 $bottom [expr {$xc + $bx1}] $top]
}

# Layout

load tia_core
box 0 0 0 0

# R_f segments at the bottom, IN and RIN taken up to their channel
set rf_box [res_array rf [res_device $rf_w] $rf_w $rf_l \
    {"" FB RFB RIN IN ""} {"" nf nfr nfr nf ""} 1 0 0 {FB FB RFB RFB}]

# Lift to VSS right of R_f. With the lift and R_f at one length, the lift's
# tops join the IN and RIN tracks in R_f's channel.
set lift_box [res_chain lift [res_device $lift_w] $lift_w $lift_l \
    {A {IN nlift1 nlift2 nlift3 nlift4 VSS} B {RIN nliftr1 nliftr2 nliftr3 nliftr4 VSS}} \
    VSS [expr {[lindex $rf_box 2] + $block_gap}] 0 [lindex $rf_box 3]]

# NMOS rows in one substrate ring: M1 below, cascode M2 above
set nmos_y [expr {max([lindex $rf_box 3], [lindex $lift_box 3]) + $block_gap + $ring_clear}]
set m1_box [mos_row m1 $m1_model $m1_w $m1_l $m1_nf \
    {A IN B RIN} {A VSS B VSS} {A n1 B n1r} $ring_clear $nmos_y]
set m2_box [mos_row m2 $m2_model $m2_w $m2_l $m2_nf \
    {A VCAS B VCAS} {A n1 B n1r} {A OUT B ROUT} $ring_clear \
    [expr {[lindex $m1_box 3] + $row_gap}]]
set nring [list 0 [expr {$nmos_y - $ring_clear}] \
    [expr {max([lindex $m1_box 2], [lindex $m2_box 2]) + $ring_clear}] \
    [expr {[lindex $m2_box 3] + $ring_clear}]]
guard_ring ring_sub p $nring

# PMOS load sources in an n-well tap ring
set pmos_y [expr {[lindex $nring 3] + $block_gap + $ring_clear + 1.0}]
set mp_box [mos_row mp $mp_model $mp_w $mp_l $mp_nf \
    {A vbpf B vbpf} {A VDD B VDD} {A OUT B ROUT} $ring_clear $pmos_y]
set pring [list 0 [expr {$pmos_y - $ring_clear}] \
    [expr {[lindex $mp_box 2] + $ring_clear}] [expr {[lindex $mp_box 3] + $ring_clear}]]
guard_ring ring_well n $pring

# R_L segments on top, VDD, OUT and ROUT taken down to their channel
set rl_box [res_array rl [res_device $rl_w] $rl_w $rl_l \
    {"" VDD VDD ROUT OUT ""} {"" nl nlr nlr nl ""} -1 0 \
    [expr {[lindex $pring 3] + $block_gap}] {}]

# Ring ties where the supply tracks cross the rings' left sides
foreach {ring net} [list $nring VSS $pring VDD] {
    foreach entry $tracks {
        lassign $entry tnet ylo yhi
        if {$tnet eq $net && $ylo > [lindex $ring 1] && $yhi < [lindex $ring 3]} {
            via1 [lindex $ring 0] [expr {($ylo + $yhi) / 2.0}]
        }
    }
}

# VBP filter: one column of segments left of the bus, joined end to end
set rb_cell [generate [res_device $rb_w] w $rb_w l $rb_l nx $rb_count guard 1]
set rb_single [generate [res_device $rb_w] w $rb_w l $rb_l nx 1 guard 1]
lassign [cell_bbox $rb_cell] rbx0 rby0 rbx1 rby1
lassign [cell_bbox $rb_single] rsx0 - rsx1 -
set rb_pitch [expr {($rbx1 - $rbx0 - ($rsx1 - $rsx0)) / ($rb_count - 1)}]

set risers {vbpf VDD VSS VCAS IN RIN n1 n1r OUT ROUT}
set riser_pitch [expr {$riser_w + $riser_space}]
set bus_x1 [expr {[lindex $extent 0] - $block_gap}]
set bus_x0 [expr {$bus_x1 - [llength $risers] * $riser_pitch + $riser_space}]
foreach net $risers {
    set riser_x($net) [expr {$bus_x0 + [lsearch -exact $risers $net] * $riser_pitch + $riser_w / 2.0}]
}

set rb_xc [expr {$bus_x0 - $block_gap - $rbx1}]
set rb_yc [expr {[lindex $extent 3] - $rby1}]
place $rb_cell rb_0 $rb_xc $rb_yc
set rb_top [expr {$rb_yc + $rb_l / 2.0 + 1.0}]
set rb_bottom [expr {$rb_yc - $rb_l / 2.0 - 1.0}]
for {set k 0} {$k < $rb_count} {incr k} {
    set rb_x($k) [expr {$rb_xc + ($k - ($rb_count - 1) / 2.0) * $rb_pitch}]
}
for {set k 0} {$k < $rb_count - 1} {incr k} {
    set y [expr {$k % 2 ? $rb_top : $rb_bottom}]
    rect metal1 [expr {$rb_x($k) - 0.13}] [expr {$y - 0.3}] [expr {$rb_x([expr {$k + 1}]) + 0.13}] [expr {$y + 0.3}]
}
box [um [expr {$rb_x(0) - 0.1}]] [um [expr {$rb_top - 0.1}]] [um [expr {$rb_x(0) + 0.1}]] [um [expr {$rb_top + 0.1}]]
label VBP c metal1
set last [expr {$rb_count - 1}]
set rb_end_y [expr {$last % 2 ? $rb_top : $rb_bottom}]
via1 $rb_x($last) $rb_end_y
rect metal2 [expr {$rb_x($last) - 0.25}] [expr {$rb_end_y - 0.25}] [expr {$riser_x(vbpf) + $riser_w / 2.0}] [expr {$rb_end_y + 0.25}]
lappend riser_y(vbpf) $rb_end_y
via2 $riser_x(vbpf) $rb_end_y

# Tracks onto the risers
foreach entry $tracks {
    lassign $entry net ylo yhi xend
    set rx $riser_x($net)
    rect metal2 [expr {$rx - $riser_w / 2.0}] $ylo $xend $yhi
    set y [expr {($ylo + $yhi) / 2.0}]
    via2 $rx $y
    lappend riser_y($net) $y
}

# MIM capacitors left of the filter, flipped so that the bottom-plate
# contact faces away from the bus; both plates reach the bus on metal4
set cap_x1 [expr {$rb_xc + $rbx0 - $block_gap}]
set cap_top [lindex $extent 3]
foreach {name side top bottom} [list cb $cb_side vbpf VDD cd $cd_side RIN VSS] {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    lassign [cell_bbox $cell] cx0 cy0 cx1 cy1
    set xc [expr {$cap_x1 - $cx1}]
    set yc [expr {$cap_top - $cy1}]
    place $cell ${name}_0 $xc $yc h

    # top plate from its right edge, bottom-plate contact over the top
    set plate_x [expr {$xc + $side / 2.0 - 1.0}]
    rect metal4 $plate_x [expr {$yc - 0.5}] [expr {$riser_x($top) + 0.3}] [expr {$yc + 0.5}]
    via3 $riser_x($top) $yc
    lappend riser_y($top) $yc

    set strip_x [expr {$xc - $side / 2.0 - 0.67}]
    set over_y [expr {$yc + $cy1 + 1.0}]
    rect metal4 [expr {$strip_x - 0.24}] [expr {$yc}] [expr {$strip_x + 0.24}] [expr {$over_y + 0.5}]
    rect metal4 [expr {$strip_x - 0.24}] $over_y [expr {$riser_x($bottom) + 0.3}] [expr {$over_y + 0.5}]
    via3 $riser_x($bottom) [expr {$over_y + 0.25}]
    lappend riser_y($bottom) [expr {$over_y + 0.25}]
    set cap_top [expr {$yc + $cy0 - $block_gap - 1.5}]
}

# Risers, with the port labels on them
foreach net $risers {
    set ys $riser_y($net)
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set rx $riser_x($net)
    rect metal3 [expr {$rx - $riser_w / 2.0}] $y0 [expr {$rx + $riser_w / 2.0}] $y1
    if {[string is upper $net]} {
        box [um [expr {$rx - 0.1}]] [um [expr {$y0 + 0.1}]] [um [expr {$rx + 0.1}]] [um [expr {$y0 + 0.3}]]
        label $net c metal3
    }
}

# Port order as in the schematic
set order 1
foreach net {VDD VSS IN FB OUT RIN RFB ROUT VCAS VBP} {
    select clear
    findlabel $net
    port make $order
    incr order
}

select top cell
puts "tia_core bounding box (um): [lmap value [box values] {expr {$value * 0.005}}]"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
