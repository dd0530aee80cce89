package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tiler]
set kit_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set magicrc [file join $kit_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch_count 0
set shared_folders {}

# the tiler reads its sources from the repository root
cd $root

proc case {name} {
    file join $::cases $name.tcl
}

proc scratch {} {
    set base [file normalize [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]]
    while {[file exists [set folder [file join $base wentile-tiler-[pid]-[incr ::scratch_count]]]]} {}
    file mkdir $folder
    return $folder
}

proc outputs {name} {
    list mag/$name.mag gds/$name.gds lef/$name.lef dict/$name.spice
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# stale outputs to be removed
proc plant {build name} {
    foreach output [outputs $name] {
        set path [file join $build $output]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel stale
        close $channel
    }
}

# settings as NAME=VALUE words
proc tiler {work cell {settings {}}} {
    if {![file exists $::magicrc]} {
        error "no kit magicrc at $::magicrc: set PDK_ROOT"
    }
    set build [file join $work build]
    plant $build $cell
    set status [catch {
        exec env -u CELL_FILE -u LEAF_FOLDER CELL=$cell BUILD_FOLDER=$build {*}$settings \
            magic -dnull -noconsole -rcfile $::magicrc tile/build.tcl \
            > [file join $work stdout] 2> [file join $work stderr]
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

proc left_over {build name} {
    set found {}
    foreach output [outputs $name] {
        if {[file exists [file join $build $output]]} {
            lappend found $output
        }
    }
    return $found
}

# status, tile lines, outputs left
proc refusal {work cell path {settings {}}} {
    set status [tiler $work $cell [list CELL_FILE=$path {*}$settings]]
    set lines [lsearch -all -inline -glob [split [contents [file join $work stderr]] \n] "tile: *"]
    list $status [join $lines \n] [left_over [file join $work build] $cell]
}

proc copy_leaves {work names} {
    set folder [file join $work leaves]
    file mkdir $folder
    foreach name $names {
        file copy [file join $::root leaf $name.mag] $folder
    }
    return $folder
}

# one build of a case, shared by the tests that read it
proc build_case {name {path ""}} {
    if {$path eq ""} {
        set path [case $name]
    }
    if {![info exists ::built($name)]} {
        set work [scratch]
        lappend ::shared_folders $work
        set status [tiler $work $name [list CELL_FILE=$path]]
        file mkdir [file join $work cells]
        file copy $path [file join $work cells $name.tcl]
        set ::built($name) [list $status $work]
    }
    return $::built($name)
}

# mixer_core's own dict under another name, with one key replaced
proc mixer_core_with {name key value} {
    set folder [scratch]
    lappend ::shared_folders $folder
    set text [contents [file join $::root cells mixer_core.tcl]]
    regsub -line {^name .*$} $text "name $name" text
    if {![regsub -line "^$key .*\$" $text "$key {$value}" text]} {
        error "mixer_core.tcl has no line for key $key"
    }
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc instances {mag pattern} {
    set found {}
    foreach {-> cell instance} [regexp -all -inline -line {^use\s+(\S+)\s+(\S+)} [contents $mag]] {
        if {[string match $pattern $cell]} {
            dict lappend found $cell $instance
        }
    }
    dict map {cell names} $found {
        lsort -dictionary $names
    }
}

# refusals of the dict
test tiler-refuse-1 {an odd number of words is no dict} -setup {
    set work [scratch]
} -body {
    refusal $work odd_words [case odd_words]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case odd_words]: key file: cannot be read as a dict" {}]

test tiler-refuse-2 {an unbalanced brace is no dict} -setup {
    set work [scratch]
} -body {
    refusal $work unbalanced_brace [case unbalanced_brace]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case unbalanced_brace]: key file: cannot be read as a dict" {}]

test tiler-refuse-3 {a missing dict file} -setup {
    set work [scratch]
} -body {
    if {[file exists [case missing]]} {
        error "[case missing] exists, but this case needs it absent"
    }
    refusal $work missing [case missing]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case missing]: key file: cannot be read" {}]

test tiler-refuse-4 {a missing required key} -setup {
    set work [scratch]
} -body {
    refusal $work no_ring [case no_ring]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case no_ring]: key ring: missing" {}]

test tiler-refuse-trunks {trunks that leave out a net} -setup {
    set work [scratch]
} -body {
    refusal $work trunks_incomplete [case trunks_incomplete]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case trunks_incomplete]: key trunks: must place every port but VSS exactly once" {}]

test tiler-refuse-trunks-2 {three nets in braces, where only a pair can cross} -setup {
    set work [scratch]
} -body {
    refusal $work trunks_triple [case trunks_triple]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case trunks_triple]: key trunks: RFP LOP IFP is neither a net nor a pair of nets that cross" {}]

test tiler-refuse-trunks-3 {a crossed pair in a cell of one row} -setup {
    set work [scratch]
} -body {
    refusal $work crossed_one_row [case crossed_one_row]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case crossed_one_row]: key trunks: a crossed pair needs an even number of rows, so it crosses between the two middle ones" {}]

test tiler-refuse-5 {a kit that is not the one on this machine} -setup {
    set work [scratch]
} -body {
    refusal $work wrong_kit [case wrong_kit]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case wrong_kit]: key kit: nokit is not ihp-sg13g2" {}]

test tiler-refuse-6 {a width with no leaf} -setup {
    set work [scratch]
} -body {
    refusal $work width_without_leaf [case width_without_leaf]
} -cleanup {
    file delete -force $work
} -match glob -result [list 1 "tile: [case width_without_leaf]: key devices A W L: no leaf nfet_w3_l0p13 in *leaf" {}]

test tiler-refuse-7 {a length with no leaf} -setup {
    set work [scratch]
} -body {
    refusal $work length_without_leaf [case length_without_leaf]
} -cleanup {
    file delete -force $work
} -match glob -result [list 1 "tile: [case length_without_leaf]: key devices A W L: no leaf nfet_w5_l0p15 in *leaf" {}]

test tiler-refuse-8 {a leaf folder without the dummy leaf} -setup {
    set work [scratch]
    set leaves [copy_leaves $work {nfet_w5_l0p13 ptap_strip}]
} -body {
    refusal $work missing_leaf [case missing_leaf] [list LEAF_FOLDER=$leaves]
} -cleanup {
    file delete -force $work
} -match glob -result [list 1 "tile: [case missing_leaf]: key devices A W L: no leaf nfet_w5_l0p13_dummy in */leaves" {}]

test tiler-refuse-9 {a leaf folder without the ring leaf} -setup {
    set work [scratch]
    set leaves [copy_leaves $work {nfet_w5_l0p13 nfet_w5_l0p13_dummy}]
} -body {
    refusal $work missing_ring_leaf [case missing_ring_leaf] [list LEAF_FOLDER=$leaves]
} -cleanup {
    file delete -force $work
} -match glob -result [list 1 "tile: [case missing_ring_leaf]: key ring: *ptap_strip*" {}]

test tiler-refuse-10 {a pattern letter that names no device} -setup {
    set work [scratch]
} -body {
    refusal $work unknown_letter [case unknown_letter]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case unknown_letter]: key pattern: letter E names no device" {}]

test tiler-refuse-11 {fingers that do not divide into the slots} -setup {
    set work [scratch]
} -body {
    refusal $work uneven_fingers [case uneven_fingers]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case uneven_fingers]: key devices A fingers: 9 fingers do not divide into 2 slots of the pattern" {}]

test tiler-refuse-12 {a device net that is not a port} -setup {
    set work [scratch]
} -body {
    refusal $work net_not_port [case net_not_port]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case net_not_port]: key devices A d: net IFX is not a port" {}]

test tiler-refuse-13 {no dummies} -setup {
    set work [scratch]
} -body {
    refusal $work no_dummies [case no_dummies]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case no_dummies]: key dummies: 0: every row must end in at least one dummy" {}]

test tiler-refuse-14 {an ntap ring around nfet fingers} -setup {
    set work [scratch]
} -body {
    refusal $work ntap_ring [case ntap_ring]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case ntap_ring]: key ring: ntap around nfet fingers, expected ptap" {}]

test tiler-refuse-rails {two letters need more rails than W = 2 um holds} -setup {
    set work [scratch]
} -body {
    refusal $work narrow_pair [case narrow_pair]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case narrow_pair]: key devices W: W = 2 um holds no 4 rails of source and drain (2.30 um needed)" {}]

test tiler-accept-rails {one letter fits its two rails in W = 2 um} -setup {
    set work [scratch]
} -body {
    set status [tiler $work narrow_single [list CELL_FILE=[case narrow_single]]]
    list $status [file exists [file join $work build mag narrow_single.mag]]
} -cleanup {
    file delete -force $work
} -result {0 1}

# refusals of the mirror, resistor and array keys
test tiler-refuse-kind-1 {a quad with three devices} -setup {
    set work [scratch]
} -body {
    refusal $work quad_three_devices [case quad_three_devices]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case quad_three_devices]: key devices: a quad has 4 devices, not 3" {}]

test tiler-refuse-kind-2 {a mirror in two rows} -setup {
    set work [scratch]
} -body {
    refusal $work mirror_two_rows [case mirror_two_rows]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case mirror_two_rows]: key pattern: a mirror has one row" {}]

test tiler-refuse-resistor-1 {a resistor row in a pair} -setup {
    set work [scratch]
} -body {
    refusal $work resistors_in_pair [case resistors_in_pair]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case resistors_in_pair]: key resistors: only a mirror takes a resistor row" {}]

test tiler-refuse-resistor-2 {a resistor letter that a device holds} -setup {
    set work [scratch]
} -body {
    refusal $work resistor_letter_taken [case resistor_letter_taken]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case resistor_letter_taken]: key resistors A: a resistor letter must be one capital that no device uses" {}]

test tiler-refuse-resistor-3 {a chain end on a net that is no port} -setup {
    set work [scratch]
} -body {
    refusal $work resistor_net [case resistor_net]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case resistor_net]: key resistors R plus: net VDDA is not a port" {}]

test tiler-refuse-resistor-4 {a chain of no units} -setup {
    set work [scratch]
} -body {
    refusal $work resistor_units [case resistor_units]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case resistor_units]: key resistors R units: 0 is not a positive whole number" {}]

test tiler-refuse-caparray-1 {two letters in one row of an array} -setup {
    set work [scratch]
} -body {
    refusal $work caparray_mixed_row [case caparray_mixed_row]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case caparray_mixed_row]: key pattern: AB/BA is not rows of one capital letter separated by /" {}]

test tiler-refuse-caparray-2 {units that do not divide into the rows} -setup {
    set work [scratch]
} -body {
    refusal $work caparray_uneven [case caparray_uneven]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case caparray_uneven]: key devices A units: 5 units do not divide into 2 rows" {}]

test tiler-refuse-caparray-3 {rows of unequal length} -setup {
    set work [scratch]
} -body {
    refusal $work caparray_rows_unequal [case caparray_rows_unequal]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case caparray_rows_unequal]: key pattern: every row must hold the same number of units" {}]

test tiler-refuse-caparray-4 {an ntap ring around an array} -setup {
    set work [scratch]
} -body {
    refusal $work caparray_ntap [case caparray_ntap]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case caparray_ntap]: key ring: ntap around a caparray, expected ptap" {}]

test tiler-refuse-caparray-5 {a border of two dummies} -setup {
    set work [scratch]
} -body {
    refusal $work caparray_two_dummies [case caparray_two_dummies]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case caparray_two_dummies]: key dummies: 2: a caparray has a border of one dummy unit" {}]

test tiler-refuse-caparray-6 {a unit size with no leaf} -setup {
    set work [scratch]
} -body {
    refusal $work caparray_no_leaf [case caparray_no_leaf]
} -cleanup {
    file delete -force $work
} -match glob -result [list 1 "tile: [case caparray_no_leaf]: key devices A W L: no leaf cmim_7x7 in *leaf" {}]

test tiler-refuse-caparray-7 {three capacitors} -setup {
    set work [scratch]
} -body {
    refusal $work caparray_three [case caparray_three]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case caparray_three]: key devices: a caparray has two capacitors" {}]

# a bias mirror with its resistor row, and a small capacitor array
proc layout_check {work} {
    set status [catch {
        exec tclsh [file join $::root check layout.tcl] -cells [file join $work cells] \
            -mag [file join $work build mag] -leaf [file join $::root leaf] 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output "" output
    list $status $output
}

test tiler-bias-1 {the bias mirror places its chain with a dummy at each end} -body {
    lassign [build_case small_bias] status work
    list $status [instances [file join $work build mag small_bias.mag] rppd*]
} -result {0 {rppd_w0p5_l2_dummy {dummy_3 dummy_4} rppd_w0p5_l2 {R_1 R_2 R_3}}}

test tiler-bias-2 {the dict netlist holds the chain in series} -body {
    lassign [build_case small_bias] status work
    lsearch -all -inline [split [contents [file join $work build dict small_bias.spice]] \n] XR*
} -result {{XR1[1] VDD R1_chain[1] VSS rppd w=0.5u l=2u m=1 b=0} {XR1[2] R1_chain[1] R1_chain[2] VSS rppd w=0.5u l=2u m=1 b=0} {XR1[3] R1_chain[2] BIAS VSS rppd w=0.5u l=2u m=1 b=0}}

test tiler-bias-4 {a cell of one device keeps it one instance} -body {
    lassign [build_case small_bias] status work
    lsearch -all -inline [split [contents [file join $work build dict small_bias.spice]] \n] XM1*
} -result {{XM1 BIAS BIAS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1}}

test tiler-bias-3 {the bias mirror passes the layout check} -body {
    lassign [build_case small_bias] status work
    layout_check $work
} -result {0 {check/layout: 1 cells pass}}

# centre height of the rail of a route cell, and of each metal3 pin, in the cell's units
proc rail_centre {mag} {
    set ys {}
    set layer ""
    foreach line [split [contents $mag] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer eq "metal2" && [regexp {^rect -?\d+ (-?\d+) -?\d+ (-?\d+)$} $line -> y1 y2]} {
            lappend ys $y1 $y2
        }
    }
    expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}
}

proc pin_centres {mag} {
    set pins {}
    foreach {-> y1 y2 net} [regexp -all -inline -line {^rlabel metal3 -?\d+ (-?\d+) -?\d+ (-?\d+) \d+ (\S+)$} [contents $mag]] {
        dict set pins $net [expr {($y1 + $y2) / 2.0}]
    }
    return $pins
}

test tiler-mirror-1 {a mirror of two matched letters beside a diode passes the layout check} -body {
    lassign [build_case small_mirror] status work
    list $status {*}[layout_check $work]
} -result {0 0 {check/layout: 1 cells pass}}

test tiler-mirror-2 {the pins of the matched drains sit on their rails, and BIAS midway between the matched gate rails} -body {
    lassign [build_case small_mirror] status work
    set folder [file join $work build mag]
    set pins [pin_centres [file join $folder small_mirror.mag]]
    set rails {}
    foreach route {Bd Cd Bg Cg} {
        dict set rails $route [rail_centre [file join $folder small_mirror_route_$route.mag]]
    }
    list [expr {[dict get $pins OUTN] == [dict get $rails Bd]}] [expr {[dict get $pins OUTP] == [dict get $rails Cd]}] \
        [expr {[dict get $pins BIAS] == ([dict get $rails Bg] + [dict get $rails Cg]) / 2.0}]
} -result {1 1 1}

test tiler-caparray-1 {the array places its units inside a dummy border} -body {
    lassign [build_case small_caparray] status work
    set placed [instances [file join $work build mag small_caparray.mag] cmim*]
    list $status [dict get $placed cmim_5x5] [llength [dict get $placed cmim_5x5_dummy]]
} -result {0 {A_1 A_2 A_3 A_4 B_1 B_2 B_3 B_4} 16}

test tiler-caparray-2 {the dict netlist holds each capacitor as its units} -body {
    lassign [build_case small_caparray] status work
    lsearch -all -inline [split [contents [file join $work build dict small_caparray.spice]] \n] X*
} -result {{XC1 TA BA cap_cmim w=5u l=5u m=4} {XC2 TB BB cap_cmim w=5u l=5u m=4}}

test tiler-caparray-3 {the array passes the layout check} -body {
    lassign [build_case small_caparray] status work
    layout_check $work
} -result {0 {check/layout: 1 cells pass}}

# small quad in two rows
test tiler-accept-1 {the small quad is accepted} -body {
    lindex [build_case small_quad] 0
} -result 0

test tiler-accept-2 {the small quad writes all four outputs} -body {
    set build [file join [lindex [build_case small_quad] 1] build]
    set missing {}
    foreach output [outputs small_quad] {
        set path [file join $build $output]
        if {![file exists $path] || [string trim [contents $path]] eq "stale"} {
            lappend missing $output
        }
    }
    return $missing
} -result {}

test tiler-accept-3 {the dict netlist holds each finger of the four devices and the end dummies} -body {
    set netlist [contents [file join [lindex [build_case small_quad] 1] build dict small_quad.spice]]
    set devices {}
    foreach line [split $netlist \n] {
        if {[string match X* $line]} {
            set words [split $line]
            lappend devices [join [list [lindex $words 0] {*}[lsearch -all -inline -regexp $words {^(w|ng)=}]]]
        }
    }
    lsort $devices
} -result {{XM1[1] w=5u ng=1} {XM1[2] w=5u ng=1} {XM2[1] w=5u ng=1} {XM2[2] w=5u ng=1} {XM3[1] w=5u ng=1} {XM3[2] w=5u ng=1} {XM4[1] w=5u ng=1} {XM4[2] w=5u ng=1} {XMD_IFP w=20u ng=4}}

test tiler-accept-4 {the small quad places eight fingers and a dummy at each row end} -body {
    instances [file join [lindex [build_case small_quad] 1] build mag small_quad.mag] nfet_w5_l0p13*
} -result {nfet_w5_l0p13 {A_1 A_2 B_1 B_2 C_1 C_2 D_1 D_2} nfet_w5_l0p13_dummy {dummy_1 dummy_2 dummy_3 dummy_4}}

# dummies between letters
test tiler-refuse-dummy {a dummy at the end of a pattern row} -setup {
    set work [scratch]
} -body {
    refusal $work dummy_at_end [case dummy_at_end]
} -cleanup {
    file delete -force $work
} -result [list 1 "tile: [case dummy_at_end]: key pattern: AB- is not rows of capital letters separated by /, with dummies (-) only between letters" {}]

test tiler-middle-1 {a quad with a dummy between its pairs places it on the row} -body {
    lassign [build_case middle_quad] status work
    list $status [instances [file join $work build mag middle_quad.mag] nfet_w5_l0p13*]
} -result {0 {nfet_w5_l0p13 {A_1 A_2 B_1 B_2 C_1 C_2 D_1 D_2} nfet_w5_l0p13_dummy {dummy_1 dummy_2 dummy_3 dummy_4 dummy_5 dummy_6}}}

test tiler-middle-2 {the dict netlist lists the dummies by the net they sit on} -body {
    lassign [build_case middle_quad] status work
    lsearch -all -inline [split [contents [file join $work build dict middle_quad.spice]] \n] XMD*
} -result {{XMD_IFP IFP VSS IFP VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1} {XMD_IFN IFN VSS IFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1}}

test tiler-middle-3 {the quad with a dummy between its pairs passes the layout check} -body {
    lassign [build_case middle_quad] status work
    layout_check $work
} -result {0 {check/layout: 1 cells pass}}

# trunk orders that leave the switch routes unequal
test tiler-trunks-1 {RF trunks side by side, not crossed, and LON next to the ring} -body {
    lassign [build_case trunks_lo_inside [mixer_core_with trunks_lo_inside trunks {left {{IFP IFN} LOP} right {LON RFP RFN}}]] status work
    list $status {*}[layout_check $work]
} -result {0 1 {check/layout: trunks_lo_inside: routes of terminal s differ by 4800 nm: D is 66010 nm, A is 61210 nm
check/layout: trunks_lo_inside: routes of terminal g differ by 9600 nm: C is 80070 nm, B is 70470 nm}}

test tiler-trunks-2 {no crossed pair, LOP next to the ring and RFP outermost} -body {
    lassign [build_case trunks_reordered [mixer_core_with trunks_reordered trunks {left {LOP IFP IFN} right {RFN LON RFP}}]] status work
    list $status {*}[layout_check $work]
} -result {0 1 {check/layout: trunks_reordered: routes of terminal d differ by 4800 nm: C is 63840 nm, A is 59040 nm
check/layout: trunks_reordered: routes of terminal s differ by 9600 nm: B is 63840 nm, C is 54240 nm
check/layout: trunks_reordered: routes of terminal g differ by 4800 nm: D is 73100 nm, A is 68300 nm}}

# the quad's earlier fault, each letter stacked in one column
test tiler-quad-stacked {mixer_core re-tiled AB--CD in both rows fails the centroids} -body {
    lassign [build_case quad_stacked [mixer_core_with quad_stacked pattern AB--CD/AB--CD]] status work
    list $status {*}[layout_check $work]
} -result {0 1 {check/layout: quad_stacked: centroid of letter A is dx = -2805 nm, dy = 0 nm from the centroid of group nfet_w5_l0p13
check/layout: quad_stacked: centroid of letter B is dx = -1275 nm, dy = 0 nm from the centroid of group nfet_w5_l0p13
check/layout: quad_stacked: centroid of letter C is dx = 1275 nm, dy = 0 nm from the centroid of group nfet_w5_l0p13
check/layout: quad_stacked: centroid of letter D is dx = 2805 nm, dy = 0 nm from the centroid of group nfet_w5_l0p13}}

test tiler-quad-aabb {mixer_core re-tiled AABB/CCDD fails the centroids and the routes} -body {
    lassign [build_case quad_aabb [mixer_core_with quad_aabb pattern AABB/CCDD]] status work
    list $status {*}[layout_check $work]
} -result {0 1 {check/layout: quad_aabb: centroid of letter A is dx = -1530 nm, dy = -3885 nm from the centroid of group nfet_w5_l0p13
check/layout: quad_aabb: centroid of letter B is dx = 1530 nm, dy = -3885 nm from the centroid of group nfet_w5_l0p13
check/layout: quad_aabb: centroid of letter C is dx = -1530 nm, dy = 3885 nm from the centroid of group nfet_w5_l0p13
check/layout: quad_aabb: centroid of letter D is dx = 1530 nm, dy = 3885 nm from the centroid of group nfet_w5_l0p13
check/layout: quad_aabb: routes of terminal d differ by 5050 nm: B is 46880 nm, C is 41830 nm
check/layout: quad_aabb: routes of terminal s differ by 4450 nm: A is 46080 nm, C is 41630 nm
check/layout: quad_aabb: routes of terminal g differ by 4450 nm: D is 40050 nm, B is 35600 nm}}

# absolute leaf folder
test tiler-leaves-1 {an absolute LEAF_FOLDER places the leaves} -setup {
    set work [scratch]
} -body {
    set status [tiler $work small_quad [list CELL_FILE=[case small_quad] LEAF_FOLDER=[file join $root leaf]]]
    list $status [instances [file join $work build mag small_quad.mag] nfet_w5_l0p13*]
} -cleanup {
    file delete -force $work
} -result {0 {nfet_w5_l0p13 {A_1 A_2 B_1 B_2 C_1 C_2 D_1 D_2} nfet_w5_l0p13_dummy {dummy_1 dummy_2 dummy_3 dummy_4}}}

foreach folder $shared_folders {
    file delete -force $folder
}
cleanupTests
