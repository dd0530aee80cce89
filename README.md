# wentile

wentile tiles analog and RF layout for the IHP SG13G2 PDK. A few leaf cells are drawn by Tcl in Magic, and each generated cell is described by a Tcl dict that gives its devices, finger pattern, dummies and guard ring. Magic 8.3 runs the tiler in batch mode and writes the tiled layout, its netlist, GDS and LEF. The library is proved on the double-balanced passive CMOS mixer of "A 12-mW Wide Dynamic Range CMOS Front-End for a Portable GPS Receiver" (Section III) and, in a later part, on the integrator and capacitor arrays of a second-order switched-capacitor delta-sigma modulator.

This release holds the mixer itself: the cell mixer, with its switch core mixer_core (four switches of 30 um) and its LO bias replica mixer_bias, laid out whole, with its conversion, two-tone, compression and LO-only testbenches at the five corners before and after R+C extraction (doc/mixer.rst), a lower bound on its noise figure at the typical corner, from transient noise and from the transfer of each folded band (doc/mixer_noise.rst), its mismatch yield at 200 samples a corner on the extracted and the schematic netlist (doc/mixer_yield.rst and doc/mixer_yield_schematic.rst), the switch sizing that chose its width, gate bias and DC-coupled LO (doc/mixer_sizing.rst), its datasheet (doc/mixer_datasheet.rst), and a Verilog-A model whose conversion gain tracks the extracted figure at every corner (doc/mixer_model.rst). It also holds the mixer analysis of Section III with an ideal-conductance testbench and the tone fit, the leaf cells, the tiler with its four primitives (switch quad, pair, mirror and unit-capacitor array, each inside a guard ring), the layout check, the antenna check, the pre-layout gate, and, as cells of the sign-off configurations, the LO coupling array mixer_lo_caps and the OTA input pair, load mirror and comparator input pair of the modulator. Everything else in the requirements is listed in signoff/pending, with its reason.

## Set-up

Two commands set the project up and test it on a fresh machine:

    make          # every layout and netlist, from source, into build/
    make test     # the project's own tests, make prelayout, signoff run on every configuration, then make model-check

Both read the kit from `$PDK_ROOT/ihp-sg13g2`, so PDK_ROOT must be set. `make` needs magic (8.3), xschem and openvaf on PATH. `make test` needs in addition make, tclsh (8.6), python3 with its venv module and numpy, netgen, klayout, ngspice, openvaf and `signoff`, the sign-off command installed on the machine. Python 3.11 and 3.13 are supported.

The first `make test` also reaches PyPI: it makes a virtual environment in build/venv from python3 with the packages pinned in requirements.txt (numpy, scipy, matplotlib, pytest and pytest-xdist), and runs the analysis, the antenna check and the tests with it. The pytest suite runs on one worker for each core of the CPU affinity (two under `taskset -c 0,1`), with each test file on one worker. The environment is made again whenever requirements.txt changes, or when the interpreter that made it changes its path or version. Another interpreter is chosen with VENV_PYTHON, and VENV keeps its environment apart from build/venv:

    make test VENV_PYTHON=/usr/bin/python3.13 VENV=build/venv-3.13

`make test PYTHON=...` runs the analysis and the tests with an interpreter that already has those packages, pytest-xdist among them.

signoff runs the post script of each testbench and the noise testbench as `python3 -m ...`, with the first python3 on PATH and not the virtual environment. These scripts need numpy alone, so on Debian the python3-numpy package is enough.

Further targets:

    make analysis # tables and plots of doc/mixer_analysis.rst, into doc/analysis/
    make sizing   # the switch sizing study and the tables of doc/mixer_sizing.rst, into doc/sizing/
    make leaves   # the committed leaf cells drawn again from leaf/draw.tcl
    make yield    # binding bench rows at 200 mismatch samples a corner, extracted (or NETLIST=schematic) on CORES cores, into doc/mixer_yield.rst (doc/mixer_yield_schematic.rst)
    make noise-spread  # five runs of the noise testbench on its long record of 6 us, the figure of record of nf_ssb and its spread (NOISE_NETLIST=schematic for the schematic, and NOISE_RUNS=1 for the figure of one run without a spread)
    make iip3-level    # IIP3 and IM3 slopes of the twotone testbench from -40 to -18 dBm tones at every corner, schematic and extracted, into doc/mixer_iip3_level.rst
    make model-cards MODEL_SOURCE="..."   # the model's parameters from the extracted netlists of the last signoff run, into model/mixer_corners.lib
    make model-page EXTRACTED_RUN="..."   # doc/mixer_model.rst, the model against the extracted figures of the last signoff run
    make bias     # the bias testbench at every corner, on the schematic and extracted, into build/bias/mixer
    make datasheet REVISION=COMMIT  # doc/mixer_datasheet.rst and doc/datasheet/ from the runs of make test and make bias made at COMMIT

