set usage "usage: tclsh check/layout.tcl ?-cells DIR? ?-mag DIR? ?-leaf DIR?"
set tolerance 5
set tap_layers {psubdiff psubdiffcont nsubdiff nsubdiffcont}
set kinds {quad pair mirror caparray}
set terminals {d s g}

set violations {}
array set mags {}
array set flat {}

proc flag {cell message} {
    lappend ::violations "$cell: $message"
}

proc microns {nm} {
    string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .
}

proc nanometres {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    format %.1f $value
}

# path as seen from the working folder
proc shown {path} {
    set target [file split [file normalize $path]]
    set here [file split [file normalize [pwd]]]
    set common 0
    while {$common < [llength $here] && $common < [llength $target]
           && [lindex $here $common] eq [lindex $target $common]} {
        incr common
    }
    if {$common <= 1} {
        return [file normalize $path]
    }
    set parts [lrepeat [expr {[llength $here] - $common}] ..]
    file join {*}$parts {*}[lrange $target $common end]
}

proc whole {word} {
    regexp {^-?(0|[1-9][0-9]*)$} $word
}

proc all_whole {words} {
    foreach word $words {
        if {![whole $word]} {
            return 0
        }
    }
    return 1
}

# transforms
proc manhattan {a b d e} {
    expr {($b == 0 && $d == 0 && abs($a) == 1 && abs($e) == 1)
          || ($a == 0 && $e == 0 && abs($b) == 1 && abs($d) == 1)}
}

proc map_point {transform x y} {
    lassign $transform a b c d e f
    list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]
}

proc map_rect {transform rect} {
    lassign $rect x1 y1 x2 y2
    lassign [map_point $transform $x1 $y1] u1 v1
    lassign [map_point $transform $x2 $y2] u2 v2
    list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
}

proc compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
         [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]
}

# one transform per array element
proc elements {use} {
    set transform [dict get $use transform]
    if {![dict exists $use array]} {
        return [list $transform]
    }
    lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
    set placed {}
    for {set i 0} {$i <= $xhi - $xlo} {incr i} {
        for {set j 0} {$j <= $yhi - $ylo} {incr j} {
            lappend placed [compose $transform [list 1 0 [expr {$i * $xsep}] 0 1 [expr {$j * $ysep}]]]
        }
    }
    return $placed
}

# child lookup
proc locate {holder use} {
    set name [dict get $use cell]
    if {[dict get $use path] ne ""} {
        set folders [list [file join [file dirname $holder] [dict get $use path]]]
    } else {
        set folders [list [file dirname $holder] $::mag_folder $::leaf_folder]
    }
    foreach folder $folders {
        set candidate [file join $folder $name.mag]
        if {[file isfile $candidate]} {
            return [file normalize $candidate]
        }
    }
    set looked {}
    foreach folder $folders {
        if {[shown $folder] ni $looked} {
            lappend looked [shown $folder]
        }
    }
    return -code error "cannot read subcell $name, used at [shown $holder]:[dict get $use line]:\
        no $name.mag in [join $looked {, }]"
}

