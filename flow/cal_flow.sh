#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cal_flow.sh      calibration logic through the OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

# Yosys's abc hangs when TMPDIR is a long path.
export TMPDIR=/tmp

root=$PWD
work=$root/build/flow
variant=cal
results=$work/results/sky130hd/cal_logic/$variant
logs=$work/logs/sky130hd/cal_logic/$variant
reports=$work/reports/sky130hd/cal_logic/$variant
libs=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Slow is ss at -40 C and 1.60 V, which is slower than ss at 100 C at the same
# supply. Fast is ff at -40 C and 1.95 V. Both lie outside the stage's own
# range of 1.7 V to 1.9 V and -20 C to 85 C.
slow_lib=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib

fail() {
    echo "cal_flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools and inputs
# ------------------------------------------------------------------------------

for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no flow at FLOW_HOME (${FLOW_HOME:-unset})"
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || fail "slow or fast Liberty missing under $libs"
[ -f rtl/cal_logic.sv ] || fail "run from the project root"

rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

cat > "$work/cal_logic.sdc" <<'SDC'
current_design cal_logic

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The back-end word moves while CLK is high and is held while it is low, so
# it has until 10 ns before the falling edge that captures it.
set_input_delay -clock clk -max 40 [get_ports {code[*]}]
set_input_delay -clock clk -min 0 [get_ports {code[*]}]
set_input_delay -clock clk -max 20 [get_ports {avg[*] pd}]
set_input_delay -clock clk -min 0 [get_ports {avg[*] pd}]
set_input_delay -clock clk 0 [get_ports rst_n]

# The phi1 latches of the stage open after the fall of CLK and close just
# after its rise. Outputs settle before the fall and move no sooner than
# 0.2 ns after the rise, as in the dac_race bench.
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min -0.2 [all_outputs]

# The reset is asynchronous and enters a two-stage synchroniser, so it keeps
# only a bound on its delay and no removal check.
set_max_delay 10 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
SDC

# ------------------------------------------------------------------------------
# Design configuration
# ------------------------------------------------------------------------------

# Pin access takes most of the run, about 17 CPU seconds for each flip-flop
# type. The flip-flops are therefore held at drive 1, and the detailed router
# reuses the access points of global routing. Padding by one site lets the
# router converge in fewer passes.
cat > "$work/config.mk" <<CONFIG
export DESIGN_NAME         = cal_logic
export PLATFORM            = sky130hd
export FLOW_VARIANT        = $variant
export WORK_HOME           = $work
export VERILOG_FILES       = $root/rtl/cal_logic.sv
export SDC_FILE            = $work/cal_logic.sdc
export SYNTH_HDL_FRONTEND  = slang
export ABC_AREA            = 1

export CORNERS             = slow fast
export SLOW_LIB_FILES      = $slow_lib
export FAST_LIB_FILES      = $fast_lib
export HOLD_SLACK_MARGIN   = 0.1
export DONT_USE_CELLS      = sky130_fd_sc_hd__df*_2 sky130_fd_sc_hd__df*_4

export CORE_UTILIZATION    = 30
export PLACE_DENSITY       = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export OR_SEED             = 1
export NUM_CORES           = 2
export SKIP_REPORT_METRICS = 1
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -no_pin_access
CONFIG

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# The target is the final report, which writes 6_final.odb and its SPEF. The
# GDS is not needed here, and merging it would cost CPU time.
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" "$logs/6_report.log" \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "flow failed, see $work/flow.log"; }
[ -s "$results/6_final.odb" ] && [ -s "$results/6_final.spef" ] || fail "no 6_final.odb or 6_final.spef"

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

# The last count of the router's log must agree with its final report.
route_log=$logs/5_2_route.log
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not complete"
last=$(grep 'DRT-0199\]' "$route_log" | tail -1) || fail "no violation count in $route_log"
violations=$(sed -n 's/^\[INFO DRT-0199\]  *Number of violations = \([0-9][0-9]*\)\.$/\1/p' <<< "$last")
[ -n "$violations" ] || fail "unreadable violation count in $route_log: $last"
[ -f "$reports/5_route_drc.rpt" ] || fail "no 5_route_drc.rpt"
listed=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] || fail "router log gives $violations violations, its report $listed"

# ------------------------------------------------------------------------------
# Timing, one corner at a time
# ------------------------------------------------------------------------------

# Each session reads the routed database and the SPEF that the final step of
# the flow extracts with OpenRCX from the platform's nominal rules. The same
# SPEF serves both corners.
cat > "$work/timing.tcl" <<'TCL'
read_liberty $::env(CAL_LIB)
read_db $::env(CAL_RESULTS)/6_final.odb
read_sdc $::env(CAL_SDC)
read_spef $::env(CAL_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# unannotated drivers
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "partially annotated nets"
}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match Found* $name]} { continue }
  set pin [get_pins $name]
  set cell [get_property [get_cells -of_objects $pin] ref_name]
  set net [get_nets -quiet -of_objects $pin]
  set loads [expr {$net eq "" ? 0 : [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]}]
  # Tie cells and the tree's dummy loads carry no timing.
  if {$cell ne "sky130_fd_sc_hd__conb_1" && $loads > 0} {
    error "net of $name has loads but no parasitics"
  }
}

# constraints
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
  puts $problems
  error "check_setup is not clean"
}

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# Setup includes recovery and the reset bound, and hold includes removal.
foreach {name kind} {setup_slack max hold_slack min} {
  set slack [sta::worst_slack -$kind]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained $kind paths"
  }
  puts [format "%s = %.4f" $name $slack]
}
TCL

slack() {
    local corner=$1 lib=$2
    local log=$work/timing_$corner.log
    CAL_LIB=$lib CAL_RESULTS=$results CAL_SDC=$work/cal_logic.sdc \
        openroad -exit -no_init -threads 2 "$work/timing.tcl" > "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "timing at $corner failed, see $log"; }
    local setup hold
    setup=$(sed -n 's/^setup_slack = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$log")
    hold=$(sed -n 's/^hold_slack = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $log"
    awk -v setup="$setup" -v hold="$hold" 'BEGIN { printf "%.4f\n", setup < hold ? setup : hold }'
}

slow=$(slack slow "$slow_lib")
fast=$(slack fast "$fast_lib")

echo "route_violations = $violations"
echo "slow_slack_ns = $slow"
echo "fast_slack_ns = $fast"
