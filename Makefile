#------------------------------------------------------------------------------
# Makefile  PHALF set-up, main bench and tests
#------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup response test pytest signoff sim clean

# Python packages that the benches' scripts and the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Main job: the whole filter at the typical corner, printing its gains
response: setup
	$(SIGNOFF) sim signoff/phalf.toml response --corner tt

# Tests: unit tests, then every sign-off configuration, whole
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# One bench at one corner while designing: make sim BENCH=loop CORNER=ss_cold
BENCH  ?= response
CORNER ?= tt
sim:
	$(SIGNOFF) sim signoff/phalf.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
