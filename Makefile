PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := cascode capbank bias follower tank decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := cascode capbank bias follower tank decap
GDS := $(DRAWN:%=build/layout/%.gds)
MACRO := build/layout/glass_ear.gds build/layout/glass_ear.lef
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := nf gain s11 kstab bias power tone two_tone ct_range
CROSSINGS := ss_cold_rc_low ff_hot_low_vdd ff_hot_high_vdd tt_rc_low tt_rc_high
CROSSING_BENCHES := bias tone capbank ct_range power_down
CELL_CROSSING_BENCHES := follower_gain tank_resonance decap_impedance
CURVE_CORNERS := tt ss_hot ss_cold ff_cold
INTERCEPT_CORNERS := ss_hot ss_cold ff_cold
export PYTHONPATH := $(CURDIR)/python

.PHONY: all netlists layout extract wiring sizing check test signoff pending times model crossings intercepts plots clean \
  $(BENCHES:%=bench-%)

all: netlists layout sizing model

netlists: $(NETLISTS)

# xschem needs a writable home and an in-memory undo to run several at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Magic does not fail on a script error, so each GDS is removed first and must come back
layout: $(GDS) $(MACRO)

build/layout/%.gds: layout/%.tcl layout/helpers.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$@ was not written"; exit 1; }

# The macro reads the leaf cells' GDS, and Magic writes its LEF beside its GDS
build/layout/glass_ear.gds: layout/glass_ear.tcl layout/helpers.tcl $(GDS)
	@mkdir -p $(@D)
	rm -f $@ build/layout/glass_ear.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/glass_ear.tcl </dev/null >build/layout/glass_ear.log 2>&1
	@test -s $@ -a -s build/layout/glass_ear.lef || { tail -20 build/layout/glass_ear.log; echo "the macro's GDS or LEF was not written"; exit 1; }

build/layout/glass_ear.lef: build/layout/glass_ear.gds

# the old OSDI file is removed first, so that a stale one never passes for a failed build
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p $(@D)
	rm -f $@
	openvaf model/lna.va -o $@
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# signoff's own extraction of the drawn cells and the macro, for the benches and plots run by hand
extract: netlists layout
	signoff extract signoff/lna.toml $(DRAWN)
	signoff extract signoff/glass_ear.toml glass_ear

# the macro's wiring between its cells, which the SPICE top level carries
wiring: extract
	$(PYTHON) -m glass_ear.wiring

sizing: build/sizing/report.md

build/sizing/report.md: python/glass_ear/sizing.py python/glass_ear/noise_optimum.py python/glass_ear/sizing_runs.py \
  python/glass_ear/sizing_report.py python/glass_ear/ngspice.py python/glass_ear/bench.py
	$(PYTHON) -m glass_ear.sizing --out build/sizing

check: test signoff pending times

test:
	$(PYTHON) -m pytest -q tests

# signoff takes the limits from its own copy and judges every configuration whole. The
# configurations run side by side, lna first because its runs are the longest, and each
# one's output is shown when all have ended.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(CONFIGS)))

signoff: netlists
	@mkdir -p build/signoff-logs
	@failed=0; pids=""; \
	for name in $(filter lna,$(SIGNOFF_RUNS)) $(filter-out lna,$(SIGNOFF_RUNS)); do \
	  signoff run signoff/$$name.toml >build/signoff-logs/$$name.txt 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || failed=1; \
	  echo "== signoff run signoff/$${entry#*:}.toml"; cat build/signoff-logs/$${entry#*:}.txt; \
	done; \
	exit $$failed

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# how long each simulation and tool run of the last signoff run took, longest first
times:
	$(PYTHON) -m glass_ear.run_times $(patsubst signoff/%.toml,build/signoff/%,$(filter-out %.limits.toml,$(CONFIGS)))

# one bench at typical and the codes that the trim picks there, while designing
$(BENCHES:%=bench-%): bench-%: extract
	$(PYTHON) -m glass_ear.bench benches/$*.sp --codes 8,5

# the crossing runs, outside CI: each trimmed bench of CROSSING_BENCHES (benches/crossings.toml)
# and each drawn cell's own bench (benches/cell_crossings.toml) at each condition of
# benches/crossing_corners.toml; make -j4 crossings runs them side by side
crossings: $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(corner).%.txt) \
  $(CELL_CROSSING_BENCHES:%=build/crossings/$(corner).%.txt))
	@cat $^ | grep -E "^($(subst $(eval) ,|,$(CROSSING_BENCHES) $(CELL_CROSSING_BENCHES))) "

