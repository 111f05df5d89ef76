# ==============================================================================
# Makefile   views, sign-off and tests of the obthr12 library
# ==============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

export PDK_ROOT

# A recipe that fails must leave no target that a later make takes as done.
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Kit and cells, checked before anything is built
# ------------------------------------------------------------------------------

# A cell joins the library in one place, the cells list of obthr12.toml.
CELLS := $(shell tclsh tcl/config.tcl cells signoff/obthr12.toml)
ifneq ($(.SHELLSTATUS),0)
$(error cannot read the cells list of signoff/obthr12.toml)
endif

ifneq ($(filter-out clean pending,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc),)
$(error no sky130A kit in PDK_ROOT=$(PDK_ROOT): $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc is missing)
endif
endif

MISSING := $(filter-out $(wildcard $(CELLS:%=mag/%.mag) $(CELLS:%=cdl/%.cdl)), \
                        $(CELLS:%=mag/%.mag) $(CELLS:%=cdl/%.cdl))
ifneq ($(MISSING),)
$(error missing source of a cell in signoff/obthr12.toml: $(MISSING))
endif

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNERS_CI    := tt ss
CORNERS_OTHER := ff sf fs
LIBERTY_tt    := obthr12__tt_025C_1v80
LIBERTY_ss    := obthr12__ss_100C_1v60
LIBERTY_ff    := obthr12__ff_n40C_1v95
LIBERTY_sf    := obthr12__sf_025C_1v80
LIBERTY_fs    := obthr12__fs_025C_1v80

TT_LIBERTY    := build/lib/$(LIBERTY_tt).lib
BUILT_LEF     := $(CELLS:%=build/lef/%.lef)
BUILT_GDS     := $(CELLS:%=build/gds/%.gds)
BUILT_LIB     := $(foreach corner,$(CORNERS_CI),build/lib/$(LIBERTY_$(corner)).lib)
BLACKBOXES    := build/verilog/obthr12__blackbox.v build/verilog/obthr12__blackbox_pp.v
BUILT_VERILOG := $(CELLS:%=build/verilog/%.v) $(BLACKBOXES)
BUILT_BENCHES := build/benches/hold.sp build/benches/flip.sp build/benches/dnd.sp build/benches/blocks.sp
BUILT_BLOCKS  := build/block/xor_dr.v build/block/xor_dr.cdl
DR_BLOCKS     := $(shell tclsh tcl/blocks.tcl names)
ifneq ($(.SHELLSTATUS),0)
$(error cannot read the block table of tcl/blocks.tcl)
endif
BUILT_DR      := $(foreach block,$(DR_BLOCKS),build/block/dr/$(block).v build/block/dr/$(block).cdl)
ROUTED        := $(addprefix build/block/cmp4_dr/,6_final.odb 6_final.def 6_final.v \
                                                  6_final.spef 6_final.gds report.txt)
ROUTED_XOR    := $(addprefix build/block/xor_dr/,6_final.odb 6_final.def 6_final.v \
                                                 6_final.spef 6_final.gds report.txt)
XOR_PHASES    := build/xor_dnd/phases.sp
BUILT_GENLIB  := build/genlib/obthr12.genlib
ROUTE_SOURCES := $(BUILT_LEF) $(TT_LIBERTY) lef/obthr12_site.lef $(CELLS:%=mag/%.mag) signoff/obthr12.toml \
                 tcl/block/route.tcl tcl/block/pnr.tcl tcl/magic/stream.tcl tcl/magic/log.tcl \
                 tcl/magic/common.tcl tcl/cells.tcl tcl/config.tcl
FLOW_CASES    := block_one block_three block_small block_array
ROUTED_CASES  := $(FLOW_CASES:%=build/block/%/report.txt)
EXTRACTED     := build/extracted/cells.stamp
PEERS         := $(shell tclsh tcl/bench/decks.tcl peers $(CELLS))
ifneq ($(.SHELLSTATUS),0)
$(error cannot list the kit peers of the energy bench from tcl/bench/decks.tcl)
endif
PEER_NETLISTS := $(PEERS:%=build/extracted/%.spice)

