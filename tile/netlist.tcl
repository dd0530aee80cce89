proc tile::model {leaf} {
    expr {$leaf eq "nfet" ? "sg13_lv_nmos" : "sg13_lv_pmos"}
}

proc tile::write_netlist {cell source path} {
    set top [dict get $cell name]
    set lines [list "* $top, written by tile/netlist.tcl from $source" \
        ".subckt $top [dict get $cell ports]"]
    dict for {letter device} [dict get $cell devices] {
        dict with device {
            set width [format %g [expr {$W * $fingers}]]
            lappend lines "X$name $d $g $s $b [model [dict get $cell leaf]] w=${width}u l=${L}u ng=$fingers m=1"
        }
    }
    lappend lines .ends
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
