# ============================================================================
# Makefile  set-up, main job, tests and benches of todsspll
# ============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/todsspll.toml
CORNER  ?= tt
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR := /tmp

PACKAGES := numpy scipy control cocotb pytest klayout matplotlib

.PHONY: all venv loop test pytest signoff vco_bands dz offset spur clean

# ----------------------------------------------------------------------------
# Main job: the transistor loop at one corner
# ----------------------------------------------------------------------------

all: loop

loop: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Benches, one corner each (CORNER=tt|slow|fast)
# ----------------------------------------------------------------------------

vco_bands dz offset spur: venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Helper pump and dead zone
# ----------------------------------------------------------------------------

CROSSINGS := slow_cold fast_hot_low ss_passives_low ff_passives_high

.PHONY: helper_pump dz_crossings

helper_pump: venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

dz_crossings: venv
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml dz --corner $$corner --out build/sim/dz_$$corner || exit 1; \
	done
