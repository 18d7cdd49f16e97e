# thickcell library build

PYTHON ?= python3
BUILD ?= build
VENV := build/venv
RUN := $(VENV)/bin/python
INSTALLED := build/installed.stamp
CELLS := $(notdir $(wildcard cells/*))
# the corners of both configurations: 3.3 V for the main one, 5 V for thickcell5v
CORNERS := tt_025C_3v30 ss_100C_3v00 tt_025C_5v00 ss_100C_4v50 ff_n40C_5v50
LIMITS := signoff/thickcell.limits.toml signoff/thickcell5v.limits.toml
JOBS ?= $(shell nproc)
SOURCES := rules/sky130_thick.toml template/thick12.toml $(wildcard thickcell/*.py thickcell/*/*.py thickcell/*/*/*.py)
PLACEMENTS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).place.toml)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY := $(CORNERS:%=$(BUILD)/lib/thickcell__%.lib)
MODELS := $(CELLS:%=$(BUILD)/verilog/%.v)
REPORTS := $(CELLS:%=$(BUILD)/yield/%.txt)
DATASHEETS := $(BUILD)/datasheets
FAULTS := $(BUILD)/faults
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# the margin sweep: every cell at each margin from 0 to the cap in 0.01 um steps with each contact
# policy, built in build/variants/POLICY-MARGIN; signoff's drawn checks judge this fixed sample,
# which thickcell sweep compares with the sample that the template's cap gives
VARIANTS := $(BUILD)/variants
SAMPLE := widen-0.000 widen-0.030 widen-0.060 double-0.030 double-0.050 double-0.060 single-0.030 single-0.060
# the wide variant, the table's policy at the cap, whose run adds the benches and their spec rows
WIDE := widen-0.060
# the variant comparison: every logic cell of every variant extracted and simulated at one point
COMPARISON := $(VARIANTS)/variants.md
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
# signoff runs of the sample at once, two cores each, so that together they take every core
SIGNOFF_JOBS := $(if $(filter 1,$(JOBS)),1,2)
RUNS := $(shell echo $$(( $(JOBS) / $(SIGNOFF_JOBS) )))
# extractions at once in each of the two cut studies, which run side by side: half the cores each
STUDY_WORKERS := $(shell echo $$(( $(JOBS) > 3 ? $(JOBS) / 2 : 1 )))

# the proof block, the voted adder of block/, from the cells just built: the kit's technology LEF and
# the flow scripts' def2stream.py are read where they lie, and the Liberty gives Yosys the cells' pins
BLOCK := $(BUILD)/block
BLOCK_LIBERTY ?= $(BUILD)/lib/thickcell__tt_025C_3v30.lib
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_LEFS := $(CELLS:%=$(BUILD)/lef/%.lef)
UTILIZATION := 50

.PHONY: all cells lib verilog reports datasheets faults convergence variants views block signoff signoff5v sweep sample wide test test-built clean
.SECONDEXPANSION:

all: signoff signoff5v

# make a venv with the Python that runs make and install the package and its test tools there,
# again only when pyproject.toml changes; the system Python of current Debian and Ubuntu refuses pip installs
$(INSTALLED): pyproject.toml
	$(PYTHON) -m venv --clear $(VENV)
	$(RUN) -m pip install -q -e '.[test]'
	touch $@

cells: $(CELLS:%=$(BUILD)/gds/%.gds)

# build one cell: netlist, .mag, GDS and LEF
$(BUILD)/gds/%.gds: cells/%/$$*.spice cells/%/$$*.place.toml $(SOURCES) | $(INSTALLED)
	$(RUN) -m thickcell build $* --build $(BUILD)

# extract one cell into the netlist that is characterised and signed off
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds
	signoff extract signoff/thickcell.toml $*

lib: $(LIBERTY)

# characterise every logic cell at the corners of both configurations, one ngspice run a cell and corner
$(LIBERTY) &: $(EXTRACTED) template/characterise.toml $(LIMITS) $(PLACEMENTS) $(SOURCES) | $(INSTALLED)
	$(RUN) -m thickcell characterise --build $(BUILD) --jobs $(JOBS) --limits $(LIMITS)

verilog: $(MODELS)

$(MODELS) &: $(LIBERTY)
	$(RUN) -m thickcell verilog --build $(BUILD)

reports: $(BUILD)/yield/library.txt

