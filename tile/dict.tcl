namespace eval tile {
    variable kit ihp-sg13g2
    variable kinds {quad pair mirror caparray}
    variable required {name kit kind leaf devices pattern dummies ring ports}
    variable optional {trunks resistors}
}

proc tile::refuse {path key message} {
    error "tile: $path: key $key: $message"
}

proc tile::number {value} {
    expr {[string is double -strict $value] && $value > 0}
}

# keys, count and size of one device; nets are checked by the caller
proc tile::check_device {path letter device count nets} {
    if {[catch {dict size $device}]} {
        refuse $path "devices $letter" "cannot be read as a dict"
    }
    foreach key [list name $count W L {*}$nets] {
        if {![dict exists $device $key]} {
            refuse $path "devices $letter $key" "missing"
        }
    }
    set value [dict get $device $count]
    if {![string is integer -strict $value] || $value < 1} {
        refuse $path "devices $letter $count" "$value is not a positive whole number"
    }
    foreach key {W L} {
        if {![number [dict get $device $key]]} {
            refuse $path "devices $letter $key" "[dict get $device $key] is not a positive number"
        }
    }
}

# returns the checked dict, with a row list of slots added
proc tile::read_dict {path leaf_folder} {
    variable kit
    variable kinds
    variable required
    variable optional

    if {![file readable $path]} {
        refuse $path file "cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}] || [dict size $text] == 0} {
        refuse $path file "cannot be read as a dict"
    }
    set cell $text

    foreach key $required {
        if {![dict exists $cell $key]} {
            refuse $path $key "missing"
        }
    }
    foreach key [dict keys $cell] {
        if {$key ni $required && $key ni $optional} {
            refuse $path $key "unknown key"
        }
    }
    if {[dict get $cell kit] ne $kit} {
        refuse $path kit "[dict get $cell kit] is not $kit"
    }
    if {[dict get $cell kind] ni $kinds} {
        refuse $path kind "[dict get $cell kind] is not one of $kinds"
    }
    set leaf [dict get $cell leaf]
    if {[dict get $cell kind] eq "caparray"} {
        return [read_caparray $path $cell $leaf_folder]
    }
    if {$leaf ni {nfet pfet}} {
        refuse $path leaf "$leaf is not nfet or pfet"
    }

    # devices
    set ports [dict get $cell ports]
    set devices [dict get $cell devices]
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        refuse $path devices "cannot be read as a dict"
    }
    dict for {letter device} $devices {
        if {![regexp {^[A-Z]$} $letter]} {
            refuse $path "devices $letter" "a device letter must be one capital"
        }
        check_device $path $letter $device fingers {d g s b}
        set finger [leaf::name $leaf [dict get $device W] [dict get $device L]]
        if {![file exists [file join $leaf_folder $finger.mag]]} {
            refuse $path "devices $letter W L" "no leaf $finger in $leaf_folder"
        }
        if {![file exists [file join $leaf_folder ${finger}_dummy.mag]]} {
            refuse $path "devices $letter W L" "no leaf ${finger}_dummy in $leaf_folder"
        }
        foreach key {d g s b} {
            if {[dict get $device $key] ni $ports} {
                refuse $path "devices $letter $key" "net [dict get $device $key] is not a port"
            }
        }
    }

    set count [dict size $devices]
    switch [dict get $cell kind] {
        quad {set expected 4}
        pair {set expected 2}
        default {set expected $count}
    }
    if {$count != $expected} {
        refuse $path devices "a [dict get $cell kind] has $expected devices, not $count"
    }

    # pattern
    set pattern [dict get $cell pattern]
    if {![regexp {^[A-Z]+(-+[A-Z]+)*(/[A-Z]+(-+[A-Z]+)*)*$} $pattern]} {
        refuse $path pattern "$pattern is not rows of capital letters separated by /, with dummies (-) only between letters"
    }
    set slots [dict create]
    foreach letter [split [string map {/ {} - {}} $pattern] {}] {
        if {![dict exists $devices $letter]} {
            refuse $path pattern "letter $letter names no device"
        }
        dict incr slots $letter
    }
    set sizes {}
    dict for {letter device} $devices {
        if {![dict exists $slots $letter]} {
            refuse $path pattern "device $letter is not placed"
        }
        set fingers [dict get $device fingers]
        set count [dict get $slots $letter]
        if {$fingers % $count != 0} {
            refuse $path "devices $letter fingers" "$fingers fingers do not divide into $count slots of the pattern"
        }
        lappend sizes [list [dict get $device W] [dict get $device L]]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        refuse $path devices "every device of one cell must use one finger size"
    }
    if {[dict get $cell kind] eq "mirror" && [string first / $pattern] >= 0} {
        refuse $path pattern "a mirror has one row"
    }
    if {[dict exists $cell resistors]} {
        if {[dict get $cell kind] ne "mirror"} {
            refuse $path resistors "only a mirror takes a resistor row"
        }
        read_resistors $path [dict get $cell resistors] $devices $ports $leaf_folder
    }

    # dummies and ring
    set dummies [dict get $cell dummies]
    if {![string is integer -strict $dummies] || $dummies < 1} {
        refuse $path dummies "$dummies: every row must end in at least one dummy"
    }
    set ring [dict get $cell ring]
    if {[llength $ring] != 3} {
        refuse $path ring "expected tap type, net and spacing"
    }
    lassign $ring tap net spacing
    set expected [expr {$leaf eq "nfet" ? "ptap" : "ntap"}]
    if {$tap ne $expected} {
        refuse $path ring "$tap around $leaf fingers, expected $expected"
    }
    if {$net ni $ports} {
        refuse $path ring "net $net is not a port"
    }
    if {![number $spacing]} {
        refuse $path ring "spacing $spacing is not a positive number"
    }
    if {![file exists [file join $leaf_folder ${tap}_strip.mag]]} {
        refuse $path ring "no leaf ${tap}_strip in $leaf_folder"
    }

    # trunks, alternating sides in port order unless the dict places them
    set nets [lsearch -all -inline -not -exact $ports $net]
    set crossed 0
    if {[dict exists $cell trunks]} {
        set trunks [dict get $cell trunks]
        if {[catch {dict size $trunks}] || [lsort [dict keys $trunks]] ne {left right}} {
            refuse $path trunks "expected left and right lists of nets"
        }
        # a pair of nets in braces crosses over between the two middle rows
        set placed {}
        foreach item [concat [dict get $trunks left] [dict get $trunks right]] {
            if {[llength $item] == 2} {
                set crossed 1
            } elseif {[llength $item] != 1} {
                refuse $path trunks "$item is neither a net nor a pair of nets that cross"
            }
            lappend placed {*}$item
        }
        if {[lsort $placed] ne [lsort -unique $nets] || [llength $placed] != [llength $nets]} {
            refuse $path trunks "must place every port but $net exactly once"
        }
        if {$crossed && [llength [split $pattern /]] % 2} {
            refuse $path trunks "a crossed pair needs an even number of rows, so it crosses between the two middle ones"
        }
    } else {
        set trunks {left {} right {}}
        set side left
        foreach port $nets {
            dict lappend trunks $side $port
            set side [expr {$side eq "left" ? "right" : "left"}]
        }
        dict set cell trunks $trunks
    }

    # orientation of every slot
    set rows {}
    foreach row [split $pattern /] {
        set placed [orient $devices $slots [split $row {}]]
        if {[llength $placed] == 0} {
            refuse $path pattern "row $row cannot share diffusion between neighbours"
        }
        lappend rows [lindex $placed 0]
    }
    # source and drain rails run over the diffusion, two for each letter of a row
    set width [dict get [lindex [dict values $devices] 0] W]
    foreach row [split [string map {- {}} $pattern] /] {
        set count [expr {2 * [llength [lsort -unique [split $row {}]]]}]
        set needed [expr {$count * ($rules::rail + $rules::rail_space) - $rules::rail_space + 0.2}]
        if {$needed > $width + 1e-9} {
            refuse $path "devices W" "W = $width um holds no $count rails of source and drain ([format %.2f $needed] um needed)"
        }
    }
    dict set cell rows $rows
    dict set cell crossed $crossed
    dict set cell slots $slots
    return $cell
}

