proc tile::model {leaf} {
    expr {$leaf eq "nfet" ? "sg13_lv_nmos" : "sg13_lv_pmos"}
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
        dict for {letter device} [dict get $cell devices] {
            dict with device {
                set width [format %g [expr {$W * $fingers}]]
                lappend lines "X$name $d $g $s $b [model [dict get $cell leaf]] w=${width}u l=${L}u ng=$fingers m=1"
            }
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
