CELLS := bias gm bleed switch buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PACKAGES := build/packages.stamp
SAMPLES ?= 300

.PHONY: all netlists packages test tt check mismatch crossings plots clean

all: netlists

netlists: $(NETLISTS)

# xschem takes a top subcircuit's pin order from any library symbol of the same name (the
# devices library has a switch.sym), so the .subckt line is rebuilt from the PININFO line.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem/raw -N $*.spice $<
	awk '/^\.subckt /{name=$$2; next} /^\*\.PININFO/{line=".subckt " name; for (i = 2; i <= NF; i++) {split($$i, pin, ":"); line=line " " pin[1]}; print line; next} {print}' \
	  build/xschem/raw/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# Python packages of requirements.txt, installed again when it changes
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

test: netlists $(PACKAGES)
	python3 -m pytest -q tests

# every bench runs, and those with a missed or unmeasured row are named at the end
tt: netlists $(PACKAGES)
	@failed=""; for bench in conversion if_response s11 quiescent startup noise lo_drive model; do \
	  signoff sim signoff/downmixer.toml $$bench --corner tt || failed="$$failed $$bench"; done; \
	if [ -n "$$failed" ]; then echo "benches with a missed or unmeasured row:$$failed"; exit 1; fi

# the test command: unit tests, then sign-off of every configuration
check: test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Offset and supply current over fixed-seed mismatch samples at tt, too long for CI. The summary
# is printed even when a sample misses its row, so that the record keeps the failures too.
mismatch: netlists $(PACKAGES)
	signoff sim signoff/downmixer.toml quiescent --corner tt --samples $(SAMPLES) --out build/mismatch; \
	  status=$$?; python3 benches/mismatch.py build/mismatch/spec/quiescent $(SAMPLES) && exit $$status

# Crossings of the specification's ranges that the locked corners miss, outside CI.
# Figures go to build/crossings/figures.txt as each run ends.
CROSSINGS := ss_hivdd_cold ff_lovdd_hot_bcs ff_lovdd_hot_wcs ss_lovdd_cold_bcs ss_lovdd_hot_wcs
CROSSING_BENCHES := conversion if_response s11 quiescent startup

crossings: netlists $(PACKAGES)
	@mkdir -p build/crossings
	@rm -f build/crossings/figures.txt
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/downmixer.toml $$bench --corner $$corner --samples 0 > build/crossings/run.log 2>&1 \
	    || { cat build/crossings/run.log; echo "$$bench $$corner: run failed" | tee -a build/crossings/figures.txt; exit 1; }; \
	  grep "^$$bench $$corner:" build/crossings/run.log | tee -a build/crossings/figures.txt; \
	done; done
	@python3 crossings/table.py build/crossings/figures.txt

# after a sign-off run
plots: $(PACKAGES)
	python3 doc/plots.py

clean:
	rm -rf build
