# ------------------------------------------------------------------------------
# Makefile      build, simulate and sign off the Nouvra stage
# ------------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

SIGNOFF  ?= signoff
CONFIG   := signoff/stage1.toml
PYTHON   ?= python3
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

check: test
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Whole stage on transistors
# ------------------------------------------------------------------------------

typ: cosim
	$(SIGNOFF) sim $(CONFIG) stage_cal --corner tt | tee build/typ.log
	@$(PYTHON) -m nouvra.report build/typ.log

corner: cosim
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
# Parts not built yet
# ------------------------------------------------------------------------------

layout pex model-cal datasheet:
	@echo "$@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
