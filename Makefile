# erdel-sense: build and check.
#   make                  leaf netlists (xschem) and the trim engine for d_cosim
#   make check            tcltest files, then signoff run on every configuration
#   make sim BENCH=top CORNER=tt   one bench at one corner, while designing
#   make crossings        the crossing corners (doc/crossings.md), outside CI
#   make plots            doc/csa_core_schematic.png and doc/csa_core_layout.png
#   make curves records   the datasheet's curves and the model's records, from the
#                         last `make check` (RUN=build/signoff/erdel_sense)
#   make schematic        every row on the schematic of every leaf (datasheet table)
#   make offset-split     the offset budget by contributor (doc/offset_budget.md)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias_dist csa_core stage2 gain_net cmp_strongarm ls_up ls_dn
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
COSIM := build/cosim/trim_engine_cosim.so
RTL := rtl/trim_engine.sv rtl/trim_engine_cosim.sv
LAYOUT := build/layout/csa_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCH ?= top
RUN ?= build/signoff/erdel_sense
RUN_NAME ?=
CORNER ?= tt

.PHONY: all netlists cosim layout check sim crossings plots curves records schematic offset-split clean
all: netlists cosim layout

netlists: $(NETLISTS)

# xschem wants a writable $HOME/.xschem; one run at a time (R: tools.md).
# signoff reads one .subckt of kit devices per cell, so a leaf drawn with a
# subcircuit (csa_core's trim legs) is flattened after netlisting.
build/netlist/%.spice: design/xschem/%.sch design/xschem/%.sym scripts/flatten.tcl
	@mkdir -p build/netlist/hier build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --preinit 'set top_is_subckt 1; set undo_type memory' \
	  --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/xschem' \
	  -o $(CURDIR)/build/netlist/hier -N $*.spice $<
	@grep -q '^\.subckt $* ' build/netlist/hier/$*.spice || { echo "netlist of $* has no .subckt $*"; exit 1; }
	@! grep -q 'IS MISSING' build/netlist/hier/$*.spice || { echo "netlist of $* misses a symbol"; exit 1; }
	tclsh scripts/flatten.tcl build/netlist/hier/$*.spice $@ $*
.NOTPARALLEL:

# csa_core holds two trim legs (trim_leg.sch, typed out by trim_leg.tcl)
build/netlist/csa_core.spice: design/xschem/trim_leg.sch design/xschem/trim_leg.sym

# the drawn core: layout/csa_core.tcl writes the GDS in Magic, no display
layout: $(LAYOUT)
$(LAYOUT): layout/csa_core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csa_core.tcl </dev/null
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

cosim: $(COSIM)
# vlnggen (ngspice's Verilator front end) builds the d_cosim library; it names the
# library after a .v argument, so with .sv sources it writes ".so": renamed here.
# No -march: vlnggen compiles with -Os -fpic.
$(COSIM): $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -j 2 -Wall --top-module trim_engine_cosim \
	  ../../rtl/trim_engine_cosim.sv ../../rtl/trim_engine.sv
	mv build/cosim/.so $@

# random-start engines for the power-up bench (benches/pwrup.tcl): the same RTL under
# tests/cases/trim_engine_cosim_rand.sv, which starts every flop from $random(SEED).
# ngspice's Verilator shim does not pass d_cosim's sim_args on, so the seed is a build
# parameter: one library a seed, each built in its own folder.
PWRUP_SEEDS := 6 3 1
COSIM_RAND := $(PWRUP_SEEDS:%=build/cosim_rand/trim_engine_cosim_rand%.so)
cosim: $(COSIM_RAND)
build/cosim_rand/trim_engine_cosim_rand%.so: $(RTL) tests/cases/trim_engine_cosim_rand.sv
	@rm -rf build/cosim_rand/seed$* && mkdir -p build/cosim_rand/seed$*
	cd build/cosim_rand/seed$* && ngspice vlnggen -- -j 2 -Wall -GSEED=$* \
	  --top-module trim_engine_cosim_rand ../../../tests/cases/trim_engine_cosim_rand.sv \
	  ../../../rtl/trim_engine_cosim.sv ../../../rtl/trim_engine.sv
	mv build/cosim_rand/seed$*/.so $@

check: all
	tclsh scripts/check.tcl

sim: all
	signoff sim signoff/erdel_sense.toml $(BENCH) --corner $(CORNER)

# corners outside the locked set, outside CI: writes doc/crossings.md
crossings: all
	tclsh scripts/crossings.tcl doc/crossings.md

# the committed pictures of the core (outside CI; rsvg-convert from librsvg2-bin)
plots: all
	HOME=$(CURDIR)/build/home xschem -q -x --rcfile $(XSCHEMRC) --preinit 'set dark_colorscheme 0' \
	  --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/xschem' \
	  --svg --plotfile $(CURDIR)/build/csa_core_schematic.svg design/xschem/csa_core.sch
	rsvg-convert -b white -z 1.2 build/csa_core_schematic.svg -o doc/csa_core_schematic.png
	klayout -b -r layout/plot.rb -rd gds=$(LAYOUT) -rd out=build/csa_core_layout.png -rd width=1400
	convert build/csa_core_layout.png -colors 64 doc/csa_core_layout.png

# the datasheet's curves and the model's records, from a whole run's folder
curves:
	tclsh scripts/curves.tcl $(RUN) doc
records:
	tclsh scripts/records.tcl $(RUN) doc/model_records.md "$(RUN_NAME)"

# the offset budget by contributor, from the mismatch set on the schematic
offset-split: all
	tclsh scripts/offset_split.tcl doc/offset_budget.md

# the rows on the drawn schematics (csa_core's schematic instead of its extraction)
schematic: all
	signoff run crossings/schematic.toml --only spec

clean:
	rm -rf build
