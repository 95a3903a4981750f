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

NETLISTS := $(STAGES:%=xschem/%.spice)
LAYOUTS  := $(STAGES:%=build/gds/%.gds)
DIDAS    := $(wildcard didas/*.tcl)

.PHONY: all budget schematics layouts cace headroom review test clean

all: budget schematics layouts

# ---------------------------------------------------------------- budget
budget: build/didas/budget.txt

build/didas/budget.txt: $(SHEET) $(DIDAS) bin/didas
	mkdir -p build/didas
	tclsh bin/didas budget $(SHEET) -o $@ > /dev/null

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
