import sys

from bench import spice, yields

ROOT = spice.ROOT

# seconds of set-up and of one run of each bench on one core, from "python -m
# mixer.analysis.yields probe --netlist NETLIST" at 059f287 (two samples and the nominal
# run at mos_tt) while a yield ran on five other cores; the schematic's one instance per
# switch finger about doubled its times
TIMES = {
    "extracted": {"conversion": (4.7, 11.1), "twotone": (4.4, 63.6),
                  "compression": (2.9, 55.1), "lo_only": (4.2, 3.8)},
    "schematic": {"conversion": (1.0, 2.7), "twotone": (1.1, 15.0),
                  "compression": (0.8, 12.7), "lo_only": (1.3, 2.0)},
}

NOTES = {
    "twotone": "The twotone testbench reads IIP3 at two tones of -30 dBm each in available power, "
               "the lower of its two levels.",
    "compression": "The compression testbench adds up to four levels 2 dB above its fixed ones, "
                   "to -2 dBm of available power, while the gain has fallen less than 1.25 dB, so "
                   "a sample that compresses late still gets a figure, and one that has not "
                   "compressed by then is refused.",
}

STUDY = yields.Study(
    config=ROOT / "signoff" / "mixer.toml", cell="mixer", runs=ROOT / "build" / "yield",
    pages={"extracted": ROOT / "doc" / "mixer_yield.rst",
           "schematic": ROOT / "doc" / "mixer_yield_schematic.rst"},
    times=TIMES, make="make yield", module="mixer.analysis.mismatch_yield", notes=NOTES)


if __name__ == "__main__":
    sys.exit(yields.main(sys.argv[1:], STUDY))
