package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root check layout.tcl]
set cases [file join $root tests cases layout]

# status and output of the check, run from inside FOLDER
proc check_in {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {
        exec [info nameofexecutable] $::script {*}$args 2>@1
    } output options]
    cd $here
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

proc run {case args} {
    set folder [file join $::cases $case]
    if {![file isdirectory $folder]} {
        error "no case folder $folder"
    }
    check_in $folder -cells cells -mag mag -leaf ../leaf {*}$args
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the committed dict of a case with each OLD NEW substitution made, written as
# FOLDER/NAME.tcl in a scratch folder; the check runs from that folder, so it
# names the dict FOLDER/NAME.tcl as it would inside a case folder
proc run_derived {case folder substitutions args} {
    set text [contents [file join $::cases $case cells $case.tcl]]
    foreach {old new} $substitutions {
        set spans [regexp -all -inline -indices ***=$old $text]
        if {[llength $spans] != 1} {
            error "$case.tcl holds '$old' [llength $spans] times, not once"
        }
        set text [string replace $text {*}[lindex $spans 0] $new]
    }
    if {![regexp -line {^name (\S+)$} $text -> name]} {
        error "the dict derived from $case.tcl has no name line"
    }
    set work [scratch]
    file mkdir [file join $work $folder]
    set channel [open [file join $work $folder $name.tcl] w]
    puts -nonewline $channel $text
    close $channel
    try {
        check_in $work -cells $folder -mag [file join $::cases $case mag] -leaf [file join $::cases leaf] {*}$args
    } finally {
        file delete -force $work
    }
}

# status and the lines that name one rule, for cases built to test that rule alone
proc run_rule {case rule} {
    lassign [run $case] status output
    list $status [join [lsearch -all -inline [split $output \n] "*: $rule *"] \n]
}

# status and output without the route lines, for cases drawn for another rule
# that hold no route cells
proc run_unrouted {case} {
    lassign [run $case] status output
    list $status [join [lsearch -all -inline -not [split $output \n] "*: routes of terminal *"] \n]
}

proc lines {case args} {
    join [lmap line $args {string cat "check/layout: $case: " $line}] \n
}

proc scratch {} {
    set base [file normalize [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]]
    set folder [file join $base wentile-layout-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

set no_ring "no closed ring of ptap, which the dict's ring {ptap VSS 0.6} asks for"

# passing cells
test layout-pass-1 {two letters in one row with end dummies, a closed ring and equal routes} -body {
    run small_quad
} -result {0 {check/layout: 1 cells pass}}

test layout-pass-2 {a ring of arrayed tap tiles, two sides turned, fails nothing but its routes, which it does not draw} -body {
    run_unrouted arrayed_ring
} -result {1 {}}

# centroids
# moving fingers in x also unevens their pitch, which these two cases leave aside
test layout-centroid-1 {letters 5 nm off in x pass} -body {
    run_rule centroid_x_one_step centroid
} -result {1 {}}

test layout-centroid-2 {letters 10 nm off in x fail} -body {
    run_rule centroid_x_two_steps centroid
} -result [list 1 [lines centroid_x_two_steps \
    "centroid of letter A is dx = 10 nm, dy = 0 nm from the centroid of group fin" \
    "centroid of letter B is dx = -10 nm, dy = 0 nm from the centroid of group fin"]]

test layout-centroid-3 {a top row 20 nm high leaves letters 5 nm off in y and fails nothing but its routes, which it does not draw} -body {
    run_unrouted centroid_y_one_step
} -result {1 {}}

test layout-centroid-4 {a top row 40 nm high leaves letters 10 nm off in y and fails} -body {
    run_unrouted centroid_y_two_steps
} -result [list 1 [lines centroid_y_two_steps \
    "centroid of letter A is dx = 0 nm, dy = 10 nm from the centroid of group fin" \
    "centroid of letter B is dx = 0 nm, dy = -10 nm from the centroid of group fin"]]

test layout-centroid-5 {a letter with no instance fails} -body {
    run_unrouted missing_letter
} -result [list 1 [lines missing_letter "centroid of letter C cannot be taken: no instance C_N is placed"]]

# routes
test layout-routes-1 {routes one grid step apart pass} -body {
    run routes_one_step
} -result {0 {check/layout: 1 cells pass}}

test layout-routes-2 {routes two steps apart fail, the longer on the first letter} -body {
    run routes_two_steps_first
} -result [list 1 [lines routes_two_steps_first \
    "routes of terminal d differ by 10 nm: A is 7410 nm, B is 7400 nm"]]

test layout-routes-3 {routes two steps apart fail, the longer on the second letter} -body {
    run routes_two_steps_second
} -result [list 1 [lines routes_two_steps_second \
    "routes of terminal d differ by 10 nm: B is 7410 nm, A is 7400 nm"]]

test layout-routes-4 {a letter with no gate route fails} -body {
    run route_missing
} -result [list 1 [lines route_missing \
    "routes of terminal g: letter B has no route cell route_missing_route_Bg"]]

test layout-routes-5 {a route that stops short of its pin fails} -body {
    run route_off_pin
} -result [list 1 [lines route_off_pin "route route_off_pin_route_Ad: it does not reach the pin OUTP"]]

test layout-routes-6 {a net with no pin label fails its routes} -body {
    run pin_missing
} -result [list 1 [lines pin_missing "route pin_missing_route_Bg: its net INN has no pin label in the top cell"]]

# routes of a pair and of a mirror's matched letters
# the pair layouts are drawn on the devices of the quad routes cases, so their
# dict is that of routes_one_step with kind pair
proc run_pair {mag} {
    run_derived routes_one_step pair_routes {{name routes_one_step} {name pair_routes} {kind quad} {kind pair}} \
        -mag [file join $::cases pair_routes $mag]
}

test layout-routes-pair-1 {pair routes 5 nm apart, at the limit, pass} -body {
    run_pair mag_at_limit
} -result {0 {check/layout: 1 cells pass}}

test layout-routes-pair-2 {pair routes 6 nm apart fail, the longer on the first letter} -body {
    run_pair mag_past_first
} -result [list 1 [lines pair_routes \
    "routes of terminal d differ by 6 nm: A is 7406 nm, B is 7400 nm"]]

test layout-routes-pair-3 {pair routes 6 nm apart fail, the longer on the second letter} -body {
    run_pair mag_past_second
} -result [list 1 [lines pair_routes \
    "routes of terminal d differ by 6 nm: B is 7406 nm, A is 7400 nm"]]

# in mirror_groups only B and C are matched, as A has one finger and they two;
# each variant rewrites one device of that dict
proc run_mirror {folder old new} {
    run_derived mirror_groups $folder [list $old $new]
}

test layout-routes-mirror-1 {a mirror letter of other fingers is unmatched, and its longer drain route passes} -body {
    run mirror_groups
} -result {0 {check/layout: 1 cells pass}}

test layout-routes-mirror-2 {a mirror letter of other W is unmatched} -body {
    run_mirror width {M1 fingers 1 W 1} {M1 fingers 2 W 2}
} -result {0 {check/layout: 1 cells pass}}

test layout-routes-mirror-3 {a mirror letter of other L is unmatched} -body {
    run_mirror length {M1 fingers 1 W 1 L 0.13} {M1 fingers 2 W 1 L 0.25}
} -result {0 {check/layout: 1 cells pass}}

test layout-routes-mirror-4 {a mirror letter of another source net is unmatched} -body {
    run_mirror source {M1 fingers 1 W 1 L 0.13 d BIAS g BIAS s VSS} {M1 fingers 2 W 1 L 0.13 d BIAS g BIAS s SRC}
} -result {0 {check/layout: 1 cells pass}}

test layout-routes-mirror-5 {a mirror letter equal in fingers, W (1.0 against 1), L and source net is matched, and its longer drain route fails} -body {
    run_mirror matched {M1 fingers 1 W 1} {M1 fingers 2 W 1.0}
} -result [list 1 [lines mirror_groups "routes of terminal d differ by 10 nm: A is 8410 nm, B is 8400 nm"]]

test layout-routes-mirror-6 {matched mirror routes 10 nm apart fail} -body {
    run mirror_groups -mag mag_matched_differs
} -result [list 1 [lines mirror_groups "routes of terminal d differ by 10 nm: C is 8410 nm, B is 8400 nm"]]

test layout-routes-mirror-7 {a matched mirror letter with no gate route fails} -body {
    run mirror_groups -mag mag_route_missing
} -result [list 1 [lines mirror_groups \
    "routes of terminal g: letter C has no route cell mirror_groups_route_Cg"]]

test layout-routes-mirror-8 {an unmatched mirror letter whose route misses its pin fails} -body {
    run_mirror off_pin {M1 fingers 1 W 1 L 0.13 d BIAS} {M1 fingers 1 W 1 L 0.13 d SRC}
} -result [list 1 [lines mirror_groups "route mirror_groups_route_Ad: it does not reach the pin SRC"]]

test layout-routes-mirror-9 {a mirror device with no L cannot be grouped and fails} -body {
    run_mirror no_length {M2 fingers 2 W 1 L 0.13 d} {M2 fingers 2 W 1 d}
} -result [list 1 [lines mirror_groups "cannot read no_length/mirror_groups.tcl: devices letter B has no L"]]

test layout-routes-mirror-10 {a mirror device whose W is no number fails} -body {
    run_mirror bad_width {M2 fingers 2 W 1 L} {M2 fingers 2 W 1um L}
} -result [list 1 [lines mirror_groups "cannot read bad_width/mirror_groups.tcl: devices letter B W '1um' is not a positive number"]]

# rings
test layout-ring-1 {a ring with no left side} -body {
    run_unrouted open_left
} -result [list 1 [lines open_left "ring over x -0.5..3.4 um, y -0.5..1.5 um is open" $no_ring]]

test layout-ring-2 {a ring with no right side} -body {
    run_unrouted open_right
} -result [list 1 [lines open_right "ring over x -0.5..3.4 um, y -0.5..1.5 um is open" $no_ring]]

test layout-ring-3 {a ring with no bottom side} -body {
    run_unrouted open_bottom
} -result [list 1 [lines open_bottom "ring over x -0.5..3.4 um, y -0.3..1.5 um is open" $no_ring]]

test layout-ring-4 {a ring with no top side} -body {
    run_unrouted open_top
} -result [list 1 [lines open_top "ring over x -0.5..3.4 um, y -0.5..1.3 um is open" $no_ring]]

test layout-ring-5 {a closed ring inside an open one names the open one} -body {
    run_unrouted two_rings
} -result [list 1 [lines two_rings "ring over x -1..3.9 um, y -1..1.8 um is open"]]

test layout-ring-5b {two rings of one tap, the open one listed first, fail on the open one only} -body {
    run_unrouted two_rings_open_first
} -result [list 1 [lines two_rings_open_first "ring over x -0.5..3.4 um, y -0.5..1.5 um is open"]]

test layout-ring-6 {a dict with a ring and no tap paint} -body {
    run_unrouted no_tap
} -result [list 1 [lines no_tap $no_ring]]

# rows and pattern
test layout-row-1 {a row that starts with a letter} -body {
    run_unrouted first_not_dummy
} -result [list 1 [lines first_not_dummy "row at y=0um does not end in dummies: first is A_1 (fin)"]]

test layout-row-2 {a row that ends with a letter} -body {
    run_unrouted last_not_dummy
} -result [list 1 [lines last_not_dummy "row at y=0um does not end in dummies: last is A_2 (fin)"]]

test layout-row-3 {dummy and letter instances that place the wrong cell} -body {
    run_unrouted dummy_names
} -result [list 1 [lines dummy_names \
    "instance dummy_1 places fin, which is no dummy cell" \
    "instance A_1 places fin_dummy, a dummy cell"]]

test layout-row-4 {a pattern row with no layout row} -body {
    run_unrouted missing_pattern_row
} -result [list 1 [lines missing_pattern_row "pattern row 2 (BAAB) has no layout row"]]

test layout-row-5 {a layout row that reads differently from its pattern row} -body {
    run_unrouted pattern_misread
} -result [list 1 [lines pattern_misread "pattern row 1 (BAAB) reads ABA in the layout row at y=0um"]]

test layout-row-7 {a pattern row with a dummy between letters, read where the layout has none} -body {
    run middle_dummy_missing
} -result [list 1 [lines middle_dummy_missing "pattern row 1 (AB-BA) reads ABA in the layout row at y=0um"]]

test layout-row-8 {an end dummy on its own island, 200 nm beyond the row's pitch} -body {
    run_rule dummy_island row
} -result [list 1 [lines dummy_island "row at y=0um is not evenly pitched: A_2 and dummy_2 are 700 nm apart, other neighbours 500 nm (fin)"]]

test layout-row-6 {devices letters in two leaf groups cannot be matched to the pattern} -body {
    run_unrouted two_leaves
} -result [list 1 [lines two_leaves "pattern rows cannot be matched: devices letters sit in fin, fin_long"]]

test layout-caparray {a miscentred borderless capacitor array fails centroids and dummies} -body {
    run caparray
} -result [list 1 [lines caparray \
    "centroid of letter A is dx = -1200 nm, dy = 0 nm from the centroid of group cap" \
    "centroid of letter B is dx = 600 nm, dy = 0 nm from the centroid of group cap" \
    "row at y=0um does not end in dummies: first is A_1, last is B_2 (cap)" \
    "row at y=1.2um does not end in dummies: first is A_2, last is B_4 (cap)"]]

# files that cannot be read
test layout-read-1 {a rect with three numbers} -body {
    run garbled
} -result [list 1 [lines garbled "mag/garbled.mag:10: rect takes four whole numbers"]]

test layout-read-2 {a subcell found nowhere} -body {
    run missing_subcell
} -result [list 1 [lines missing_subcell \
    "cannot read subcell fin_wide, used at mag/missing_subcell.mag:31: no fin_wide.mag in mag, ../leaf"]]

test layout-read-3 {a garbled line in a subcell names the subcell} -body {
    run garbled_child
} -result [list 1 [lines garbled_child "mag/strap.mag:6: rect takes four whole numbers"]]

test layout-read-4 {a cell that places itself} -body {
    run self_use
} -result [list 1 [lines self_use "mag/self_use.mag:39: self_use holds itself"]]

test layout-read-5 {a cell with no paint and no subcell} -body {
    run empty
} -result [list 1 [lines empty "mag/empty.mag:5: cell holds no paint and no subcell"]]

test layout-read-6 {a dict whose layout is missing} -body {
    if {[file exists [file join $cases missing_top mag missing_top.mag]]} {
        error "missing_top.mag exists, but this case needs it absent"
    }
    run missing_top
} -result [list 1 [lines missing_top "cannot read mag/missing_top.mag: no such file"]]

test layout-read-7 {a dict file with an odd number of words} -body {
    run bad_dict
} -result [list 1 [lines bad_dict "cannot read cells/bad_dict.tcl as a dict"]]

test layout-read-8 {a cells folder with no dicts} -setup {
    set folder [scratch]
} -body {
    set status [catch {exec [info nameofexecutable] $script -cells $folder 2>@1} output]
    list $status [string map [list $folder FOLDER] $output]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {check/layout: no cell dicts in FOLDER*}}

test layout-read-9 {an unknown option} -body {
    run small_quad -cell cells
} -result {1 {check/layout: usage: tclsh check/layout.tcl ?-cells DIR? ?-mag DIR? ?-leaf DIR?}}

cleanupTests
