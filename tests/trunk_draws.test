package require tcltest 2
namespace import ::tcltest::*
if {[file tail $::argv0] eq [file tail [info script]]} {
    configure {*}$::argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
set draws_file [file join $root tests cases layout trunk_draws.tcl]
set kit_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set magicrc [file join $kit_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch [file join $root build trunk_draws-[pid]]

# the tiler reads its sources from the repository root
cd $root

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set draws [contents $draws_file]

# the committed dict of a draw's cell with its trunks line replaced, written
# into FOLDER under the cell's name
proc draw_dict {name folder} {
    if {![dict exists $::draws $name]} {
        error "no draw $name in $::draws_file"
    }
    set cell [dict get $::draws $name cell]
    set committed [file join $::root cells $cell.tcl]
    if {![file isfile $committed]} {
        error "draw $name: no dict $committed"
    }
    set text [contents $committed]
    set spans [regexp -all -line -inline -indices {^trunks .*$} $text]
    if {[llength $spans] != 1} {
        error "draw $name: $committed holds [llength $spans] trunks lines, not one"
    }
    set text [string replace $text {*}[lindex $spans 0] [list trunks [dict get $::draws $name trunks]]]
    set path [file join $folder $cell.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a draw keeps its cell's name, so the tiler and the check see the committed
# cell with other trunks; status and output of the check
proc draw {name} {
    if {![file exists $::magicrc]} {
        error "no kit magicrc at $::magicrc: set PDK_ROOT"
    }
    set work [file join $::scratch $name]
    file delete -force $work
    file mkdir [file join $work cells]
    set dict [draw_dict $name [file join $work cells]]
    set cell [file rootname [file tail $dict]]
    exec env -u LEAF_FOLDER CELL=$cell CELL_FILE=$dict BUILD_FOLDER=[file join $work build] \
        magic -dnull -noconsole -rcfile $::magicrc tile/build.tcl > [file join $work tile.log] 2>@1

    set status [catch {
        exec [info nameofexecutable] [file join $::root check layout.tcl] -cells [file join $work cells] \
            -mag [file join $work build mag] -leaf [file join $::root leaf] 2>@1
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status $output
}

proc routes {cell args} {
    join [lmap line $args {string cat "check/layout: $cell: routes of terminal " $line}] \n
}

# input pair: M1 (A) drains to OUTN and takes INP, M2 (B) drains to OUTP and takes INN
test trunk_draws-dsm_input_pair_1 {left {OUTN OUTP TAIL} right {INN INP}: OUTP and INP one slot further out than OUTN and INN} -body {
    draw dsm_input_pair_1
} -result [list 1 [routes dsm_input_pair \
    "d differ by 4800 nm: B is 49300 nm, A is 44500 nm" \
    "g differ by 4800 nm: A is 58180 nm, B is 53380 nm"]]

test trunk_draws-dsm_input_pair_2 {left {INN INP TAIL OUTN} right {OUTP}: OUTN three slots further out than OUTP, INP one further than INN} -body {
    draw dsm_input_pair_2
} -result [list 1 [routes dsm_input_pair \
    "d differ by 14400 nm: A is 58900 nm, B is 44500 nm" \
    "g differ by 4800 nm: A is 58180 nm, B is 53380 nm"]]

test trunk_draws-dsm_input_pair_3 {left {INP} right {TAIL OUTN INN OUTP}: OUTP two slots further out than OUTN, INN two further than INP} -body {
    draw dsm_input_pair_3
} -result [list 1 [routes dsm_input_pair \
    "d differ by 9600 nm: B is 58900 nm, A is 49300 nm" \
    "g differ by 9600 nm: B is 62980 nm, A is 53380 nm"]]

# comparator pair: M1 (A) drains to XN and takes INP, M2 (B) drains to XP and takes INN
test trunk_draws-dsm_comparator_pair_1 {left {XN XP TAIL} right {INN INP}: XP and INP one slot further out than XN and INN} -body {
    draw dsm_comparator_pair_1
} -result [list 1 [routes dsm_comparator_pair \
    "d differ by 4800 nm: B is 49300 nm, A is 44500 nm" \
    "g differ by 4800 nm: A is 58180 nm, B is 53380 nm"]]

test trunk_draws-dsm_comparator_pair_2 {left {INN INP TAIL XN} right {XP}: XN three slots further out than XP, INP one further than INN} -body {
    draw dsm_comparator_pair_2
} -result [list 1 [routes dsm_comparator_pair \
    "d differ by 14400 nm: A is 58900 nm, B is 44500 nm" \
    "g differ by 4800 nm: A is 58180 nm, B is 53380 nm"]]

test trunk_draws-dsm_comparator_pair_3 {left {INP} right {TAIL XN INN XP}: XP two slots further out than XN, INN two further than INP} -body {
    draw dsm_comparator_pair_3
} -result [list 1 [routes dsm_comparator_pair \
    "d differ by 9600 nm: B is 58900 nm, A is 49300 nm" \
    "g differ by 9600 nm: B is 62980 nm, A is 53380 nm"]]

# load mirror: M3 (B) drains to OUTN and M4 (C) to OUTP; M5 (A) is matched with neither
test trunk_draws-dsm_load_mirror_1 {left {PBIAS OUTP} right {OUTN}: OUTP one slot further out than OUTN} -body {
    draw dsm_load_mirror_1
} -result [list 1 [routes dsm_load_mirror "d differ by 2400 nm: C is 31470 nm, B is 29070 nm"]]

test trunk_draws-dsm_load_mirror_2 {left {OUTN} right {PBIAS OUTP}: OUTP one slot further out than OUTN} -body {
    draw dsm_load_mirror_2
} -result [list 1 [routes dsm_load_mirror "d differ by 2400 nm: C is 31470 nm, B is 29070 nm"]]

test trunk_draws-dsm_load_mirror_3 {left {OUTN} right {OUTP PBIAS}: a legal variant, as OUTN and OUTP each lie next to the ring and M3 and M4 share the PBIAS trunk for their gates} -body {
    draw dsm_load_mirror_3
} -result {0 {check/layout: 1 cells pass}}

file delete -force $scratch
cleanupTests
