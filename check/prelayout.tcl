# tclsh check/prelayout.tcl run CONFIG
# tclsh check/prelayout.tcl judge CONFIG OUTPUT...
package require csv

set layout_figures {area_um2 width_um height_um}
set statuses {{met on the schematic} {missed on the schematic} {not measured}}

proc fail {message} {
    puts stderr "prelayout: $message"
    exit 1
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# configuration

# the text before any comment, its bracket depth and whether a string is left open
proc scan_text {text} {
    set quote ""
    set escaped 0
    set depth 0
    set index 0
    foreach char [split $text ""] {
        if {$quote ne ""} {
            if {$escaped} {
                set escaped 0
            } elseif {$char eq "\\" && $quote eq "\""} {
                set escaped 1
            } elseif {$char eq $quote} {
                set quote ""
            }
        } elseif {$char eq "#"} {
            return [list [string range $text 0 [expr {$index - 1}]] $depth 0]
        } elseif {$char in {\" '}} {
            set quote $char
        } elseif {$char in {[ \{}} {
            incr depth
        } elseif {$char in {] \}}} {
            incr depth -1
        }
        incr index
    }
    return [list $text $depth [expr {$quote ne ""}]]
}

proc string_value {value where} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $value -> text]} {
        return [subst -nocommands -novariables $text]
    }
    if {[regexp {^'([^']*)'$} $value -> text]} {
        return $text
    }
    error "$where: cannot read '$value' as a string"
}

proc strings_value {value where} {
    if {![regexp {^\[(.*)\]$} $value -> inner]} {
        return [list [string_value $value $where]]
    }
    set items {}
    foreach item [regexp -all -inline {"(?:[^"\\]|\\.)*"|'[^']*'|[^,\s][^,]*} $inner] {
        lappend items [string_value [string trim $item] $where]
    }
    return $items
}

# rows, benches and includes of one file, then of its includes
proc read_config {path {config {}}} {
    if {![dict exists $config rows]} {
        set config {rows {} benches {} files {}}
    }
    if {$path in [dict get $config files]} {
        error "$path is included twice"
    }
    dict lappend config files $path
    if {[catch {contents $path} text]} {
        error "cannot read $path"
    }

    set table ""
    set root 1
    set entry {}
    set includes {}
    set pending ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$pending eq ""} {
            set start $number
        }
        lassign [scan_text "$pending$line"] line depth open
        if {$open} {
            error "$path:$number: cannot read a string that runs past its line"
        }
        if {$depth > 0} {
            set pending "$line "
            continue
        }
        set pending ""
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$depth < 0} {
            error "$path:$start: cannot read '$line'"
        }
        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]$} $line -> name]
                || [regexp {^\[([A-Za-z0-9_.-]+)\]$} $line -> name]} {
            set config [close_entry $config $table $entry]
            set root 0
            set table [expr {[string match {\[\[*} $line] ? $name : ""}]
            set entry [dict create where "$path:$start"]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(\S.*)$} $line -> key value]} {
            error "$path:$start: cannot read '$line'"
        }
        set where "$path:$start"
        if {[dict exists $entry $key]} {
            error "$where: $key is given twice"
        }
        dict set entry $key {}
        if {$root && $key eq "include"} {
            set includes [strings_value $value $where]
        } elseif {($table in {spec bench} && $key in {name figure}) || ($table eq "spec" && $key eq "about")} {
            dict set entry $key [string_value $value $where]
        } elseif {$table eq "spec" && $key eq "stretch"} {
            if {$value ni {true false}} {
                error "$where: cannot read '$value' as true or false"
            }
            dict set entry $key [expr {$value eq "true"}]
        }
    }
    if {$pending ne ""} {
        error "$path:$start: cannot read '[string trim $pending]'"
    }
    set config [close_entry $config $table $entry]

    foreach include $includes {
        set config [read_config $include $config]
    }
    return $config
}

