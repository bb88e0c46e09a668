# ----------------------------------------------------------------------------
# Makefile    Library build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIG  := signoff/lekvane.toml
LIBRARY ?= library

.PHONY: library views block test signoff devices delay-integral styles spread pseudo-load check clean

# Runs a recipe line and prints how long it took
define timed
	@start=$$(date +%s); $(1); status=$$?; \
	echo "== $(2) took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status
endef

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

# Python compiles each module when it is first imported, so pip does not
# compile all of them ahead: that took about 55 s of a 140 s install.
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --no-compile -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

# Layout, CDL and LEF, then extraction and characterisation
library: $(VENV)/ready
	$(call timed,$(PY) -m lekvane.build library,library)

# Rebuilt views over the committed ones, which signoff holds equal
views: library
	mkdir -p lib verilog doc/datasheets
	cp build/cells/*.cdl cells/
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/*.rst doc/datasheets/
	cp build/reports/kit_comparison.rst doc/reports/

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

# Select-line driver bank through the OpenROAD flow scripts, on every core.
# The flow's rules need their order, so its make runs one job at a time even
# under the parallel check.
BLOCK_WORK := build/block

block: $(LIBRARY)
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	$(call timed,$(MAKE) --no-print-directory -j1 -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
		NUM_CORES=$$(nproc) > $(BLOCK_WORK)/flow.log 2>&1 \
		|| { tail -n 40 $(BLOCK_WORK)/flow.log; false; },block)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: $(VENV)/ready
	$(call timed,$(PY) -m pytest -q,test)

signoff: $(LIBRARY) block
	$(call timed,signoff run $(CONFIG),signoff)

# Device study, held equal to the committed report
devices: $(VENV)/ready
	$(call timed,$(PY) -m lekvane.study.devices --out build/study/devices.rst,devices)
	diff -u doc/reports/devices.rst build/study/devices.rst

# Delay integral study, held equal to the committed report. It reads the
# extracted netlists of the library build.
delay-integral: $(VENV)/ready
	$(call timed,$(PY) -m lekvane.study.delay --out build/study/delay_integral.rst,delay-integral)
	diff -u doc/reports/delay_integral.rst build/study/delay_integral.rst

# CMOS and pseudo-NMOS study, held equal to the committed report and its
# pictures. It reads the extracted netlists of the library build.
styles: $(VENV)/ready
	$(call timed,$(PY) -m lekvane.study.styles --out build/study/styles.rst,styles)
	diff -u doc/reports/styles.rst build/study/styles.rst
	diff -u doc/reports/styles_transfer.svg build/study/styles_transfer.svg
	diff -u doc/reports/styles_power.svg build/study/styles_power.svg

# Supply floor spread study, held equal to the committed report. It reads the
# extracted netlists of the library build and the committed datasheets.
spread: $(VENV)/ready
	$(call timed,$(PY) -m lekvane.study.spread --out build/study/spread.rst,spread)
	diff -u doc/reports/spread.rst build/study/spread.rst

# Load study of the pseudo-NMOS slices, doc/reports/pseudo_load.rst (outside CI)
pseudo-load: $(VENV)/ready
	$(call timed,$(PY) -m lekvane.study.pseudo,pseudo-load)

# The library first, because the tests read its extracted netlists. The
# rest share the cores, and the inner make drops the library from the block
# and sign-off prerequisites so that it is not built twice.
check: library
	$(MAKE) --no-print-directory -j2 --output-sync=target LIBRARY= test signoff devices \
		delay-integral styles spread

clean:
	rm -rf build