# paint in nm, uses and read errors of one .mag file
proc read_mag {path} {
    if {[info exists ::mags($path)]} {
        return $::mags($path)
    }
    set where [shown $path]
    set errors {}
    set paint {}
    set labels {}
    set uses {}
    if {[catch {open $path r} channel]} {
        set ::mags($path) [dict create errors [list "cannot read $where: $channel"] paint {} labels {} uses {}]
        return $::mags($path)
    }
    set text [read $channel]
    close $channel

    set unit 10
    set section header
    set geometry 0
    set use {}
    set ended 0
    set number 0
    set last 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set record [lindex $fields 0]
        set count [llength $fields]
        set problem ""

        # a use ends at the first record that is not its own
        if {[dict size $use] && $record ni {timestamp array transform box}} {
            foreach key {transform box} {
                if {![dict exists $use $key]} {
                    lappend errors "$where:[dict get $use line]: use [dict get $use instance] has no $key"
                }
            }
            if {[dict exists $use transform] && [dict exists $use box]} {
                lappend uses $use
            }
            set use {}
        }

        if {$ended} {
            set problem "text after << end >>"
        } elseif {$last == 0 || $record eq "magic"} {
            if {$last != 0 || $fields ne "magic"} {
                set problem "a .mag file starts with the line magic"
            }
        } elseif {$record eq "tech"} {
            if {$count != 2} {
                set problem "tech takes one name"
            }
        } elseif {$record eq "magscale"} {
            lassign $fields -> numerator denominator
            if {$count != 3 || ![all_whole [lrange $fields 1 2]] || $numerator <= 0 || $denominator <= 0} {
                set problem "magscale takes two positive whole numbers"
            } elseif {$geometry} {
                set problem "magscale comes after geometry"
            } elseif {(10 * $numerator) % $denominator} {
                set problem "magscale $numerator $denominator gives no whole nanometre unit"
            } else {
                set unit [expr {10 * $numerator / $denominator}]
            }
        } elseif {$record eq "timestamp"} {
            if {$count != 2 || ![whole [lindex $fields 1]]} {
                set problem "timestamp takes one whole number"
            }
        } elseif {$record eq "<<"} {
            if {$count != 3 || [lindex $fields 2] ne ">>"} {
                set problem "a section header reads << NAME >>"
            } else {
                set section [lindex $fields 1]
                set ended [expr {$section eq "end"}]
            }
        } elseif {$record eq "rect"} {
            set numbers [lrange $fields 1 end]
            lassign $numbers x1 y1 x2 y2
            if {$count != 5 || ![all_whole $numbers]} {
                set problem "rect takes four whole numbers"
            } elseif {$x1 > $x2 || $y1 > $y2} {
                set problem "rect corners are out of order"
            } elseif {$section in {header labels properties}} {
                set problem "rect outside a paint section"
            } else {
                set geometry 1
                if {$section ne "checkpaint"} {
                    lappend paint [list $section {*}[lmap value $numbers {expr {$value * $unit}}]]
                }
            }
        } elseif {$record in {rlabel flabel}} {
            set rest [lrange $fields 2 end]
            if {[lindex $rest 0] eq "s"} {
                set rest [lrange $rest 1 end]
            }
            set wanted [expr {$record eq "rlabel" ? 6 : 11}]
            set numbers [lrange $rest 0 4]
            if {$record eq "flabel"} {
                lappend numbers {*}[lrange $rest 6 9]
            }
            if {[llength $rest] < $wanted || ![all_whole $numbers]} {
                set problem "$record fields cannot be read"
            } else {
                set text [join [lrange $rest [expr {$wanted - 1}] end]]
                lappend labels [list [lindex $fields 1] {*}[lmap value [lrange $numbers 0 3] {expr {$value * $unit}}] $text]
            }
            set geometry 1
        } elseif {$record eq "port"} {
            if {$count < 3 || ![whole [lindex $fields 1]] || ![regexp {^[nsew]+$} [lindex $fields 2]]} {
                set problem "port takes a number and its sides"
            }
        } elseif {$record eq "use"} {
            if {$count < 3 || $count > 4} {
                set problem "use takes a cell, an instance and an optional path"
            } else {
                set use [dict create cell [lindex $fields 1] instance [lindex $fields 2] \
                    path [lindex $fields 3] line $number]
                set geometry 1
            }
        } elseif {$record in {array transform box}} {
            set numbers [lrange $fields 1 end]
            set wanted [dict get {array 7 transform 7 box 5} $record]
            if {![dict size $use]} {
                set problem "$record with no use before it"
            } elseif {$count != $wanted || ![all_whole $numbers]} {
                set problem "$record takes [expr {$wanted - 1}] whole numbers"
            } elseif {[dict exists $use $record]} {
                set problem "a second $record for one use"
            } elseif {$record eq "array"} {
                lassign $numbers xlo xhi xsep ylo yhi ysep
                if {$xlo > $xhi || $ylo > $yhi} {
                    set problem "array indices run downward, which this check does not read"
                } elseif {[dict exists $use transform]} {
                    set problem "array after transform"
                } else {
                    dict set use array [list $xlo $xhi [expr {$xsep * $unit}] $ylo $yhi [expr {$ysep * $unit}]]
                }
            } elseif {$record eq "transform"} {
                lassign $numbers a b c d e f
                if {![manhattan $a $b $d $e]} {
                    set problem "transform is not a rotation or mirror by quarter turns"
                } else {
                    dict set use transform [list $a $b [expr {$c * $unit}] $d $e [expr {$f * $unit}]]
                }
            } else {
                # magic writes the child's box in the holder's units, whatever the child's own magscale
                dict set use box [lmap value $numbers {expr {$value * $unit}}]
            }
        } elseif {$record eq "string"} {
            if {$count < 2 || $section ne "properties"} {
                set problem "string takes a key in a properties section"
            }
        } else {
            set problem "unknown record $record"
        }
        if {$problem ne ""} {
            lappend errors "$where:$number: $problem"
        }
        set last $number
    }
    if {!$ended} {
        lappend errors "$where:$last: file ends without << end >>"
    }
    if {![llength $paint] && ![llength $uses] && ![llength $errors]} {
        lappend errors "$where:$last: cell holds no paint and no subcell"
    }

    # resolve children now, so each holder reports its own missing ones
    set resolved {}
    foreach use $uses {
        if {[catch {locate $path $use} child]} {
            lappend errors $child
        } else {
            dict set use file $child
            lappend resolved $use
        }
    }
    set ::mags($path) [dict create errors $errors paint $paint labels $labels uses $resolved]
    return $::mags($path)
}

