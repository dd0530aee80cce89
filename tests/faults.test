package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# signoff applies a patch with some fuzz, so one that has drifted from its
# file can still go in and plant something else; each must apply exactly
set patches [lsort [glob -directory tests/faults *.patch]]
set named {}
foreach config [glob -directory signoff *.toml] {
    foreach {-> path} [regexp -all -inline -line {^patch\s*=\s*"([^"]+)"} [contents $config]] {
        lappend named $path
    }
}

test faults-count {the folder holds patches} -body {
    expr {[llength $patches] > 0}
} -result 1

foreach patch $patches {
    set name [file rootname [file tail $patch]]
    test faults-$name-1 "$name applies to the tree exactly" -body {
        list [catch {exec git apply --check $patch 2>@1} message] $message
    } -result {0 {}}

    test faults-$name-2 "$name says first that it is a deliberate test bug" -body {
        string match "deliberate test bug: *" [lindex [split [contents $patch] \n] 0]
    } -result 1

    test faults-$name-3 "$name has a fault entry in a configuration" -body {
        expr {$patch in $named}
    } -result 1
}

cleanupTests
