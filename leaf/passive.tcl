# origin at the lower left of the metal5 plate
proc leaf::cmim_unit {folder} {
    set name cmim_5x5
    start $folder $name

    # plates, dielectric and top contact
    rect metal5 0 0 6.2 6.2
    rect mimcap 0.6 0.6 5.6 5.6
    rect mimcc 0.8 0.8 5.4 5.4

    # pins
    box values 3.1um 3.1um 3.1um 3.1um
    label top c metal6
    port make 1
    box values 0.3um 3.1um 0.3um 3.1um
    label bot c metal5
    port make 2

    save [file join $folder $name]
}

# origin at the lower left of the left poly head, the body along x
proc leaf::rppd_unit {folder} {
    set name rppd_w0p5_l2
    start $folder $name

    # heads and body
    rect poly 0 0 0.43 0.5
    rect pres 0.43 0 2.43 0.5
    rect poly 2.43 0 2.86 0.5

    # the salicide block ends flush with the body, and Rppd.c holds every
    # contact at exactly 0.2 um from it, so each head takes one square cut
    rect pc 0.07 0.17 0.23 0.33
    rect pc 2.63 0.17 2.79 0.33
    rect metal1 0 0 0.3 0.5
    rect metal1 2.56 0 2.86 0.5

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

    save [file join $folder $name]
}
