# ----------------------------------------------------------------------------
# Makefile    Library build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIG  := signoff/lekvane.toml

.PHONY: library views test signoff check clean

# Runs a recipe line and prints how long it took
define timed
	@start=$$(date +%s); $(1); status=$$?; \
	echo "== $(2) took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status
endef

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

library: $(VENV)/ready
	$(call timed,$(PY) -m lekvane.build library --out build,library)

# Committed schematics and abstracts, held equal to the rebuilt ones
views: library
	cp build/cells/*.cdl cells/
	cp build/lef/*.lef lef/

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: $(VENV)/ready
	$(call timed,$(PY) -m pytest -q,test)

signoff: library
	$(call timed,signoff run $(CONFIG),signoff)

check: test signoff

clean:
	rm -rf build