# read errors of a whole hierarchy
proc hierarchy_errors {path {stack {}}} {
    upvar #0 seen seen
    if {[info exists seen($path)]} {
        return {}
    }
    set seen($path) 1
    set mag [read_mag $path]
    set errors [dict get $mag errors]
    lappend stack $path
    foreach use [dict get $mag uses] {
        set child [dict get $use file]
        if {$child in $stack} {
            lappend errors "[shown $path]:[dict get $use line]: [dict get $use cell] holds itself"
            continue
        }
        lappend errors {*}[hierarchy_errors $child $stack]
    }
    return $errors
}

# paint on matching layers, in the cell's own nm coordinates
proc flatten {path patterns} {
    set key [list $path $patterns]
    if {[info exists ::flat($key)]} {
        return $::flat($key)
    }
    set mag [read_mag $path]
    set rects {}
    foreach shape [dict get $mag paint] {
        set layer [lindex $shape 0]
        foreach pattern $patterns {
            if {[string match $pattern $layer]} {
                lappend rects $shape
                break
            }
        }
    }
    foreach use [dict get $mag uses] {
        set inner [flatten [dict get $use file] $patterns]
        foreach transform [elements $use] {
            foreach shape $inner {
                lappend rects [list [lindex $shape 0] {*}[map_rect $transform [lrange $shape 1 end]]]
            }
        }
    }
    set ::flat($key) $rects
    return $rects
}

