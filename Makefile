# thickcell library build

PYTHON ?= python3
BUILD ?= build
VENV := build/venv
RUN := $(VENV)/bin/python
INSTALLED := build/installed.stamp
CELLS := $(notdir $(wildcard cells/*))
CORNERS := tt_025C_3v30 ss_100C_3v00
JOBS ?= $(shell nproc)
SOURCES := rules/sky130_thick.toml template/thick12.toml $(wildcard thickcell/*.py)
PLACEMENTS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).place.toml)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY := $(CORNERS:%=$(BUILD)/lib/thickcell__%.lib)
MODELS := $(CELLS:%=$(BUILD)/verilog/%.v)

.PHONY: all cells lib verilog views signoff test clean
.SECONDEXPANSION:

all: signoff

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

# characterise every logic cell at both corners, one ngspice run a cell and corner
$(LIBERTY) &: $(EXTRACTED) template/characterise.toml signoff/thickcell.limits.toml $(PLACEMENTS) $(SOURCES) | $(INSTALLED)
	$(RUN) -m thickcell.characterise --build $(BUILD) --jobs $(JOBS)

verilog: $(MODELS)

$(MODELS) &: $(LIBERTY)
	$(RUN) -m thickcell.verilog --build $(BUILD)

# copy the rebuilt views over the committed ones
views: cells lib verilog
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/thick12_site.lef lef/
	mkdir -p lib verilog
	cp $(LIBERTY) lib/
	cp $(MODELS) verilog/

signoff: cells lib verilog
	signoff run signoff/thickcell.toml

test: $(INSTALLED)
	$(RUN) -m pytest -q tests

clean:
	rm -rf $(BUILD) $(INSTALLED)
