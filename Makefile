# ==============================================================================
# Makefile   views, sign-off and tests of the obthr12 library
# ==============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

# ------------------------------------------------------------------------------
# Cells of the library, read from the sign-off configuration
# ------------------------------------------------------------------------------

# A cell joins the library in one place, the cells list of obthr12.toml.
CELLS   := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/obthr12.toml | tr -d '",')
ifeq ($(strip $(CELLS)),)
$(error no cells list in signoff/obthr12.toml)
endif
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BUILT_LEF := $(CELLS:%=build/lef/%.lef)
BUILT_GDS := $(CELLS:%=build/gds/%.gds)
MAGIC_TCL := tcl/magic/common.tcl

.PHONY: all lef gds views sizes check signoff pending test venv clean

all: lef gds

lef: $(BUILT_LEF)

gds: $(BUILT_GDS)

# ------------------------------------------------------------------------------
# Magic views, one process a cell so that make -j runs them side by side
# ------------------------------------------------------------------------------

build/lef/%.lef: mag/%.mag tcl/magic/lef.tcl $(MAGIC_TCL)
	@mkdir -p build/log
	$(MAGIC) tcl/magic/lef.tcl mag build/lef $* > build/log/lef_$*.log 2>&1 \
	    || { tail -20 build/log/lef_$*.log; exit 1; }

build/gds/%.gds: mag/%.mag tcl/magic/gds.tcl $(MAGIC_TCL)
	@mkdir -p build/log
	$(MAGIC) tcl/magic/gds.tcl mag build/gds $* > build/log/gds_$*.log 2>&1 \
	    || { tail -20 build/log/gds_$*.log; exit 1; }

# Built views are copied into the committed folders only on request, so that
# sign-off compares the committed files with fresh ones.
views: lef
	cp $(BUILT_LEF) lef/

# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Makefile   views, sign-off and tests of the obthr12 library
# ==============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

# ------------------------------------------------------------------------------
# Cells of the library, read from the sign-off configuration
# ------------------------------------------------------------------------------

# A cell joins the library in one place, the cells list of obthr12.toml.
CELLS   := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/obthr12.toml | tr -d '",')
ifeq ($(strip $(CELLS)),)
$(error no cells list in signoff/obthr12.toml)
endif
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BUILT_LEF := $(CELLS:%=build/lef/%.lef)
BUILT_GDS := $(CELLS:%=build/gds/%.gds)
MAGIC_TCL := tcl/magic/common.tcl

.PHONY: all lef gds views sizes check signoff pending test venv clean

all: lef gds

lef: $(BUILT_LEF)

gds: $(BUILT_GDS)

# ------------------------------------------------------------------------------
# Magic views, one process a cell so that make -j runs them side by side
# ------------------------------------------------------------------------------

build/lef/%.lef: mag/%.mag tcl/magic/lef.tcl $(MAGIC_TCL)
	@mkdir -p build/log
	$(MAGIC) tcl/magic/lef.tcl mag build/lef $* > build/log/lef_$*.log 2>&1 \
	    || { tail -20 build/log/lef_$*.log; exit 1; }

build/gds/%.gds: mag/%.mag tcl/magic/gds.tcl $(MAGIC_TCL)
	@mkdir -p build/log
	$(MAGIC) tcl/magic/gds.tcl mag build/gds $* > build/log/gds_$*.log 2>&1 \
	    || { tail -20 build/log/gds_$*.log; exit 1; }

# Built views are copied into the committed folders only on request, so that
# sign-off compares the committed files with fresh ones.
views: lef
	cp $(BUILT_LEF) lef/

# ------------------------------------------------------------------------------
<<<<<<< HEAD
# Benches generated from the cell table
# ------------------------------------------------------------------------------

BUILT_BENCHES := build/benches/hold.sp build/benches/flip.sp

.PHONY: benches bench-views

all: benches

benches: $(BUILT_BENCHES)

build/benches/%.sp: tcl/bench/decks.tcl tcl/cells.tcl signoff/obthr12.toml $(wildcard cdl/*.cdl)
	tclsh tcl/bench/decks.tcl $* $@ $(CELLS)

views: bench-views

bench-views: benches
	@mkdir -p benches
	cp $(BUILT_BENCHES) benches/
=======
# Verilog models from the cell table and the tt Liberty
# ------------------------------------------------------------------------------

# Not in all yet, because nothing writes the tt Liberty so far.
TT_LIBERTY    := build/lib/obthr12__tt_025C_1v80.lib
BUILT_VERILOG := $(CELLS:%=build/verilog/%.v)
VERILOG_TCL   := tcl/views/verilog.tcl tcl/views/liberty.tcl tcl/cells.tcl

.PHONY: verilog verilog-views

verilog: $(BUILT_VERILOG)

build/verilog/%.v: $(TT_LIBERTY) $(VERILOG_TCL)
	tclsh tcl/views/verilog.tcl $(TT_LIBERTY) build/verilog $*

views: verilog-views

verilog-views: verilog
	@mkdir -p verilog
	cp $(BUILT_VERILOG) verilog/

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
	for stage in all signoff pending test; do \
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
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
