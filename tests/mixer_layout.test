package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
set kit_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set magicrc [file join $kit_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch_count 0
cd $root

proc scratch {} {
    set base [file normalize [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]]
    while {[file exists [set folder [file join $base wentile-mixer-[pid]-[incr ::scratch_count]]]]} {}
    file mkdir $folder/mag
    return $folder
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the built sub-cells copied into a scratch build folder, with stale outputs to be removed
proc prepared {{skip {}}} {
    set build [scratch]
    foreach path [glob -directory [file join $::root build mag] {mixer_core*.mag} {mixer_bias*.mag}] {
        if {[file tail $path] ni $skip} {
            file copy $path $build/mag
        }
    }
    foreach output {mag/mixer.mag gds/mixer.gds lef/mixer.lef} {
        file mkdir [file dirname $build/$output]
        set channel [open $build/$output w]
        puts $channel stale
        close $channel
    }
    return $build
}

proc layout {build} {
    if {![file exists $::magicrc]} {
        error "no kit magicrc at $::magicrc: set PDK_ROOT"
    }
    set status [catch {
        exec env BUILD_FOLDER=$build magic -dnull -noconsole -rcfile $::magicrc mixer/layout.tcl \
            > $build/stdout 2> $build/stderr
    }]
    set left [lmap output {mag/mixer.mag gds/mixer.gds lef/mixer.lef} {
        expr {[file exists $build/$output] ? $output : [continue]}
    }]
    list $status [string trim [contents $build/stderr]] $left
}

test mixer_layout-1 {the mixer is built from the sub-cells, with its pins in port order} -body {
    set build [prepared]
    lassign [layout $build] status message left
    set ports [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} [contents $build/mag/mixer.mag]]
    list $status $left [lmap {line net} $ports {set net}]
} -cleanup {
    file delete -force $build
} -result {0 {mag/mixer.mag gds/mixer.gds lef/mixer.lef} {RFP RFN LOP LON IFP IFN BIAS VDD VSS}}

# rects of one layer painted in a .mag cell itself, in its own units
proc rects {text layer} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {[string match "use *" $line]} {
            set inside 0
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    lsort -integer -index 0 [lsort -integer -index 1 $found]
}

test mixer_layout-symmetry {the second net of each pair has the first's straps, and the rf straps mirror the if straps} -body {
    set build [prepared]
    layout $build
    set text [contents $build/mag/mixer.mag]
    set second [rects $text metal2]
    set first [rects $text metal4]
    regexp -line {^use mixer_core\s+core\n(?:.*\n)*?box (-?\d+) -?\d+ (-?\d+)} $text -> left right
    set sum [expr {$left + $right}]
    set if [lmap rect $first {expr {[lindex $rect 0] < $sum / 2 ? $rect : [continue]}}]
    set rf [lmap rect $first {expr {[lindex $rect 0] > $sum / 2 ? $rect : [continue]}}]
    set mirrored [lsort -integer -index 0 [lsort -integer -index 1 [lmap rect $if {
        lassign $rect x1 y1 x2 y2
        list [expr {$sum - $x2}] $y1 [expr {$sum - $x1}] $y2
    }]]]
    list [expr {$second eq $first}] [llength $if] [expr {$mirrored eq $rf}]
} -cleanup {
    file delete -force $build
} -result {1 3 1}

test mixer_layout-2 {a missing switch core fails and leaves no output} -body {
    set build [prepared {mixer_core.mag}]
    layout $build
} -cleanup {
    file delete -force $build
} -match glob -result {1 {*mixer_core.mag*} {}}

test mixer_layout-3 {a sub-cell without its scale line fails and leaves no output} -body {
    set build [prepared]
    set text [contents $build/mag/mixer_bias.mag]
    set channel [open $build/mag/mixer_bias.mag w]
    puts -nonewline $channel [regsub -line {^magscale .*$} $text ""]
    close $channel
    layout $build
} -cleanup {
    file delete -force $build
} -match glob -result {1 {*mixer_bias.mag: no magscale*} {}}

test mixer_layout-4 {a sub-cell without the pin that the mixer routes fails} -body {
    set build [prepared]
    set text [contents $build/mag/mixer_core.mag]
    set channel [open $build/mag/mixer_core.mag w]
    puts -nonewline $channel [regsub -line {^rlabel metal4 .* IFP\n} $text ""]
    close $channel
    layout $build
} -cleanup {
    file delete -force $build
} -match glob -result {1 {*mixer_core has no pin IFP*} {}}

cleanupTests
