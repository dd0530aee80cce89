namespace eval leaf {}

# origin at the lower left of the metal5 plate
proc leaf::cmim_unit {folder} {
    # fresh cell
    set name cmim_5x5
    load $name -force
    snap internal
    select top cell
    box grow c 1um
    erase *
    erase labels

    # bottom plate
    box values 0um 0um 6.2um 6.2um
    paint metal5

    # mim dielectric
    box values 0.6um 0.6um 5.6um 5.6um
    paint mimcap

    # top plate contact and metal6
    box values 0.8um 0.8um 5.4um 5.4um
    paint mimcc

    # pins
    box values 3.1um 3.1um 3.1um 3.1um
    label top c metal6
    port make 1
    box values 0.3um 3.1um 0.3um 3.1um
    label bot c metal5
    port make 2

    save $folder/$name
}

# origin at the lower left of the left poly head; the body runs along x
proc leaf::rppd_unit {folder} {
    # fresh cell
    set name rppd_w0p5_l2
    load $name -force
    snap internal
    select top cell
    box grow c 1um
    erase *
    erase labels

    # heads and body
    box values 0um 0um 0.43um 0.5um
    paint poly
    box values 0.43um 0um 2.43um 0.5um
    paint pres
    box values 2.43um 0um 2.86um 0.5um
    paint poly

    # the salicide block ends flush with the body, and Rppd.c holds every
    # contact at exactly 0.2 um from it, so each head takes one square cut
    box values 0.07um 0.17um 0.23um 0.33um
    paint pc
    box values 2.63um 0.17um 2.79um 0.33um
    paint pc

    # metal1 pads
    box values 0um 0um 0.3um 0.5um
    paint metal1
    box values 2.56um 0um 2.86um 0.5um
    paint metal1

    # magic's gds leaves out the extblock over an rppd (Rppd.d), so it goes
    # in as a mask hint; given as one quoted word, the hint is not saved
    property MASKHINTS_EXTBLOCK -0.18um -0.18um 3.04um 0.68um

    # pins
    box values 0.15um 0.25um 0.15um 0.25um
    label plus c metal1
    port make 1
    box values 2.71um 0.25um 2.71um 0.25um
    label minus c metal1
    port make 2

    save $folder/$name
}
