CELLS    := dac_unit dac_bias dac_latch dac_driver dac_load
NETLISTS := $(CELLS:%=build/netlist/%.spice)
STIMULI  := $(patsubst %,build/stim/%.inc,func settle power hdrm lin agree sfdr)
EXTRACTED := build/netlist/dac_array_extracted.spice
LVNODES  := build/stim/lvsave.inc build/stim/lvnodes.inc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/dac.toml
XSCHEM    = XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

ARRAY    := signoff/dac_array.toml
BENCHES  := func lin settle wake pdcur power hdrm noise mismatch agree sfdr iref

.PHONY: all netlist test clean

# the whole macro at the typical corner with the extracted array, every bench at
# once across the cores, no mismatch
all: netlist extracted
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $$(nproc)

# what CI runs: unit tests, the open items, the drawn array's sign-off, then the
# macro's, whose own last line is the verdict, and the time each bench took
test: netlist extracted
	python3 -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(ARRAY)
	signoff run $(CONFIG)
	@echo "ngspice time per bench and corner:"
	@python3 benches/runtimes.py build/signoff/dac_array build/signoff/dac

netlist: $(NETLISTS) $(STIMULI) $(if $(wildcard $(EXTRACTED)),$(LVNODES))

build/stim/%.inc: benches/stimulus.py
	@mkdir -p build/stim
	python3 benches/stimulus.py $* $@

