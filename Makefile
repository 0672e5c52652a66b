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

LOOP_RUN := build/sim/loop_$(CORNER)
LOOP_LOG := $(LOOP_RUN)/spec/loop/$(CORNER)/command.log

all: loop

# signoff sim prints nothing until the bench ends, so the bench's progress
# lines are followed in its log while the run goes on.
loop: venv
	@rm -f $(LOOP_LOG)
	@signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 --out $(LOOP_RUN) & run=$$!; \
	tail -n +1 -F --pid=$$run $(LOOP_LOG) 2>/dev/null | grep --line-buffered '^loop_bench:'; \
	wait $$run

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
