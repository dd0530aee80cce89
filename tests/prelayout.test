package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/prelayout

# the outputs under met/, missed/, pair/ and about/ were recorded by
# tclsh check/prelayout.tcl run tests/cases/prelayout/NAME.toml, copied from build/prelayout/NAME
proc run {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root check prelayout.tcl] {*}$args 2>@1} output options]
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

proc judge {config args} {
    run judge $::cases/$config {*}[lmap folder $args {string cat $::cases/ $folder}]
}

# a copy of the met output with files changed, each by a list of old and new text or by delete
set scratch [file join [file normalize [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]] wentile-prelayout-[pid]]

proc variant {args} {
    set folder [file join $::scratch bias]
    file delete -force $::scratch
    file mkdir $::scratch
    file copy $::cases/met/bias $folder
    foreach {file change} $args {
        set path [file join $folder $file]
        if {$change eq "delete"} {
            file delete $path
            continue
        }
        set channel [open $path]
        set text [string map $change [read $channel]]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    run judge $::cases/met.toml $folder
}

test prelayout-met {met rows pass} -body {
    judge met.toml met/bias
} -match glob -result {0 *b_lo_low (bias.b_lo) met on the schematic*PASS, 2 binding rows met*}

test prelayout-stretch {a missed stretch row does not fail} -body {
    judge met.toml met/bias
} -match glob -result {0 *bias_current (bias.i_bias_ua) missed on the schematic*a stretch row that gates nothing*}

test prelayout-layout {a layout figure is left out with a line} -body {
    judge met.toml met/bias
} -match glob -result {0 *core_area (mixer_core.area_um2) left out*}

test prelayout-missed {a missed row fails and is named} -body {
    judge missed.toml missed/bias
} -match glob -result {1 *b_lo_high (bias.b_lo) missed on the schematic*fails*not met on the schematic: b_lo_high*}

test prelayout-about {rows named in the table by their about text, one with a bar in it, pass} -body {
    judge about.toml about/bias
} -match glob -result {0 *b_lo_spread (bias.b_lo) met on the schematic*PASS, 2 binding rows met*}

test prelayout-about-unknown {a table row that no about text or name matches fails} -body {
    variant spec/table.md {{| b_lo_low |} {| replica bias, no such row |}}
} -match glob -result {1 *signoff reported row 'replica bias, no such row', which is not a row of the configuration*}

test prelayout-exit {a bench that exited non-zero fails} -body {
    variant sim.exit {0 2}
} -match glob -result {1 *bias: signoff sim exited 2*}

test prelayout-no-output {a missing output folder fails} -body {
    judge met.toml absent/bias
} -match glob -result {1 *cannot read*sim.exit*}

test prelayout-no-bench-output {a bench given no output fails} -body {
    judge met.toml
} -match glob -result {1 *b_lo_low (bias.b_lo) fails, signoff reported no status*bench bias has no output*}

test prelayout-no-table {a missing table fails} -body {
    variant spec/table.md delete
} -match glob -result {1 *holds no spec/table.md*}

test prelayout-no-values {a missing values file fails} -body {
    variant spec/values.csv delete
} -match glob -result {1 *holds no spec/values.csv*}

test prelayout-garbled-printed {a garbled printed status fails} -body {
    variant sim.out {{b_lo_low, met on the schematic:} {b_lo_low, met on the schematc:}}
} -match glob -result {1 *cannot read 'row b_lo_low, met on the schematc:*}

test prelayout-garbled-table {a garbled status in the table fails} -body {
    variant spec/table.md {{0.53842 | met on the schematic |} {0.53842 | met |}}
} -match glob -result {1 *cannot read the status 'met' of row b_lo_low*}

test prelayout-disagree {a table that disagrees with the printed status fails} -body {
    variant spec/table.md {{0.53842 | met on the schematic |} {0.53842 | missed on the schematic |}}
} -match glob -result {1 *row b_lo_low is 'met on the schematic' as printed but 'missed on the schematic' in the table*}

test prelayout-not-measured {a row that was not measured fails} -body {
    variant sim.out {{b_lo_low, met on the schematic:} {b_lo_low, not measured:}} \
        spec/table.md {{0.53842 | met on the schematic |} {0.53842 | not measured |}}
} -match glob -result {1 *b_lo_low (bias.b_lo) not measured*fails*}

test prelayout-extracted {values from another netlist fail} -body {
    variant spec/values.csv {{V,schematic} {V,extracted}}
} -match glob -result {1 *judged on the extracted netlist*}

test prelayout-no-status {a binding row with no status fails} -body {
    judge extra.toml met/bias
} -match glob -result {1 *i_bias_low (bias.i_bias_ua) fails, signoff reported no status*}

test prelayout-pair-1 {a passing bench then a failing one fails} -body {
    judge pair.toml pair/bias pair/replica
} -match glob -result {1 *b_lo_low (bias.b_lo) met*replica_high (replica.b_lo) missed on the schematic*fails*}

test prelayout-pair-2 {a failing bench then a passing one fails} -body {
    judge pair.toml pair/replica pair/bias
} -match glob -result {1 *b_lo_low (bias.b_lo) met*replica_high (replica.b_lo) missed on the schematic*fails*}

test prelayout-garbled-config {a garbled configuration line fails} -body {
    judge garbled.toml met/bias
} -match glob -result {1 *garbled.toml:16: cannot read 'min 0.3'*}

# run writes build/prelayout/NAME under the working folder, so this case runs in a scratch
# folder that holds a copy of its configuration and limits at the same relative paths
test prelayout-missing-bench {a binding row on a bench the configuration lacks fails without a run} -setup {
    file delete -force $scratch
    file mkdir [file join $scratch $cases]
    file copy $cases/missing.toml $cases/bias.limits.toml [file join $scratch $cases]
    cd $scratch
} -body {
    run run $cases/missing.toml
} -cleanup {
    cd $root
} -match regexp -result {^1 (?!.*signoff sim).*conversion_gain \(conversion.gain_db\) fails, conversion is not a bench}

test prelayout-project {the project's configuration is read} -body {
    lindex [run judge signoff/mixer.toml] 1
} -match glob -result {*core_area (mixer_core.area_um2) left out*}

file delete -force $scratch
cleanupTests
