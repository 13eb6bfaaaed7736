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

.PHONY: all test check typ corner trim-mismatch cal-mismatch cal-error crossings cputime
.PHONY: layout pex flow model-cal datasheet signoff-record clean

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

RECORD         := mk/record.sh
JOBS           := 2
LOCKED         := tt,ss_cold,ss_hot,ff_cold
CROSSINGS      := ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_cold_highrc
CROSSINGS_RC   := ss_cold_lowrc,ff_cold_highrc
SHORT_BENCHES  := settle loop comp_offset noise trim startup mdac_gain clkgen_check dac_race input_step power_down
CAL_SEEDS      := 8

CROSSINGS_TEXT := Every bench but stage_cal, at the supply, temperature and passive \
crossings beyond the four locked corners, and stage_cal at the two passive crossings. \
The corners are defined in benches/crossings.toml, and the locked rows judge every figure. \
Slow and cold at 1.7 V is the locked corner ss_cold, so that crossing is taken at 1.9 V.

trim-mismatch: layout
	$(RECORD) head doc/runs/trim_mismatch.md $@ "Trim step over mismatch" \
	    "The trim bench over 30 fixed-seed mismatch samples at tt and ss_cold (benches/trim_mismatch.toml). The limits are those of the locked trim rows."
	$(RECORD) run doc/runs/trim_mismatch.md "Trim bench, tt and ss_cold" build/trim_mismatch -- \
	    $(SIGNOFF) sim benches/trim_mismatch.toml trim --corner tt,ss_cold --samples 30 -j $(JOBS) --out build/trim_mismatch

cal-mismatch: cosim layout
	$(RECORD) head doc/runs/cal_mismatch.md $@ "Calibration over mismatch" \
	    "stage_cal over $(CAL_SEEDS) fixed-seed mismatch samples at tt (benches/cal_mismatch.toml), with the calibrated gain error and trim code of each sample."
	status=0; \
	$(RECORD) run doc/runs/cal_mismatch.md "stage_cal, tt" build/cal_mismatch -- \
	    $(SIGNOFF) sim benches/cal_mismatch.toml stage_cal --corner tt --samples $(CAL_SEEDS) -j $(JOBS) \
	    --out build/cal_mismatch || status=1; \
	$(RECORD) logs doc/runs/cal_mismatch.md "Figures of each sample" build/cal_mismatch/spec/stage_cal post.log \
	    || status=1; \
	exit $$status

cal-error: cosim build/layout/amp.gds
	$(RECORD) head doc/runs/cal_error.md $@ "Calibration with the input off VR/8" \
	    "stage_cal at tt with the input held at +0.35 V through the calibration, where the forced residue of D = 0 passes the range that the amplifier resolves. The error flag must rise with done and TRIM must return to 32. The ramp after it runs at that code, so the gain error rows are not met by design."
	$(RECORD) run doc/runs/cal_error.md "stage_cal, tt, calibration input 0.35 V" build/cal_error -- \
	    $(SIGNOFF) sim $(CONFIG) stage_cal --corner tt --at vcal=0.35 --out build/cal_error

.PHONY: half-rate
half-rate: cosim build/layout/amp.gds
	$(RECORD) head doc/runs/half_rate.md $@ "Whole stage at half rate" \
	    "stage_cal at tt with IBIAS at 5 uA and a 200 ns clock (corner tt_half of benches/half_rate.toml), with the calibration and the 64-point ramp of the full-rate run and the amplifier extracted from its layout."
	$(RECORD) run doc/runs/half_rate.md "stage_cal, tt at half rate" build/half_rate -- \
	    $(SIGNOFF) sim benches/half_rate.toml stage_cal_half_rate --corner tt_half --out build/half_rate