proc close_entry {config table entry} {
    if {$table eq "spec"} {
        foreach key {name figure} {
            if {![dict exists $entry $key]} {
                error "[dict get $entry where]: the row has no $key"
            }
        }
        set name [dict get $entry name]
        if {[dict exists $config rows $name]} {
            error "[dict get $entry where]: row $name is given twice"
        }
        if {![dict exists $entry stretch]} {
            dict set entry stretch 0
        }
        dict set config rows $name $entry
    } elseif {$table eq "bench"} {
        if {![dict exists $entry name]} {
            error "[dict get $entry where]: the bench has no name"
        }
        if {[dict get $entry name] in [dict get $config benches]} {
            error "[dict get $entry where]: bench [dict get $entry name] is given twice"
        }
        dict lappend config benches [dict get $entry name]
    }
    return $config
}

# each row's bench, or layout when its figure is a cell's and no bench measures it
proc classify {config} {
    set classes {}
    dict for {name row} [dict get $config rows] {
        set figure [dict get $row figure]
        if {![regexp {^([^.]+)\.([^.]+)$} $figure -> prefix quantity]} {
            error "[dict get $row where]: cannot read figure '$figure'"
        }
        if {$prefix in [dict get $config benches]} {
            dict set classes $name $prefix
        } elseif {$quantity in $::layout_figures} {
            dict set classes $name layout
        } else {
            dict set classes $name missing
        }
    }
    return $classes
}

proc binding_benches {config classes} {
    set benches {}
    dict for {name class} $classes {
        if {[dict get $config rows $name stretch]} {
            continue
        }
        if {$class ni {layout missing} && $class ni $benches} {
            lappend benches $class
        }
    }
    return $benches
}

# outputs of one signoff sim run

proc read_stdout {path} {
    set rows {}
    foreach line [split [contents $path] \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row ([^\s,]+), ([^:]+): } $line -> name status]
                || $status ni $::statuses} {
            error "$path: cannot read '$line'"
        }
        if {[dict exists $rows $name]} {
            error "$path: row $name is printed twice"
        }
        dict set rows $name $status
    }
    return $rows
}

# a cell's own bar is written \| in the table, as in a row's about text |mean|
proc cells {line} {
    set line [string trim $line]
    if {![regexp {^\|(.*)\|$} $line -> inner]} {
        return {}
    }
    set cells {}
    foreach cell [split [string map [list \\| \x01] $inner] |] {
        lappend cells [string map [list \x01 |] [string trim $cell]]
    }
    return $cells
}

proc read_table {path} {
    set lines [split [string trimright [contents $path]] \n]
    set header [cells [lindex $lines 0]]
    foreach column {Row Limit Worst Unit Where Status} {
        if {$column ni $header} {
            error "$path: the table has no column $column"
        }
    }
    if {![regexp {^\|(\s*:?-+:?\s*\|)+$} [string trim [lindex $lines 1]]]} {
        error "$path: cannot read '[lindex $lines 1]'"
    }

    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [cells $line]
        if {[llength $cells] != [llength $header]} {
            error "$path: cannot read '$line'"
        }
        set row {}
        foreach column $header cell $cells {
            dict set row $column $cell
        }
        set name [dict get $row Row]
        if {![regexp {^(.+?)( \(stretch\))?$} [dict get $row Status] -> status stretch]
                || $status ni $::statuses} {
            error "$path: cannot read the status '[dict get $row Status]' of row $name"
        }
        if {$name eq "" || [dict exists $rows $name]} {
            error "$path: cannot read '$line'"
        }
        dict set row status $status
        dict set row stretch [expr {$stretch ne ""}]
        dict set rows $name $row
    }
    return $rows
}