`make datasheet` reads the sign-off run in SIGNOFF_RUN (build/signoff/mixer), the pre-layout runs in PRELAYOUT_RUN (build/prelayout/mixer) and the bias runs in BIAS_RUN (build/bias/mixer), together with both yield pages, the sizing tables, the symbol, the GDS and the LEF. None of these runs records its commit, so REVISION is required and is printed on the page. The generator draws the symbol from xschem's SVG export and the layout with klayout, so it needs xschem and klayout on PATH. It stops on a missing or unreadable input, and when a figure that it reads again from the records disagrees with the run's own.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on signoff/pending and nothing else failed. CI (.ci/run) checks that the tools are on PATH, runs `make test`, fails when a `signoff run` ends in FAIL or ERROR, and prints signoff/pending. `make test` prints a line starting with `time:` for each of its steps (the build, the own tests, `make prelayout`, each `signoff run` and `make model-check`) and for itself, and .ci/run adds its own total.

## Pre-layout gate

`make prelayout` holds the binding rows of the specification to the schematic, which `signoff run` no longer judges once a layout exists. check/prelayout.tcl reads signoff/mixer.toml and its limits file and runs `signoff sim signoff/mixer.toml BENCH --schematic` once for every bench that a binding row names, over each row's corners and mismatch samples. It fails unless signoff reports every binding row of those benches as met on the schematic. It reads the printed status lines, spec/table.md and spec/values.csv of each run, which it keeps in build/prelayout/mixer/BENCH/, and also fails when these disagree, when a run exits non-zero, or when a binding row has no status. A row on a layout figure such as mixer_core.area_um2 is left out with a line, and a stretch row is printed but gates nothing. `tclsh check/prelayout.tcl judge CONFIG FOLDER...` judges recorded runs without simulating.

The gate needs the tools of `make test`, and `make test` calls it before `signoff run`. A binding row whose bench is missing from the configuration fails.

## Cell dicts

Each generated cell has one dict in cells/NAME.tcl.

| key | meaning | mixer_core |
|---|---|---|
| name | cell name, equal to the file name | mixer_core |
| kit | must be ihp-sg13g2 | ihp-sg13g2 |
| kind | quad (four devices), pair (two), mirror (one row) or caparray | quad |
| leaf | nfet or pfet, or cmim for a caparray | nfet |
| devices | capital letter to device: schematic name, fingers, W and L in um, nets d g s b | A {name M1 fingers 6 W 5 L 0.13 d IFP g LOP s RFP b VSS} |
| pattern | rows of letters, bottom up, separated by /; a - between two slots is a dummy finger | AB--CD/DC--BA |
| dummies | dummy fingers at each end of every row | 1 |
| ring | tap type, net and spacing in um from the diffusion, poly and Metal1 inside | ptap VSS 0.6 |
| ports | port order of the cell | RFP RFN LOP LON IFP IFN VSS |
| trunks (optional) | nets of the Metal3 trunks on each side, from the ring outward, a pair in braces crossing between the middle rows; by default the ports alternate left and right | left {{IFP IFN} LOP} right {{RFP RFN} LON} |
| resistors (mirror only, optional) | one letter to a series chain of rppd units: schematic name, units, nets plus and minus | R {name R1 units 16 plus VDD minus BIAS} |

The fingers of a device are split evenly over its slots in the pattern, and every slot is oriented so that neighbouring slots share a diffusion column. A pfet cell takes an ntap ring and an nfet cell a ptap ring. The tiler refuses a dict that cannot be read, names an unknown key or kit, has a W or L with no drawn leaf, a letter with no device, the wrong number of devices for its kind, a finger count that does not divide into the slots, a net that is not a port, no dummies, a dummy (-) at the end of a pattern row, a pattern whose neighbours cannot share diffusion, more than two nets in braces among the trunks, or a crossed pair in a cell with an odd number of rows. It then names the dict and the key, exits 1 and writes no cell.

A caparray dict holds two capacitors, each `{name units W L top bot}` with W and L of one drawn cmim unit, and a pattern of rows that each hold one letter (A/A/B/B/B/B/A/A in mixer_lo_caps). The units of a capacitor are split evenly over its rows, and every row must come out equally long. The border is one dummy unit wide and the ring is ptap.

