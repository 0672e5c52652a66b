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
# Logic: cocotb bench against the model, and a Yosys check on sky130_fd_sc_hd
# ----------------------------------------------------------------------------

LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: logic logic_synth

logic: venv
	signoff sim $(CONFIG) logic

logic_synth:
	mkdir -p build/logic
	LIBERTY=$(LIBERTY_TT) yosys -q -c logic/synth.tcl
