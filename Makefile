CELLS    := dac_unit dac_bias dac_latch dac_driver dac_load
NETLISTS := $(CELLS:%=build/netlist/%.spice)
STIMULI  := $(patsubst %,build/stim/%.inc,func settle power hdrm)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/dac.toml
XSCHEM    = XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

BENCHES  := func lin settle wake pdcur power hdrm noise

.PHONY: all netlist test clean

# the whole macro at the typical corner, one run per bench, no mismatch
all: netlist
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# what CI runs: unit tests, the open items, the whole sign-off, whose own last
# line is the verdict, and the time each bench took
test: netlist
	python3 -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)
	@echo "ngspice time per bench and corner:"
	@python3 benches/runtimes.py build/signoff/dac/spec

netlist: $(NETLISTS) $(STIMULI)

build/stim/%.inc: benches/stimulus.py
	@mkdir -p build/stim
	python3 benches/stimulus.py $* $@

# the leaf is netlisted alone first, which must be clean; the wrapper around its
# symbol then gives the .subckt line with port order and parameters, and exits 10
# only for the wrapper's own open pins
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/xschem xschem/$*.sch > build/xschem/$*.log 2>&1
	printf 'v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/wrap_$*.sch
	$(XSCHEM) -o build/xschem build/xschem/wrap_$*.sch >> build/xschem/$*.log 2>&1; rc=$$?; [ $$rc -eq 0 ] || [ $$rc -eq 10 ]
	awk '/^\.subckt $* /{on=1} on{print} on && /^\.ends/{exit}' build/xschem/wrap_$*.spice > $@.tmp
	grep -q '^\.ends' $@.tmp || { echo "no subcircuit $* in the xschem netlist"; exit 1; }
	mv $@.tmp $@

clean:
	rm -rf build
