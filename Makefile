# erdel-sense: build and check
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias_dist csa_core stage2 gain_net cmp_strongarm ls_up ls_dn
# the high-side variant's own leaves (schematics; not drawn yet)
LEAVES += csa_core_hs stage2_hs gain_net_hs
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
COSIM := build/cosim/trim_engine_cosim.so
RTL := rtl/trim_engine.sv rtl/trim_engine_cosim.sv
# drawn leaves (layout/NAME.tcl)
DRAWN := csa_core gain_net stage2 bias_dist cmp_strongarm ls_up ls_dn
LAYOUT := build/layout/csa_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCH ?= top
RUN ?= build/signoff/erdel_sense
RUN_NAME ?=
CORNER ?= tt

.PHONY: all netlists cosim layout check sim crossings plots curves records schematic offset-split montecarlo gnuplot clean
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

# csa_core holds two trim legs (trim_leg.sch, typed out by trim_leg.tcl), csa_core_hs
# two of trim_leg_hs.sch (the same script)
build/netlist/csa_core.spice: design/xschem/trim_leg.sch design/xschem/trim_leg.sym
build/netlist/csa_core_hs.spice: design/xschem/trim_leg_hs.sch design/xschem/trim_leg_hs.sym

# drawn leaves: layout/NAME.tcl writes NAME.gds in Magic, no display, each in its own folder
layout: $(DRAWN:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null
	@test -s build/layout/$*/$*.gds || { echo "layout: $*.gds was not written"; exit 1; }
	mv build/layout/$*/$*.gds $@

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

# the committed pictures of the core and the drawn leaves (outside CI; rsvg-convert
# from librsvg2-bin)
plots: all
	HOME=$(CURDIR)/build/home xschem -q -x --rcfile $(XSCHEMRC) --preinit 'set dark_colorscheme 0' \
	  --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/xschem' \
	  --svg --plotfile $(CURDIR)/build/csa_core_schematic.svg design/xschem/csa_core.sch
	rsvg-convert -b white -z 1.2 build/csa_core_schematic.svg -o doc/csa_core_schematic.png
	klayout -b -r layout/plot.rb -rd gds=$(LAYOUT) -rd out=build/csa_core_layout.png -rd width=1400
	convert build/csa_core_layout.png -colors 64 doc/csa_core_layout.png
	for c in gain_net stage2 bias_dist cmp_strongarm ls_up ls_dn; do \
	  klayout -b -r layout/plot.rb -rd gds=build/layout/$$c.gds -rd out=build/$${c}_layout.png -rd width=700 && \
	  convert build/$${c}_layout.png -colors 64 doc/$${c}_layout.png || exit 1; done

# the datasheet's curves (gnuplot) and the model's records, from a whole run's folder
gnuplot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox >/dev/null; }
curves: gnuplot
	tclsh scripts/curves.tcl $(RUN) doc
records:
	tclsh scripts/records.tcl $(RUN) doc/model_records.md "$(RUN_NAME)"

# the offset budget by contributor, from the mismatch set on the schematic
offset-split: all
	tclsh scripts/offset_split.tcl doc/offset_budget.md

# the rows on the drawn schematics (csa_core's schematic instead of its extraction)
schematic: all
	signoff run crossings/schematic.toml --only spec

# the mismatch record, outside CI: the trim bench over 100 further seeds at tt and 30
# at each of the ss and ff process corners (crossings/montecarlo.toml), then
# doc/montecarlo.md and its histogram; the seeds are not the sign-off's (1..30).
# signoff sim exits non-zero when a part misses a row: the record counts it, so each
# set's exit status goes into its log and the next set runs
MC := build/montecarlo
MC_JOBS ?= $(shell nproc)
montecarlo: all gnuplot
	@rm -rf $(MC) && mkdir -p $(MC)
	date +%s > $(MC)/start
	signoff sim crossings/montecarlo.toml trim --corner tt --samples 100 --seed 101 -j $(MC_JOBS) --out $(MC)/tt > $(MC)/tt.log; echo "exit $$?" >> $(MC)/tt.log
	signoff sim crossings/montecarlo.toml trim --corner mc_ss --samples 30 --seed 102 -j $(MC_JOBS) --out $(MC)/mc_ss > $(MC)/mc_ss.log; echo "exit $$?" >> $(MC)/mc_ss.log
	signoff sim crossings/montecarlo.toml trim --corner mc_ff --samples 30 --seed 103 -j $(MC_JOBS) --out $(MC)/mc_ff > $(MC)/mc_ff.log; echo "exit $$?" >> $(MC)/mc_ff.log
	date +%s > $(MC)/end
	tclsh scripts/montecarlo.tcl $(MC) doc/montecarlo.md doc/montecarlo_hist.png

clean:
	rm -rf build
