# ------------------------------------------------------------------------------
# logic.mk      calibration logic library and tests
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

LOGIC_RTL     := rtl/cal_logic.sv
LOGIC_MODEL   := model/stage_model.sv model/backend.sv tests/logic/stage_harness.sv
LOGIC_BENCHES := tb_cal_search tb_cal_wait tb_cal_reset tb_cal_power tb_stage_model
LOGIC_MISSES  := tests/logic/misses.txt
LOGIC_DIR     := build/logic
COSIM_TOP     := rtl/cal_cosim.sv
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/cal_cosim.so
COSIM_SHORT   := $(COSIM_DIR)/cal_cosim_short.so
SHORT_WAIT    := 2

.PHONY: cosim logic-test

# ------------------------------------------------------------------------------
# Verilator library for d_cosim
# ------------------------------------------------------------------------------

cosim: $(COSIM_LIB) $(COSIM_SHORT)

# vlnggen must start in an empty folder, because stale headers there take
# precedence over the ones it generates. It names the library after the first
# .v argument and gives a .sv source the bare name ".so", so the top is linked
# in as cal_cosim.v. ngspice exits 0 even when the build fails, so the library
# itself is checked.
define vlnggen
	rm -rf $(COSIM_DIR)/$(1) $@
	mkdir -p $(COSIM_DIR)/$(1)
	ln -s ../../../$(COSIM_TOP) $(COSIM_DIR)/$(1)/cal_cosim.v
	cd $(COSIM_DIR)/$(1) && $(NGSPICE) vlnggen -- --top-module cal_cosim $(2) \
	    cal_cosim.v ../../../$(LOGIC_RTL) < /dev/null > ../$(1).log 2>&1 || true
	@test -f $(COSIM_DIR)/$(1)/cal_cosim.so \
	    || { cat $(COSIM_DIR)/$(1).log; echo "vlnggen made no cal_cosim.so"; exit 1; }
	mv $(COSIM_DIR)/$(1)/cal_cosim.so $@
endef

$(COSIM_LIB): $(COSIM_TOP) $(LOGIC_RTL)
	$(call vlnggen,vlnggen,)

# The model's calibration testbench starts the transistor search from an
# operating point, so the settling wait is cut to SHORT_WAIT cycles.
$(COSIM_SHORT): $(COSIM_TOP) $(LOGIC_RTL) mk/logic.mk
	$(call vlnggen,vlnggen_short,-GWAIT=$(SHORT_WAIT))

# ------------------------------------------------------------------------------
# Icarus testbenches
# ------------------------------------------------------------------------------

# A bench that fails to compile, crashes or stops short of its END line counts
# as one more failure, and so does a listed miss that no bench ran or a run
# that printed no x_outputs count. A listed case that fails is a miss, which
# is reported but does not fail the target.
logic-test:
	@mkdir -p $(LOGIC_DIR)
	@passed=0; failed=0; missed=0; x_outputs=""; logs=""; \
	for bench in $(LOGIC_BENCHES); do \
	    log=$(LOGIC_DIR)/$$bench.log; logs="$$logs $$log"; \
	    $(IVERILOG) -g2012 -Wall -Itests/logic -o $(LOGIC_DIR)/$$bench.vvp \
	        $(LOGIC_RTL) $(LOGIC_MODEL) tests/logic/$$bench.sv > $$log 2>&1 \
	        && timeout 600 $(VVP) -n $(LOGIC_DIR)/$$bench.vvp +misses=$(LOGIC_MISSES) >> $$log 2>&1 \
	        || true; \
	    cat $$log; \
	    passed=$$((passed + $$(grep -c '^PASS ' $$log || true))); \
	    failed=$$((failed + $$(grep -c '^FAIL ' $$log || true))); \
	    missed=$$((missed + $$(grep -c '^MISS ' $$log || true))); \
	    if ! grep -qx "END $$bench" $$log; then \
	        echo "FAIL $$bench: did not run to its end"; failed=$$((failed + 1)); \
	    fi; \
	    count=$$(sed -n 's/^x_outputs = \([0-9][0-9]*\)$$/\1/p' $$log); \
	    if [ -n "$$count" ]; then x_outputs=$$(( $${x_outputs:-0} + count )); fi; \
	done; \
	if [ -f $(LOGIC_MISSES) ]; then \
	    grep -h -e '^PASS ' -e '^MISS ' $$logs | cut -d: -f1 | cut -c6- > $(LOGIC_DIR)/ran.txt || true; \
	    grep -v -e '^#' -e '^$$' $(LOGIC_MISSES) | cut -d: -f1 \
	        | grep -vxF -f $(LOGIC_DIR)/ran.txt > $(LOGIC_DIR)/unrun.txt || true; \
	    while IFS= read -r name; do \
	        echo "FAIL $$name: listed in $(LOGIC_MISSES) but never run"; failed=$$((failed + 1)); \
	    done < $(LOGIC_DIR)/unrun.txt; \
	else \
	    echo "FAIL misses: $(LOGIC_MISSES) is missing"; failed=$$((failed + 1)); \
	fi; \
	if [ -z "$$x_outputs" ]; then \
	    echo "FAIL x_outputs: no bench printed a count"; failed=$$((failed + 1)); \
	fi; \
	echo "failures = $$failed"; \
	echo "misses = $$missed"; \
	sed -n 's/^MISS \([^:]*\):.*/    \1/p' $$logs; \
	if [ -n "$$x_outputs" ]; then echo "x_outputs = $$x_outputs"; fi; \
	echo "$$passed passed, $$failed failed, $$missed missed"; \
	test $$failed -eq 0