# dict of one cell
proc read_cell {file} {
    set label [file rootname [file tail $file]]
    set where [shown $file]
    if {[catch {open $file r} channel]} {
        flag $label "cannot read $where: $channel"
        return {}
    }
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        flag $label "cannot read $where as a dict"
        return {}
    }
    foreach key {name kind pattern ring devices} {
        if {![dict exists $text $key]} {
            flag $label "cannot read $where: no key $key"
            return {}
        }
    }
    set name [dict get $text name]
    set problems {}
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        lappend problems "name '$name' is no cell name"
    }
    if {[dict get $text kind] ni $::kinds} {
        lappend problems "kind [dict get $text kind] is not one of [join $::kinds {, }]"
    }
    if {![regexp {^[A-Z]+(-+[A-Z]+)*(/[A-Z]+(-+[A-Z]+)*)*$} [dict get $text pattern]]} {
        lappend problems "pattern '[dict get $text pattern]' is not rows of capital letters separated by /, with dummies (-) only between letters"
    }
    set ring [dict get $text ring]
    if {$ring ne "none" && ([catch {llength $ring} size] || $size != 3 || [lindex $ring 0] ni {ptap ntap})} {
        lappend problems "ring '$ring' is neither none nor {ptap|ntap net spacing}"
    }
    set letters {}
    foreach key {devices resistors} {
        if {![dict exists $text $key]} {
            continue
        }
        set group [dict get $text $key]
        if {[catch {dict keys $group} keys]} {
            lappend problems "$key cannot be read as a dict"
            continue
        }
        foreach letter $keys {
            if {![regexp {^[A-Z]$} $letter]} {
                lappend problems "$key letter '$letter' is not one capital"
            }
            lappend letters $letter
        }
    }
    if {[llength $problems]} {
        foreach problem $problems {
            flag $name "cannot read $where: $problem"
        }
        return {}
    }
    set nets {}
    dict for {letter device} [dict get $text devices] {
        foreach terminal $::terminals {
            if {![catch {dict get $device $terminal} net]} {
                dict set nets $letter $terminal $net
            }
        }
    }
    if {[catch {matched_groups [dict get $text kind] [dict get $text devices]} groups]} {
        flag $name "cannot read $where: $groups"
        return {}
    }
    dict create name $name kind [dict get $text kind] pattern [dict get $text pattern] ring $ring \
        devices [dict keys [dict get $text devices]] letters [lsort -unique $letters] nets $nets groups $groups
}

# letters whose routes must be equal: all of a quad or a pair, and in a
# mirror each set of two or more with equal fingers, W, L and source net
proc matched_groups {kind devices} {
    if {$kind in {quad pair}} {
        return [list [dict keys $devices]]
    }
    if {$kind ne "mirror"} {
        return {}
    }
    set groups {}
    dict for {letter device} $devices {
        set values {}
        foreach key {fingers W L s} {
            if {[catch {dict get $device $key} value]} {
                error "devices letter $letter has no $key"
            }
            if {$key eq "fingers" && !([string is integer -strict $value] && $value > 0)} {
                error "devices letter $letter fingers '$value' is not a positive whole number"
            }
            if {$key in {W L} && !([string is double -strict $value] && $value > 0)} {
                error "devices letter $letter $key '$value' is not a positive number"
            }
            lappend values [expr {$key in {W L} ? double($value) : $value}]
        }
        dict lappend groups $values $letter
    }
    lmap group [dict values $groups] {
        expr {[llength $group] > 1 ? $group : [continue]}
    }
}

# unit instances placed in the top cell
proc units {cell mag} {
    set placed {}
    foreach use [dict get $mag uses] {
        set instance [dict get $use instance]
        set child [dict get $use cell]
        if {[regexp {^([A-Z])_[0-9]+$} $instance -> letter]} {
            if {[string match *_dummy $child]} {
                flag $cell "instance $instance places $child, a dummy cell"
            }
        } elseif {[regexp {^dummy_[0-9]+$} $instance]} {
            set letter ""
            if {![string match *_dummy $child]} {
                flag $cell "instance $instance places $child, which is no dummy cell"
            }
        } else {
            continue
        }
        regsub {_dummy$} $child "" group
        foreach transform [elements $use] {
            lassign [map_point $transform 0 0] x y
            lassign [map_rect $transform [dict get $use box]] x1 y1 x2 y2
            lappend placed [dict create instance $instance letter $letter group $group \
                x $x y $y twice_x [expr {$x1 + $x2}] twice_y [expr {$y1 + $y2}]]
        }
    }
    return $placed
}