# hdrm's save lines and node pairs of every lv device, from the netlists that it
# simulates with the array extracted; made again by make extracted, and by make
# netlist once the extracted array exists
$(LVNODES) &: benches/lvnodes.py benches/frame.inc $(wildcard spice/*.spice) $(NETLISTS) $(EXTRACTED)
	python3 benches/lvnodes.py benches/frame.inc xdut $(LVNODES) --cell $(EXTRACTED)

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

# crossed corners, run by hand outside CI, one signoff sim per bench so that a
# bench that has finished is kept when a later one is stopped; each bench folder
# records the tree's state before and after its runs, because the benches can
# change while they run
CROSSED         := corners/crossed.toml
CROSSED_BENCHES := pdcur lin settle func wake hdrm iref
CROSSED_VALUES  := $(CROSSED_BENCHES:%=build/crossed/%/spec/values.csv)
TRACKED         := spice xschem benches

.PHONY: crossed

crossed: $(CROSSED_VALUES) corners/notes.rst
	python3 benches/corners_table.py $(CROSSED) $(CROSSED_VALUES) --notes corners/notes.rst -o doc/corners.rst

build/crossed/%/spec/values.csv: $(CROSSED) | netlist
	@mkdir -p build/crossed
	@rm -rf build/crossed/$*.tmp && mkdir build/crossed/$*.tmp
	@{ echo "command = signoff sim $(CROSSED) $* -j 3 --out build/crossed/$*"; \
	   echo "date = $$(date)"; \
	   echo "commit = $$(git rev-parse --short HEAD)"; \
	   git status --porcelain -- $(TRACKED) | sed 's/^/changed = /'; \
	   echo "start = $$(date +%s)"; } > build/crossed/$*.tmp/record.txt
	@find $(TRACKED) -type f | sort | xargs sha1sum > build/crossed/$*.tmp/before.sha1
	signoff sim $(CROSSED) $* -j 3 --out build/crossed/$* || echo "failed = exit status $$?" >> build/crossed/$*.tmp/record.txt
	@echo "end = $$(date +%s)" >> build/crossed/$*.tmp/record.txt
	@find $(TRACKED) -type f | sort | xargs sha1sum | diff build/crossed/$*.tmp/before.sha1 - | sed -n 's/^> [0-9a-f]*  /moved = /p' >> build/crossed/$*.tmp/record.txt
	@mv build/crossed/$*.tmp/record.txt build/crossed/$*/record.txt && rm -rf build/crossed/$*.tmp
	@test -f $@ || { echo "signoff sim left no $@"; exit 1; }

# the drawn array (layout/dac_array.py, KLayout with the kit's PCells): the source matrix
# with its dummy ring and the switch strips; its LVS schematic and a picture of it. The
# script prints the gradient table, the base lines over gates, the VSS drop estimate and
# the largest distance from n+ active to a contacted substrate tie
.PHONY: gds array-png

gds: build/netlist/dac_array.spice
	$${PYTHON_EXE:-python3} layout/dac_array.py

# generated: the unit's subcircuit, then the array's without its .include line
build/netlist/dac_array.spice: build/netlist/dac_unit.spice spice/dac_array.spice
	@mkdir -p build/netlist
	{ echo "* generated by make from build/netlist/dac_unit.spice and spice/dac_array.spice"; \
	  cat build/netlist/dac_unit.spice; grep -v '^\.include' spice/dac_array.spice; } > $@.tmp
	mv $@.tmp $@

array-png: gds
	$${PYTHON_EXE:-python3} layout/plot_array.py

# the array's extracted netlist that both configurations simulate: Magic's (signoff
# extract with layout/extract.toml, which names no netlist of its own) with the
# switches' self-heating off, as in the unit schematic; then the outputs' coupling to
# the emitter nodes and bias lines in it
.PHONY: extracted

extracted: gds
	signoff extract layout/extract.toml dac_array
	python3 layout/extracted.py build/extracted/dac_array.spice build/netlist/dac_array_extracted.spice
	python3 layout/coupling.py build/netlist/dac_array_extracted.spice
	$(MAKE) --no-print-directory $(LVNODES)

# long model records, outside CI: the linearity yield from the unit sigma measured in
# the array by lin's mismatch samples at each corner, with the mismatch bench's separate
# units beside it, and the SFDR against output frequency from one sfdr run at each corner
LONG    := build/long
CORNERS := tt slow_cold fast_hot

.PHONY: yield spectrum

yield: netlist extracted
	@mkdir -p $(LONG)
	@{ echo "date = $$(date '+%Y-%m-%d %H:%M %Z')"; \
	   echo "commit = $$(git rev-parse --short HEAD)"; \
	   git status --porcelain -- $(TRACKED) layout signoff model | sed 's/^/changed = /'; } > $(LONG)/lin_record.tmp
	for corner in $(CORNERS); do \
	  echo "command = signoff sim $(CONFIG) lin --corner $$corner -j 3 --out $(LONG)/lin_$$corner" >> $(LONG)/lin_record.tmp; \
	  signoff sim $(CONFIG) lin --corner $$corner -j 3 --out $(LONG)/lin_$$corner || exit 1; done
	mv $(LONG)/lin_record.tmp $(LONG)/lin_record.txt
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) mismatch --corner $$corner -j 2 --out $(LONG)/mismatch_$$corner || exit 1; done
	python3 model/long_records.py yield $(CORNERS:%=$(LONG)/mismatch_%/spec/values.csv) \
	  $(foreach corner,$(CORNERS),--in-array $(corner)=$(LONG)/lin_$(corner)) \
	  --record $(LONG)/lin_record.txt -o doc/yield.rst

spectrum: netlist extracted
	@mkdir -p $(LONG)
	signoff sim $(CONFIG) sfdr --corner tt --samples 0 --out $(LONG)/sfdr_tt
	signoff sim $(CONFIG) sfdr --corner slow_cold --samples 0 --out $(LONG)/sfdr_slow_cold
	signoff sim $(CONFIG) sfdr --corner fast_hot --samples 0 --out $(LONG)/sfdr_fast_hot
	python3 model/long_records.py spectrum $(foreach corner,$(CORNERS),$(corner)=$(LONG)/sfdr_$(corner)/spec/sfdr/$(corner)) -o doc/spectrum.rst

DATASHEET := corners/datasheet.toml

# the datasheet's electrical characteristics, outside CI: power and power-down current
# at every corner, beside the figures of a sign-off run of signoff/dac.toml, given as
# RUN (the folder that holds its dac/spec) and RUN_NAME (what made it)
.PHONY: characterise