# one slot is {letter fingers left right}, left and right being d or s; a
# dummy finger between two slots is {- 1 {} {}} and passes the net through
proc tile::orient {devices slots letters {previous ""}} {
    if {[llength $letters] == 0} {
        return [list {}]
    }
    set letter [lindex $letters 0]
    if {$letter eq "-"} {
        set rest [orient $devices $slots [lrange $letters 1 end] $previous]
        if {[llength $rest]} {
            return [list [linsert [lindex $rest 0] 0 {- 1 {} {}}]]
        }
        return {}
    }
    set device [dict get $devices $letter]
    set fingers [expr {[dict get $device fingers] / [dict get $slots $letter]}]
    foreach left {d s} {
        set other [expr {$left eq "d" ? "s" : "d"}]
        set right [expr {$fingers % 2 ? $other : $left}]
        if {$previous ne "" && [dict get $device $left] ne $previous} {
            continue
        }
        set rest [orient $devices $slots [lrange $letters 1 end] [dict get $device $right]]
        if {[llength $rest]} {
            return [list [linsert [lindex $rest 0] 0 [list $letter $fingers $left $right]]]
        }
    }
    return {}
}

# one series chain of rppd units in a row above the devices, plus to minus
proc tile::read_resistors {path resistors devices ports leaf_folder} {
    if {[catch {dict size $resistors}] || [dict size $resistors] != 1} {
        refuse $path resistors "expected one letter with its chain"
    }
    dict for {letter chain} $resistors {
        if {![regexp {^[A-Z]$} $letter] || [dict exists $devices $letter]} {
            refuse $path "resistors $letter" "a resistor letter must be one capital that no device uses"
        }
        if {[catch {dict size $chain}]} {
            refuse $path "resistors $letter" "cannot be read as a dict"
        }
        foreach key {name units plus minus} {
            if {![dict exists $chain $key]} {
                refuse $path "resistors $letter $key" "missing"
            }
        }
        foreach key [dict keys $chain] {
            if {$key ni {name units plus minus}} {
                refuse $path "resistors $letter $key" "unknown key"
            }
        }
        set units [dict get $chain units]
        if {![string is integer -strict $units] || $units < 1} {
            refuse $path "resistors $letter units" "$units is not a positive whole number"
        }
        foreach key {plus minus} {
            if {[dict get $chain $key] ni $ports} {
                refuse $path "resistors $letter $key" "net [dict get $chain $key] is not a port"
            }
        }
        foreach name {rppd_w0p5_l2 rppd_w0p5_l2_dummy} {
            if {![file exists [file join $leaf_folder $name.mag]]} {
                refuse $path "resistors $letter" "no leaf $name in $leaf_folder"
            }
        }
    }
}