# invariant 1: centroids
proc check_centroids {cell letters placed} {
    set groups {}
    set strangers {}
    foreach unit $placed {
        set letter [dict get $unit letter]
        if {$letter ne "" && $letter ni $letters && $letter ni $strangers} {
            flag $cell "instance [dict get $unit instance] is of letter $letter, which the dict does not hold"
            lappend strangers $letter
        }
        dict lappend groups [dict get $unit group] $unit
    }
    set found [lmap unit $placed {dict get $unit letter}]
    foreach letter $letters {
        if {$letter ni $found} {
            flag $cell "centroid of letter $letter cannot be taken: no instance ${letter}_N is placed"
        }
    }
    # twice the centre keeps the sums whole; compare cross-multiplied
    dict for {group members} $groups {
        set count [llength $members]
        set sum_x 0
        set sum_y 0
        set by_letter {}
        foreach unit $members {
            incr sum_x [dict get $unit twice_x]
            incr sum_y [dict get $unit twice_y]
            if {[dict get $unit letter] ne ""} {
                dict lappend by_letter [dict get $unit letter] $unit
            }
        }
        foreach letter [lsort [dict keys $by_letter]] {
            set own [dict get $by_letter $letter]
            set share [llength $own]
            set own_x 0
            set own_y 0
            foreach unit $own {
                incr own_x [dict get $unit twice_x]
                incr own_y [dict get $unit twice_y]
            }
            set off_x [expr {$own_x * $count - $sum_x * $share}]
            set off_y [expr {$own_y * $count - $sum_y * $share}]
            set limit [expr {2 * $::tolerance * $count * $share}]
            if {abs($off_x) > $limit || abs($off_y) > $limit} {
                set dx [nanometres [expr {$off_x / (2.0 * $count * $share)}]]
                set dy [nanometres [expr {$off_y / (2.0 * $count * $share)}]]
                flag $cell "centroid of letter $letter is dx = $dx nm, dy = $dy nm from the centroid of group $group"
            }
        }
    }
}

proc merged {letters} {
    regsub -all {([A-Z])\1+} $letters {\1}
}

# invariant 2: rows end in dummies, device rows follow the pattern
proc check_rows {cell kind devices pattern placed} {
    set rows {}
    set readings {}
    foreach unit $placed {
        dict lappend rows [list [dict get $unit group] [dict get $unit y]] $unit
    }
    set device_groups {}
    foreach key [lsort -index 1 -integer [lsort -index 0 [dict keys $rows]]] {
        lassign $key group y
        set members [lsort -integer -index 1 [lmap unit [dict get $rows $key] {list $unit [dict get $unit x]}]]
        set members [lmap item $members {lindex $item 0}]
        set ends {}
        foreach {side unit} [list first [lindex $members 0] last [lindex $members end]] {
            if {[dict get $unit letter] ne ""} {
                lappend ends "$side is [dict get $unit instance]"
            }
        }
        if {[llength $ends]} {
            flag $cell "row at y=[microns $y]um does not end in dummies: [join $ends {, }] ($group)"
        }

        # dummies continue a row of fingers at its own pitch; capacitor units
        # are left out, because their boxes hold a tab on one side
        set steps {}
        for {set k 1} {$kind ne "caparray" && $k < [llength $members]} {incr k} {
            set left [lindex $members $k-1]
            set right [lindex $members $k]
            lappend steps [list [expr {([dict get $right twice_x] - [dict get $left twice_x]) / 2.0}] \
                [dict get $left instance] [dict get $right instance]]
        }
        if {[llength $steps] > 1} {
            set steps [lsort -real -index 0 $steps]
            lassign [lindex $steps 0] short
            lassign [lindex $steps end] long first second
            if {$long - $short > $::tolerance} {
                flag $cell "row at y=[microns $y]um is not evenly pitched: $first and $second\
                    are [nanometres $long] nm apart, other neighbours [nanometres $short] nm ($group)"
            }
        }
        set letters [join [lmap unit $members {
            expr {[dict get $unit letter] eq "" ? "-" : [dict get $unit letter]}
        }] ""]
        set letters [string trim $letters -]
        if {$letters ne ""} {
            dict lappend readings $group [list $y [merged $letters]]
        }
        foreach unit $members {
            if {[dict get $unit letter] in $devices && $group ni $device_groups} {
                lappend device_groups $group
            }
        }
    }
    if {[llength $device_groups] > 1} {
        flag $cell "pattern rows cannot be matched: devices letters sit in [join $device_groups {, }]"
        return
    }
    set layout {}
    if {[llength $device_groups]} {
        set layout [dict get $readings [lindex $device_groups 0]]
    }
    set wanted [split $pattern /]
    for {set i 0} {$i < max([llength $wanted], [llength $layout])} {incr i} {
        set number [expr {$i + 1}]
        if {$i >= [llength $layout]} {
            flag $cell "pattern row $number ([lindex $wanted $i]) has no layout row"
            continue
        }
        lassign [lindex $layout $i] y found
        if {$i >= [llength $wanted]} {
            flag $cell "pattern row $number is missing for the layout row at y=[microns $y]um, which reads $found"
        } elseif {[merged [lindex $wanted $i]] ne $found} {
            flag $cell "pattern row $number ([lindex $wanted $i]) reads $found in the layout row at y=[microns $y]um"
        }
    }
}