characterise: netlist extracted
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || { echo "characterise needs RUN and RUN_NAME"; exit 1; }
	signoff sim $(DATASHEET) power pdcur -j 3 --out build/characterise
	python3 benches/characterise.py $(RUN)/dac/spec build/characterise/spec --run "$(RUN_NAME)" \
	  --datasheet-run "signoff sim $(DATASHEET) power pdcur, commit $$(git rev-parse --short HEAD)$$(git status --porcelain -- $(TRACKED) | grep -q . && echo ' with local changes'), $$(date '+%Y-%m-%d')" \
	  -o doc/characteristics.rst

# the datasheet's figures from a named sign-off run and from make spectrum's runs,
# outside CI; make spectrum keeps no record of its commit, so it is named here and
# must be changed when the spectrum runs are made again
SPECTRUM_NAME ?= make spectrum at commit 5a3b061

.PHONY: plots

plots:
	@test -n "$(RUN)" && test -n "$(RUN_NAME)" || { echo "make plots needs RUN=FOLDER and RUN_NAME=NAME"; exit 1; }
	python3 benches/plots.py $(RUN) --name "$(RUN_NAME)" -o doc --spectrum-name "$(SPECTRUM_NAME)" \
	  --spectrum $(foreach corner,$(CORNERS),$(corner)=$(LONG)/sfdr_$(corner))
	$(MAKE) array-png

# the datasheet's input timing of the MSB's flip-flop and driver and its input pins at
# the locked corners, outside CI; each bench and corner is its own signoff sim call,
# one at a time, and the record keeps the wall time of each
TIMING    := build/timing

.PHONY: timing

timing: netlist extracted
	@rm -rf $(TIMING) && mkdir -p $(TIMING)
	@{ echo "date = $$(date '+%Y-%m-%d %H:%M %Z')"; \
	   echo "commit = $$(git rev-parse --short HEAD)"; \
	   git status --porcelain -- $(TRACKED) layout corners | sed 's/^/changed = /'; } > $(TIMING)/record.tmp
	for corner in $(CORNERS); do for bench in timing pins; do \
	  echo "command = signoff sim $(DATASHEET) $$bench --corner $$corner --samples 0 --out $(TIMING)/$${bench}_$$corner" >> $(TIMING)/record.tmp; \
	  start=$$(date +%s); \
	  signoff sim $(DATASHEET) $$bench --corner $$corner --samples 0 --out $(TIMING)/$${bench}_$$corner || exit 1; \
	  echo "wall = $$bench $$corner $$(( $$(date +%s) - start ))" >> $(TIMING)/record.tmp; done; done
	mv $(TIMING)/record.tmp $(TIMING)/record.txt
	python3 benches/timing_record.py $(TIMING) --record $(TIMING)/record.txt --corners $(CORNERS) -o doc/timing.rst

# a coherent tone near 60 MHz through the transistors of the whole macro at each locked
# corner, beside the error model from the sfdr run of the same corner, outside CI. The
# corners run at once, each one ngspice at a time
TONE      := build/tone
TONE_RUNS := $(foreach corner,$(CORNERS),$(corner)=$(TONE)/$(corner)/spec/tone/$(corner))

.PHONY: tone

build/stim/tone.inc: model/dac_model.py

tone: netlist extracted build/stim/tone.inc
	@mkdir -p $(TONE)
	@{ echo "date = $$(date '+%Y-%m-%d %H:%M %Z')"; \
	   echo "commit = $$(git rev-parse --short HEAD)"; \
	   git status --porcelain -- $(TRACKED) layout signoff model corners | sed 's/^/changed = /'; } > $(TONE)/record.tmp
	pids=; for corner in $(CORNERS); do \
	  echo "command = signoff sim $(DATASHEET) tone --corner $$corner --samples 0 --out $(TONE)/$$corner" >> $(TONE)/record.tmp; \
	  signoff sim $(DATASHEET) tone --corner $$corner --samples 0 --out $(TONE)/$$corner > $(TONE)/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for corner in $(CORNERS); do tail -n 12 $(TONE)/$$corner.log; done; exit $$failed
	mv $(TONE)/record.tmp $(TONE)/record.txt
	python3 benches/tone_record.py $(TONE_RUNS) --record $(TONE)/record.txt -o doc/tone.rst
	python3 benches/tone_plot.py $(TONE_RUNS) --record $(TONE)/record.txt -o doc/tone_spectrum.png
