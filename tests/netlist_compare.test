package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
set compare [file join $root check netlist_compare.tcl]
set cases [file join $root tests cases netlist]

proc run_compare {reference other} {
    set status [catch {exec [info nameofexecutable] $::compare $reference $other 2>@1} output options]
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

proc case {name} {
    file join $::cases $name.spice
}

proc built_netlist {folder {cell mixer_core}} {
    set path [file join $::root build $folder $cell.spice]
    if {![file exists $path]} {
        error "[file join build $folder $cell.spice] is missing: run make first"
    }
    return $path
}

# equal netlists
test netlist_compare-equal-1 {a netlist matches itself} -body {
    run_compare [case reference] [case reference]
} -result {0 {match: 4 devices}}

test netlist_compare-equal-2 {device order does not matter} -body {
    run_compare [case reference] [case reordered]
} -result {0 {match: 4 devices}}

test netlist_compare-equal-3 {device order does not matter the other way} -body {
    run_compare [case reordered] [case reference]
} -result {0 {match: 4 devices}}

test netlist_compare-equal-4 {continuations, comments, defaults and other number forms} -body {
    run_compare [case reference] [case rewritten]
} -result {0 {match: 4 devices}}

# differences
test netlist_compare-ng-1 {ng changed in the other netlist} -body {
    run_compare [case reference] [case ng_changed]
} -result {1 {XM2 ng: reference 10, other 9}}

test netlist_compare-ng-2 {ng changed in the reference} -body {
    run_compare [case ng_changed] [case reference]
} -result {1 {XM2 ng: reference 9, other 10}}

test netlist_compare-w-1 {w off by a factor of two} -body {
    run_compare [case reference] [case w_doubled]
} -result {1 {XM1 w: reference 50u, other 100u}}

test netlist_compare-nets-1 {two nets of a device swapped} -body {
    run_compare [case reference] [case nets_swapped]
} -result {1 {XM4 nets: reference IFN LOP RFN VSS, other LOP IFN RFN VSS}}

test netlist_compare-devices-1 {a device missing} -body {
    run_compare [case reference] [case device_missing]
} -result {1 {XM3: missing from other}}

test netlist_compare-devices-2 {an extra device} -body {
    run_compare [case reference] [case device_extra]
} -result {1 {XM5: extra in other}}

test netlist_compare-ports-1 {ports in another order} -body {
    run_compare [case reference] [case ports_reordered]
} -result {1 {subckt ports: reference RFP RFN LOP LON IFP IFN VSS, other RFN RFP LOP LON IFP IFN VSS}}

# unusable input
test netlist_compare-input-1 {a missing file} -body {
    run_compare [case reference] [case absent]
} -match glob -result {1 {netlist_compare: */absent.spice: no such file}}

test netlist_compare-input-2 {an empty file} -body {
    run_compare [case empty] [case reference]
} -match glob -result {1 {netlist_compare: */empty.spice: no .subckt line}}

test netlist_compare-input-3 {a file without .subckt} -body {
    run_compare [case reference] [case no_subckt]
} -match glob -result {1 {netlist_compare: */no_subckt.spice: no .subckt line}}

test netlist_compare-input-4 {a parameter without a value} -body {
    run_compare [case reference] [case no_value]
} -match glob -result {1 {netlist_compare: */no_value.spice line 4: parameter w has no value}}

test netlist_compare-input-5 {a device line without a model} -body {
    run_compare [case garbled_device] [case reference]
} -match glob -result {1 {netlist_compare: */garbled_device.spice line 4: cannot parse device line: XM2 IFN}}

# built netlists
test netlist_compare-built-1 {the schematic and dict netlists match} -body {
    run_compare [built_netlist spice] [built_netlist dict]
} -result {0 {match: 26 devices}}

# every other generated cell, with the device count of its schematic
foreach {cell count} {mixer_bias 18 mixer_lo_caps 2 dsm_input_pair 17 dsm_comparator_pair 17 dsm_load_mirror 11} {
    test netlist_compare-built-$cell "the schematic and dict netlists of $cell match" -body {
        run_compare [built_netlist spice $cell] [built_netlist dict $cell]
    } -result [list 0 "match: $count devices"]
}

test netlist_compare-built-cells {every dict in cells/ has its test above} -body {
    lsort [lmap path [glob -directory [file join $root cells] *.tcl] {file rootname [file tail $path]}]
} -result {dsm_comparator_pair dsm_input_pair dsm_load_mirror mixer_bias mixer_core mixer_lo_caps}

test netlist_compare-built-2 {a changed copy of the dict netlist fails} -setup {
    set copy ""
} -body {
    set reference [built_netlist spice]
    set channel [open [built_netlist dict]]
    set text [read $channel]
    close $channel
    if {![regsub -line {^(XM2\[1\]\s.*\sw=)5u(\s|$)} $text {\12.5u\2} text]} {
        error "no XM2\[1\] with w=5u in build/dict/mixer_core.spice"
    }
    set channel [file tempfile copy mixer_core.spice]
    puts -nonewline $channel $text
    close $channel
    run_compare $reference $copy
} -cleanup {
    if {$copy ne ""} {
        file delete $copy
    }
} -result {1 {XM2[1] w: reference 5u, other 2.5u}}

cleanupTests
