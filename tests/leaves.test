package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
set kit_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set magicrc [file join $kit_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch_count 0
set shared_folders {}

proc scratch {} {
    set base [file normalize [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]]
    while {[file exists [set folder [file join $base wentile-leaves-[pid]-[incr ::scratch_count]]]]} {}
    file mkdir $folder
    return $folder
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# leaf/ and tile/ without the leaves, so that every leaf found afterwards was drawn
proc copy_repository {} {
    set folder [scratch]
    foreach name {leaf tile} {
        file copy [file join $::root $name] $folder
    }
    file delete {*}[glob -nocomplain -directory [file join $folder leaf] *.mag]
    return $folder
}

proc draw {folder} {
    if {![file exists $::magicrc]} {
        error "no kit magicrc at $::magicrc: set PDK_ROOT"
    }
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $folder \
            magic -dnull -noconsole -rcfile $::magicrc leaf/draw.tcl \
            > [file join $folder draw.out] 2> [file join $folder draw.err]
    } message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return $status
}

proc leaves {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *.mag] {file tail $path}]
}

proc without_timestamp {path} {
    lsearch -all -inline -not -glob [split [contents $path] \n] timestamp*
}

# problems, one per leaf
proc compare {committed drawn} {
    set problems {}
    foreach name [leaves $committed] {
        if {$name ni [leaves $drawn]} {
            lappend problems "$name: not drawn"
            continue
        }
        set old [without_timestamp [file join $committed $name]]
        set new [without_timestamp [file join $drawn $name]]
        if {$old eq $new} {
            continue
        }
        set line 0
        while {[lindex $old $line] eq [lindex $new $line] && $line < [llength $old]} {
            incr line
        }
        if {$line == [llength $old]} {
            lappend problems "$name: committed [llength $old] lines, drawn [llength $new]"
        } else {
            lappend problems "$name: committed \"[lindex $old $line]\", drawn \"[lindex $new $line]\""
        }
    }
    foreach name [leaves $drawn] {
        if {$name ni [leaves $committed]} {
            lappend problems "$name: not committed"
        }
    }
    return $problems
}

proc drawn {} {
    if {![info exists ::drawing]} {
        set folder [copy_repository]
        lappend ::shared_folders $folder
        set ::drawing [list [draw $folder] $folder]
    }
    return $::drawing
}

# the comparison itself
test leaves-compare-1 {a changed, an extra and a missing leaf are found} -setup {
    set committed [scratch]
    set drawn [scratch]
} -body {
    write_file [file join $committed same.mag] "magic\ntimestamp 1\nrect 0 0 1 1\n"
    write_file [file join $drawn same.mag] "magic\ntimestamp 2\nrect 0 0 1 1\n"
    write_file [file join $committed changed.mag] "magic\ntimestamp 1\nrect 0 0 1 1\n"
    write_file [file join $drawn changed.mag] "magic\ntimestamp 1\nrect 0 0 2 1\n"
    write_file [file join $committed gone.mag] "magic\n"
    write_file [file join $drawn new.mag] "magic\n"
    compare $committed $drawn
} -cleanup {
    file delete -force $committed $drawn
} -result {{changed.mag: committed "rect 0 0 1 1", drawn "rect 0 0 2 1"} {gone.mag: not drawn} {new.mag: not committed}}

# drawing the leaves again
test leaves-draw-1 {draw.tcl exits 0} -body {
    lindex [drawn] 0
} -result 0

test leaves-draw-2 {every committed leaf is drawn again as committed} -body {
    set folder [lindex [drawn] 1]
    if {[llength [leaves [file join $root leaf]]] == 0} {
        error "no committed leaves in [file join $root leaf]"
    }
    compare [file join $root leaf] [file join $folder leaf]
} -result {}

test leaves-draw-3 {an error in passive.tcl makes draw.tcl exit 1} -setup {
    set folder [copy_repository]
} -body {
    write_file [file join $folder leaf passive.tcl] "namespace eval leaf {}\nleaf::no_such_step\n"
    list [draw $folder] [string trim [contents [file join $folder draw.err]]]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {*leaf/draw.tcl: invalid command name "leaf::no_such_step"*}}

foreach folder $shared_folders {
    file delete -force $folder
}
cleanupTests
