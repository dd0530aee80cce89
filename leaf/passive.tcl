# origin at the lower left of the metal5 plate, whose edge is 0.6 um outside the mim
proc leaf::cmim_unit {folder width length} {
    set name [cmim_name $width $length]
    start $folder $name
    cmim_plates $width $length
    box values [format %.3fum [expr {($width + 1.2) / 2.0}]] [format %.3fum [expr {($length + 1.2) / 2.0}]] \
        [format %.3fum [expr {($width + 1.2) / 2.0}]] [format %.3fum [expr {($length + 1.2) / 2.0}]]
    label top c metal6
    port make 1
    box values 0.3um [format %.3fum [expr {($length + 1.2) / 2.0}]] 0.3um [format %.3fum [expr {($length + 1.2) / 2.0}]]
    label bot c metal5
    port make 2
    save [file join $folder $name]
    return $name
}

proc leaf::cmim_name {width length} {
    return "cmim_[size $width]x[size $length]"
}

proc leaf::cmim_plates {width length} {
    set right [expr {$width + 1.2}]
    set top [expr {$length + 1.2}]
    rect metal5 0 0 $right $top
    rect mimcap 0.6 0.6 [expr {$right - 0.6}] [expr {$top - 0.6}]
    rect mimcc 0.8 0.8 [expr {$right - 0.8}] [expr {$top - 0.8}]
}

# both plates joined through a topvia1 on a tab of the metal5 plate beyond
# its right edge, so that the tab can face outward from the array
proc leaf::cmim_dummy {folder width length} {
    set name [cmim_name $width $length]_dummy
    start $folder $name
    cmim_plates $width $length
    set right [expr {$width + 1.2}]
    set middle [expr {($length + 1.2) / 2.0}]
    set top [expr {$length + 1.2}]
    rect metal5 $right [expr {$middle - 0.41}] [expr {$right + 1.2}] [expr {$middle + 0.41}]
    rect via5 [expr {$right + 0.29}] [expr {$middle - 0.31}] [expr {$right + 0.91}] [expr {$middle + 0.31}]

    # topmetal1 that leaves a mim must cover it whole (MIM.e)
    set near 0.55
    set far [expr {$right - 0.55}]
    rect metal6 $near $near 0.8 [expr {$top - $near}]
    rect metal6 [expr {$right - 0.8}] $near $far [expr {$top - $near}]
    rect metal6 0.8 $near [expr {$right - 0.8}] 0.8
    rect metal6 0.8 [expr {$top - 0.8}] [expr {$right - 0.8}] [expr {$top - $near}]
    rect metal6 $far [expr {$middle - 0.82}] [expr {$right + 1.25}] [expr {$middle + 0.82}]
    save [file join $folder $name]
    return $name
}

# origin at the lower left of the left poly head, the body along x
proc leaf::rppd_body {} {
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
}

proc leaf::rppd_unit {folder} {
    set name rppd_w0p5_l2
    start $folder $name
    rppd_body
    box values 0.15um 0.25um 0.15um 0.25um
    label plus c metal1
    port make 1
    box values 2.71um 0.25um 2.71um 0.25um
    label minus c metal1
    port make 2
    save [file join $folder $name]
    return $name
}

# both heads joined on metal1 over the body
proc leaf::rppd_dummy {folder} {
    set name rppd_w0p5_l2_dummy
    start $folder $name
    rppd_body
    rect metal1 0 0 2.86 0.5
    save [file join $folder $name]
    return $name
}