# the yield report of one cell, its nets named from the extracted netlist as the yield bench names them
$(BUILD)/yield/%.txt: $(BUILD)/extracted/%.spice $(BUILD)/gds/%.gds | $(INSTALLED)
	$(RUN) -m thickcell yield $* --build $(BUILD) --netlist $< --out $(BUILD)/yield > /dev/null

$(BUILD)/yield/library.txt: $(REPORTS)
	$(RUN) -m thickcell yield --library --out $(BUILD)/yield

datasheets: $(DATASHEETS)/README.md

# one page a cell with its layout picture and delay plot; the kit's counterparts are read from its Liberty
$(DATASHEETS)/README.md: $(LIBERTY) $(REPORTS) $(CELLS:%=$(BUILD)/gds/%.gds) $(PLACEMENTS) $(SOURCES) | $(INSTALLED)
	$(RUN) -m thickcell datasheet --build $(BUILD) --out $(DATASHEETS) --kit-liberty $(KIT_LIBERTY)

faults: $(FAULTS)/library.md $(FAULTS)/adder.md

# every transistor of every logic cell stuck open and stuck closed at tt and ss, and every pair of faults
# inside each cell of the voted adder at tt, a few copies a deck, with the tables and faulty models
$(FAULTS)/library.md: $(EXTRACTED) template/faults.toml template/characterise.toml signoff/thickcell.limits.toml $(SCHEMATICS) \
		$(PLACEMENTS) $(SOURCES) | $(INSTALLED)
	$(RUN) -m thickcell faults --build $(BUILD) --jobs $(JOBS)

# the adder's rating: the models combined at logic level into the paper's adder and the voted bit
$(FAULTS)/adder.md: $(FAULTS)/library.md template/faults.toml $(SOURCES) | $(INSTALLED)
	$(RUN) -m thickcell rating --settings template/faults.toml --faults $(FAULTS) --out $@ --jobs $(JOBS)

# the fault study's single faults at tt at its settings, at a tenth of its largest step and at a tenth of its
# tolerances, compared in a committed report; run it whenever the step, the tolerances or the models change
convergence: $(EXTRACTED) | $(INSTALLED)
	$(RUN) -m thickcell faults --build $(BUILD) --jobs $(JOBS) --convergence reports/faults_convergence.md

variants: $(VARIANTS)/compared

# build and measure every variant, then extract and simulate the logic cells of each; the report is
# written even where a cell stopped, with the stop named, and the stamp only where none did
$(VARIANTS)/compared: $(SCHEMATICS) $(PLACEMENTS) $(SOURCES) template/characterise.toml signoff/thickcell.toml \
		signoff/thickcell.limits.toml | $(INSTALLED)
	rm -f $@
	status=0; \
	$(RUN) -m thickcell sweep --build $(VARIANTS) --jobs $(JOBS) --sample "$(SAMPLE)" --wide $(WIDE) || status=1; \
	$(RUN) -m thickcell compare --build $(VARIANTS) --jobs $(JOBS) --out $(COMPARISON) || status=1; \
	exit $$status
	touch $@

