package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root check parasitics.tcl]

proc run {config args} {
    set path [file join $::root tests cases parasitics $config]
    set status [catch {exec [info nameofexecutable] $::script $path {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

test parasitics-rc {rc passes} -body {
    run rc.toml mixer_core
} -result {0 {parasitics: rc for mixer_core}}

test parasitics-c {capacitance only fails} -body {
    run c.toml mixer_core
} -match glob -result {1 *mixer_core takes parasitics = "c"*}

test parasitics-none {no key means capacitance only and fails} -body {
    run none.toml mixer_core
} -match glob -result {1 *mixer_core has no parasitics key*}

test parasitics-missing-cell {a cell not in the configuration fails} -body {
    run other.toml mixer_core
} -match glob -result {1 *mixer_core is not a cell*}

test parasitics-c-first {the c cell listed first fails} -body {
    run c_first.toml mixer_core mixer
} -match glob -result {1 *mixer takes parasitics = "c"*}

test parasitics-c-second {the c cell listed second fails} -body {
    run c_second.toml mixer_core mixer
} -match glob -result {1 *mixer takes parasitics = "c"*}

test parasitics-garbled {an unreadable line fails} -body {
    run garbled.toml mixer_core
} -match glob -result {1 *cannot read*}

test parasitics-empty {an empty file names no cell and fails} -body {
    run empty.toml mixer_core
} -match glob -result {1 *not a cell*}

test parasitics-missing-file {a missing file fails} -body {
    run absent.toml mixer_core
} -match glob -result {1 *cannot read*}

test parasitics-project {the project's mixer configuration holds rc} -body {
    set status [catch {exec [info nameofexecutable] $::script [file join $::root signoff mixer.toml] mixer_core 2>@1} output]
    list $status $output
} -result {0 {parasitics: rc for mixer_core}}

cleanupTests
