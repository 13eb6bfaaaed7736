# ------------------------------------------------------------------------------
# Makefile      build, simulate and sign off the Nouvra stage
# ------------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

SIGNOFF  ?= signoff
CONFIG   := signoff/stage1.toml
AMP      := signoff/amp.toml
PYTHON   ?= python3
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KPYTHON  ?= $(or $(PYTHON_EXE),python3)
C        ?= tt
V        ?= 1.8
T        ?= 27
J        ?= 8
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# corner names of the configuration by process
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_cold

.DEFAULT_GOAL := all

include mk/logic.mk

.PHONY: all test check typ corner trim-mismatch cputime layout pex model-cal datasheet clean

all: cosim

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: cosim
	$(PYTHON) -m pytest -q tests

check: test layout
	$(SIGNOFF) run $(AMP)
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Whole stage on transistors
# ------------------------------------------------------------------------------

typ: cosim layout
	$(SIGNOFF) sim $(CONFIG) stage_cal --corner tt | tee build/typ.log
	@$(PYTHON) -m nouvra.report build/typ.log

corner: cosim layout
	@test -n "$(corner_$(C))" || { echo "C must be tt, ss or ff"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) stage_cal --corner $(corner_$(C)) --at vdd=$(V) --at temp=$(T) | tee build/corner.log
	@$(PYTHON) -m nouvra.report build/corner.log

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

trim-mismatch:
	echo "# written by make trim-mismatch on $$(date +%F)" > doc/runs/trim_mismatch.txt
	$(SIGNOFF) sim benches/trim_mismatch.toml trim --corner tt --samples 30 -j 3 --out build/trim_mismatch | tee -a doc/runs/trim_mismatch.txt

cputime: cosim
	$(PYTHON) -m nouvra.cputime $(CONFIGS) -j $(J) --whole | tee doc/runs/cputime.txt

# ------------------------------------------------------------------------------
# Layout of the amplifier
# ------------------------------------------------------------------------------

# Magic returns 0 after a script error, so the GDS is removed first and must
# be there afterwards.
layout:
	rm -f build/layout/amp.gds
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/amp.tcl < /dev/null > build/layout/amp.log 2>&1
	@test -s build/layout/amp.gds || { tail -20 build/layout/amp.log; echo "layout: no GDS written"; exit 1; }
	$(KPYTHON) layout/amp_png.py build/layout/amp.gds doc/amp_layout.png

pex: cosim layout
	$(SIGNOFF) extract $(AMP) amp
	$(SIGNOFF) sim $(CONFIG) stage_cal --corner tt --out build/pex | tee build/pex.log
	@$(PYTHON) -m nouvra.report build/pex.log

# ------------------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------------------

model-cal datasheet:
	@echo "$@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
