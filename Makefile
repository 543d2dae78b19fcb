# temporing-entropy: build and test.
#   make run    the main job: the whole circuit (top bench) at typical, with its figures
#   make test   builds everything from source, runs the measurement tests and signoff on
#               each configuration in signoff/, and fails on any failure
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists run test measure-test signoff clean crossings layout layout-png plots cputime

all: netlists

netlists: $(NETLISTS)

# Leaf netlists come from the xschem schematics; the symbol gives the port order.
# xschem needs $HOME/.xschem; with an empty HOME some runs exit 1 with no netlist.
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

clean:
	rm -rf build

# The ring's layout (Magic, the kit's device generators): build/layout/c_stage.gds, str_ctrl.gds
# (RANGE latch, SLOW buffer, preset decode) and str_ring.gds; wire lengths in wires.txt.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/lvs/str_ring.sp
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/str_ring.tcl </dev/null
	@test -s build/layout/str_ring.gds || { echo "magic wrote no build/layout/str_ring.gds" >&2; exit 1; }

# The schematic that LVS matches against the drawn ring: spice/str_ring.sp without its estimated
# wire loads (the CW... capacitors, which the drawn wires replace; the schematic simulations of
# signoff/entropy.toml keep them).
build/lvs/str_ring.sp: spice/str_ring.sp
	@mkdir -p build/lvs
	grep -v '^CW' $< > $@

# A picture of the drawn ring for doc/ (KLayout, from the GDS).
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/str_ring.gds -rd png=doc/layout.png

# The datasheet's plots (gnuplot, Debian's gnuplot-nox) from a whole run of signoff/entropy.toml:
# period and spread over the corners (its spec/values.csv) and the phases after release (its ring
# bench at tt). RUN names the run's folder; the PNGs go to doc/.
RUN ?= build/signoff/entropy
plots:
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed (Debian: gnuplot-nox)" >&2; exit 1; }
	@mkdir -p build/plots
	tclsh plots/corners.tcl $(RUN)/spec/values.csv > build/plots/corners.txt
	gnuplot -e "table='build/plots/corners.txt'; out='doc/corners.png'" plots/corners.gp
	gnuplot -e "fast='$(RUN)/spec/ring/tt/ring_fast.dat'; slow='$(RUN)/spec/ring/tt/ring_slow.dat'; out='doc/phases.png'" plots/phases.gp

# The main job: the whole circuit at typical (top bench), with its figures. It simulates the drawn
# ring, so the layout is built first (signoff/entropy.toml names build/lvs/str_ring.sp and the GDS).
run: netlists layout
	@echo "== make run: the whole circuit (top bench) at tt on the drawn ring; the simulation takes up to about 40 minutes (37 from a fresh clone on the machine of the README's run K)"
	signoff sim signoff/entropy.toml top --corner tt

# Once, outside CI: the stage, sampler and ring benches at the crossings of the specification's
# ranges (crossings/crossings.toml); figures recorded in doc/crossings.md, failures too.
CROSSINGS := ff_lowv_hot ss_highv_cold ss_cold_rclow ff_cold_rchigh
crossings: netlists
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do for b in stage sampler ring; do \
	  echo "== $$b at $$c"; \
	  signoff sim crossings/crossings.toml $$b --corner $$c --out build/crossings/$$b.$$c \
	    2>&1 | tee build/crossings/$$b.$$c.log | grep -v '^$$'; \
	done; done

# The CI record of CPU time (measure/cputime.tcl): CPU seconds a run of each bench, from a whole
# run's folder, read from the ngspice CPU record that the ring, lock, top, top_slow and ripple decks
# print at their end. make cputime RUN=build/signoff/str_ring BENCHES=ring for the drawn ring's run.
BENCHES ?= ring lock top top_slow ripple
cputime:
	tclsh measure/cputime.tcl $(RUN) $(BENCHES)

# Measurement scripts against signals with known answers.
measure-test:
	tclsh measure/tests/all.tcl

# Every configuration in signoff/, whole, side by side (each writes only build/signoff/NAME and its
# log; the shorter one runs while the longer one's fault runs leave cores idle). Only SIGNOFF PASS
# is signed off; SIGNOFF OPEN means that all that failed is on signoff/pending. Any other verdict,
# or a run that exits non-zero, fails here, after every run has ended and printed its log.
signoff: netlists
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@echo "== signoff/pending (open items)"; cat signoff/pending
	@pids=""; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c started $$(date -u +%H:%M:%S)"; \
	  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $$c > build/signoff-$$(basename $$c .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	fail=0; set -- $$pids; \
	for c in $(CONFIGS); do \
	  wait $$1; rc=$$?; shift; \
	  echo "== signoff run $$c (ended with exit $$rc)"; \
	  cat build/signoff-$$(basename $$c .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$c: $$last" >&2; fail=1;; esac; \
	  test $$rc -eq 0 || fail=1; \
	done; \
	exit $$fail

# The measurement tests (one core, some 4 minutes) run beside the signoff runs, not before them.
test: netlists layout
	$(MAKE) --no-print-directory -j2 --output-sync=line measure-test signoff