## Layout

Fingers are placed as leaf instances named by letter (A_1, A_2 and so on). The dummies (dummy_N) continue the row's diffusion at the row's pitch, at both ends and wherever the pattern holds a -. A dummy's gate is strapped up to the grounded shield above the gate rails, and its outer diffusion column lands on the rail of the neighbouring column's terminal, so both its diffusions sit on one net and it carries no current. The dict netlist lists the dummies as one device for each net they sit on (XMD_IFP and so on), and the schematics list them alike. In a cell of two or more devices, the dict netlist and the schematic give every finger of a device its own instance (XM1[1] to XM1[6] in mixer_core, each with ng=1), because the kit draws mismatch once for each instance and the extracted netlist holds one device for each finger. A cell of one device, such as mixer_bias, lists it as one instance of all its fingers.

Every device terminal has its own route cell (NAME_route_Ad and so on), which holds the whole route from the device to the pin: one Metal2 rail per row, doubled by Metal3 over the row, a Via1 on each diffusion column of that terminal or a Metal1 strap and Via1 on each gate, the five Via2 where the rail lands on its trunk, and the trunk from there to the pin. A rail runs from the far edge of the row to the outer edge of its trunk. The rails of a row are stacked letter by letter in the dict's order, and neighbouring letters meet on the same terminal, so in mixer_core each RF rail lies beside one IFP and one IFN rail, and the stack ends on RFP at the bottom and RFN at the top. Every row has the same order, so a trunk reaches each rail of one letter over the same total length. Grounded Metal2 and Metal3 shields lie below the stack, above it (between the source and drain rails and the gate rails) and above the gate rails, all at the same spacing, and are tied to the ring on both sides. A rail on the ring net lands on the ring through a Via1 where it crosses it.

Metal3 trunks outside the ring carry the pins. In a quad or a pair every pin sits at one height, midway between the lowest and the highest rail that lands on a trunk. Each rail lands on its trunk through five Via2, because a single Via2 is about 9 ohm in the kit's extraction. A crossed pair, such as {IFP IFN}, occupies two slots: the first net runs in the inner slot below the pins and in the outer slot above them, and the second net the other way round. They swap slots between the two middle rows, the first net on a Metal4 hop and the second on a Metal2 hop, mirror images of each other, with three rows of five Via3 or Via2 at each end and the pin on the hop. Every switch of mixer_core therefore reaches its IF and RF pins through the inner slot in one row and the outer slot in the other, and each net of a pair runs beside the same neighbours for the same length. The rows are spread apart far enough to keep the Metal2 hop clear of the rails. The ring is tiled from tap strips at exactly the dict's spacing, closed by a filler at the far end of each side. An ntap ring sits in one NWell that also covers every pfet finger inside it.

A mirror has one row, so the rails of its matched letters, those with equal fingers, W and L and the same source net, stand at different heights. Each trunk that carries a rail of a matched letter takes its pin midway between the lowest and the highest of those rails, and the matched routes climb equal heights to their pins. In dsm_load_mirror the OUTN and OUTP pins sit on the drain rails of M3 and M4, and the PBIAS pin midway between their gate rails. A trunk with no rail of a matched letter keeps the common height, as every trunk of mixer_bias, a mirror of one device, does.

Source and drain rails run over the diffusion, two for each letter of a row, so a row of n letters needs W of at least 1.2 n - 0.1 um. This is why the load mirror uses a 4 um pfet leaf, and why the 2 um pfet leaf holds only one letter a row.

The resistor row of a mirror stands above the fingers, centred on them. Its rppd units stand upright at a pitch of 1.2 um, joined head to head on Metal1 in a meander, with one dummy unit at each end tied to the ring. The two free heads reach the trunks of their nets on Metal2.

In a caparray every row holds one letter. The first letter's rows take their bottom plates out to the left on Metal5 and their top plates out to the right on TopMetal1, and the second letter's rows the other way round, so that the four buses beside the array cross each other only on different layers. Bottom plates along a row are joined on Metal5, and top plates on one TopMetal1 strap that covers every MIM of the row whole (MIM.e). The dummy at the end where a row leaves joins that row's net through a TopVia1 on its tab, so every row carries one shorted dummy on its top net and one on its bottom net. The top and bottom rows are dummies, joined to the ring through a staircase of Via1 to Via4. Units are 0.6 um apart, the spacing that the kit asks of Metal5 wider than 10 um.

