CELLS := ot_hv_inv_1 ot_hv_tap ot_hv_dfrbp_tg_1
TAPS := ot_hv_tap
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

BUILD_NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
BUILD_LEFS := $(CELLS:%=build/lef/%.lef) build/lef/ot_hv_site.lef
TEMPLATE := tech/ot_hv_template.toml otrank/template.py
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all build views netlist lef setup signoff test bench clean
.DELETE_ON_ERROR:

all: build views

# Everything under build/; the committed views stay as they are, so that signoff's
# rebuilt check compares them with what the sources give now.
build: $(BUILD_NETLISTS) $(GDS) $(BUILD_LEFS)

views: netlist lef
netlist: $(CELLS:%=netlist/%.spice)
lef: $(CELLS:%=lef/%.lef) lef/ot_hv_site.lef

# Each step removes its output first. A failed run would otherwise leave the previous
# file in build/, and signoff would judge it.

# NETLISTS
# Every schematic and symbol, because a cell's port order comes from its symbol and a
# flip-flop netlist holds its child cells.
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS) xschem/xschemrc otrank/netlist.py
	@mkdir -p $(@D)
	@rm -f $@
	$(PYTHON) -m otrank.netlist $* -o $@

netlist/%.spice: build/netlist/%.spice
	cp $< $@

# LAYOUT
build/gds/%.gds: layout/%.py layout/row.py otrank/devices.py $(TEMPLATE)
	@mkdir -p $(@D)
	@rm -f $@
	$(PYTHON) layout/$*.py $@

# LEF
build/lef/ot_hv_site.lef: otrank/lef.py $(TEMPLATE)
	@mkdir -p $(@D)
	@rm -f $@
	$(PYTHON) -m otrank.lef --site -o $@

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice otrank/lef.py $(TEMPLATE)
	@mkdir -p $(@D)
	@rm -f $@
	$(PYTHON) -m otrank.lef $* --gds build/gds/$*.gds --netlist build/netlist/$*.spice \
		$(if $(filter $*,$(TAPS)),--class welltap) -o $@

lef/%.lef: build/lef/%.lef
	cp $< $@

# EXTRACTION AND BENCHES
# The extracted netlist is the one that signoff simulates, written by its own extractor.
build/extracted/%.spice: build/gds/%.gds netlist/%.spice
	@rm -f $@
	signoff extract signoff/otrank.toml $*

bench: build/extracted/ot_hv_dfrbp_tg_1.spice
	$(PYTHON) -m otrank.bench ot_hv_dfrbp_tg_1

# CHECKS
signoff: build
	signoff run signoff/otrank.toml

test:
	$(PYTHON) -m pytest -q tests

setup:
	packages=$$($(PYTHON) -m otrank.requirements) && $(PYTHON) -m pip install --quiet $$packages

clean:
	rm -rf build