# rectangles that overlap or share an edge of positive length
proc components {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set keyed {}
    for {set i 0} {$i < $count} {incr i} {
        lappend keyed [list $i [lindex $rects $i 0]]
    }
    set order [lmap item [lsort -integer -index 1 $keyed] {lindex $item 0}]
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} {
                break
            }
            set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set along [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$across < 0 || $along < 0 || ($across == 0 && $along == 0)} {
                continue
            }
            set root_i $i
            while {$parent($root_i) != $root_i} {
                set root_i $parent($root_i)
            }
            set root_j $j
            while {$parent($root_j) != $root_j} {
                set root_j $parent($root_j)
            }
            set parent($root_j) $root_i
            set parent($j) $root_i
            set parent($i) $root_i
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} {
            set root $parent($root)
        }
        dict lappend groups $root [lindex $rects $i]
    }
    dict values $groups
}

# a component is closed when the padding flood leaves some uncovered cell unreached
proc enclosed {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set i 0
    foreach x $xs {
        set column($x) $i
        incr i
    }
    set j 0
    foreach y $ys {
        set line($y) $j
        incr j
    }
    set width [expr {[llength $xs] - 1}]
    set height [expr {[llength $ys] - 1}]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $line($y1)} {$j < $line($y2)} {incr j} {
                set covered($i,$j) 1
            }
        }
    }
    set reached(0,0) 1
    set queue {{0 0}}
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {u v} [list [expr {$i - 1}] $j [expr {$i + 1}] $j $i [expr {$j - 1}] $i [expr {$j + 1}]] {
                if {$u < 0 || $v < 0 || $u >= $width || $v >= $height
                    || [info exists covered($u,$v)] || [info exists reached($u,$v)]} {
                    continue
                }
                set reached($u,$v) 1
                lappend next [list $u $v]
            }
        }
        set queue $next
    }
    expr {[array size reached] + [array size covered] < $width * $height}
}

