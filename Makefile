# thickcell library build

PYTHON ?= python3
BUILD ?= build
INSTALLED := build/installed.stamp
CELLS := $(notdir $(wildcard cells/*))
SOURCES := rules/sky130_thick.toml template/thick12.toml $(wildcard thickcell/*.py)

.PHONY: all cells views signoff test clean
.SECONDEXPANSION:

all: signoff

# install the package and its test tools into the Python that runs make, again only when pyproject.toml changes
$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p $(@D)
	touch $@

cells: $(CELLS:%=$(BUILD)/gds/%.gds)

# build one cell: netlist, .mag, GDS and LEF
$(BUILD)/gds/%.gds: cells/%/$$*.spice cells/%/$$*.place.toml $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m thickcell build $* --build $(BUILD)

# copy the rebuilt LEF views over the committed ones
views: cells
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/thick12_site.lef lef/

signoff: cells
	signoff run signoff/thickcell.toml

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD) $(INSTALLED)