# values judged on each row, which must all come from the schematic
proc read_values {path} {
    set lines [split [string trimright [contents $path]] \n]
    set header [csv::split [lindex $lines 0]]
    foreach column {row value netlist} {
        if {$column ni $header} {
            error "$path: the values have no column $column"
        }
    }
    set counts {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $header]} {
            error "$path: cannot read '$line'"
        }
        set value {}
        foreach column $header field $fields {
            dict set value $column $field
        }
        if {![string is double -strict [dict get $value value]]} {
            error "$path: cannot read the value in '$line'"
        }
        if {[dict get $value netlist] ne "schematic"} {
            error "$path: row [dict get $value row] was judged on the [dict get $value netlist] netlist"
        }
        dict incr counts [dict get $value row]
    }
    return $counts
}

# one output folder: its bench's rows as signoff reported them, and its problems
proc read_output {folder config classes} {
    set bench [file tail $folder]
    set problems {}
    set exit_path [file join $folder sim.exit]
    if {[catch {string trim [contents $exit_path]} status]} {
        lappend problems "$bench: cannot read $exit_path"
    } elseif {$status ne "0"} {
        lappend problems "$bench: signoff sim exited $status"
    }
    if {[catch {read_reports $folder $bench $config $classes} table]} {
        lappend problems $table
        set table {}
    }
    return [list $table $problems]
}

proc read_reports {folder bench config classes} {
    foreach file {sim.out spec/table.md spec/values.csv} {
        if {![file isfile [file join $folder $file]]} {
            error "$bench: $folder holds no $file"
        }
    }
    set printed [read_stdout [file join $folder sim.out]]
    set table [named [read_table [file join $folder spec table.md]] $config $bench]
    set counts [read_values [file join $folder spec values.csv]]

    dict for {name row} $table {
        if {![dict exists $classes $name] || [dict get $classes $name] ne $bench} {
            error "$bench: signoff reported row $name, which is not a row of bench $bench in the configuration"
        }
        if {[dict get $row stretch] != [dict get $config rows $name stretch]} {
            error "$bench: signoff and the configuration disagree on whether row $name is a stretch row"
        }
        if {![dict exists $printed $name]} {
            error "$bench: row $name is in the table but was not printed"
        }
        if {[dict get $printed $name] ne [dict get $row status]} {
            error "$bench: row $name is '[dict get $printed $name]' as printed but '[dict get $row status]' in the table"
        }
        if {[dict exists $counts $name]} {
            dict set table $name values [dict get $counts $name]
        } else {
            dict set table $name values 0
        }
    }
    dict for {name status} $printed {
        if {![dict exists $table $name]} {
            error "$bench: row $name was printed but is not in the table"
        }
    }
    return $table
}

# the table names a row by its about text where the row has one, and by its name otherwise
proc named {table config bench} {
    set found {}
    dict for {label row} $table {
        set match ""
        dict for {name entry} [dict get $config rows] {
            if {$label eq $name || ([dict exists $entry about] && $label eq [dict get $entry about])} {
                set match $name
                break
            }
        }
        if {$match eq ""} {
            error "$bench: signoff reported row '$label', which is not a row of the configuration"
        }
        if {[dict exists $found $match]} {
            error "$bench: row $match is in the table twice"
        }
        dict set found $match $row
    }
    return $found
}

