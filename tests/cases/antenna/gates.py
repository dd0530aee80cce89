# klayout -b -r tests/cases/antenna/gates.py -rd out=FOLDER
import os

import pya

# layers of the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)

# Ant.b allows 200 um2 of cumulative metal per um2 of gate without a diode
# and flags a ratio of 200 or more. The gate is 1.0 um wide and 0.5 um long,
# 0.5 um2, so a 0.5 um wide line reaches the limit at 200 um of length.
LIMIT = 200.0
GATE_AREA = 0.5
WIDTH = 0.5


def length(ratio):
    return ratio * GATE_AREA / WIDTH


def gate_cell(layout, name, metal1, metal2=0.0, diode=False):
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(pya.DBox(left, bottom, right, top))

    box(ACTIV, 0.0, 0.0, 2.0, 1.0)
    box(GATPOLY, 0.75, -0.2, 1.25, 2.0)
    box(CONT, 0.92, 1.67, 1.08, 1.83)
    box(METAL1, 0.5, 1.5, 0.5 + metal1, 2.0)

    if metal2 > 0.0:
        box(VIA1, 0.9, 1.655, 1.09, 1.845)
        box(METAL2, 0.5, 1.5, 0.5 + metal2, 2.0)

    # any contacted source or drain diffusion counts as a protection diode
    if diode:
        box(ACTIV, 5.0, 1.0, 6.0, 2.0)
        box(CONT, 5.42, 1.67, 5.58, 1.83)
    return cell


cases = {
    "gate_long": dict(metal1=length(4 * LIMIT)),
    "gate_past": dict(metal1=length(1.001 * LIMIT)),
    "gate_under": dict(metal1=length(0.999 * LIMIT)),
    "gate_metal2": dict(metal1=length(2.0), metal2=length(1.001 * LIMIT - 2.0)),
    "gate_diode": dict(metal1=length(4 * LIMIT), diode=True),
}
for name, sizes in cases.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    gate_cell(layout, name, **sizes)
    layout.write(os.path.join(out, name + ".gds"))

# a file whose top cell is not named after it
layout = pya.Layout()
layout.dbu = 0.001
gate_cell(layout, "gate_short", metal1=length(10.0))
layout.write(os.path.join(out, "renamed.gds"))
