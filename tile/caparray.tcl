proc tile::read_caparray {path cell leaf_folder} {
    if {[dict get $cell leaf] ne "cmim"} {
        refuse $path leaf "[dict get $cell leaf] is not cmim"
    }
    if {[dict exists $cell trunks] || [dict exists $cell resistors]} {
        refuse $path kind "a caparray takes neither trunks nor resistors"
    }
    set ports [dict get $cell ports]

    # devices
    set devices [dict get $cell devices]
    if {[catch {dict size $devices}] || [dict size $devices] != 2} {
        refuse $path devices "a caparray has two capacitors"
    }
    set sizes {}
    dict for {letter device} $devices {
        if {![regexp {^[A-Z]$} $letter]} {
            refuse $path "devices $letter" "a device letter must be one capital"
        }
        check_device $path $letter $device units {top bot}
        set unit [leaf::cmim_name [dict get $device W] [dict get $device L]]
        foreach name [list $unit ${unit}_dummy] {
            if {![file exists [file join $leaf_folder $name.mag]]} {
                refuse $path "devices $letter W L" "no leaf $name in $leaf_folder"
            }
        }
        foreach key {top bot} {
            if {[dict get $device $key] ni $ports} {
                refuse $path "devices $letter $key" "net [dict get $device $key] is not a port"
            }
        }
        lappend sizes $unit
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        refuse $path devices "both capacitors must use one unit"
    }

    # one letter a row, every row equally long
    set pattern [dict get $cell pattern]
    if {![regexp {^[A-Z](/[A-Z])*$} $pattern]} {
        refuse $path pattern "$pattern is not rows of one capital letter separated by /"
    }
    set rows [split $pattern /]
    set lengths {}
    dict for {letter device} $devices {
        set count [llength [lsearch -all -exact $rows $letter]]
        if {$count == 0} {
            refuse $path pattern "device $letter is not placed"
        }
        if {[dict get $device units] % $count != 0} {
            refuse $path "devices $letter units" "[dict get $device units] units do not divide into $count rows"
        }
        lappend lengths [expr {[dict get $device units] / $count}]
    }
    foreach letter $rows {
        if {![dict exists $devices $letter]} {
            refuse $path pattern "letter $letter names no device"
        }
    }
    if {[llength [lsort -unique $lengths]] != 1} {
        refuse $path pattern "every row must hold the same number of units"
    }

    # dummy border and ring
    set dummies [dict get $cell dummies]
    if {$dummies ne "1"} {
        refuse $path dummies "$dummies: a caparray has a border of one dummy unit"
    }
    set ring [dict get $cell ring]
    if {[llength $ring] != 3} {
        refuse $path ring "expected tap type, net and spacing"
    }
    lassign $ring tap net spacing
    if {$tap ne "ptap"} {
        refuse $path ring "$tap around a caparray, expected ptap"
    }
    if {$net ni $ports} {
        refuse $path ring "net $net is not a port"
    }
    if {![number $spacing]} {
        refuse $path ring "spacing $spacing is not a positive number"
    }
    if {![file exists [file join $leaf_folder ptap_strip.mag]]} {
        refuse $path ring "no leaf ptap_strip in $leaf_folder"
    }
    dict set cell rows $rows
    dict set cell columns [lindex $lengths 0]
    dict set cell unit [lindex $sizes 0]
    return $cell
}

