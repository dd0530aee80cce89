proc tile::model {leaf} {
    expr {$leaf eq "nfet" ? "sg13_lv_nmos" : "sg13_lv_pmos"}
}

# dummy fingers of every row, counted by the net of their diffusion
proc tile::dummy_nets {cell} {
    set counts {}
    foreach row [dict get $cell rows] {
        set placed [columns [dict get $cell devices] $row [dict get $cell dummies]]
        set k 0
        foreach letter [dict get $placed gates] {
            if {$letter eq ""} {
                dict incr counts [lindex [dict get $placed nets] $k]
            }
            incr k
        }
    }
    return $counts
}

proc tile::write_netlist {cell source path} {
    set top [dict get $cell name]
    set lines [list "* $top, written by tile/netlist.tcl from $source" \
        ".subckt $top [dict get $cell ports]"]
    if {[dict get $cell kind] eq "caparray"} {
        dict for {letter device} [dict get $cell devices] {
            dict with device {
                lappend lines "X$name $top $bot cap_cmim w=${W}u l=${L}u m=$units"
            }
        }
    } else {
        # the kit draws mismatch once per instance, so the devices of a matched group
        # are written one instance per finger, as the extraction sees them
        set matched [expr {[dict size [dict get $cell devices]] > 1}]
        dict for {letter device} [dict get $cell devices] {
            dict with device {
                set model [model [dict get $cell leaf]]
                if {$matched} {
                    for {set k 1} {$k <= $fingers} {incr k} {
                        lappend lines "X$name\[$k\] $d $g $s $b $model w=[format %g $W]u l=${L}u ng=1 m=1"
                    }
                } else {
                    set width [format %g [expr {$W * $fingers}]]
                    lappend lines "X$name $d $g $s $b $model w=${width}u l=${L}u ng=$fingers m=1"
                }
            }
        }

        # dummies, one device for each net they sit on, gate and body on the ring net
        set ring_net [lindex [dict get $cell ring] 1]
        dict for {net count} [dummy_nets $cell] {
            set width [format %g [expr {$W * $count}]]
            lappend lines "XMD_$net $net $ring_net $net $ring_net [model [dict get $cell leaf]] w=${width}u l=${L}u ng=$count m=1"
        }
    }
    if {[dict exists $cell resistors]} {
        dict for {letter chain} [dict get $cell resistors] {
            set body [lindex [dict get $cell ring] 1]
            set name [dict get $chain name]
            set units [dict get $chain units]
            set from [dict get $chain plus]
            for {set k 1} {$k <= $units} {incr k} {
                set to [expr {$k == $units ? [dict get $chain minus] : "${name}_chain\[$k\]"}]
                lappend lines "X$name\[$k\] $from $to $body rppd w=0.5u l=2u m=1 b=0"
                set from $to
            }
        }
    }
    lappend lines .ends
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
