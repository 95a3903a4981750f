# =============================================================================
# Makefile  Builds and tests the dual reference buffer
# =============================================================================

PDK_ROOT ?= $(error PDK_ROOT is not set)
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SIZING   := build/didas/sizing/dual_refbuf.tcl
XSCHEM   := build/xschem
SHEET    := cace/dual_refbuf.yaml
STAGES   := refbuf_stage_vref refbuf_stage_vcm
VENV     := build/cace-venv
CACE     := 2.13.0
JOBS     ?= $(shell nproc)

CELLS    := refbuf_divider refbuf_bias
CORE     := dual_refbuf_core
TOP      := dual_refbuf
VIEWS    := $(foreach cell,$(STAGES) $(CELLS) $(CORE) $(TOP),$(foreach type,spice sch sym,$(cell).$(type)))
NETLISTS := $(VIEWS:%=$(XSCHEM)/%)
LAYOUTS  := $(STAGES:%=build/gds/%.gds)
DIDAS    := $(wildcard didas/*.tcl)

.PHONY: all budget tables pelgrom plots sizing closure prove schematics views layouts doctables datasheet-results cases crossings cace headroom review test test-slow clean

all: budget tables pelgrom sizing schematics layouts doctables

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

# ---------------------------------------------------------------- sizing
# The sizing comes from the datasheet at the knobs that the closure
# recorded; `make closure` runs the closure itself, which simulates the
# schematic at every corner (its record gives the runs and the time).  Generated views are written into build/ and
# compared with their committed copies by sign-off; `make views` copies
# them over the committed ones after a deliberate change.
RECORD   := didas/sizing/closure.tcl

sizing: build/didas/size.txt

build/didas/size.txt: $(SHEET) $(RECORD) $(DIDAS) bin/didas build/didas/tables/done build/didas/pelgrom/done
	tclsh bin/didas size $(SHEET) -knobs $(RECORD) -o $(SIZING) -report $@ \
	    -predictions build/didas/predictions.tcl > /dev/null

$(SIZING): build/didas/size.txt

closure: tables pelgrom
	tclsh bin/didas size $(SHEET) -closure build/didas/closure -j $(JOBS) -record $(RECORD) \
	    -o $(SIZING) -report build/didas/size.txt -predictions build/didas/predictions.tcl > /dev/null

# The proof, with its 300-sample Monte Carlo at tt; about 9 minutes on 2
# cores, so CI does not run it.  A miss that its list does not hold fails.
prove: sizing schematics
	tclsh bin/didas prove $(SIZING) build/didas/predictions.tcl -n $(XSCHEM) -mc tt -j $(JOBS) \
	    -misses didas/sizing/prove_misses.txt -o build/didas/prove.txt

# ---------------------------------------------------------------- schematics
schematics: $(NETLISTS)

$(NETLISTS) &: $(SIZING) $(DIDAS) bin/didas
	tclsh bin/didas schematic $(SIZING) $(XSCHEM)

views: sizing schematics doctables
	cp $(SIZING) didas/sizing/dual_refbuf.tcl
	cp $(NETLISTS) xschem/
	mkdir -p doc/tables
	cp build/doc/tables/*.rst doc/tables/

# ---------------------------------------------------------------- datasheet tables
# The sizing tables of the datasheet are written from the sizing file and
# the report of didas size, and its results tables from
# doc/results/dual_refbuf.csv, a snapshot of a sign-off run, because CI
# runs sign-off after the build.  After a whole sign-off run,
# `make datasheet-results SIGNOFF_COMMAND="signoff run
# signoff/dual_refbuf.toml -j 4 -v"`, with the command as it was run,
# renews the snapshot, and `make views` the committed tables.
RESULTS  := doc/results/dual_refbuf.csv

doctables: build/doc/tables/done

build/doc/tables/done: $(SIZING) build/didas/size.txt $(RESULTS) $(DIDAS) bin/didas-datasheet signoff/dual_refbuf.limits.toml
	rm -f $@
	tclsh bin/didas-datasheet tables $(SIZING) build/didas/size.txt $(RESULTS) build/doc/tables
	touch $@

datasheet-results:
	tclsh bin/didas-datasheet results build/signoff/dual_refbuf $(RESULTS) "$(SIGNOFF_COMMAND)"

# ---------------------------------------------------------------- layouts
COMMON   := layout/refbuf_common.tcl
CHILDREN := $(LAYOUTS) $(CELLS:%=build/gds/%.gds)

layouts: $(CHILDREN) build/gds/$(CORE).gds build/gds/$(TOP).gds

# One generator in its own folder: $(1) cell, $(2) generator, $(3) settings
define magic_run
	mkdir -p build/gds build/magic/$(1)
	rm -f $@
	cd build/magic/$(1) && $(3) REFBUF_SIZING=$(CURDIR)/$(SIZING) REFBUF_GDS=$(CURDIR)/$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$(2) \
	    < /dev/null > magic.log 2>&1 || { tail -n 40 magic.log; exit 1; }
	test -s $@
endef

build/gds/%.gds: $(SIZING) $(DIDAS) layout/refbuf_stage.tcl $(COMMON)
	$(call magic_run,$*,layout/refbuf_stage.tcl,REFBUF_STAGE=$*)

$(CELLS:%=build/gds/%.gds): build/gds/%.gds: $(SIZING) $(DIDAS) layout/%.tcl $(COMMON)
	$(call magic_run,$*,layout/$*.tcl,)

build/gds/$(CORE).gds: $(SIZING) $(DIDAS) layout/$(CORE).tcl $(COMMON) $(CHILDREN)
	$(call magic_run,$(CORE),layout/$(CORE).tcl,REFBUF_LIBRARY=$(CURDIR)/build/gds)

build/gds/$(TOP).gds: $(SIZING) $(DIDAS) layout/$(TOP).tcl $(COMMON) build/gds/$(CORE).gds
	$(call magic_run,$(TOP),layout/$(TOP).tcl,REFBUF_LIBRARY=$(CURDIR)/build/gds)

# ---------------------------------------------------------------- layout cases
# The Didas sizing case with fingers up to 47 um wide, drawn with its
# netlist for its own sign-off configuration (DRC, LVS and extraction).
CASE     := tests/cases/sizing_didas.tcl
CASE_GDS := build/cases/gds/refbuf_stage_vcm.gds

cases: $(CASE_GDS)

$(CASE_GDS): $(CASE) $(DIDAS) bin/didas layout/refbuf_stage.tcl $(COMMON)
	tclsh bin/didas schematic $(CASE) build/cases/xschem
	mkdir -p build/cases/gds build/cases/magic
	rm -f $@
	cd build/cases/magic && REFBUF_STAGE=refbuf_stage_vcm REFBUF_SIZING=$(CURDIR)/$(CASE) REFBUF_GDS=$(CURDIR)/$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/refbuf_stage.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -n 40 magic.log; exit 1; }
	test -s $@

# ---------------------------------------------------------------- crossings
# The ten crossings of the ranges in signoff/crossings.toml, every bench
# without mismatch and the dc bench with its 40 samples; not run in CI.
# The decap bench is left out, since its rows are judged at tt alone.
CROSSINGS := ff_rchigh_cold_3v6,ff_rchigh_hot_3v6,ff_rchigh_cold_3v0,ff_rchigh_hot_3v0,ss_rclow_cold_3v0,ss_rclow_hot_3v0,ss_rclow_cold_3v6,ss_rclow_hot_3v6,ff_hot_3v0,ss_cold_3v6

crossings: layouts
	signoff sim signoff/crossings.toml dc ota psrr noise settle startup --corner $(CROSSINGS) --samples 0 \
	    -j $(JOBS) --out build/crossings/plain
	signoff sim signoff/crossings.toml dc --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/samples

# ---------------------------------------------------------------- headroom
# The nine corners of the limits file and the ten crossings, on the
# extracted stages; not run in CI.
headroom: layouts
	tclsh bin/didas-headroom $(SIZING) build/headroom doc/headroom.rst signoff/crossings.toml $(CROSSINGS)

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

# The closure at 9 and 10 bits on the top cell (90 and 108 ngspice runs in
# the working checkout); not run in CI.
test-slow: tables pelgrom
	tclsh tests/all.tcl -directory tests/slow

clean:
	rm -rf build
