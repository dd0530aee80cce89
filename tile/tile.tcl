proc tile::um {value} {
    format %.3fum [rules::snap $value]
}

proc tile::paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc tile::via {layer x y} {
    set half [expr {$rules::via_drawn / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# an empty cell of that name, loaded for editing
proc tile::new_cell {name} {
    file delete -force $name.mag
    load $name
    box values -1000um -1000um 1000um 1000um
    erase *
}

# the child's origin lands at x y, after the turn or flip if one is given
proc tile::place {cellname instance x y {orientation ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cellname {*}$orientation child 0 0 parent [um $x] [um $y]
    identify $instance
}

# gate owner of every finger ("" for a dummy) and the net, owners and tie of
# every diffusion column of one row, end dummies included
proc tile::columns {devices row dummies} {
    set gates {}
    set nets {}
    set owners {}
    foreach slot $row {
        lassign $slot letter fingers left right
        if {$letter eq "-"} {
            lappend gates ""
            lappend nets [lindex $nets end]
            lappend owners {}
            continue
        }
        set other [expr {$left eq "d" ? "s" : "d"}]
        for {set m 0} {$m <= $fingers} {incr m} {
            set terminal [expr {$m % 2 ? $other : $left}]
            set owner [list $letter $terminal]
            if {$m == 0 && [llength $nets]} {
                lset owners end [linsert [lindex $owners end] end $owner]
                continue
            }
            lappend nets [dict get $devices $letter $terminal]
            lappend owners [list $owner]
        }
        for {set m 0} {$m < $fingers} {incr m} {
            lappend gates $letter
        }
    }
    for {set j 0} {$j < $dummies} {incr j} {
        set gates [list "" {*}$gates ""]
        set nets [list [lindex $nets 0] {*}$nets [lindex $nets end]]
        set owners [list {} {*}$owners {}]
    }

    # a column that no device owns is tied to the rail of its nearest owned neighbour
    set ties {}
    set count [llength $nets]
    for {set k 0} {$k < $count} {incr k} {
        set tie {}
        if {![llength [lindex $owners $k]]} {
            for {set j $k} {$j >= 0 && ![llength $tie]} {incr j -1} {
                set tie [lindex $owners $j 0]
            }
            for {set j $k} {$j < $count && ![llength $tie]} {incr j} {
                set tie [lindex $owners $j 0]
            }
        }
        lappend ties $tie
    }
    dict create gates $gates nets $nets owners $owners ties $ties
}

# letters of one row in the order of the devices, so every row stacks its rails alike
proc tile::row_letters {devices row} {
    set present [lmap slot $row {lindex $slot 0}]
    set letters {}
    foreach letter [dict keys $devices] {
        if {$letter in $present} {
            lappend letters $letter
        }
    }
    return $letters
}

proc tile::build {cell} {
    set plan [plan_rows $cell]
    set plan [plan_trunks $cell $plan]
    set routes [draw_routes $cell $plan]
    new_cell [dict get $cell name]
    draw_rows $cell $plan $routes
    draw_guard $cell $plan
    draw_trunks $cell $plan
    save [dict get $cell name]
    return [dict get $cell name]
}

# rows, bottom up: fingers, rails, shields and the resistor row above them
proc tile::plan_rows {cell} {
    set devices [dict get $cell devices]
    set first [lindex [dict values $devices] 0]
    set width [dict get $first W]
    set length [dict get $first L]
    set pitch [rules::pitch $length]
    set rail $rules::rail
    set track [expr {$rules::rail + $rules::rail_space}]
    set edge [expr {$pitch / 2.0 + $rules::contact / 2.0 + $rules::active_contact}]

    # a crossed pair of trunks needs a band clear of rails between the rows
    set row_gap 0.6
    if {[dict get $cell crossed]} {
        set most [tcl::mathfunc::max {*}[lmap row [dict get $cell rows] {llength [row_letters $devices $row]}]]
        set offset [expr {($width - 2 * $most * $track + $rules::rail_space) / 2.0}]
        set row_gap [expr {max($row_gap, 2 * ([rules::crossing_arm] + $rules::metal_wide_space) - $offset)}]
    }

    set layout {}
    set y 0.0
    set right 0.0
    foreach row [dict get $cell rows] {
        set letters [row_letters $devices $row]
        set count [expr {2 * [llength $letters]}]
        set placed [columns $devices $row [dict get $cell dummies]]
        set base [expr {$y + ($width - $count * $track + $rules::rail_space) / 2.0}]
        # neighbouring letters meet on the same terminal, so in a quad every RF
        # rail lies beside one IF rail of each sign and the stack ends on RFP and RFN
        set rails {}
        set index 0
        foreach letter $letters {
            foreach terminal [expr {$index % 4 ? {d s} : {s d}}] {
                dict set rails $letter$terminal [expr {$base + $index * $track + $rail / 2.0}]
                incr index
            }
        }

        # grounded shields at both ends of the stack keep the gate rails off
        # the source and drain rails and give the two end rails equal load
        set clearance [expr {$rules::metal_space + 0.015}]
        set shield $rules::metal_width
        set bottom [expr {$base - $clearance - $shield / 2.0}]
        set source_top [expr {$base + ($count - 1) * $track + $rail}]
        set below [expr {$source_top + $clearance + $shield / 2.0}]
        set channel [expr {max($y + $width + 0.30, $below + $shield / 2.0 + $clearance)}]
        set index 0
        foreach letter $letters {
            dict set rails ${letter}g [expr {$channel + $index * $track + $rail / 2.0}]
            incr index
        }
        set gate_top [expr {$channel + [llength $letters] * $track - $rules::rail_space}]
        set above [expr {$gate_top + $clearance + $shield / 2.0}]
        set fingers [llength [dict get $placed gates]]
        lappend layout [dict merge $placed [dict create y $y rails $rails \
            strap_top [expr {$gate_top + 0.05}] shields [list $bottom $below $above] width [expr {$fingers * $pitch}]]]
        set right [expr {max($right, $fingers * $pitch)}]
        set y [rules::snap [expr {$gate_top + $row_gap}]]
    }

    set content [dict create left [expr {$pitch / 2.0 - $edge}] bottom -$rules::poly_endcap \
        right [expr {$right - $pitch / 2.0 + $edge}] top [dict get [lindex $layout end] strap_top]]

    # resistor row above the devices, centred on them
    set resistor {}
    if {[dict exists $cell resistors]} {
        dict for {letter chain} [dict get $cell resistors] {}
        set count [expr {[dict get $chain units] + 2 * [dict get $cell dummies]}]
        set resistor_left [rules::snap [expr {$right / 2.0 - $count * $rules::resistor_pitch / 2.0}]]
        set resistor_y [rules::snap [expr {[dict get $content top] + $rules::resistor_space}]]
        set resistor [dict create letter $letter chain $chain left $resistor_left y $resistor_y count $count]
        dict set content left [expr {min([dict get $content left], $resistor_left)}]
        dict set content right [expr {max([dict get $content right], $resistor_left + $count * $rules::resistor_pitch)}]
        dict set content top [expr {$resistor_y + $rules::resistor_length}]
    }

    dict create finger [leaf::name [dict get $cell leaf] $width $length] width $width pitch $pitch \
        layout $layout content $content resistor $resistor
}

# ring exactly at the spacing, trunks outside it listed from the ring outward,
# and the height at which every pin sits on its trunk
proc tile::plan_trunks {cell plan} {
    lassign [dict get $cell ring] tap ring_net spacing
    dict with plan {}
    set ring [ring_frame [dict get $content left] [dict get $content bottom] \
        [dict get $content right] [dict get $content top] $spacing]

    # a crossed pair: the first net takes the inner slot below the pins and
    # the outer one above them, the second net the other way round
    set trunk_track [expr {$rules::trunk + $rules::trunk_space}]
    set trunks {}
    foreach side {left right} sign {-1 1} edge [list [dict get $ring outer_left] [dict get $ring outer_right]] {
        set slot 0
        foreach item [dict get $cell trunks $side] {
            set xs {}
            foreach net $item {
                lappend xs [rules::snap [expr {$edge + $sign * (0.4 + $slot * $trunk_track + $rules::trunk / 2.0)}]]
                incr slot
            }
            if {[llength $item] == 1} {
                dict set trunks $item [dict create side $side sign $sign low $xs high $xs role ""]
            } else {
                lassign $item first second
                lassign $xs inner outer
                dict set trunks $first [dict create side $side sign $sign low $inner high $outer role first]
                dict set trunks $second [dict create side $side sign $sign low $outer high $inner role second]
            }
        }
    }

    set heights {}
    dict for {letter device} [dict get $cell devices] {
        foreach terminal {d s g} {
            if {[dict get $device $terminal] eq $ring_net} {
                continue
            }
            foreach placed $layout {
                if {[dict exists $placed rails $letter$terminal]} {
                    lappend heights [dict get $placed rails $letter$terminal]
                }
            }
        }
    }
    set heights [lsort -real $heights]
    set pin_y [rules::snap [expr {([lindex $heights 0] + [lindex $heights end]) / 2.0}]]
    dict for {net trunk} $trunks {
        dict set trunks $net pin $pin_y
    }

    # the matched letters of a mirror stack their rails at different heights
    # in its one row, so a trunk that carries their rails takes its pin midway
    # between them and every matched route climbs the same height to it
    set matched {}
    foreach group [matched_letters $cell] {
        foreach letter $group {
            foreach terminal {d s g} {
                set net [dict get $cell devices $letter $terminal]
                if {$net ne $ring_net} {
                    dict lappend matched $net [dict get [lindex $layout 0] rails $letter$terminal]
                }
            }
        }
    }
    dict for {net rails} $matched {
        set rails [lsort -real $rails]
        dict set trunks $net pin [rules::snap [expr {([lindex $rails 0] + [lindex $rails end]) / 2.0}]]
    }
    dict merge $plan [dict create ring $ring trunks $trunks]
}

# letters of a mirror with equal fingers, W, L and source net, in groups of two or more
proc tile::matched_letters {cell} {
    if {[dict get $cell kind] ne "mirror"} {
        return {}
    }
    set groups {}
    dict for {letter device} [dict get $cell devices] {
        dict with device {
            dict lappend groups [list $fingers [expr {double($W)}] [expr {double($L)}] $s] $letter
        }
    }
    lmap group [dict values $groups] {
        expr {[llength $group] > 1 ? $group : [continue]}
    }
}

# where a trunk runs at one height: below the pins on its low slot, above on its high one
proc tile::trunk_x {trunk y pin_y} {
    dict get $trunk [expr {$y <= $pin_y ? "low" : "high"}]
}

# a row of vias across the trunk width; one via is about 9 ohm, so every rail
# lands on its trunk with as many as the width holds
proc tile::trunk_vias {x y {layer via2}} {
    set via_pitch [expr {$rules::via + $rules::via_space}]
    set count [expr {int(floor(($rules::trunk - 0.1 - $rules::via) / $via_pitch + 1e-6)) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        via $layer [expr {$x + [rules::snap [expr {($k - ($count - 1) / 2.0) * $via_pitch}]]}] $y
    }
}

# one route cell for each device terminal: rails, straps and vias, and the
# trunk from each rail to the pin
proc tile::draw_routes {cell plan} {
    set top [dict get $cell name]
    set ring_net [lindex [dict get $cell ring] 1]
    dict with plan {}
    set rail $rules::rail
    set routes {}
    dict for {letter device} [dict get $cell devices] {
        foreach terminal {d s g} {
            set net [dict get $device $terminal]
            set route ${top}_route_$letter$terminal
            new_cell $route
            foreach placed $layout {
                set rails [dict get $placed rails]
                if {![dict exists $rails $letter$terminal]} {
                    continue
                }
                set rail_y [dict get $rails $letter$terminal]
                set low [expr {$rail_y - $rail / 2.0}]
                set high [expr {$rail_y + $rail / 2.0}]
                set row_width [dict get $placed width]
                if {$net eq $ring_net} {
                    set from [dict get $ring outer_left]
                    set to [dict get $ring outer_right]
                } else {
                    set trunk [dict get $trunks $net]
                    set pin_y [dict get $trunk pin]
                    set x [trunk_x $trunk $rail_y $pin_y]
                    set end [expr {$x + [dict get $trunk sign] * $rules::trunk / 2.0}]
                    set from [expr {min($end, -0.2)}]
                    set to [expr {max($end, $row_width + 0.2)}]
                }
                paint_box m2 $from $low $to $high

                # metal3 doubles the rail over the row, joined between the via1 places
                paint_box m3 -0.2 $low [expr {$row_width + 0.2}] $high
                set fingers [llength [dict get $placed gates]]
                set start [expr {$terminal eq "g" ? 1 : 0}]
                for {set k $start} {$k < $fingers} {incr k} {
                    via via2 [expr {($k + ($terminal eq "g" ? 0 : 0.5)) * $pitch}] $rail_y
                }

                if {$terminal eq "g"} {
                    set k 0
                    foreach owner [dict get $placed gates] {
                        if {$owner eq $letter} {
                            set gate_x [expr {($k + 0.5) * $pitch}]
                            paint_box m1 [expr {$gate_x - $rules::strap / 2.0}] [expr {[dict get $placed y] + $width + 0.20}] \
                                [expr {$gate_x + $rules::strap / 2.0}] [dict get $placed strap_top]
                            via via1 $gate_x $rail_y
                        }
                        incr k
                    }
                } else {
                    set k 0
                    foreach owner [dict get $placed owners] {
                        if {[list $letter $terminal] in $owner} {
                            via via1 [expr {$k * $pitch}] $rail_y
                        }
                        incr k
                    }
                }

                if {$net ne $ring_net} {
                    trunk_vias $x $rail_y
                    set half [expr {$rules::trunk / 2.0}]
                    set stop $pin_y
                    if {[dict get $trunk role] ne ""} {
                        set stop [expr {$rail_y <= $pin_y ? $pin_y - $rules::crossing_gap : $pin_y + $rules::crossing_gap}]
                    }
                    paint_box m3 [expr {$x - $half}] [expr {min($stop, $low)}] \
                        [expr {$x + $half}] [expr {max($stop, $high)}]
                }
            }
            if {$net ne $ring_net && [dict get $trunks $net role] ne ""} {
                crossing [dict get $trunks $net] [dict get $trunks $net pin]
            }
            save $route
            lappend routes $route [list $letter $terminal $net]
        }
    }
    return $routes
}

# the hop of a crossed trunk from its low slot to its high one: metal4 for the
# first net and metal2 for the second, mirror images about the pin height
proc tile::crossing {trunk pin_y} {
    lassign [hop_layers $trunk] layer cut
    set half [expr {$rules::trunk / 2.0}]
    set gap $rules::crossing_gap
    set arm [rules::crossing_arm]
    set low [dict get $trunk low]
    set high [dict get $trunk high]
    paint_box $layer [expr {$low - $half}] [expr {$pin_y - $arm}] [expr {$low + $half}] [expr {$pin_y + $gap}]
    paint_box $layer [expr {$high - $half}] [expr {$pin_y - $gap}] [expr {$high + $half}] [expr {$pin_y + $arm}]
    paint_box $layer {*}[hop_bar $trunk $pin_y]

    # each via is about 9 ohm and every half of the trunk passes one group
    set via_pitch [expr {$rules::via + $rules::via_space}]
    for {set row 0} {$row < $rules::crossing_rows} {incr row} {
        set offset [expr {$gap + 0.05 + $rules::via_drawn / 2.0 + $row * $via_pitch}]
        trunk_vias $low [expr {$pin_y - $offset}] $cut
        trunk_vias $high [expr {$pin_y + $offset}] $cut
    }
}

proc tile::hop_layers {trunk} {
    expr {[dict get $trunk role] eq "first" ? {m4 via3} : {m2 via2}}
}

# the part of the hop between the two slots, where the pin sits
proc tile::hop_bar {trunk pin_y} {
    set low [dict get $trunk low]
    set high [dict get $trunk high]
    list [expr {min($low, $high)}] [expr {$pin_y - $rules::crossing_gap}] \
        [expr {max($low, $high)}] [expr {$pin_y + $rules::crossing_gap}]
}

# fingers and dummies of every row, the dummy ties, the route cells and the resistor row
proc tile::draw_rows {cell plan routes} {
    set top [dict get $cell name]
    set dummies [dict get $cell dummies]
    dict with plan {}
    set counters {}
    set dummy_index 0
    foreach placed $layout {
        set y [dict get $placed y]
        set rails [dict get $placed rails]
        set above [lindex [dict get $placed shields] end]
        set k 0
        foreach letter [dict get $placed gates] {
            set x [expr {($k + 0.5) * $pitch}]
            incr k
            if {$letter ne ""} {
                dict incr counters $letter
                place $finger ${letter}_[dict get $counters $letter] $x $y
                continue
            }

            # a dummy's gate is strapped up to the grounded shield above the gate rails
            place ${finger}_dummy dummy_[incr dummy_index] $x $y
            set pad [expr {$rules::via_drawn / 2.0 + 0.01}]
            paint_box m1 [expr {$x - $rules::strap / 2.0}] [expr {$y + $width + 0.20}] \
                [expr {$x + $rules::strap / 2.0}] [expr {$above + $pad}]
            paint_box m1 [expr {$x - 0.15}] [expr {$above - $pad}] [expr {$x + 0.15}] [expr {$above + $pad}]
            via via1 $x $above
        }

        # dummy diffusion on the rail of the column that it shares
        set k 0
        foreach tie [dict get $placed ties] {
            if {[llength $tie]} {
                via via1 [expr {$k * $pitch}] [dict get $rails [join $tie ""]]
            }
            incr k
        }
    }

    foreach {route terminal} $routes {
        place $route [string range $route [string length $top]+1 end] 0 0
    }
    if {[llength $resistor]} {
        resistor_row $resistor $dummies [dict get $ring inner_left] [dict get $ring inner_right] dummy_index
    }
}

# guard ring, ring-net rails landed on it, and the shields tied to it
proc tile::draw_guard {cell plan} {
    set tap [lindex [dict get $cell ring] 0]
    set ring_net [lindex [dict get $cell ring] 1]
    dict with plan {}
    draw_ring $tap $ring
    set thickness $rules::tap_width
    set half [expr {$thickness / 2.0}]
    set outer_left [dict get $ring outer_left]
    set outer_right [dict get $ring outer_right]

    foreach placed $layout {
        dict for {key rail_y} [dict get $placed rails] {
            set letter [string index $key 0]
            set terminal [string index $key 1]
            if {[dict get $cell devices $letter $terminal] eq $ring_net} {
                via via1 [expr {$outer_left + $half}] $rail_y
                via via1 [expr {$outer_right - $half}] $rail_y
            }
        }
    }

    set via_pitch [expr {$rules::via + $rules::via_space}]
    foreach placed $layout {
        foreach centre [dict get $placed shields] {
            set low [expr {$centre - $rules::metal_width / 2.0}]
            paint_box m2 $outer_left $low $outer_right [expr {$low + $rules::metal_width}]
            paint_box m3 $outer_left $low $outer_right [expr {$low + $rules::metal_width}]
            via via1 [expr {$outer_left + $half}] $centre
            via via1 [expr {$outer_right - $half}] $centre
            via via2 [expr {$outer_left + $half + $via_pitch}] $centre
            via via2 [expr {$outer_right - $half - $via_pitch}] $centre
        }
    }
}

# the pins, where the routes meet on each trunk, and the resistor ends
proc tile::draw_trunks {cell plan} {
    set ring_net [lindex [dict get $cell ring] 1]
    dict with plan {}
    set rail $rules::rail
    set half [expr {$rules::trunk / 2.0}]
    set port_index 0
    foreach net [dict get $cell ports] {
        incr port_index
        if {$net eq $ring_net} {
            ring_pin $net $ring
            port make $port_index
            continue
        }
        set trunk [dict get $trunks $net]
        set pin_y [dict get $trunk pin]
        if {[dict get $trunk role] eq ""} {
            set layer m3
            set x [dict get $trunk low]
            paint_box m3 [expr {$x - $half}] [expr {$pin_y - 0.5}] [expr {$x + $half}] [expr {$pin_y + 0.5}]
        } else {
            set layer [lindex [hop_layers $trunk] 0]
            paint_box $layer {*}[hop_bar $trunk $pin_y]
        }
        label $net c $layer
        port make $port_index
        if {![llength $resistor]} {
            continue
        }
        foreach end {plus minus} {
            if {[dict get $resistor chain $end] ne $net} {
                continue
            }
            lassign [resistor_end $resistor $end] end_x end_y
            set x [trunk_x $trunk $end_y $pin_y]
            set reach [expr {$x < $end_x ? $x - 0.1 - $half : $x + 0.1 + $half}]
            set cap [expr {$x < $end_x ? 0.15 : -0.15}]
            paint_box m2 [expr {min($end_x + $cap, $reach)}] [expr {$end_y - $rail / 2.0}] \
                [expr {max($end_x + $cap, $reach)}] [expr {$end_y + $rail / 2.0}]
            via via1 $end_x $end_y
            trunk_vias $x $end_y
            paint_box m3 [expr {$x - $half}] [expr {min($pin_y, $end_y - $rail / 2.0)}] \
                [expr {$x + $half}] [expr {max($pin_y, $end_y + $rail / 2.0)}]
        }
    }
}

# centre of the free head at one end of the chain
proc tile::resistor_end {resistor end} {
    set pitch $rules::resistor_pitch
    set left [dict get $resistor left]
    set y [dict get $resistor y]
    set units [dict get $resistor chain units]
    set first [expr {([dict get $resistor count] - $units) / 2}]
    set head [expr {$rules::resistor_head / 2.0}]
    if {$end eq "plus"} {
        return [list [expr {$left + ($first + 0.5) * $pitch}] [expr {$y + $head}]]
    }
    set last [expr {$first + $units - 1}]
    set top [expr {($units - 1) % 2 == 0}]
    set end_y [expr {$top ? $y + $rules::resistor_length - $head : $y + $head}]
    return [list [expr {$left + ($last + 0.5) * $pitch}] $end_y]
}

# rppd units standing upright, joined head to head in a meander, dummies at both ends tied to the ring
proc tile::resistor_row {resistor dummies inner_left inner_right counter} {
    upvar 1 $counter dummy_index
    set pitch $rules::resistor_pitch
    set width $rules::resistor_width
    set length $rules::resistor_length
    set head $rules::resistor_head
    set letter [dict get $resistor letter]
    set left [dict get $resistor left]
    set y [dict get $resistor y]
    set units [dict get $resistor chain units]
    set count [dict get $resistor count]
    set inset [expr {($pitch - $width) / 2.0}]

    set index 0
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$left + $k * $pitch + $inset}]
        if {$k < $dummies || $k >= $count - $dummies} {
            place rppd_w0p5_l2_dummy dummy_[incr dummy_index] $x [expr {$y + $length}] 90
        } else {
            place rppd_w0p5_l2 ${letter}_[incr index] $x [expr {$y + $length}] 90
        }
    }

    # meander, the first pair joined at the top
    set first $dummies
    for {set k 0} {$k < $units - 1} {incr k} {
        set x [expr {$left + ($first + $k) * $pitch + $inset}]
        if {$k % 2 == 0} {
            paint_box m1 $x [expr {$y + $length - $head}] [expr {$x + $pitch + $width}] [expr {$y + $length}]
        } else {
            paint_box m1 $x $y [expr {$x + $pitch + $width}] [expr {$y + $head}]
        }
    }

    # dummy ties
    set tie_bottom [expr {$y + $length / 2.0 - $rules::strap / 2.0}]
    set tie_top [expr {$tie_bottom + $rules::strap}]
    paint_box m1 [expr {$inner_left - 0.1}] $tie_bottom [expr {$left + ($dummies - 1) * $pitch + $inset + $width}] $tie_top
    paint_box m1 [expr {$left + ($count - $dummies) * $pitch + $inset}] $tie_bottom [expr {$inner_right + 0.1}] $tie_top
}

proc tile::ring_frame {left bottom right top spacing} {
    set thickness $rules::tap_width
    set inner_left [rules::snap [expr {$left - $spacing}]]
    set inner_right [rules::snap [expr {$right + $spacing}]]
    set inner_bottom [rules::snap [expr {$bottom - $spacing}]]
    set inner_top [rules::snap [expr {$top + $spacing}]]
    dict create inner_left $inner_left inner_right $inner_right \
        inner_bottom $inner_bottom inner_top $inner_top \
        outer_left [expr {$inner_left - $thickness}] outer_right [expr {$inner_right + $thickness}] \
        outer_bottom [expr {$inner_bottom - $thickness}] outer_top [expr {$inner_top + $thickness}]
}

# the ring net's pin, on metal1 paint of the top cell over the bottom side
proc tile::ring_pin {net ring} {
    set x [expr {[dict get $ring outer_left] + 0.5}]
    set y [dict get $ring outer_bottom]
    paint_box m1 $x [expr {$y + 0.02}] [expr {$x + 1.0}] [expr {$y + $rules::tap_width - 0.02}]
    label $net c m1
}

# tap strips with a filler at the far end of each side, and the well of an ntap ring
proc tile::draw_ring {tap ring} {
    dict with ring {}
    set tap_pitch [rules::pitch 0.13]
    set thickness $rules::tap_width
    set strips_across [expr {int(floor(($outer_right - $outer_left) / $tap_pitch + 1e-6))}]
    set strips_up [expr {int(floor(($inner_top - $inner_bottom) / $tap_pitch + 1e-6))}]
    set diffusion [expr {$tap eq "ptap" ? "psd" : "nsd"}]
    set index 0
    for {set k 0} {$k < $strips_across} {incr k} {
        set x [expr {$outer_left + $k * $tap_pitch}]
        place ${tap}_strip ring_[incr index] $x $outer_bottom
        place ${tap}_strip ring_[incr index] $x $inner_top
    }
    set x [expr {$outer_left + $strips_across * $tap_pitch}]
    if {$x < $outer_right - 1e-6} {
        foreach y [list $outer_bottom $inner_top] {
            paint_box $diffusion $x $y $outer_right [expr {$y + $thickness}]
            paint_box m1 $x $y $outer_right [expr {$y + $thickness}]
        }
    }

    # a quarter turn puts the strip's origin at its top left corner
    for {set k 0} {$k < $strips_up} {incr k} {
        set y [expr {$inner_bottom + ($k + 1) * $tap_pitch}]
        place ${tap}_strip ring_[incr index] $outer_left $y 90
        place ${tap}_strip ring_[incr index] $inner_right $y 90
    }
    set y [expr {$inner_bottom + $strips_up * $tap_pitch}]
    if {$y < $inner_top - 1e-6} {
        foreach x [list $outer_left $inner_right] {
            paint_box $diffusion $x $y [expr {$x + $thickness}] $inner_top
            paint_box m1 $x $y [expr {$x + $thickness}] $inner_top
        }
    }

    if {$tap eq "ntap"} {
        set margin $rules::nwell_tap
        paint_box nwell [expr {$outer_left - $margin}] [expr {$outer_bottom - $margin}] \
            [expr {$outer_right + $margin}] [expr {$outer_top + $margin}]
    }
}