| leaf | device | size |
|---|---|---|
| nfet_w5_l0p13 | sg13_lv_nmos finger, W = 5 um, L = 0.13 um, pitch 0.51 um | 0.81 x 5.74 um |
| nfet_w4_l0p25 | sg13_lv_nmos finger, W = 4 um, L = 0.25 um, pitch 0.63 um | 0.93 x 4.74 um |
| pfet_w4_l0p5 | sg13_lv_pmos finger in NWell, W = 4 um, L = 0.5 um, pitch 0.88 um | 1.80 x 4.87 um |
| pfet_w2_l0p5 | sg13_lv_pmos finger in NWell, W = 2 um, L = 0.5 um (used by the tiler's tests only) | 1.80 x 2.87 um |
| each finger's _dummy | the same finger under its own name, so the layout check can tell it apart | as its finger |
| ptap_strip, ntap_strip | substrate or well tie, one pitch of 0.51 um (ntap with its NWell) | 0.51 x 0.30 um |
| cmim_5x5, cmim_10x10 | cap_cmim unit, top plate on TopMetal1, bottom plate on Metal5 | 6.2 x 6.2 um, 11.2 x 11.2 um |
| each cmim's _dummy | the unit with a Metal5 tab on its right, joined to TopMetal1 by one TopVia1 | 7.45 x 6.2 um, 12.45 x 11.2 um |
| rppd_w0p5_l2 | rppd, W = 0.5 um, L = 2 um, heads on Metal1 | 2.86 x 0.50 um |
| rppd_w0p5_l2_dummy | the same resistor with both heads joined on Metal1 | 2.86 x 0.50 um |

signoff's LVS drops a device whose terminals all sit on one net (the VDD dummies of dsm_load_mirror) from both netlists, so only the comparison of the dict netlist with the schematic sees such a dummy.

## Mixer

mixer/layout.tcl, run by Magic from `make`, places mixer_bias above mixer_core, joins their guard rings with a Metal1 strap and brings the IF and RF pairs out of the core on straps, the first net of each pair on Metal4 and the second on Metal2, so that each pair keeps the core's mirror symmetry. It reads the pins of both cells from their .mag files and refuses a cell that has no pin it routes. Its LVS reference is mixer/mixer.sch, which holds the symbols of mixer_core and mixer_bias. The pins are RFP, RFN, LOP, LON, IFP, IFN, BIAS, VDD and VSS. The LO is DC-coupled to the switch gates, and BIAS gives the LO driver its common mode. doc/mixer.rst gives the pins, the testbenches and the figures, doc/mixer_sizing.rst the sizing, and doc/mixer_mismatch.rst the mismatch of the switches as the schematic and the extracted netlist draw it.

The testbenches (mixer/conversion.sp, twotone.sp, compression.sp, lo_only.sp, noise.sp and noise_transfer.sp) are plain ngspice decks that signoff runs on the cell. signoff runs the noise testbench through a command, mixer/analysis/noise_bench.py, which runs noise.sp twice side by side and joins the two records. In `signoff run` the record is 0.5 us in all, a short form whose nf_ssb spreads by about 0.8 dB (2 sigma), and `make noise-spread` runs the long record of 6 us that gives the figure of record (doc/mixer_noise.rst). The noise testbenches share their control files, mixer/noise_densities.sp and mixer/noise_control.sp, with mixer/ideal_noise.sp, the noise testbench on ideal conductances. Each writes its waveforms with `wrdata`, and mixer/analysis/post.py, which needs numpy only, fits the tones and prints the figures. `make sizing` runs mixer/sizing/study.py, which runs the same decks on a sizing model of the mixer with the switch width, B_LO and the LO coupling swept, and writes doc/sizing/. It states its run count and time before it starts, keeps each run's figures in build/sizing so that a second call only writes the tables, and is not part of `make test`.

## Behavioural model

model/mixer.va is a Verilog-A model of the mixer with the cell's pins: four smooth switch conductances driven by the LO pins, their capacitances, and the replica bias as it is built, a resistance from VDD to BIAS and a diode-connected channel from BIAS to VSS, so that BIAS and the supply current follow VDD. `make` compiles it with OpenVAF into build/model/mixer.osdi. Its parameters, one card a corner in model/mixer_corners.lib, are measured on the extracted netlists of mixer_core and mixer_bias by mixer/channel_conductance.sp, mixer/switch_caps.sp and mixer/bias_output.sp, never on the mixer's own figures. `make model-check`, the last step of `make test`, runs the conversion testbench on the model at the five corners and fails when its gain differs by more than 1 dB from the extracted conversion gain in build/signoff/mixer/spec/values.csv, or when either figure is missing. doc/mixer_model.rst gives the parameters, the comparison and the range of validity.

## Layout check

`make check-layout` runs check/layout.tcl in plain tclsh on every cell that cells/*.tcl names, and `make test` calls it. It reads the .mag files, flattens the `use` records with their transforms, and fails with a message that names the cell on any of these:

| check | measured from | limit |
|---|---|---|
| centroid | unit instances (LETTER_N) and dummies (dummy_N), grouped by leaf with the dummy leaf in its group | every letter's centroid within 5 nm of its group's in x and y; a letter of the dict with no instance fails |
| end dummies | the instances of one leaf group on one row, ordered by x | the first and the last are dummy leaves |
| pitch (not in a caparray) | centre to centre between neighbours of one leaf group on one row | all equal within 5 nm, so no dummy stands apart from its row |
| pattern | rows holding letter instances, bottom up, with runs of one letter merged and dummies between letters read as - | equal to the dict's pattern rows |
| ring | each connected region of tap diffusion and its contacts, filled from inside its own bounding box | every region encloses a hole; a dict with a ring needs a closed ring of its tap type |
| routes (not in a caparray) | each route cell's metal, with its vias counted on both faces and rebuilt into bands, each band counting its width plus its height | routes of one terminal (d, s, g) of matched letters equal within 5 nm, every letter has a route cell for each terminal, and each route touches a pin label of its net in the top cell on one of its layers |

A missing file, an unknown record, an empty cell, a garbled line or a cell that holds itself fails as well.

Routes are compared among matched letters. In a quad or a pair every letter is matched with every other. In a mirror, letters are matched when they have equal fingers, W and L and the same source net, so in dsm_load_mirror the output legs M3 (B) and M4 (C) are compared and the diode M5 (A), of 2 fingers, is not. A letter in no matched group, such as the one device of mixer_bias, is not compared, but its routes must reach their pins all the same. A mirror device without fingers, W, L or a source net fails.

The trunk draws in tests/cases/layout/trunk_draws.tcl name each draw's cell and trunks, and tests/trunk_draws.test writes the committed dict of that cell with those trunks, tiles it and runs the layout check on it. Eight draws put one net of a matched pair of nets one to three slots further out than the other and fail on the route lengths that the test gives for each. The ninth, dsm_load_mirror_3 (left {OUTN}, right {OUTP PBIAS}), leaves OUTN and OUTP each next to the ring and passes.

`make check-antenna` runs check/antenna.py, which runs the kit's KLayout antenna deck (rules Ant.a to Ant.i) on the GDS of each cell in ANTENNA_CELLS, by default the mixer top cell, and keeps its reports in build/antenna/. signoff does not run these rules. The check fails on any item in a report, and also when klayout, the deck or the GDS is missing, the deck stops, or its report is missing or lacks any of the 31 rule categories. The deck counts any contacted source or drain diffusion on a gate's net as a protection diode, which raises the net's metal ratio from 200 to 20000. Each cell takes about 5 s, and `make test` runs it on the mixer. `make check-antenna ANTENNA_CELLS="mixer_core mixer_bias"` checks the parts of the mixer alone.

## Folders

| folder | contents |
|---|---|
| leaf/ | leaf cells (.mag, generated by leaf/draw.tcl) |
| tile/ | tiler, layout rules and dict netlist writer |
| check/ | the layout check, the netlist comparison, the parasitics check, the antenna check and the pre-layout gate |
| cells/ | one dict per generated cell |
| bench/ | the netlisting script of every schematic, and the Python code that the testbenches of every block share: the ngspice runner with its reader of printed figures, the tone fit, the mismatch-yield runner, the repeated-run driver and the page helpers |
| mixer/ | mixer schematics and symbols, the mixer layout script and the testbenches |
| mixer/analysis/ | the analysis of Section III, the testbenches' post script, the noise command, the runners of the ideal and conductance decks, the mixer's yield and noise-spread set-up and the model's characterisation and check (Python) |
| model/ | the Verilog-A model of the mixer and its corner cards (generated by `make model-cards`) |
| mixer/sizing/ | the switch sizing study (Python) |
| dsm/ | modulator schematics |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review, the mixer analysis, the sizing and the cell reports; doc/analysis/ is generated by `make analysis`, doc/sizing/ by `make sizing`, and doc/mixer_datasheet.rst with doc/datasheet/ by `make datasheet` |
| tests/ | tests, cases/ (written here), fixtures/ (taken from elsewhere) and faults/ |