proc judge {config_path folders} {
    if {[catch {read_config $config_path} config]} {
        fail $config
    }
    if {[catch {classify $config} classes]} {
        fail $classes
    }
    set benches [binding_benches $config $classes]

    set problems {}
    set reported {}
    foreach folder $folders {
        set bench [file tail $folder]
        if {$bench ni [dict get $config benches]} {
            lappend problems "$folder is not the output of a bench of $config_path"
        } elseif {[dict exists $reported $bench]} {
            lappend problems "bench $bench is given twice"
        } else {
            lassign [read_output $folder $config $classes] table found
            dict set reported $bench $table
            lappend problems {*}$found
        }
    }
    foreach bench $benches {
        if {![dict exists $reported $bench]} {
            lappend problems "bench $bench has no output"
        }
    }

    # one line a row
    set met 0
    set unmet {}
    dict for {name row} [dict get $config rows] {
        set class [dict get $classes $name]
        set stretch [dict get $row stretch]
        set line "$name ([dict get $row figure])"
        if {$class eq "layout"} {
            puts "prelayout: $line left out, a layout figure that no bench measures"
            continue
        }
        if {$class eq "missing"} {
            if {$stretch} {
                puts "prelayout: $line left out, a stretch row whose bench is not in $config_path"
            } else {
                puts "prelayout: $line fails, [lindex [split [dict get $row figure] .] 0] is not a bench of $config_path"
                lappend unmet $name
            }
            continue
        }
        if {![dict exists $reported $class $name]} {
            if {$stretch} {
                puts "prelayout: $line left out, a stretch row that signoff did not report"
            } else {
                puts "prelayout: $line fails, signoff reported no status for it"
                lappend unmet $name
            }
            continue
        }
        set result [dict get $reported $class $name]
        append line " [dict get $result status]"
        if {[dict get $result Worst] ne ""} {
            append line ", worst [string trim "[dict get $result Worst] [dict get $result Unit]"] at [dict get $result Where] ([dict get $result Limit])"
        }
        if {$stretch} {
            puts "prelayout: $line, a stretch row that gates nothing"
        } elseif {[dict get $result status] ne "met on the schematic"} {
            puts "prelayout: $line, fails"
            lappend unmet $name
        } elseif {[dict get $result values] == 0} {
            puts "prelayout: $line, fails with no value in values.csv"
            lappend unmet $name
        } else {
            puts "prelayout: $line"
            incr met
        }
    }

    foreach problem $problems {
        puts stderr "prelayout: $problem"
    }
    if {$met == 0 && [llength $unmet] == 0} {
        lappend problems "no binding row of $config_path uses a bench"
        puts stderr "prelayout: [lindex $problems end]"
    }
    if {[llength $unmet] || [llength $problems]} {
        set reasons {}
        if {[llength $unmet]} {
            lappend reasons "binding rows not met on the schematic: [join $unmet {, }]"
        }
        if {[llength $problems]} {
            lappend reasons "problems above: [llength $problems]"
        }
        fail "FAIL, [join $reasons {; }]"
    }
    puts "prelayout: PASS, $met binding rows met on the schematic in [join $benches {, }]"
}

# signoff sim on each bench of a binding row, each into its own folder
proc run {config_path} {
    if {[catch {read_config $config_path} config]} {
        fail $config
    }
    if {[catch {classify $config} classes]} {
        fail $classes
    }
    set root [file join build prelayout [file rootname [file tail $config_path]]]
    file delete -force $root
    file mkdir $root

    set folders {}
    foreach bench [binding_benches $config $classes] {
        set folder [file join $root $bench]
        set command [list signoff sim $config_path $bench --schematic --out $folder]
        puts "prelayout: [join $command]"
        if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
            fail "cannot run signoff: $channel"
        }
        set output ""
        while {[gets $channel line] >= 0} {
            puts $line
            append output $line\n
        }
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        }
        file mkdir $folder
        write [file join $folder sim.out] $output
        write [file join $folder sim.exit] $status\n
        lappend folders $folder
    }
    judge $config_path $folders
}

fconfigure stdout -buffering line
lassign $argv mode config
switch -- $mode {
    run {
        if {[llength $argv] != 2} {
            fail "usage: tclsh check/prelayout.tcl run CONFIG"
        }
        run $config
    }
    judge {
        if {[llength $argv] < 2} {
            fail "usage: tclsh check/prelayout.tcl judge CONFIG OUTPUT..."
        }
        judge $config [lrange $argv 2 end]
    }
    default {
        fail "usage: tclsh check/prelayout.tcl run CONFIG, or judge CONFIG OUTPUT..."
    }
}