# copy the rebuilt views over the committed ones
views: cells lib verilog reports datasheets faults variants
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/thick12_site.lef lef/
	mkdir -p lib verilog reports/yield doc/datasheets
	cp $(LIBERTY) lib/
	cp $(MODELS) verilog/
	cp $(REPORTS) $(BUILD)/yield/library.txt reports/yield/
	rm -f doc/datasheets/*.md doc/datasheets/*.svg
	cp $(DATASHEETS)/*.md $(DATASHEETS)/*.svg doc/datasheets/
	cp $(COMPARISON) reports/variants.md
	mkdir -p reports/faults
	rm -f reports/faults/*.md reports/faults/*.json
	cp $(FAULTS)/*.md $(FAULTS)/*.json reports/faults/

block: $(BLOCK)/voted_adder4.gds

# synthesis: elaborate and flatten the RTL into the netlist of cells
$(BLOCK)/voted_adder4.v: block/voted_adder4.v block/synth.tcl $(BLOCK_LIBERTY)
	mkdir -p $(BLOCK)
	LIBERTY=$(BLOCK_LIBERTY) NETLIST=$@ yosys -q -l $(BLOCK)/yosys.log -c block/synth.tcl

# place and route with TAP at the distance that the latch-up reach allows
$(BLOCK)/voted_adder4.odb: $(BLOCK)/voted_adder4.v block/flow.tcl $(CELLS:%=$(BUILD)/gds/%.gds) | $(INSTALLED)
	$(RUN) -m thickcell tapdistance --build $(BUILD) > $(BLOCK)/tapdistance.txt
	distance=$$($(RUN) -m thickcell tapdistance --build $(BUILD) --um) && \
	TECH_LEF=$(TECH_LEF) SITE_LEF=$(BUILD)/lef/thick12_site.lef CELL_LEFS="$(BLOCK_LEFS)" NETLIST=$< \
	TAP_DISTANCE=$$distance UTILIZATION=$(UTILIZATION) THREADS=$(JOBS) OUT=$(BLOCK) \
	openroad -exit -no_init block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -20 $(BLOCK)/flow.log; exit 1; }

# merge the cells' GDS into the routed DEF with a KLayout technology made from the kit's sky130hd one
$(BLOCK)/voted_adder4.gds: $(BLOCK)/voted_adder4.odb
	$(RUN) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt \
		--output $(BLOCK)/klayout.lyt --lef-files $(TECH_LEF) $(BUILD)/lef/thick12_site.lef $(BLOCK_LEFS) \
		--reference-dir $(BLOCK)
	klayout -zz -rd design_name=voted_adder4 -rd in_def=$(BLOCK)/voted_adder4.def \
		-rd in_files="$(CELLS:%=$(BUILD)/gds/%.gds)" -rd seal_file= -rd out_file=$@ \
		-rd tech_file=$(BLOCK)/klayout.lyt -rd layer_map= -r $(FLOW_HOME)/util/def2stream.py > $(BLOCK)/stream.log 2>&1 \
		|| { cat $(BLOCK)/stream.log; rm -f $@; exit 1; }

# the variants come first, because the comparison's report is one of the rebuilt views
signoff: cells lib verilog reports datasheets faults block variants
	signoff run signoff/thickcell.toml -D study_workers=$(STUDY_WORKERS)

# the 5 V corner set in its own configuration, on the same cells, committed LEF and Liberty and the same
# routed block; make runs it after the main run
signoff5v: cells lib verilog block
	signoff run signoff/thickcell5v.toml

# sign off the sample of the variants, RUNS at a time, the long wide run first; a failing run fails the
# target only after the others have run
sweep: $(VARIANTS)/compared
	$(MAKE) --no-print-directory -k -j$(RUNS) wide sample

sample: $(patsubst %,$(VARIANTS)/%/signed,$(filter-out $(WIDE),$(SAMPLE)))

wide: $(VARIANTS)/$(WIDE)/signed-wide

# the proof block again from the wide variant's cells, with the tap distance at its margin; Yosys reads
# the committed typical Liberty, which gives the same cells' pins
$(VARIANTS)/$(WIDE)/block/voted_adder4.gds: FORCE
	$(MAKE) --no-print-directory block BUILD=$(VARIANTS)/$(WIDE) BLOCK_LIBERTY=lib/thickcell__tt_025C_3v30.lib

# the wide variant under the name thickcell-wide: the drawn checks, the spec rows of its benches and
# routed on its own block
$(VARIANTS)/%/signed-wide: $(VARIANTS)/%/block/voted_adder4.gds
	signoff run signoff/thickcell.toml -D variant=-wide -D build=$(VARIANTS)/$* -D views=$(VARIANTS)/$*/lef \
		-D study_workers=$(STUDY_WORKERS) --only drc,abutment,lvs,lef,spec,routed -j $(SIGNOFF_JOBS) \
		> $(VARIANTS)/$*/signoff-wide.log 2>&1; \
		status=$$?; cat $(VARIANTS)/$*/signoff-wide.log; exit $$status

# the drawn checks of one variant, read from its own build through [vars], under its own name
$(VARIANTS)/%/signed: FORCE
	signoff run signoff/thickcell.toml -D variant=-$* -D build=$(VARIANTS)/$* -D views=$(VARIANTS)/$*/lef \
		--only drc,abutment,lvs,lef -j $(SIGNOFF_JOBS) > $(VARIANTS)/$*/signoff.log 2>&1; \
		status=$$?; cat $(VARIANTS)/$*/signoff.log; exit $$status

FORCE:

# the tests that need no build of make's; those marked built read what make cells, lib, block and
# sweep wrote, and run after them with make test-built
test: $(INSTALLED)
	$(RUN) -m pytest -q -m "not built" tests

test-built: $(INSTALLED)
	$(RUN) -m pytest -q -m built tests --built $(BUILD) --wide $(VARIANTS)/$(WIDE) --variants $(VARIANTS)

clean:
	rm -rf $(BUILD) $(INSTALLED)
