# =============================================================================
# Makefile  Builds and tests the dual reference buffer
# =============================================================================

PDK_ROOT ?= $(error PDK_ROOT is not set)
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SIZING   := didas/sizing/dual_refbuf.tcl
SHEET    := cace/dual_refbuf.yaml
STAGES   := refbuf_stage_vref refbuf_stage_vcm
VENV     := build/cace-venv
CACE     := 2.13.0
JOBS     ?= $(shell nproc)

NETLISTS := $(STAGES:%=xschem/%.spice)
LAYOUTS  := $(STAGES:%=build/gds/%.gds)
DIDAS    := $(wildcard didas/*.tcl)

.PHONY: all budget tables pelgrom plots schematics layouts cace headroom review test clean

all: budget tables pelgrom schematics layouts

# ---------------------------------------------------------------- budget
budget: build/didas/budget.txt

build/didas/budget.txt: $(SHEET) $(DIDAS) bin/didas
	mkdir -p build/didas
	tclsh bin/didas budget $(SHEET) -o $@ > /dev/null

# ---------------------------------------------------------------- device data
tables: build/didas/tables/done

build/didas/tables/done: didas/tables.tcl didas/pool.tcl bin/didas
	rm -f $@
	tclsh bin/didas tables -j $(JOBS) -o build/didas/tables
	touch $@

pelgrom: build/didas/pelgrom/done

build/didas/pelgrom/done: didas/pelgrom.tcl didas/pool.tcl bin/didas
	rm -f $@
	tclsh bin/didas pelgrom -j $(JOBS) -o build/didas/pelgrom
	touch $@

plots: tables pelgrom cace
	mkdir -p doc/figures
	$(VENV)/bin/python didas/plot_tables.py build/didas/tables doc/figures/gm_id.png
	$(VENV)/bin/python didas/plot_pelgrom.py build/didas/pelgrom/sigmas.txt doc/figures/pelgrom.png

# ---------------------------------------------------------------- schematics
schematics: $(NETLISTS)

$(NETLISTS) &: $(SIZING) $(DIDAS) bin/didas-schematic
	tclsh bin/didas-schematic $(SIZING) xschem

# ---------------------------------------------------------------- layouts
layouts: $(LAYOUTS)

build/gds/%.gds: $(SIZING) $(DIDAS) layout/refbuf_stage.tcl
	mkdir -p build/gds build/magic/$*
	rm -f $@
	cd build/magic/$* && REFBUF_STAGE=$* REFBUF_SIZING=$(CURDIR)/$(SIZING) REFBUF_GDS=$(CURDIR)/$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/refbuf_stage.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -n 40 magic.log; exit 1; }
	test -s $@

# ---------------------------------------------------------------- headroom
headroom: layouts
	tclsh bin/didas-headroom $(SIZING) build/headroom doc/headroom.rst

# ---------------------------------------------------------------- review cases
review: schematics
	tclsh benches/review/run.tcl

# ---------------------------------------------------------------- CACE
cace: $(VENV)/bin/cace

$(VENV)/bin/cace:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet cace==$(CACE)

# ---------------------------------------------------------------- tests
test: all cace
	tclsh tests/all.tcl

clean:
	rm -rf build