MAGIC_TCL    := tcl/magic/common.tcl tcl/magic/view.tcl tcl/magic/log.tcl
SIMULATE_TCL := tcl/char/characterise.tcl tcl/char/setup.tcl tcl/char/deck.tcl tcl/cells.tcl
CHAR_TCL     := $(wildcard tcl/char/*.tcl) tcl/cells.tcl
VERILOG_TCL  := tcl/views/verilog.tcl tcl/views/liberty.tcl tcl/cells.tcl
GENLIB_TCL   := tcl/views/genlib.tcl tcl/views/liberty.tcl tcl/cells.tcl tcl/char/tables.tcl

.PHONY: all lef gds extract peers lib verilog genlib benches blocks routed cases block phases pictures datasheets views corners sizes
.PHONY: check check-icarus check-blocks check-robust check-loads check-genlib sta signoff record pending test venv clean

all: lef gds lib verilog $(BUILT_GENLIB) benches blocks routed cases $(XOR_PHASES) datasheet-pages

lef: $(BUILT_LEF)

gds: $(BUILT_GDS)

extract: $(EXTRACTED)

peers: $(PEER_NETLISTS)

lib: $(BUILT_LIB)

verilog: $(BUILT_VERILOG)

benches: $(BUILT_BENCHES)

blocks: $(BUILT_BLOCKS) $(BUILT_DR)

routed: $(ROUTED) $(ROUTED_XOR)

cases: $(ROUTED_CASES) $(FLOW_CASES:%=build/block/cases/%.cdl)

.SECONDARY: $(FLOW_CASES:%=build/block/cases/%.v) $(FLOW_CASES:%=build/block/cases/%.cdl)

# ------------------------------------------------------------------------------
# Magic views, one process a cell so that make -j runs them side by side
# ------------------------------------------------------------------------------

build/lef/%.lef: mag/%.mag tcl/magic/lef.tcl $(MAGIC_TCL)
	tclsh tcl/magic/view.tcl lef mag build/lef build/log/lef_$*.log $*

build/gds/%.gds: mag/%.mag tcl/magic/gds.tcl $(MAGIC_TCL)
	tclsh tcl/magic/view.tcl gds mag build/gds build/log/gds_$*.log $*

# ------------------------------------------------------------------------------
# Netlists from signoff extract, which characterisation must use
# ------------------------------------------------------------------------------

# One call for every cell, because side-by-side calls share signoff's
# work folder.
$(EXTRACTED): $(CELLS:%=mag/%.mag) $(CELLS:%=cdl/%.cdl) signoff/obthr12.toml
	@mkdir -p build/log
	signoff extract signoff/obthr12.toml $(CELLS) > build/log/extract.log 2>&1 \
	    || { tail -20 build/log/extract.log; exit 1; }
	touch $@

# The kit cells that the energy bench sets beside the library's, extracted
# the same way. They wait for the cells, whose call shares the work folder.
$(PEER_NETLISTS) &: signoff/obthr12.toml tcl/bench/decks.tcl | $(EXTRACTED)
	@mkdir -p build/log
	signoff extract signoff/obthr12.toml $(PEERS) > build/log/extract_peers.log 2>&1 \
	    || { tail -20 build/log/extract_peers.log; exit 1; }

# ------------------------------------------------------------------------------
# Liberty, one ngspice process a corner
# ------------------------------------------------------------------------------

# The run and the Liberty are apart, so a change to the Liberty writer does
# not simulate again.
build/char/%/ngspice.log: $(EXTRACTED) $(SIMULATE_TCL)
	tclsh tcl/char/characterise.tcl simulate $* build/char/$* build/extracted $(CELLS)

.SECONDEXPANSION:
build/lib/obthr12__%.lib: build/char/$$(firstword $$(subst _, ,$$*))/ngspice.log $(BUILT_LEF) $(CHAR_TCL)
	tclsh tcl/char/characterise.tcl liberty $(firstword $(subst _, ,$*)) \
	    build/char/$(firstword $(subst _, ,$*)) build/lef $@ $(CELLS)

# ff, sf and fs side by side, one ngspice process a corner; not in CI
corners:
	$(MAKE) --no-print-directory -j$(words $(CORNERS_OTHER)) \
	    $(foreach corner,$(CORNERS_OTHER),build/lib/$(LIBERTY_$(corner)).lib)

# ------------------------------------------------------------------------------
# Verilog models and black boxes
# ------------------------------------------------------------------------------

build/verilog/%.v: $(TT_LIBERTY) $(VERILOG_TCL)
	tclsh tcl/views/verilog.tcl $(TT_LIBERTY) build/verilog $*

# Black boxes for Yosys, both files in one run over every cell, with the
# ports in the order of the schematics
$(BLACKBOXES) &: $(CELLS:%=cdl/%.cdl) $(VERILOG_TCL)
	tclsh tcl/views/verilog.tcl -blackbox cdl build/verilog $(CELLS)

# ------------------------------------------------------------------------------
# GENLIB for ATN_OPT and ABC
# ------------------------------------------------------------------------------

GENLIB = tclsh tcl/views/genlib.tcl $(TT_LIBERTY) build/lef $(BUILT_GENLIB) $(CELLS)

$(BUILT_GENLIB): $(TT_LIBERTY) $(BUILT_LEF) $(GENLIB_TCL)
	$(GENLIB)

# The same file written again whatever the age of its sources, for a
# fault that patches the writer in a copy of the project
genlib:
	$(GENLIB)

# The project's own check of the GENLIB against the tt Liberty and the LEF.
# It names no file prerequisite, so that in a copy of the project it judges
# the files there and starts no characterisation.
check-genlib:
	tclsh tcl/views/check_genlib.tcl $(BUILT_GENLIB) $(TT_LIBERTY) build/lef

# ------------------------------------------------------------------------------
# Benches generated from the cell table
# ------------------------------------------------------------------------------

build/benches/%.sp: tcl/bench/decks.tcl tcl/cells.tcl signoff/obthr12.toml $(wildcard cdl/*.cdl)
	tclsh tcl/bench/decks.tcl $* $@ $(CELLS)

build/benches/dnd.sp: $(PEER_NETLISTS)

# The robust and eager blocks side by side, on the cells of signoff extract
build/benches/blocks.sp: tcl/bench/block_deck.tcl tcl/bench/decks.tcl tcl/blocks.tcl tcl/cells.tcl \
                         $(DR_BLOCKS:%=build/block/dr/%.cdl) $(wildcard cdl/*.cdl)
	tclsh tcl/bench/block_deck.tcl $@ build/block/dr $(DR_BLOCKS)

# The energy bench's figures of the last signoff run of obthr12, which the
# datasheets read; not in CI, and committed after a run.
record:
	tclsh tcl/bench/record.tcl build/signoff/obthr12 build/record/dnd.csv $(CELLS)
	@mkdir -p doc/cells
	cp build/record/dnd.csv doc/cells/dnd.csv

# ------------------------------------------------------------------------------
# Dual-rail blocks
# ------------------------------------------------------------------------------

# The XOR of the ATN_OPT delay run, as Verilog and CDL in one run.
$(BUILT_BLOCKS) &: tests/fixtures/xor_delay_run.blif tcl/block/blif2v.tcl tcl/cells.tcl \
                   tcl/config.tcl signoff/obthr12.toml $(wildcard cdl/*.cdl)
	tclsh tcl/block/blif2v.tcl $< xor_dr build/block

# The comparator is placed, routed and streamed in one run, which reads
# the built LEF, the tt Liberty and the layouts.
$(ROUTED) &: block/cmp4_dr.v build/block/xor_dr.v $(ROUTE_SOURCES)
	tclsh tcl/block/route.tcl cmp4_dr build/block/cmp4_dr block/cmp4_dr.v build/block/xor_dr.v

# The XOR block alone, signed off by signoff/xor_dr.toml
$(ROUTED_XOR) &: block/xor_dr.v $(ROUTE_SOURCES)
	tclsh tcl/block/route.tcl xor_dr build/block/xor_dr block/xor_dr.v

# The robust and eager blocks of the two-input gates, from the table of
# tcl/blocks.tcl through ATN_OPT's BLIF form
.SECONDARY: $(DR_BLOCKS:%=build/block/dr/%.blif)

build/block/dr/%.blif: tcl/blocks.tcl tcl/cells.tcl
	tclsh tcl/blocks.tcl blif $* $@

build/block/dr/%.v build/block/dr/%.cdl: build/block/dr/%.blif tcl/block/blif2v.tcl \
        tcl/cells.tcl tcl/config.tcl signoff/obthr12.toml $(wildcard cdl/*.cdl)
	tclsh tcl/block/blif2v.tcl $< $* build/block/dr

# Netlists of the flow's own cases, written here in BLIF, each routed alone
# and signed off by signoff/blocks.toml.
build/block/cases/%.v build/block/cases/%.cdl: tests/cases/%.blif tcl/block/blif2v.tcl \
        tcl/cells.tcl tcl/config.tcl signoff/obthr12.toml $(wildcard cdl/*.cdl)
	tclsh tcl/block/blif2v.tcl $< $* build/block/cases

build/block/%/report.txt: build/block/cases/%.v $(ROUTE_SOURCES)
	tclsh tcl/block/route.tcl $* build/block/$* $<

# A user's netlist of library cells, placed, routed and streamed into
# build/block/TOP/: make block TOP=name NETLIST="file ..."
ifneq ($(filter block,$(MAKECMDGOALS)),)
ifeq ($(and $(TOP),$(NETLIST)),)
$(error usage: make block TOP=name NETLIST="file ...")
endif
endif

block: $(ROUTE_SOURCES)
	tclsh tcl/block/route.tcl $(TOP) build/block/$(TOP) $(NETLIST)

# Picture of the routed block, not in CI
pictures: build/pictures/cmp4_dr.png

build/pictures/%.png: build/block/%/6_final.gds tcl/views/picture.py
	@mkdir -p build/pictures
	klayout -zz -rd gds=$< -rd png=$@ -rd width=1200 \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r tcl/views/picture.py

# ------------------------------------------------------------------------------
# Datasheets
# ------------------------------------------------------------------------------

DATASHEET_TCL      := tcl/views/datasheet.tcl tcl/views/liberty.tcl tcl/cells.tcl tcl/bench/decks.tcl
DATASHEET_LIBS     := build/lib/$(LIBERTY_tt).lib build/lib/$(LIBERTY_ss).lib
DATASHEET_LOGIC    := $(filter-out tiehl tap fill%,$(CELLS))
BUILT_DATASHEETS   := $(CELLS:%=build/doc/cells/%.rst)
DATASHEET_PICTURES := $(CELLS:%=build/datasheets/%_layout.png) \
                      $(DATASHEET_LOGIC:%=build/datasheets/%_delay.svg)

# Every page in one run, so that a bad record or Liberty leaves none of them
$(BUILT_DATASHEETS) &: $(DATASHEET_LIBS) $(BUILT_LEF) doc/cells/dnd.csv $(DATASHEET_TCL)
	tclsh tcl/views/datasheet.tcl $(DATASHEET_LIBS) build/lef doc/cells/dnd.csv build/doc/cells $(CELLS)

.PHONY: datasheet-pages datasheet-views

datasheet-pages: $(BUILT_DATASHEETS)

datasheet-views: $(BUILT_DATASHEETS)
	@mkdir -p doc/cells
	cp $(BUILT_DATASHEETS) doc/cells/

# Pictures of the pages, not in CI and not committed
datasheets: $(DATASHEET_PICTURES)

build/datasheets/%_layout.png: build/gds/%.gds tcl/views/picture.py
	@mkdir -p build/datasheets
	klayout -zz -rd gds=$< -rd png=$@ -rd width=600 \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r tcl/views/picture.py

build/datasheets/%_delay.svg: $(DATASHEET_LIBS) tcl/views/plot.tcl tcl/views/liberty.tcl tcl/cells.tcl
	tclsh tcl/views/plot.tcl $(DATASHEET_LIBS) $@ $*

# ------------------------------------------------------------------------------
# Icarus runs of the comparator
# ------------------------------------------------------------------------------

# Tap and fillers have models too, but no logic.
ICARUS_CELLS    := $(filter-out tap fill%,$(CELLS))
ICARUS_MODELS   := $(ICARUS_CELLS:%=build/verilog/%.v)
ICARUS_NETLISTS := block/cmp4_dr.v build/block/xor_dr.v

# Both runs go ahead even after a failure of the first. The random run
# takes 200 seeds, of which about one in five catches the comparator
# without vy (43 of these 200, and 204 of 1000 seeds from 20261221).
check-icarus: $(ICARUS_MODELS) $(ICARUS_NETLISTS)
	@status=0; \
	tclsh tcl/block/icarus.tcl exhaustive build/icarus/exhaustive \
	    $(ICARUS_NETLISTS) $(ICARUS_MODELS) || status=1; \
	tclsh tcl/block/icarus.tcl random -seeds 200 build/icarus/random \
	    $(ICARUS_NETLISTS) $(ICARUS_MODELS) || status=1; \
	exit $$status

# Every robust and eager block through every code and order of arrival and
# departure, on the cells' models
DR_NETLISTS := $(DR_BLOCKS:%=build/block/dr/%.v)

check-blocks: $(DR_NETLISTS) $(ICARUS_MODELS)
	tclsh tcl/block/check_blocks.tcl build/check_blocks $(DR_NETLISTS) $(ICARUS_MODELS)

# Every signal of each network keeps a path of robust blocks to an output.
# An eager block alone has none, so of the blocks of block/dr only the
# robust ones run here; the cases that must fail run in pytest.
ROBUST_NETWORKS := tests/fixtures/xor_delay_run.blif block/xor_dr.v block/cmp4_dr.v \
                   $(addprefix block/dr/,$(addsuffix .v,$(filter %_robust,$(DR_BLOCKS))))

check-robust:
	tclsh tcl/block/robust.tcl -lib block/xor_dr.v $(ROBUST_NETWORKS)

# ------------------------------------------------------------------------------
# Expected codes of the XOR bench
# ------------------------------------------------------------------------------

# Icarus runs the vectors of benches/xor_dnd.sp on the XOR netlist and
# writes the bench's sources and the expected code of each phase.
PHASES = tclsh tcl/bench/phases.tcl -top xor_dr tests/cases/xor_dnd.vec $(XOR_PHASES) \
             block/xor_dr.v $(ICARUS_MODELS)

$(XOR_PHASES): tests/cases/xor_dnd.vec block/xor_dr.v $(ICARUS_MODELS) \
               tcl/bench/phases.tcl tcl/block/icarus.tcl
	$(PHASES)

# The same file written again whatever the age of its sources, for a
# fault that patches the writer in a copy of the project
phases:
	$(PHASES)

# ------------------------------------------------------------------------------
# Timing and power of the routed blocks in OpenSTA
# ------------------------------------------------------------------------------

# Power needs a VCD of the block's own testbench, which only the comparator
# has: the exhaustive Icarus run, 256 word pairs as NULL, DATA, NULL.
STA_BLOCKS  := cmp4_dr $(FLOW_CASES)
STA_VCD     := build/sta/cmp4_dr/exhaustive.vcd
STA_SOURCES := tcl/block/timing.tcl tcl/block/sta.tcl
STA_REPORTS := $(foreach block,$(STA_BLOCKS),$(foreach corner,$(CORNERS_CI),\
                   build/sta/$(block)/$(corner)/summary.txt))

sta: $(STA_REPORTS)

$(STA_VCD): $(ICARUS_MODELS) $(ICARUS_NETLISTS) tcl/block/icarus.tcl
	tclsh tcl/block/icarus.tcl exhaustive -vcd $@ build/sta/cmp4_dr/icarus \
	    $(ICARUS_NETLISTS) $(ICARUS_MODELS)

define sta_rule
build/sta/$(1)/$(2)/summary.txt: build/block/$(1)/report.txt build/lib/$(LIBERTY_$(2)).lib \
        $(STA_SOURCES) $(if $(filter cmp4_dr,$(1)),$(STA_VCD))
	tclsh tcl/block/timing.tcl $(if $(filter cmp4_dr,$(1)),-vcd $(STA_VCD) -scope icarus_bench/dut) \
	    $(1) build/block/$(1) build/lib/$(LIBERTY_$(2)).lib build/sta/$(1)/$(2)
endef
$(foreach block,$(STA_BLOCKS),$(foreach corner,$(CORNERS_CI),\
    $(eval $(call sta_rule,$(block),$(corner)))))

# ------------------------------------------------------------------------------
# Net loads of the routed comparator against the load axis
# ------------------------------------------------------------------------------

check-loads: build/block/cmp4_dr/6_final.spef $(BUILT_LIB)
	@status=0; \
	for liberty in $(BUILT_LIB); do \
	    tclsh tcl/block/loads.tcl build/block/cmp4_dr/6_final.spef $$liberty || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

# Built views are copied into the committed folders only on request, so that
# sign-off compares the committed files with fresh ones.
views: all datasheet-views
	@mkdir -p lef lib verilog genlib benches block
	cp $(BUILT_LEF) lef/
	cp $(BUILT_LIB) lib/
	cp $(BUILT_VERILOG) verilog/
	cp $(BUILT_GENLIB) genlib/
	cp $(BUILT_BENCHES) benches/
	cp $(BUILT_BLOCKS) block/
	@mkdir -p block/dr
	cp $(BUILT_DR) block/dr/

# ------------------------------------------------------------------------------
# Device sizes at five corners
# ------------------------------------------------------------------------------

sizes:
	tclsh tcl/char/sizes.tcl build/sizes cdl/*.cdl

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

# Every stage runs even after a failure, so the log always holds the pending
# list and the test results; the target fails if any stage failed.
check:
	@status=0; \
	for stage in all signoff check-icarus check-blocks check-robust check-loads check-genlib sta pending test; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || { status=1; echo "==== stage $$stage FAILED"; }; \
	    echo "==== stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "==== signoff/pending ===="
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# The system interpreter is used, not a user's, so that the tests run the same
# with an empty HOME.
venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

test: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider --durations=10 tests

clean:
	rm -rf build
