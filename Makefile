# thickcell library build

PYTHON ?= python3
BUILD ?= build
CELLS := $(notdir $(wildcard cells/*))
SOURCES := rules/sky130_thick.toml template/thick12.toml $(wildcard thickcell/*.py)

.PHONY: all cells views signoff test clean
.SECONDEXPANSION:

all: signoff

cells: $(CELLS:%=$(BUILD)/gds/%.gds)

# build one cell: netlist, .mag, GDS and LEF
$(BUILD)/gds/%.gds: cells/%/$$*.spice cells/%/$$*.place.toml $(SOURCES)
	$(PYTHON) -m thickcell build $* --build $(BUILD)

# copy the rebuilt LEF views over the committed ones
views: cells
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/thick12_site.lef lef/

signoff: cells
	signoff run signoff/thickcell.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
