PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := cascode capbank bias follower
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := cascode capbank bias
GDS := $(DRAWN:%=build/layout/%.gds)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := nf gain s11 kstab bias power tone two_tone
CROSSINGS := ss_cold_rc_low ff_hot_low_vdd tt_rc_low tt_rc_high
export PYTHONPATH := $(CURDIR)/python

.PHONY: all netlists layout extract sizing check test signoff pending compression crossings plots clean $(BENCHES:%=bench-%)

all: netlists layout sizing

netlists: $(NETLISTS)

# xschem needs a writable home and an in-memory undo to run several at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Magic does not fail on a script error, so every GDS is removed first and must come back
layout: $(GDS)

$(GDS) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1
	@for gds in $(GDS); do \
	  test -s $$gds || { tail -20 build/layout/magic.log; echo "$$gds was not written"; exit 1; }; \
	done

# signoff's own extraction of the drawn cells, for the benches and plots run by hand
extract: netlists layout
	signoff extract signoff/lna.toml $(DRAWN)

sizing: build/sizing/report.md

build/sizing/report.md: python/glass_ear/sizing.py
	$(PYTHON) -m glass_ear.sizing --out build/sizing

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# signoff takes the limits from its own copy and judges every configuration whole
signoff: netlists
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# one bench at typical and the codes that the trim picks there, while designing
$(BENCHES:%=bench-%): bench-%: extract
	$(PYTHON) -m glass_ear.bench benches/$*.sp --codes 7,3

# the transistor compression sweep at typical, after trim, for the model's fit
compression: extract
	@mkdir -p build/compression
	$(PYTHON) -m glass_ear.bench benches/compression.sp | tee build/compression/tt.txt

# the crossing runs, outside CI: bias, tone and the bank at each condition of benches/crossings.toml
crossings: netlists layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in bias tone capbank; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      >build/crossings/$$corner.$$bench.txt 2>&1 || { cat build/crossings/$$corner.$$bench.txt; exit 1; }; \
	    grep "^$$bench $$corner" build/crossings/$$corner.$$bench.txt || { echo "no figures from $$bench at $$corner"; exit 1; }; \
	  done; \
	done

# the datasheet's curves at typical and the drawn core; the PNGs are committed beside their generators
plots: extract doc/plots/core_layout.png
	$(PYTHON) -m glass_ear.plots --codes 7,3

doc/plots/core_layout.png: $(GDS) python/glass_ear/layout_plot.py
	$(PYTHON) -m glass_ear.layout_plot

clean:
	rm -rf build