crossings: cosim layout
	$(RECORD) head doc/runs/crossings.md $@ "Corner crossings" "$(CROSSINGS_TEXT)"
	status=0; \
	$(RECORD) run doc/runs/crossings.md "Short benches at the crossings" build/crossings/short -- \
	    $(SIGNOFF) sim benches/crossings.toml $(SHORT_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/crossings/short || status=1; \
	$(RECORD) run doc/runs/crossings.md "stage_cal at the passive crossings" build/crossings/stage_cal -- \
	    $(SIGNOFF) sim benches/crossings.toml stage_cal --corner $(CROSSINGS_RC) -j $(JOBS) \
	    --out build/crossings/stage_cal || status=1; \
	exit $$status

cputime: cosim layout
	$(PYTHON) -m nouvra.cputime $(CONFIGS) -j $(J) | tee doc/runs/cputime.txt

# ------------------------------------------------------------------------------
# Layout of the amplifier
# ------------------------------------------------------------------------------

# The records take a GDS that is already built as it is: Magic stamps each
# GDS with its time, so a rebuild would read as a changed input of the
# sign-off run that they name.
build/layout/amp.gds: layout/amp.tcl layout/paint.tcl
	$(MAKE) layout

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
# Stage model
# ------------------------------------------------------------------------------

MODEL_DIR   := build/model_cal
MODEL_SEEDS := 200

MODEL_TEXT := The model_cal testbench at tt (block testbenches, fitted parameters, the model's \
calibration with 16 pairs and the search on transistors), then the model alone with those \
parameters: calibration over $(MODEL_SEEDS) noise seeds with 16 and with 256 pairs, the gain \
error of each chosen code from a noiseless ramp on the model, and a 4096-point sine record with \
an ideal 10-bit back-end.

model-cal: cosim build/layout/amp.gds
	$(RECORD) head doc/runs/model_cal.md $@ "Stage model at tt" "$(MODEL_TEXT)"
	$(RECORD) run doc/runs/model_cal.md "model_cal testbench, tt" $(MODEL_DIR)/signoff -- \
	    $(SIGNOFF) sim $(CONFIG) model_cal --corner tt --out $(MODEL_DIR)/signoff
	$(RECORD) logs doc/runs/model_cal.md "Figures and parameters of the model_cal run" \
	    $(MODEL_DIR)/signoff/spec/model_cal command.log
	$(RECORD) run doc/runs/model_cal.md "Model records" $(MODEL_DIR)/record -- \
	    $(PYTHON) -m nouvra.model_cal record --seeds $(MODEL_SEEDS) --out $(MODEL_DIR) \
	    --params $(MODEL_DIR)/signoff/spec/model_cal/tt/stage_params.txt

# ------------------------------------------------------------------------------
# Calibration logic through the OpenROAD flow
# ------------------------------------------------------------------------------

flow:
	bash flow/cal_flow.sh

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

RUNS           ?= build/signoff
DATASHEET_RUNS := build/datasheet
PLOT_BENCHES   := trim loop settle
NO_MODEL       ?=

# signoff sim at tt into build/datasheet/NAME, named by NAME.run beside it
datasheet_command = $(SIGNOFF) sim $(CONFIG) $(2) --corner tt -j $(JOBS) --out $(DATASHEET_RUNS)/$(1)
datasheet_sim = $(PYTHON) -m nouvra.run_record stamp $(DATASHEET_RUNS)/$(1) "$(datasheet_command)" && $(datasheet_command)

signoff-record:
	$(PYTHON) -m nouvra.run_record copy $(RUNS) stage1 amp --to doc/runs/signoff

# The waveforms come from the last sign-off run where it wrote them. Only
# what neither it nor an earlier datasheet run holds is simulated here.
datasheet: cosim build/layout/amp.gds
	missing=; \
	for bench in $(PLOT_BENCHES); do \
	    test -f $(RUNS)/stage1/spec/$$bench/tt/$$bench.dat \
	        || test -f $(DATASHEET_RUNS)/short/spec/$$bench/tt/$$bench.dat || missing=1; \
	done; \
	if [ -n "$$missing" ]; then \
	    $(call datasheet_sim,short,$(PLOT_BENCHES)); \
	fi
	test -n "$(NO_MODEL)" || test -f $(MODEL_DIR)/spectrum.csv || $(MAKE) model-cal
	test -f $(RUNS)/stage1/spec/stage_cal/tt/stage_cal.dat \
	    || test -f $(DATASHEET_RUNS)/stage_cal/spec/stage_cal/tt/stage_cal.dat \
	    || { $(call datasheet_sim,stage_cal,stage_cal); }
	$(PYTHON) -m nouvra.datasheet --data $(RUNS)/stage1 $(DATASHEET_RUNS)/short $(DATASHEET_RUNS)/stage_cal \
	    $(if $(NO_MODEL),--no-model)

clean:
	rm -rf build
