# CELL=mixer_core magic -dnull -noconsole -rcfile <kit magicrc> tile/build.tcl
# CELL_FILE, LEAF_FOLDER and BUILD_FOLDER move the dict, the leaves and the outputs
proc relative {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    set common 0
    while {$common < [llength $from] && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set path [lrepeat [expr {[llength $from] - $common}] ..]
    return [file join {*}$path {*}[lrange $to $common end]]
}

if {[catch {
    source tile/rules.tcl
    source leaf/device.tcl
    source tile/dict.tcl
    source tile/netlist.tcl
    source tile/tile.tcl
    source tile/caparray.tcl
    source leaf/passive.tcl

    set name $env(CELL)
    set source [expr {[info exists env(CELL_FILE)] ? $env(CELL_FILE) : "cells/$name.tcl"}]
    set leaf [expr {[info exists env(LEAF_FOLDER)] ? $env(LEAF_FOLDER) : "leaf"}]
    set build [expr {[info exists env(BUILD_FOLDER)] ? $env(BUILD_FOLDER) : "build"}]
    set outputs [list $build/mag/$name.mag $build/gds/$name.gds $build/lef/$name.lef $build/dict/$name.spice]
    foreach path $outputs {
        file mkdir [file dirname $path]
        file delete -force $path
    }
    set cell [tile::read_dict $source $leaf]
    if {[dict get $cell name] ne $name} {
        error "tile: $source: key name: [dict get $cell name] is not $name"
    }

    # magic saves new cells in its working folder
    set root [pwd]
    set build [file normalize $build]
    cd $build/mag
    addpath [relative . [file normalize [file join $root $leaf]]]
    if {[dict get $cell kind] eq "caparray"} {
        tile::build_caparray $cell
    } else {
        tile::build $cell
    }
    select clear
    gds write $build/gds/$name.gds
    lef write $build/lef/$name.lef
    cd $root
    tile::write_netlist $cell $source $build/dict/$name.spice

    # magic reports a file it cannot write without raising an error
    foreach folder {mag gds lef dict} extension {mag gds lef spice} {
        set path $build/$folder/$name.$extension
        if {![file exists $path] || [file size $path] == 0} {
            error "tile: $name: $path was not written"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
