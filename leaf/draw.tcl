# magic -dnull -noconsole -rcfile <kit magicrc> leaf/draw.tcl
if {[catch {
    source tile/rules.tcl
    source leaf/device.tcl
    source leaf/passive.tcl

    set folder leaf
    foreach {type width length} {nfet 5 0.13 nfet 4 0.25 pfet 2 0.5 pfet 4 0.5} {
        leaf::finger $folder $type $width $length
        leaf::dummy $folder $type $width $length
    }
    leaf::tap $folder ptap
    leaf::tap $folder ntap
    foreach size {5 10} {
        leaf::cmim_unit $folder $size $size
        leaf::cmim_dummy $folder $size $size
    }
    leaf::rppd_unit $folder
    leaf::rppd_dummy $folder
} message]} {
    puts stderr "leaf/draw.tcl: $message"
    exit 1
}
quit -noprompt
