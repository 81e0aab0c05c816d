CELLS := ot_hv_inv_1 ot_hv_tap ot_hv_fill_1 ot_hv_dfrbp_tg_1 ot_hv_dfrbp_sa_1 ot_hv_dfrbp_hl_1
TAPS := ot_hv_tap
FILLS := ot_hv_fill_1
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

BUILD_NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
BUILD_LEFS := $(CELLS:%=build/lef/%.lef) build/lef/ot_hv_site.lef
TEMPLATE := tech/ot_hv_template.toml otrank/template.py
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

# MONTE CARLO
# The nominal point of each topology and load, which the signoff bench and make mc start from.
STUDY_CELLS := ot_hv_dfrbp_tg_1 ot_hv_dfrbp_sa_1 ot_hv_dfrbp_hl_1
MC_LOADS := EE4 EE16 EE64 EE4-big
MC_TEST := build/mc/ot_hv_dfrbp_tg_1/EE16.toml
MC_CI := $(MC_TEST) build/mc/ot_hv_dfrbp_sa_1/EE16.toml
MC_SOURCES := otrank/mc.py otrank/study.py otrank/cu.py otrank/spice.py otrank/templates/study.sp.j2 \
	tech/ot_hv_study.toml $(TEMPLATE)

# LIBERTY AND VERILOG
LOGIC_CELLS := $(filter-out $(TAPS) $(FILLS),$(CELLS))
CORNER_LIBS := ot_hv_tt_3p30V_25C.lib ot_hv_ss_3p00V_125C.lib
TYPICAL_LIB := build/lib/ot_hv_tt_3p30V_25C.lib
SLOW_LIB := build/lib/ot_hv_ss_3p00V_125C.lib
BUILD_LIBS := $(CORNER_LIBS:%=build/lib/%)
BUILD_VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := otrank/characterise.py otrank/cu.py otrank/spice.py otrank/bench.py \
	otrank/templates/characterise.sp.j2 otrank/templates/liberty.lib.j2 otrank/templates/cu.sp.j2 \
	signoff/otrank.limits.toml $(TEMPLATE)

.PHONY: all build views netlist lef lib liberty verilog block study mc setup signoff test test-heavy test-rest bench stopped-clock reset-bench hold-chain clean
.DELETE_ON_ERROR:

all: build views block

# Everything under build/; the committed views stay as they are, so that signoff's
# rebuilt check compares them with what the sources give now.
build: $(BUILD_NETLISTS) $(GDS) $(BUILD_LEFS) $(BUILD_LIBS) $(BUILD_VERILOG) $(MC_CI)

# The committed views have no rule of their own: a rule would let any target that reads
# them copy a newer build over them, and the rebuilt check would then compare a file with
# itself. Only these four targets copy.
views: netlist lef liberty verilog
netlist: $(BUILD_NETLISTS)
	cp $^ netlist/
lef: $(BUILD_LEFS)
	cp $^ lef/
liberty: $(BUILD_LIBS)
	@mkdir -p lib
	cp $^ lib/
verilog: $(BUILD_VERILOG)
	cp $^ verilog/

# `make lib` characterises into build/lib; `make liberty` copies the result to lib/.
lib: $(BUILD_LIBS)

# Each step removes its output first. A failed run would otherwise leave the previous
# file in build/, and signoff would judge it.

# NETLISTS
# Every schematic and symbol, because a cell's port order comes from its symbol and a
# flip-flop netlist holds its child cells.
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS) xschem/xschemrc otrank/netlist.py
	@mkdir -p $(@D)
	@rm -f $@
	$(PYTHON) -m otrank.netlist $* -o $@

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
		$(if $(filter $*,$(TAPS)),--class welltap)$(if $(filter $*,$(FILLS)),--class spacer) -o $@

# EXTRACTION AND BENCHES
# The extracted netlist is the one that signoff simulates, written by its own extractor.
build/extracted/%.spice: build/gds/%.gds netlist/%.spice
	@rm -f $@
	signoff extract signoff/otrank.toml $*

# LIBERTY
# Both corners come from one run, so that the jobs of all cells and corners share the workers.
$(BUILD_LIBS) &: $(LOGIC_CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) $(CHARACTERISER)
	@mkdir -p build/lib
	@rm -f $(BUILD_LIBS)
	$(PYTHON) -m otrank.characterise $(CELLS) --lef build/lef --out build/lib