# invariant 3: every tap component is a closed ring
proc check_ring {cell ring path} {
    set shapes [flatten $path $::tap_layers]
    set by_box {}
    foreach shape $shapes {
        dict set by_box [lrange $shape 1 end] [lindex $shape 0]
    }
    set closed_taps {}
    foreach component [components [dict keys $by_box]] {
        set taps {}
        foreach rect $component {
            lappend taps [dict get {psubdiff ptap psubdiffcont ptap nsubdiff ntap nsubdiffcont ntap} \
                [dict get $by_box $rect]]
        }
        set xs [concat [lmap rect $component {lindex $rect 0}] [lmap rect $component {lindex $rect 2}]]
        set ys [concat [lmap rect $component {lindex $rect 1}] [lmap rect $component {lindex $rect 3}]]
        if {[enclosed $component]} {
            lappend closed_taps {*}$taps
        } else {
            flag $cell "ring over x [microns [tcl::mathfunc::min {*}$xs]]..[microns [tcl::mathfunc::max {*}$xs]] um,\
                y [microns [tcl::mathfunc::min {*}$ys]]..[microns [tcl::mathfunc::max {*}$ys]] um is open"
        }
    }
    if {$ring ne "none" && [lindex $ring 0] ni $closed_taps} {
        flag $cell "no closed ring of [lindex $ring 0], which the dict's ring {$ring} asks for"
    }
}

# magic cuts a wire into pieces around every via, so each metal layer is
# taken together with the vias on both its faces and rebuilt into bands of
# equal extent; every band counts its width plus its height, which keeps the
# sum alike however a trunk is split where rails land on it
proc route_length {shapes} {
    set layers {}
    foreach shape $shapes {
        set layer [lindex $shape 0]
        set rect [lrange $shape 1 end]
        if {[regexp {^metal(\d+)$} $layer -> level]} {
            dict lappend layers $level $rect
        } elseif {[regexp {^via(\d+)$} $layer -> level]} {
            dict lappend layers $level $rect
            dict lappend layers [expr {$level + 1}] $rect
        }
    }
    set length 0
    dict for {level rects} $layers {
        foreach rect [bands $rects] {
            lassign $rect x1 y1 x2 y2
            incr length [expr {($x2 - $x1) + ($y2 - $y1)}]
        }
    }
    return $length
}

# union of rectangles as maximal horizontal bands, merged upward where equal
proc bands {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set result {}
    set open {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $low && $y2 >= $high} {
                lappend spans [list $x1 $x2]
            }
        }
        set intervals {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x1 x2
            if {[llength $intervals] && $x1 <= [lindex $intervals end 1]} {
                lset intervals end 1 [expr {max([lindex $intervals end 1], $x2)}]
            } else {
                lappend intervals [list $x1 $x2]
            }
        }
        set next {}
        foreach interval $intervals {
            if {[dict exists $open $interval]} {
                dict set next $interval [dict get $open $interval]
                dict unset open $interval
            } else {
                dict set next $interval $low
            }
        }
        dict for {interval start} $open {
            lappend result [list [lindex $interval 0] $start [lindex $interval 1] $low]
        }
        set open $next
    }
    dict for {interval start} $open {
        lappend result [list [lindex $interval 0] $start [lindex $interval 1] [lindex $ys end]]
    }
    return $result
}

# true when two rectangles overlap or touch
proc touching {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    expr {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2}
}

# a route must reach the pin of its net, a label of the top cell
proc reaches_pin {mag use net} {
    set pins [lsearch -all -inline -index 5 -exact [dict get $mag labels] $net]
    if {![llength $pins]} {
        return "its net $net has no pin label in the top cell"
    }
    foreach transform [elements $use] {
        foreach shape [flatten [dict get $use file] {metal* via*}] {
            set rect [map_rect $transform [lrange $shape 1 end]]
            foreach pin $pins {
                if {[lindex $shape 0] eq [lindex $pin 0] && [touching $rect [lrange $pin 1 4]]} {
                    return ""
                }
            }
        }
    }
    return "it does not reach the pin $net"
}

