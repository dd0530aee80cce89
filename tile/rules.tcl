# layout rules of sg13g2 in um, from the kit's layout-rule manual
namespace eval rules {
    variable grid 0.005

    # diffusion, poly and contacts
    variable active_space 0.21
    variable poly_endcap 0.18
    variable poly_space 0.18
    variable contact 0.16
    variable contact_space 0.18
    variable active_contact 0.07
    variable poly_contact 0.07
    variable contact_gate 0.11
    variable gate_contact_active 0.14
    variable metal1_contact_endcap 0.05

    # metals and vias
    variable metal1_width 0.16
    variable metal1_space 0.18
    variable metal_width 0.20
    variable metal_space 0.21
    variable metal_wide_space 0.24
    variable via 0.19
    variable via_space 0.22
    variable via_drawn 0.20

    # wells and implants
    variable nwell_active 0.31
    variable psd_gate 0.30

    # drawn choices of the project
    variable strap 0.26
    variable rail 0.30
    variable rail_space 0.30
    variable trunk 2.10
    variable trunk_space 0.30
    variable crossing_gap 0.15
    variable crossing_rows 3
    variable tap_width 0.30
    variable nwell_tap 0.24

    # rppd units standing in a row
    variable resistor_width 0.50
    variable resistor_length 2.86
    variable resistor_head 0.30
    variable resistor_pitch 1.20
    variable resistor_space 0.60

    # cmim arrays; metal5 plates wider than 10 um need 0.6 um apart
    variable cmim_space 0.60
    variable cmim_tab 1.25
    variable cmim_bus 1.00
    variable cmim_bus_gap 0.80
    variable topmetal_bus 2.00
    variable topmetal_mim 0.05
}

proc rules::pitch {length} {
    variable contact
    variable contact_gate
    expr {$length + 2 * $contact_gate + $contact}
}

proc rules::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

# reach of a crossed trunk's hop beyond the pin height, its via rows included
proc rules::crossing_arm {} {
    variable crossing_gap
    variable crossing_rows
    variable via
    variable via_space
    variable via_drawn
    expr {$crossing_gap + 0.1 + ($crossing_rows - 1) * ($via + $via_space) + $via_drawn}
}