crossing_config = $(if $(filter $(1),$(CELL_CROSSING_BENCHES)),benches/cell_crossings.toml,benches/crossings.toml)

build/crossings/%.txt: netlists layout
	@mkdir -p $(@D)
	signoff sim $(call crossing_config,$(lastword $(subst ., ,$*))) $(lastword $(subst ., ,$*)) \
	  --corner $(firstword $(subst ., ,$*)) --samples 0 \
	  --out build/crossings/$* >$@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q "^$(lastword $(subst ., ,$*)) $(firstword $(subst ., ,$*)):" $@.log \
	  || { echo "no figures from $(lastword $(subst ., ,$*)) at $(firstword $(subst ., ,$*))"; exit 1; }
	mv $@.log $@

# the intercepts at the corners where sign-off runs no compression sweep, outside CI;
# make -j3 intercepts runs the three corners side by side
intercepts: $(INTERCEPT_CORNERS:%=build/intercepts/%.txt)
	@cat $^ | grep "^intercept "

build/intercepts/%.txt: netlists layout model
	@mkdir -p $(@D)
	signoff sim benches/curves.toml intercept --corner $* --samples 0 --out build/intercepts/$* >$@.log 2>&1 \
	  || { cat $@.log; exit 1; }
	@grep -q "^intercept $*:" $@.log || { echo "no figures from the intercept at $*"; exit 1; }
	mv $@.log $@

# the datasheet's curves, outside CI: the trimmed extracted core at each corner of benches/curves.toml;
# the PNGs are committed beside their generators
plots: extract model doc/plots/leaf_cells.png doc/plots/glass_ear.png
	@mkdir -p build/curves
	@for corner in $(CURVE_CORNERS); do \
	  signoff sim benches/curves.toml curves --corner $$corner --samples 0 --out build/curves/$$corner \
	    >build/curves/$$corner.txt 2>&1 || { cat build/curves/$$corner.txt; exit 1; }; \
	  grep "^curves $$corner:" build/curves/$$corner.txt || { echo "no picks from curves at $$corner"; exit 1; }; \
	done
	$(PYTHON) -m glass_ear.bench benches/compression.sp >build/curves/compression.txt
	@for bench in model two_tone_0v two_tone_1v; do \
	  signoff sim signoff/lna.toml $$bench --corner tt --samples 0 --out build/curves/$$bench \
	    >build/curves/$$bench.txt 2>&1 || { cat build/curves/$$bench.txt; exit 1; }; \
	done
	@for corner in $(CURVE_CORNERS); do \
	  signoff sim signoff/lna.toml power_down --corner $$corner --samples 0 --out build/curves/power_down_$$corner \
	    >build/curves/power_down_$$corner.txt 2>&1 || { cat build/curves/power_down_$$corner.txt; exit 1; }; \
	done
	$(PYTHON) -m glass_ear.wake_plot $(foreach corner,$(CURVE_CORNERS),build/curves/power_down_$(corner)/spec/power_down/$(corner)/wake.json)
	$(PYTHON) -m glass_ear.plots $(foreach corner,$(CURVE_CORNERS),build/curves/$(corner)/spec/curves/$(corner)/curves.json) \
	  --model-log build/curves/model/spec/model/tt/command.log --two-tone-log $(foreach return,0v 1v,build/curves/two_tone_$(return)/spec/two_tone_$(return)/tt/command.log) \
	  --compression-log build/curves/compression.txt

doc/plots/leaf_cells.png: $(GDS) python/glass_ear/layout_plot.py
	$(PYTHON) -m glass_ear.layout_plot

doc/plots/glass_ear.png: build/layout/glass_ear.gds python/glass_ear/layout_plot.py
	$(PYTHON) -m glass_ear.layout_plot --macro

clean:
	rm -rf build
