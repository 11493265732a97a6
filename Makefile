#------------------------------------------------------------------------------
# Makefile  PHALF set-up, main bench and tests
#------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup response test pytest signoff release sim gds layout plots crossings supply-check gradient clean

# Python packages that the benches' scripts and the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Main job: the whole filter at the typical corner, printing its gains
response: setup layout
	$(SIGNOFF) sim signoff/phalf.toml response --corner tt

# Tests: unit tests, then every sign-off configuration, whole
test: setup layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# The filter's configuration runs on every core, and the drawn blocks' ones
# after another on two more beside it, so that no core waits out the filter's
# last runs. Each keeps its own log, printed in order once all have ended.
BLOCK_CONFIGS := $(filter-out signoff/phalf.toml,$(CONFIGS))

signoff:
	@mkdir -p build/logs; \
	$(SIGNOFF) run -j 8 signoff/phalf.toml > build/logs/phalf.log 2>&1 & filter=$$!; \
	status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  $(SIGNOFF) run -j 2 $$config > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$filter || status=1; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Release bars on every configuration, outside CI; each keeps its own report
release: setup layout
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run --release $$config"; \
	  $(SIGNOFF) run --release --out build/release/$$name $$config || status=1; \
	done; exit $$status

# One bench at one corner while designing: make sim BENCH=loop CORNER=ss_cold
BENCH  ?= response
CORNER ?= tt
sim: layout
	$(SIGNOFF) sim signoff/phalf.toml $(BENCH) --corner $(CORNER)

# Crossings of the operating ranges, outside CI; figures go to doc/crossings.rst
CROSSINGS := ss_cold_high ff_cold_high ff_hot_low ss_fast_passives ff_slow_passives sf fs
crossings: setup layout
	mkdir -p build/crossings
	for kind in response thd; do \
	  sed 's/^\.param vincm=0\.6$$/.param vincm=0.5/' bench/$$kind.sp > build/crossings/$${kind}_cm05.sp; \
	  sed 's/^\.param vincm=0\.6$$/.param vincm=0.7/' bench/$$kind.sp > build/crossings/$${kind}_cm07.sp; \
	  grep -q 'vincm=0.5' build/crossings/$${kind}_cm05.sp || exit 1; \
	  grep -q 'vincm=0.7' build/crossings/$${kind}_cm07.sp || exit 1; \
	done
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim bench/crossings.toml loop ota_start clock settle power --corner $$corner \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo "signoff sim exit $$?" >> build/crossings/$$corner.log; \
	done
	$(SIGNOFF) sim bench/crossings.toml response_cm05 response_cm07 thd_cm05 thd_cm07 --corner tt \
	  --out build/crossings/tt > build/crossings/tt.log 2>&1; \
	echo "signoff sim exit $$?" >> build/crossings/tt.log
	grep -h -E "^(loop|ota_start|clock|settle|power|response|thd)|exit|rror" build/crossings/*.log

# Model supply rejection against the transistors with one capacitor unit
# widened, outside CI, on the netlists of the last model run at tt
supply-check: setup
	$(PYTHON) -m model.supply_check build/signoff/phalf/spec/model/tt --out build/supply_check

# Model supply rejection with a linear capacitor gradient across each array,
# outside CI, on the netlists of the last model run at tt
gradient: setup
	$(PYTHON) -m model.gradient build/signoff/phalf/spec/model/tt --out build/gradient

# Drawn blocks from the kit's PCells, one script a block, and their plots
KLAYOUT        ?= klayout
KIT_KLAYOUT    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PLOT_PYTHON    ?= $(or $(PYTHON_EXE),$(PYTHON))
LAYOUT_SCRIPTS := $(wildcard layout/phalf_*.py)
LAYOUT_SHARED  := $(filter-out $(LAYOUT_SCRIPTS) layout/rule_check.py layout/plot_layout.py,$(wildcard layout/*.py))
LAYOUT_GDS     := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))
LAYOUT_PLOTS   := $(patsubst layout/phalf_%.py,doc/layout_%.png,$(LAYOUT_SCRIPTS))
EXTRACTED      := $(patsubst layout/%.py,build/extracted/%.merged.spice,$(LAYOUT_SCRIPTS))

gds: $(LAYOUT_GDS)

# The kit's PCell library writes its preprocessed modules under one fixed name
# in the temporary folder and deletes them after loading, so KLayout runs that
# start together (the fault copies) each get a temporary folder of their own
build/gds/%.gds: layout/%.py spice/%.sp $(LAYOUT_SHARED)
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r $<

# Each drawn block's extraction as Magic gives it (its configuration's
# extracted entry set empty), then with its parallel MOS fingers merged
layout: gds $(EXTRACTED)

build/extracted/%.merged.spice: build/gds/%.gds signoff/%.toml layout/merge_fingers.py
	$(SIGNOFF) extract -D extracted= --out build/extracted/log/$* --to build/extracted/magic signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/$*.spice $@ --cell $*

# Layout plots and the datasheet plots of the last run of signoff/phalf.toml
plots: $(LAYOUT_PLOTS)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r doc/requirements-plots.txt
	$(PYTHON) -m model.plots build/signoff/phalf doc

doc/layout_%.png: build/gds/phalf_%.gds layout/plot_layout.py
	$(PLOT_PYTHON) layout/plot_layout.py $< $@

clean:
	rm -rf build
