namespace eval leaf {}

proc leaf::size {value} {
    string map {. p} [format %g $value]
}

proc leaf::name {type width length} {
    return "${type}_w[size $width]_l[size $length]"
}

proc leaf::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc leaf::start {folder name} {
    file delete -force [file join $folder $name.mag]
    load $name
    snap internal
    box values -100um -100um 100um 100um
    erase *
}

# origin at the gate centre on the bottom edge of the diffusion
proc leaf::transistor {type width length} {
    set pitch [rules::pitch $length]
    set column [expr {$pitch / 2.0}]
    set half [expr {$length / 2.0}]
    set edge [expr {$column + $rules::contact / 2.0 + $rules::active_contact}]
    set top $width

    if {$type eq "nfet"} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
        set well [expr {$edge + $rules::nwell_active}]
        rect nwell -$well -$rules::nwell_active $well [expr {$top + $rules::nwell_active}]
    }

    rect $diffusion -$edge 0 $edge $top
    rect $type -$half 0 $half $top

    # gate and its contact head above the diffusion
    rect poly -$half -$rules::poly_endcap $half [expr {$top + 0.18}]
    rect poly -0.15 [expr {$top + 0.18}] 0.15 [expr {$top + 0.48}]
    rect pc -0.08 [expr {$top + 0.25}] 0.08 [expr {$top + 0.41}]
    rect m1 -0.13 [expr {$top + 0.20}] 0.13 [expr {$top + 0.56}]

    # source and drain columns
    foreach x [list -$column $column] {
        rect $contact [expr {$x - 0.08}] $rules::active_contact [expr {$x + 0.08}] [expr {$top - $rules::active_contact}]
        rect m1 [expr {$x - 0.13}] 0.02 [expr {$x + 0.13}] [expr {$top - 0.02}]
    }
    return $column
}

proc leaf::finger {folder type width length} {
    set name [name $type $width $length]
    start $folder $name
    transistor $type $width $length
    save [file join $folder $name]
    return $name
}

# the finger itself under its own name, so the layout check can tell dummies
# apart; the tiler ties its gate off and its diffusions to the shared column
proc leaf::dummy {folder type width length} {
    set name [name $type $width $length]_dummy
    start $folder $name
    transistor $type $width $length
    save [file join $folder $name]
    return $name
}

# one pitch of substrate or well tie along x, origin at lower left
proc leaf::tap {folder type} {
    set name ${type}_strip
    start $folder $name
    set length [rules::pitch 0.13]
    set width $rules::tap_width
    set middle [expr {$length / 2.0}]
    if {$type eq "ptap"} {
        rect psd 0 0 $length $width
        rect psc [expr {$middle - 0.08}] 0.07 [expr {$middle + 0.08}] 0.23
    } else {
        rect nwell -0.24 -0.24 [expr {$length + 0.24}] [expr {$width + 0.24}]
        rect nsd 0 0 $length $width
        rect nsc [expr {$middle - 0.08}] 0.07 [expr {$middle + 0.08}] 0.23
    }
    rect m1 0 0 $length $width
    save [file join $folder $name]
    return $name
}