# VERILOG
VERILOG_TEMPLATES := $(wildcard otrank/templates/verilog/*.v.j2)

build/verilog/%.v: $(TYPICAL_LIB) otrank/verilog.py $(VERILOG_TEMPLATES)
	@mkdir -p $(@D)
	@rm -f $@
	$(PYTHON) -m otrank.verilog $* --liberty $(TYPICAL_LIB) -o $@

# ROUTED BLOCK
# OpenROAD places and routes the block on our rows, KLayout puts the cell GDS into its DEF, and
# the tap check measures every row as placed.
BLOCK := build/block
BLOCK_SOURCES := block/ot_hv_config_bank.v block/ot_hv_config_bank.sdc block/flow.tcl

$(BLOCK)/template.tcl: $(TEMPLATE) otrank/block.py
	@mkdir -p $(@D)
	@rm -f $@
	$(PYTHON) -m otrank.block template -o $@

$(BLOCK)/6_final.odb $(BLOCK)/6_final.def &: $(BLOCK_SOURCES) $(BLOCK)/template.tcl $(BUILD_LEFS) $(BUILD_LIBS)
	@rm -f $(BLOCK)/6_final.odb $(BLOCK)/6_final.def
	BLOCK_OUT=$(BLOCK) TECH_LEF=$$($(PYTHON) -m otrank.block tech-lef) SITE_LEF=build/lef/ot_hv_site.lef \
		CELL_LEFS="$(CELLS:%=build/lef/%.lef)" LIBERTY_TT=$(TYPICAL_LIB) LIBERTY_SS=$(SLOW_LIB) \
		TEMPLATE_TCL=$(BLOCK)/template.tcl \
		openroad -exit -no_splash -no_init -threads 2 block/flow.tcl > $(BLOCK)/flow.log 2>&1 \
		|| { tail -n 30 $(BLOCK)/flow.log; rm -f $(BLOCK)/6_final.odb $(BLOCK)/6_final.def; exit 1; }

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.def $(GDS) block/merge.py
	@rm -f $@
	$(PYTHON) block/merge.py $(BLOCK)/6_final.def $@ --gds $(GDS) \
		--tech-lef $$($(PYTHON) -m otrank.block tech-lef) --lef $(BUILD_LEFS)

block: $(BLOCK)/6_final.gds
	$(PYTHON) -m otrank.taps $(BLOCK)/6_final.def
	$(PYTHON) -m otrank.block hold $(BLOCK)
	@cat $(BLOCK)/report.txt

# STUDY
# One slice with TOPOLOGY and LOAD, every one without. The report goes to RUNS/RUN_ID.
RUNS ?= runs

study: $(STUDY_CELLS:%=build/netlist/%.spice) $(STUDY_CELLS:%=build/extracted/%.spice)
	$(PYTHON) -m otrank.study $(strip $(if $(TOPOLOGY),--topology $(TOPOLOGY)) $(if $(LOAD),--load $(LOAD)) --runs $(RUNS))

# MONTE CARLO
# The stem of a nominal point is CELL/LOAD. make mc runs the topologies of the configuration at
# every load, or one point with TOPOLOGY and LOAD, and SAMPLES takes the first seeds of its list.
# Each point needs only its own cell's extraction, so the tests can make the tg point alone.
.SECONDEXPANSION:
build/mc/%.toml: build/extracted/$$(firstword $$(subst /, ,$$*)).spice $(MC_SOURCES)
	@rm -f $@
	$(PYTHON) -m otrank.mc nominal $(subst /, ,$*) -o $@

MC_POINTS := $(foreach cell,$(or $(TOPOLOGY),$(STUDY_CELLS)),$(patsubst %,build/mc/$(cell)/%.toml,$(or $(LOAD),$(MC_LOADS))))

mc: $(MC_POINTS)
	$(PYTHON) -m otrank.mc run $(strip $(if $(TOPOLOGY),--topology $(TOPOLOGY)) $(if $(LOAD),--load $(LOAD)) \
		$(if $(SAMPLES),--samples $(SAMPLES)) --runs $(RUNS))

bench: build/extracted/ot_hv_dfrbp_tg_1.spice
	$(PYTHON) -m otrank.bench ot_hv_dfrbp_tg_1

# STOPPED CLOCK
# Every cell runs even when one fails, so that the report names all of them.
STOPPED_CELLS := ot_hv_dfrbp_tg_1 ot_hv_dfrbp_sa_1 ot_hv_dfrbp_hl_1

stopped-clock: $(STOPPED_CELLS:%=build/extracted/%.spice)
	@status=0; for cell in $(STOPPED_CELLS); do \
		$(PYTHON) -m otrank.stopped $$cell --runs $(RUNS) || status=1; \
	done; exit $$status

# RESET BENCH
# signoff runs the reset bench at tt and ss, and this target runs it at fs and sf against the same rows.
RESET_CELLS := ot_hv_dfrbp_sa_1 ot_hv_dfrbp_hl_1

reset-bench: $(RESET_CELLS:%=build/extracted/%.spice)
	@status=0; for cell in $(RESET_CELLS); do \
		$(PYTHON) -m otrank.reset corners $$cell --corners fs,sf --runs $(RUNS) || status=1; \
	done; exit $$status

# HOLD CHAIN
# Two copies of each cell in a shift chain at the largest clock slew of the tables, at ff, fs and sf.
# Every cell runs even when one fails. ot_hv_dfrbp_tg_1 waits on the pending list (its Q dips
# when the next cell's master gate opens).
CHAIN_CELLS := ot_hv_dfrbp_sa_1 ot_hv_dfrbp_hl_1

hold-chain: $(CHAIN_CELLS:%=build/extracted/%.spice)
	@status=0; for cell in $(CHAIN_CELLS); do \
		$(PYTHON) -m otrank.chain $$cell --corners ff,fs,sf --runs $(RUNS) || status=1; \
	done; exit $$status

# CHECKS
signoff: build block
	signoff run signoff/otrank.toml

# TESTS
# Two pytest processes, one per core: the files heavy with simulation beside the rest. The
# extracted netlists that the tests read are made first, so that both never build them at once.
# The nominal Monte Carlo point is made beside the heavy files, ahead of the rest, which reads it.
TEST_HEAVY := tests/test_bench.py tests/test_characterise_figures.py tests/test_study.py
TEST_NETLISTS := build/extracted/ot_hv_inv_1.spice build/extracted/ot_hv_dfrbp_tg_1.spice build/extracted/ot_hv_dfrbp_hl_1.spice
PYTEST := $(PYTHON) -m pytest -q -p no:cacheprovider

test: $(TEST_NETLISTS)
	$(MAKE) --no-print-directory -j2 --output-sync=target test-heavy test-rest

test-heavy:
	$(PYTEST) $(TEST_HEAVY)

test-rest: $(MC_TEST)
	$(PYTEST) tests $(TEST_HEAVY:%=--ignore=%)

setup:
	packages=$$($(PYTHON) -m otrank.requirements) && $(PYTHON) -m pip install --quiet $$packages

clean:
	rm -rf build
