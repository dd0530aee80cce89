# magic -dnull -noconsole -rcfile <kit magicrc> mixer/layout.tcl
# BUILD_FOLDER moves the sub-cells read and the outputs written
namespace eval mixer {
    variable name mixer
    variable gap 1.0
    variable strap 1.0
    variable reach 1.5
    variable ports {RFP RFN LOP LON IFP IFN BIAS VDD VSS}
}

# ports of a generated cell as {layer x1 y1 x2 y2} in um, read from its .mag
proc mixer::ports {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {![regexp {^magscale (\d+) (\d+)$} [lindex $lines 2] -> numerator denominator]} {
        error "mixer: $path: no magscale on the third line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    set found {}
    foreach line $lines {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 net]} {
            dict set found $net [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]]
        }
    }
    return $found
}

proc mixer::pin_of {ports cell net} {
    if {![dict exists $ports $net]} {
        error "mixer: $cell has no pin $net"
    }
    dict get $ports $net
}

proc mixer::shifted {port dx dy} {
    lassign $port layer x1 y1 x2 y2
    list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc mixer::bounds {cell} {
    load $cell
    select top cell
    set values [box values]
    return $values
}

# a strap from the hop of a crossed pair out past the trunks, on the pin's own
# layer: as thin as the hop while it lies between the ends of the outer slot's
# trunks, then a full strap
proc mixer::strap {port edge} {
    variable strap
    lassign $port layer x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set sign [expr {$edge < $x1 ? -1 : 1}]
    set end [expr {$sign < 0 ? $x1 : $x2}]
    set clear [expr {$end + $sign * ($rules::trunk / 2.0 + $rules::metal_wide_space)}]
    tile::paint_box $layer [expr {min($end, $clear)}] $y1 [expr {max($end, $clear)}] $y2
    set box [list $layer [expr {min($clear, $edge)}] [expr {$y - $strap / 2.0}] \
        [expr {max($clear, $edge)}] [expr {$y + $strap / 2.0}]]
    tile::paint_box {*}$box
    return $box
}

proc mixer::pin {net port index} {
    lassign $port layer x1 y1 x2 y2
    tile::paint_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

proc mixer::build {build} {
    variable name
    variable gap
    variable reach
    variable strap
    variable ports

    set core [ports $build/mag/mixer_core.mag]
    set bias [ports $build/mag/mixer_bias.mag]
    lassign [bounds mixer_core] core_left core_bottom core_right core_top
    lassign [bounds mixer_bias] bias_left bias_bottom bias_right bias_top

    # the replica sits above the core, centred on it, its ring one gap above the core's
    set dx [rules::snap [expr {($core_left + $core_right - $bias_left - $bias_right) / 2.0}]]
    set dy [rules::snap [expr {$core_top + $gap - $bias_bottom}]]

    tile::new_cell $name
    tile::place mixer_core core 0 0
    tile::place mixer_bias bias $dx $dy

    # rings joined at their common centre
    set centre [expr {($core_left + $core_right) / 2.0}]
    tile::paint_box m1 [expr {$centre - $strap}] [expr {$core_top - $rules::tap_width}] \
        [expr {$centre + $strap}] [expr {$core_top + $gap + $rules::tap_width}]

    # the if and rf pairs leave the core beside each other, one on metal4 and
    # one on metal2, so each pair keeps the core's mirror symmetry
    set left [expr {$core_left - $reach}]
    set right [expr {$core_right + $reach}]
    set placed {}
    foreach net {IFP IFN} {
        dict set placed $net [strap [pin_of $core mixer_core $net] $left]
    }
    foreach net {RFP RFN} {
        dict set placed $net [strap [pin_of $core mixer_core $net] $right]
    }
    foreach net {LOP LON} {
        dict set placed $net [pin_of $core mixer_core $net]
    }
    foreach net {VDD BIAS} {
        dict set placed $net [shifted [pin_of $bias mixer_bias $net] $dx $dy]
    }
    dict set placed VSS [list m1 [expr {$centre - $strap}] [expr {$core_top + 0.05}] \
        [expr {$centre + $strap}] [expr {$core_top + $gap - 0.05}]]

    set index 0
    foreach net $ports {
        pin $net [dict get $placed $net] [incr index]
    }
    save $name
}

if {[catch {
    source tile/rules.tcl
    source tile/dict.tcl
    source tile/tile.tcl

    set build [expr {[info exists env(BUILD_FOLDER)] ? $env(BUILD_FOLDER) : "build"}]
    set build [file normalize $build]
    set outputs [list $build/mag/mixer.mag $build/gds/mixer.gds $build/lef/mixer.lef]
    foreach path $outputs {
        file mkdir [file dirname $path]
        file delete -force $path
    }

    set root [pwd]
    cd $build/mag
    addpath [file join $root leaf]
    mixer::build $build
    select clear
    gds write $build/gds/mixer.gds
    lef write $build/lef/mixer.lef
    cd $root

    foreach path $outputs {
        if {![file exists $path] || [file size $path] == 0} {
            error "mixer: $path was not written"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