# invariant 4: routes of one terminal are equally long within each matched
# group, each from its device terminals up to the pin of its net
proc check_routes {cell devices groups nets ring mag} {
    set lengths {}
    foreach use [dict get $mag uses] {
        if {![regexp "^${cell}_route_(\[A-Z\])(\[dsg\])\$" [dict get $use cell] -> letter terminal]} {
            continue
        }
        if {$letter ni $devices} {
            flag $cell "routes of terminal $terminal: route cell [dict get $use cell] is of letter $letter, which devices do not hold"
            continue
        }
        dict set lengths $terminal $letter [route_length [flatten [dict get $use file] {metal* via*}]]
        if {![dict exists $nets $letter $terminal]} {
            flag $cell "routes of terminal $terminal: the dict gives letter $letter no net for $terminal"
            continue
        }
        set net [dict get $nets $letter $terminal]
        if {$ring ne "none" && $net eq [lindex $ring 1]} {
            continue
        }
        set problem [reaches_pin $mag $use $net]
        if {$problem ne ""} {
            flag $cell "route [dict get $use cell]: $problem"
        }
    }
    foreach terminal $::terminals {
        foreach letter $devices {
            if {![dict exists $lengths $terminal $letter]} {
                flag $cell "routes of terminal $terminal: letter $letter has no route cell ${cell}_route_$letter$terminal"
            }
        }
        foreach group $groups {
            set found {}
            foreach letter $group {
                if {[dict exists $lengths $terminal $letter]} {
                    lappend found [list $letter [dict get $lengths $terminal $letter]]
                }
            }
            if {[llength $found] < 2} {
                continue
            }
            set found [lsort -integer -index 1 $found]
            lassign [lindex $found 0] short_letter short
            lassign [lindex $found end] long_letter long
            if {$long - $short > $::tolerance} {
                flag $cell "routes of terminal $terminal differ by [expr {$long - $short}] nm:\
                    $long_letter is $long nm, $short_letter is $short nm"
            }
        }
    }
}

proc check_cell {dict} {
    set cell [dict get $dict name]
    set top [file normalize [file join $::mag_folder $cell.mag]]
    if {![file isfile $top]} {
        flag $cell "cannot read [shown $top]: no such file"
        return
    }
    array unset ::seen
    set errors [hierarchy_errors $top]
    if {[llength $errors]} {
        foreach problem $errors {
            flag $cell $problem
        }
        return
    }
    set mag [read_mag $top]
    set placed [units $cell $mag]
    check_centroids $cell [dict get $dict letters] $placed
    check_rows $cell [dict get $dict kind] [dict get $dict devices] [dict get $dict pattern] $placed
    check_ring $cell [dict get $dict ring] $top
    if {[dict get $dict kind] ne "caparray"} {
        check_routes $cell [dict get $dict devices] [dict get $dict groups] [dict get $dict nets] [dict get $dict ring] $mag
    }
}

proc main {arguments} {
    set folders [dict create -cells cells -mag build/mag -leaf leaf]
    if {[llength $arguments] % 2} {
        error $::usage
    }
    foreach {option value} $arguments {
        if {![dict exists $folders $option]} {
            error $::usage
        }
        dict set folders $option $value
    }
    set cells_folder [dict get $folders -cells]
    set ::mag_folder [dict get $folders -mag]
    set ::leaf_folder [dict get $folders -leaf]

    set files [lsort [glob -nocomplain -types f -directory $cells_folder *.tcl]]
    if {![llength $files]} {
        error "no cell dicts in $cells_folder"
    }
    # a cell whose check breaks fails alone, so the others are still reported
    foreach file $files {
        set label [file rootname [file tail $file]]
        if {[catch {
            set dict [read_cell $file]
            if {[dict size $dict]} {
                set label [dict get $dict name]
                check_cell $dict
            }
        } message]} {
            flag $label "check stopped: $message"
        }
    }

    if {[llength $::violations]} {
        foreach violation $::violations {
            puts stderr "check/layout: $violation"
        }
        exit 1
    }
    puts "check/layout: [llength $files] cells pass"
}

if {[catch {main $argv} message]} {
    puts stderr "check/layout: $message"
    exit 1
}