# rows of the first letter take their bottom plates out to the left on metal5
# and their top plates out to the right on topmetal1, the second letter's the
# other way round, so the four buses cross only on different layers; the
# dummy at the end where a row leaves is shorted onto that row's net
proc tile::build_caparray {cell} {
    set top [dict get $cell name]
    set devices [dict get $cell devices]
    set unit [dict get $cell unit]
    set first [lindex [dict keys $devices] 0]
    set columns [expr {[dict get $cell columns] + 2}]
    set rows [concat [list {}] [dict get $cell rows] [list {}]]
    lassign [dict get $cell ring] tap ring_net spacing
    set device [dict get $devices $first]
    set plate_x [expr {[dict get $device W] + 1.2}]
    set plate_y [expr {[dict get $device L] + 1.2}]
    set pitch_x [expr {$plate_x + $rules::cmim_space}]
    set pitch_y [expr {$plate_y + $rules::cmim_space}]
    set overlap $rules::topmetal_mim
    set right_edge [expr {($columns - 1) * $pitch_x + $plate_x}]
    set last_row [expr {[llength $rows] - 1}]

    new_cell $top

    # units, the dummies of each half facing outward
    set counters {}
    set dummy_index 0
    set index 0
    foreach letter $rows {
        set y [expr {$index * $pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set dummy [expr {$letter eq "" || $column == 0 || $column == $columns - 1}]
            if {!$dummy} {
                dict incr counters $letter
                place $unit ${letter}_[dict get $counters $letter] $x $y
            } elseif {2 * $column < $columns} {
                place ${unit}_dummy dummy_[incr dummy_index] [expr {$x + $plate_x}] $y h
            } else {
                place ${unit}_dummy dummy_[incr dummy_index] $x $y
            }
        }
        incr index
    }

    # buses beside the array
    set bus_left_bottom [expr {-$rules::cmim_tab - $rules::cmim_bus_gap}]
    set bus_left_top [expr {$bus_left_bottom - $rules::cmim_bus - $rules::cmim_bus_gap - $rules::topmetal_bus}]
    set bus_right_top [expr {$right_edge + $rules::cmim_tab + $rules::cmim_bus_gap + $rules::cmim_bus + $rules::cmim_bus_gap}]
    set bus_right_bottom [expr {$right_edge + $rules::cmim_tab + $rules::cmim_bus_gap}]
    set low [expr {$pitch_y}]
    set high [expr {$last_row * $pitch_y - $rules::cmim_space}]
    set second [lindex [dict keys $devices] 1]
    set buses [dict create \
        [dict get $devices $first bot] [list metal5 [expr {$bus_left_bottom - $rules::cmim_bus}] $bus_left_bottom] \
        [dict get $devices $second top] [list metal6 [expr {$bus_left_top - $rules::topmetal_bus}] $bus_left_top] \
        [dict get $devices $second bot] [list metal5 $bus_right_bottom [expr {$bus_right_bottom + $rules::cmim_bus}]] \
        [dict get $devices $first top] [list metal6 $bus_right_top [expr {$bus_right_top + $rules::topmetal_bus}]]]
    dict for {net bus} $buses {
        lassign $bus layer x1 x2
        paint_box $layer $x1 $low $x2 $high
    }

    # rows: bottom plates joined on metal5, top plates on one topmetal1 strap
    set index 0
    foreach letter $rows {
        set y [expr {$index * $pitch_y}]
        incr index
        if {$letter eq ""} {
            paint_box metal5 0 $y $right_edge [expr {$y + $plate_y}]
            paint_box metal6 [expr {0.6 - $overlap}] [expr {$y + 0.6 - $overlap}] \
                [expr {$right_edge - 0.6 + $overlap}] [expr {$y + $plate_y - 0.6 + $overlap}]
            continue
        }
        set device [dict get $devices $letter]
        set bottom_left [expr {$letter eq $first}]
        set active_left $pitch_x
        set active_right [expr {($columns - 2) * $pitch_x + $plate_x}]
        lassign [dict get $buses [dict get $device bot]] layer x1 x2
        if {$bottom_left} {
            paint_box metal5 $x1 [expr {$y + 0.5}] 0 [expr {$y + $plate_y - 0.5}]
            paint_box metal5 0 $y $active_right [expr {$y + $plate_y}]
        } else {
            paint_box metal5 $active_left $y $right_edge [expr {$y + $plate_y}]
            paint_box metal5 $right_edge [expr {$y + 0.5}] $x2 [expr {$y + $plate_y - 0.5}]
        }
        lassign [dict get $buses [dict get $device top]] layer x1 x2
        set strap_bottom [expr {$y + 0.6 - $overlap}]
        set strap_top [expr {$y + $plate_y - 0.6 + $overlap}]
        if {$bottom_left} {
            paint_box metal6 [expr {$active_left + 0.6 - $overlap}] $strap_bottom $x2 $strap_top
        } else {
            paint_box metal6 $x1 $strap_bottom [expr {$active_right - 0.6 + $overlap}] $strap_top
        }
    }

    # ring around the array and its buses
    set thickness $rules::tap_width
    set ring [ring_frame [expr {$bus_left_top - $rules::topmetal_bus}] 0 \
        [expr {$bus_right_top + $rules::topmetal_bus}] [expr {$last_row * $pitch_y + $plate_y}] $spacing]
    dict with ring {}
    draw_ring $tap $ring

    # the dummy rows reach the ring down a staircase of vias
    set step [expr {$rules::via + $rules::via_space + 0.05}]
    set half [expr {$rules::via_drawn / 2.0 + 0.1}]
    foreach {row_y ring_y} [list 0 [expr {$outer_bottom + $thickness / 2.0}] \
            [expr {$last_row * $pitch_y}] [expr {$outer_top - $thickness / 2.0}]] {
        set x [expr {$pitch_x / 2.0}]
        set edge [expr {$row_y == 0 ? 0 : $row_y + $plate_y}]
        paint_box metal5 [expr {$x + 3 * $step - $half}] [expr {min($ring_y - $half, $edge)}] \
            [expr {$x + 3 * $step + $half}] [expr {max($ring_y + $half, $edge)}]
        foreach layer {m2 m3 m4} k {0 1 2} {
            paint_box $layer [expr {$x + $k * $step - $half}] [expr {$ring_y - $half}] \
                [expr {$x + ($k + 1) * $step + $half}] [expr {$ring_y + $half}]
        }
        foreach cut {via1 via2 via3 via4} k {0 1 2 3} {
            via $cut [expr {$x + $k * $step}] $ring_y
        }
    }

    # pins on the buses and the ring
    set port_index 0
    foreach net [dict get $cell ports] {
        incr port_index
        if {$net eq $ring_net} {
            ring_pin $net $ring
        } else {
            lassign [dict get $buses $net] layer x1 x2
            box values [um $x1] [um $low] [um $x2] [um $high]
            label $net c $layer
        }
        port make $port_index
    }

    save $top
    return $top
}
