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

# terminal of every diffusion column of one row, and the letters that own it
proc tile::columns {devices row} {
    set columns {}
    set owners {}
    set gates {}
    foreach slot $row {
        lassign $slot letter fingers left right
        set other [expr {$left eq "d" ? "s" : "d"}]
        for {set m 0} {$m <= $fingers} {incr m} {
            set terminal [expr {$m % 2 ? $other : $left}]
            if {$m == 0 && [llength $columns]} {
                lset owners end [linsert [lindex $owners end] end [list $letter $terminal]]
                continue
            }
            lappend columns [dict get $devices $letter $terminal]
            lappend owners [list [list $letter $terminal]]
        }
        for {set m 0} {$m < $fingers} {incr m} {
            lappend gates $letter
        }
    }
    return [list $owners $gates]
}

proc tile::letters {row} {
    set letters {}
    foreach slot $row {
        set letter [lindex $slot 0]
        if {$letter ni $letters} {
            lappend letters $letter
        }
    }
    return $letters
}

proc tile::build {cell} {
    set top [dict get $cell name]
    set devices [dict get $cell devices]
    set first [lindex [dict values $devices] 0]
    set width [dict get $first W]
    set length [dict get $first L]
    set finger [leaf::name [dict get $cell leaf] $width $length]
    set dummy ${finger}_dummy
    set pitch [rules::pitch $length]
    set dummies [dict get $cell dummies]
    lassign [dict get $cell ring] tap ring_net spacing
    set rail $rules::rail
    set track [expr {$rules::rail + $rules::rail_space}]
    set edge [expr {$pitch / 2.0 + $rules::contact / 2.0 + $rules::active_contact}]

    # rows, bottom up
    set layout {}
    set y 0.0
    set right 0.0
    foreach row [dict get $cell rows] {
        set letters [letters $row]
        set count [expr {2 * [llength $letters]}]
        lassign [columns $devices $row] owners gates
        set fingers [llength $gates]
        set base [expr {$y + ($width - $count * $track + $rules::rail_space) / 2.0}]
        set rails {}
        set index 0
        foreach letter $letters {
            foreach terminal {d s} {
                dict set rails $letter$terminal [expr {$base + $index * $track + $rail / 2.0}]
                incr index
            }
        }

        # grounded shields keep the gate rails off the source and drain rails
        set clearance [expr {$rules::metal_space + 0.015}]
        set shield $rules::metal_width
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
        set strap_top [expr {$gate_top + 0.05}]
        lappend layout [dict create y $y owners $owners gates $gates rails $rails strap_top $strap_top \
            shields [list $below $above]]
        set right [expr {max($right, $fingers * $pitch)}]
        set y [expr {$gate_top + 0.6}]
    }

    # extent of diffusion, poly and metal1
    set content_left [expr {-$pitch - ($dummies - 0.5) * $pitch - $edge}]
    set content_right [expr {$right + $pitch + ($dummies - 0.5) * $pitch + $edge}]
    set content_bottom -$rules::poly_endcap
    set content_top [dict get [lindex $layout end] strap_top]

    # resistor row above the devices, centred on them
    set resistor {}
    if {[dict exists $cell resistors]} {
        dict for {letter chain} [dict get $cell resistors] {}
        set count [expr {[dict get $chain units] + 2 * $dummies}]
        set resistor_left [rules::snap [expr {$right / 2.0 - $count * $rules::resistor_pitch / 2.0}]]
        set resistor_y [rules::snap [expr {$content_top + $rules::resistor_space}]]
        set resistor [dict create letter $letter chain $chain left $resistor_left y $resistor_y count $count]
        set content_left [expr {min($content_left, $resistor_left)}]
        set content_right [expr {max($content_right, $resistor_left + $count * $rules::resistor_pitch)}]
        set content_top [expr {$resistor_y + $rules::resistor_length}]
    }

    # ring exactly at the spacing
    set thickness $rules::tap_width
    set ring [ring_frame $content_left $content_bottom $content_right $content_top $spacing]
    dict with ring {}

    # trunks outside the ring, listed from the ring outward
    set trunk_track [expr {$rules::trunk + $rules::trunk_space}]
    set trunks {}
    set slot 0
    foreach net [dict get $cell trunks left] {
        dict set trunks $net [rules::snap [expr {$outer_left - 0.4 - $slot * $trunk_track - $rules::trunk / 2.0}]]
        incr slot
    }
    set slot 0
    foreach net [dict get $cell trunks right] {
        dict set trunks $net [rules::snap [expr {$outer_right + 0.4 + $slot * $trunk_track + $rules::trunk / 2.0}]]
        incr slot
    }
    set xs [dict values $trunks]
    set rail_left [expr {[tcl::mathfunc::min {*}$xs] - $rules::trunk / 2.0 - 0.1}]
    set rail_right [expr {[tcl::mathfunc::max {*}$xs] + $rules::trunk / 2.0 + 0.1}]

    # one route cell for each device terminal
    set routes {}
    dict for {letter device} $devices {
        foreach terminal {d s g} {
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
                paint_box m2 $rail_left $low $rail_right $high

                # metal3 doubles the rail inside the ring, joined between the via1 places
                set fingers [llength [dict get $placed gates]]
                paint_box m3 -0.2 $low [expr {$fingers * $pitch + 0.2}] $high
                set start [expr {$terminal eq "g" ? 1 : 0}]
                for {set k $start} {$k < $fingers} {incr k} {
                    via via2 [expr {($k + ($terminal eq "g" ? 0 : 0.5)) * $pitch}] $rail_y
                }

                if {$terminal eq "g"} {
                    set k 0
                    foreach owner [dict get $placed gates] {
                        if {$owner eq $letter} {
                            via via1 [expr {($k + 0.5) * $pitch}] $rail_y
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
            }
            save $route
            lappend routes $route [list $letter $terminal [dict get $device $terminal]]
        }
    }

    # top cell
    new_cell $top

    set counters {}
    set dummy_index 0
    foreach placed $layout {
        set y [dict get $placed y]
        set k 0
        foreach letter [dict get $placed gates] {
            set x [expr {($k + 0.5) * $pitch}]
            dict incr counters $letter
            place $finger ${letter}_[dict get $counters $letter] $x $y
            paint_box m1 [expr {$x - $rules::strap / 2.0}] [expr {$y + $width + 0.20}] \
                [expr {$x + $rules::strap / 2.0}] [dict get $placed strap_top]
            incr k
        }
        set fingers $k
        for {set j 0} {$j < $dummies} {incr j} {
            place $dummy dummy_[incr dummy_index] [expr {-$pitch - ($j + 0.5) * $pitch}] $y
            place $dummy dummy_[incr dummy_index] [expr {($fingers + 1) * $pitch + ($j + 0.5) * $pitch}] $y
        }

        # dummy ties to the ring
        set tie_bottom [expr {$y + $width / 2.0 - $rules::strap / 2.0}]
        set tie_top [expr {$tie_bottom + $rules::strap}]
        set outer_column [expr {-$pitch - $dummies * $pitch}]
        paint_box m1 [expr {$inner_left - 0.1}] $tie_bottom $outer_column $tie_top
        set outer_column [expr {($fingers + 1 + $dummies) * $pitch}]
        paint_box m1 $outer_column $tie_bottom [expr {$inner_right + 0.1}] $tie_top
    }

    foreach {route terminal} $routes {
        place $route [string range $route [string length $top]+1 end] 0 0
    }
    if {[llength $resistor]} {
        resistor_row $resistor $dummies $inner_left $inner_right dummy_index
    }

    draw_ring $tap $ring

    # rails of the ring net land on the ring where they cross it
    foreach placed $layout {
        dict for {key rail_y} [dict get $placed rails] {
            set letter [string index $key 0]
            set terminal [string index $key 1]
            if {[dict get $devices $letter $terminal] eq $ring_net} {
                via via1 [expr {$outer_left + $thickness / 2.0}] $rail_y
                via via1 [expr {$outer_right - $thickness / 2.0}] $rail_y
            }
        }
    }

    # shields on metal2 and metal3, tied to the ring on both sides
    set via_pitch [expr {$rules::via + $rules::via_space}]
    set half [expr {$thickness / 2.0}]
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

    # trunks, their vias and the pins; one via2 is about 9 ohm, so every
    # rail lands on its trunk with as many as the trunk width holds
    set count [expr {int(floor(($rules::trunk - 0.1 - $rules::via) / $via_pitch + 1e-6)) + 1}]
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend offsets [rules::snap [expr {($k - ($count - 1) / 2.0) * $via_pitch}]]
    }
    set port_index 0
    foreach net [dict get $cell ports] {
        incr port_index
        if {$net eq $ring_net} {
            ring_pin $net $ring
            port make $port_index
            continue
        }
        set x [dict get $trunks $net]
        set half [expr {$rules::trunk / 2.0}]
        paint_box m3 [expr {$x - $half}] $outer_bottom [expr {$x + $half}] $outer_top
        label $net c m3
        port make $port_index
        if {[llength $resistor]} {
            foreach end {plus minus} {
                if {[dict get $resistor chain $end] ne $net} {
                    continue
                }
                lassign [resistor_end $resistor $end] end_x end_y
                set reach [expr {$x < $end_x ? $x - 0.1 - $rules::trunk / 2.0 : $x + 0.1 + $rules::trunk / 2.0}]
                set cap [expr {$x < $end_x ? 0.15 : -0.15}]
                paint_box m2 [expr {min($end_x + $cap, $reach)}] [expr {$end_y - $rail / 2.0}] \
                    [expr {max($end_x + $cap, $reach)}] [expr {$end_y + $rail / 2.0}]
                via via1 $end_x $end_y
                foreach offset $offsets {
                    via via2 [expr {$x + $offset}] $end_y
                }
            }
        }
        foreach {route terminal} $routes {
            lassign $terminal letter name rail_net
            if {$rail_net ne $net} {
                continue
            }
            foreach placed $layout {
                set rails [dict get $placed rails]
                if {[dict exists $rails $letter$name]} {
                    foreach offset $offsets {
                        via via2 [expr {$x + $offset}] [dict get $rails $letter$name]
                    }
                }
            }
        }
    }

    save $top
    return $top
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
