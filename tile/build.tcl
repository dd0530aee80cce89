# CELL=mixer_core magic -dnull -noconsole -rcfile <kit magicrc> tile/build.tcl
if {[catch {
    source tile/rules.tcl
    source leaf/device.tcl
    source tile/dict.tcl
    source tile/netlist.tcl
    source tile/tile.tcl

    set name $env(CELL)
    set source cells/$name.tcl
    foreach path [list build/mag/$name.mag build/gds/$name.gds build/lef/$name.lef build/dict/$name.spice] {
        file mkdir [file dirname $path]
        file delete -force $path
    }
    set cell [tile::read_dict $source leaf]

    # magic saves new cells in its working folder
    cd build/mag
    addpath ../../leaf
    tile::build $cell
    select clear
    gds write ../gds/$name.gds
    lef write ../lef/$name.lef
    cd ../..
    tile::write_netlist $cell $source build/dict/$name.spice
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
