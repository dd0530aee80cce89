ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
VENV := build/venv
VENV_PYTHON ?= python3
PYTHON ?= $(CURDIR)/$(VENV)/bin/python
export PDK_ROOT

CELLS := $(basename $(notdir $(wildcard cells/*.tcl)))
SCHEMATICS := $(basename $(notdir $(wildcard mixer/*.sch dsm/*.sch)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LEAVES := $(wildcard leaf/*.mag)
TILER := $(wildcard tile/*.tcl) leaf/device.tcl leaf/passive.tcl
ANTENNA_CELLS ?= mixer

.PHONY: all layouts netlists model leaves test own-tests check-layout check-parasitics check-antenna prelayout sizing analysis noise-spread iip3-level yield bias datasheet signoff model-check model-cards model-page clean FORCE
.DELETE_ON_ERROR:

all: layouts netlists model

layouts: $(foreach cell,$(CELLS),build/mag/$(cell).mag) build/mag/mixer.mag
netlists: $(foreach cell,$(SCHEMATICS),build/spice/$(cell).spice)

build/mag/%.mag build/gds/%.gds build/lef/%.lef build/dict/%.spice &: cells/%.tcl $(LEAVES) $(TILER)
	mkdir -p build && rm -f build/mag/$*.mag build/gds/$*.gds build/lef/$*.lef build/dict/$*.spice
	CELL=$* $(MAGIC) tile/build.tcl > build/$*.tile.log 2>&1 || { cat build/$*.tile.log >&2; exit 1; }

build/spice/%.spice: mixer/%.sch bench/netlist.sh
	bench/netlist.sh $< $@

build/spice/mixer.spice: mixer/mixer_core.sch mixer/mixer_bias.sch $(wildcard mixer/*.sym)

# the mixer places the switch core and the replica bias and routes their pins out
build/mag/mixer.mag build/gds/mixer.gds build/lef/mixer.lef &: mixer/layout.tcl build/mag/mixer_core.mag build/mag/mixer_bias.mag $(TILER)
	mkdir -p build && rm -f build/mag/mixer.mag build/gds/mixer.gds build/lef/mixer.lef
	$(MAGIC) mixer/layout.tcl > build/mixer.layout.log 2>&1 || { cat build/mixer.layout.log >&2; exit 1; }

build/spice/%.spice: dsm/%.sch bench/netlist.sh
	bench/netlist.sh $< $@

model: build/model/mixer.osdi

build/model/mixer.osdi: model/mixer.va
	mkdir -p $(@D) && openvaf $< -o $@

# the leaves are committed; this target draws them again
leaves:
	mkdir -p build && $(MAGIC) leaf/draw.tcl > build/leaves.log 2>&1 || { cat build/leaves.log >&2; exit 1; }

# the steps of make test in order, each with its elapsed time, and the total; the first
# step that fails ends the run
TEST_STEPS := all own-tests prelayout signoff model-check
test:
	@start=$$(date +%s); status=0; \
	for step in $(TEST_STEPS); do \
	    begin=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || status=$$?; \
	    took=$$(( $$(date +%s) - begin )); \
	    echo "time: $$step $$took s ($$(( took / 60 )) min $$(( took % 60 )) s)"; \
	    [ $$status -eq 0 ] || break; \
	done; \
	took=$$(( $$(date +%s) - start )); \
	echo "time: make test $$took s ($$(( took / 60 )) min $$(( took % 60 )) s)"; \
	exit $$status

# one pytest worker for each core of the CPU affinity, counted by sched_getaffinity,
# because xdist's -n auto counts every core of the host whenever psutil can be imported
# and nproc follows OMP_NUM_THREADS. Each test file stays on one worker, so that a
# module fixture that runs simulations runs once
own-tests: all check-layout check-parasitics check-antenna $(VENV)/installed
	tclsh tests/all.tcl
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q -rxX -p no:cacheprovider --dist loadfile \
	    -n $$($(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))') tests

check-layout: layouts
	tclsh check/layout.tcl

# the mixer and its switch core are judged only with resistance extracted
check-parasitics:
	tclsh check/parasitics.tcl signoff/mixer.toml mixer mixer_core

check-antenna: $(foreach cell,$(ANTENNA_CELLS),build/gds/$(cell).gds) $(VENV)/installed
	$(PYTHON) check/antenna.py --run build/antenna $(filter %.gds,$^)

# the python packages of the analysis and the tests, pinned in requirements.txt;
# pip needs PyPI the first time
$(VENV)/installed: requirements.txt $(VENV).interpreter
	rm -rf $(VENV) && $(VENV_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# path and version of VENV_PYTHON, rewritten only when they change, so that naming
# another interpreter makes the venv again
$(VENV).interpreter: FORCE
	@mkdir -p $(@D)
	@$(VENV_PYTHON) -c 'import sys; print(sys.executable, sys.version.split()[0])' > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

FORCE:

# binding rows of the specification on the schematic netlists
prelayout: all
	tclsh check/prelayout.tcl run signoff/mixer.toml

# the switch sizing study and the tables of doc/mixer_sizing.rst; it states its
# run count and time first, and a second run reads back the runs kept in build/sizing
sizing: netlists $(VENV)/installed
	$(PYTHON) -m mixer.sizing.study report

# mismatch yield of the binding rows at 200 samples a corner, into doc/mixer_yield.rst;
# hours long, so it stays out of make test. nproc follows OMP_NUM_THREADS, so an empty
# CORES leaves the count to the runner, which takes every core of its affinity
NETLIST ?= extracted
CORES ?=
yield: all $(VENV)/installed
	OMP_NUM_THREADS=1 $(PYTHON) -m mixer.analysis.mismatch_yield run --netlist $(NETLIST) $(if $(CORES),--cores $(CORES))

# tables and plots of doc/mixer_analysis.rst
analysis: netlists $(VENV)/installed
	$(PYTHON) -m mixer.analysis.report doc/analysis

# repeated runs of the noise testbench for the spread of nf_ssb in doc/mixer_noise.rst
NOISE_NETLIST ?= extracted
NOISE_RECORDS ?= 6e-6
NOISE_RUNS ?= 5
noise-spread: all $(VENV)/installed
	$(PYTHON) -m mixer.analysis.noise_spread --netlist $(NOISE_NETLIST) --records $(NOISE_RECORDS) --runs $(NOISE_RUNS)

# IIP3 and the IM3 slopes of the twotone testbench from -40 to -18 dBm tones at every
# corner, on the schematic and extracted, into doc/mixer_iip3_level.rst; about 25 minutes
# on two cores, so it stays out of make test, and a second call only writes the page
IIP3_CORES ?= 2
iip3-level: all $(VENV)/installed
	OMP_NUM_THREADS=1 $(PYTHON) -m mixer.analysis.iip3_level all --jobs $(IIP3_CORES)

# the replica's B_LO and supply current at every corner, on the schematic and extracted,
# for the datasheet's pin levels; signoff run does not run this bench, as no row uses it
BIAS_RUN ?= build/bias/mixer
bias: all
	rm -rf $(BIAS_RUN) build/signoff/mixer.sim.bias && mkdir -p $(BIAS_RUN)
	signoff sim signoff/mixer.toml bias --schematic
	mv build/signoff/mixer.sim.bias $(BIAS_RUN)/schematic
	signoff sim signoff/mixer.toml bias
	mv build/signoff/mixer.sim.bias $(BIAS_RUN)/extracted

# doc/mixer_datasheet.rst and doc/datasheet/ from a sign-off run, the pre-layout runs and the
# bias runs; REVISION must name the commit they were made at, because no run records it
SIGNOFF_RUN ?= build/signoff/mixer
PRELAYOUT_RUN ?= build/prelayout/mixer
REVISION ?=
datasheet: build/gds/mixer.gds build/lef/mixer.lef $(VENV)/installed
	$(PYTHON) doc/datasheet.py --revision "$(REVISION)" --signoff-run $(SIGNOFF_RUN) \
	    --prelayout-run $(PRELAYOUT_RUN) --bias-run $(BIAS_RUN) --out doc

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    begin=$$(date +%s); \
	    signoff run $$config || status=1; \
	    took=$$(( $$(date +%s) - begin )); \
	    echo "time: signoff run $$config $$took s ($$(( took / 60 )) min $$(( took % 60 )) s)"; \
	done; exit $$status

# the model's conversion gain against the extracted figure of the last signoff run
model-check: model $(VENV)/installed
	OMP_NUM_THREADS=1 $(PYTHON) -m mixer.analysis.model check --workers 2

# characterisation of the drawn switch on the extracted netlists of the last signoff
# run, into model/mixer_corners.lib; MODEL_SOURCE names that run in the cards
MODEL_SOURCE ?=
model-cards: model $(VENV)/installed
	@test -n "$(MODEL_SOURCE)" || { echo "model-cards: name the signoff run in MODEL_SOURCE" >&2; exit 1; }
	OMP_NUM_THREADS=1 $(PYTHON) -m mixer.analysis.model cards --source "$(MODEL_SOURCE)"

# doc/mixer_model.rst from the cards and the extracted figures; EXTRACTED_RUN names the run
EXTRACTED_RUN ?=
model-page: model $(VENV)/installed
	@test -n "$(EXTRACTED_RUN)" || { echo "model-page: name the signoff run in EXTRACTED_RUN" >&2; exit 1; }
	OMP_NUM_THREADS=1 $(PYTHON) -m mixer.analysis.model page --extracted-run "$(EXTRACTED_RUN)"

clean:
	rm -rf build
