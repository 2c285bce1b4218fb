PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := cascode capbank bias follower
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := nf gain s11 kstab bias power tone
export PYTHONPATH := $(CURDIR)/python

.PHONY: all netlists sizing check test signoff pending compression plots clean $(BENCHES:%=bench-%)

all: netlists sizing

netlists: $(NETLISTS)

# xschem needs a writable home and an in-memory undo to run several at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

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

# one bench at typical and default codes, while designing
$(BENCHES:%=bench-%): bench-%: netlists
	$(PYTHON) -m glass_ear.bench benches/$*.sp --codes 6,7

# the transistor compression sweep at typical, after trim, for the model's fit
compression: netlists
	@mkdir -p build/compression
	$(PYTHON) -m glass_ear.bench benches/compression.sp | tee build/compression/tt.txt

# the datasheet's curves at typical; the PNGs are committed beside this generator
plots: netlists
	$(PYTHON) -m glass_ear.plots

clean:
	rm -rf build
