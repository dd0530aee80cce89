# magic -dnull -noconsole -rcfile <kit magicrc> leaf/draw.tcl
if {[catch {
    source tile/rules.tcl
    source leaf/device.tcl
    source leaf/passive.tcl

    set folder leaf
    foreach {type width length} {nfet 5 0.13 pfet 2 0.5} {
        leaf::finger $folder $type $width $length
        leaf::dummy $folder $type $width $length
    }
    leaf::tap $folder ptap
    leaf::tap $folder ntap
    leaf::cmim_unit $folder
    leaf::rppd_unit $folder
} message]} {
    puts stderr "leaf/draw.tcl: $message"
    exit 1
}
quit -noprompt
