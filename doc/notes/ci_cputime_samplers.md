# CPU time after the comparator samplers

## 1 Observation

With the comparators sampled through their own track networks, every testbench that holds comparators ran far longer than before. The following table gives the CPU time of single runs, each one ngspice thread, on 2026-12-22 (the earlier figures from doc/runs/cputime.txt of 2026-12-21).

| Run | Before | After |
|---|---|---|
| stage_cal, one corner | 16.6 min | 20 to 28 min, on a loaded machine |
| subadc inside model_cal, tt, 0.5 mV steps | about 40 s | 289 s |
| comp_offset, one sample, 0.5 mV steps | 20 s | about 300 s on a loaded machine |
| comp_offset, one sample, 2 mV steps, its step run at 0.05 ns | | 106 s |
| comp_offset, one sample, 2 mV steps, its step run at 0.2 ns | | 61 s |

## 2 Cause

Each comparator now carries 24 more MOS and four hold capacitors whose top plates float through the hold phase, and every phase edge switches all of them. The testbenches that ramp the comparators over many clock periods pay that cost at every period.

## 3 Where the time goes

The whole stage was profiled on 2026-12-22 with ngspice's rusage, one thread, on copies of benches/stage_cal.sp run in /tmp with the sign-off's model header. The full run of 12.6 us took 1065 s of CPU time on a lightly loaded machine against 848 s for the deck and cells of commit 646547a, before the samplers and power-down. Both runs took the same steps (55,586 and 54,207 timepoints, 216,000 and 213,000 iterations), so the samplers add no timepoints to the stage. They add devices: the stage now holds 983 MOS (comparators 318, MDAC 270, dac_logic 250, amplifier 84 on its schematic, clock generator 52, ladder 5), and loading them is 72 % of the analysis time.

In the first 1.5 us, 90 % of the 311 accepted timepoints of a period lie in the 6 ns after each clock edge, and 28 % of all timepoints are rejected. Gear integration took 44 % more timepoints, and device bypass off made the run 19 % slower, so the deck keeps trapezoidal integration with bypass.

The runs of a sign-off slow each other. Six copies of the 1.5 us deck run at once took 160 s each against 111 s with fewer large runs beside them. In the sign-off of the clean-clone CI on 9b3546c, stage_cal took 30.5 to 32.6 minutes a corner and startup 3.5 to 3.8 minutes, against 17.8 minutes and about 1.8 minutes alone. The CPU minutes of CI therefore depend on what runs beside each run, and stage_cal alone fills four cores for longer than the 30 minutes of the budget.

## 4 Fixes

1. The ramps of comp_offset and subadc step by 2 mV a period instead of 0.5 mV, and comp_offset's memory check takes its steps at 0.2 ns (commit 131cce5).
2. comp_offset and subadc find each trip point by a binary search in ten conversions (doc/notes/threshold_search.md), about 2.3 times less CPU time a run.
3. The first 1.5 us of stage_cal was run again without the d_cosim logic and its bridges (TRIM held at code 30 by sources), and then without the back-end's switches and B-source quantizer as well. The iteration counts were 23,931 as the bench stands, 23,997 and 23,251, so the benches' digital interface and back-end no longer cost anything that could be cut.

Nothing shortens the whole-stage runs, whose conversions the rows need: stage_cal's 126 cycles from a supply ramp, model_cal's search of 24 cycles, and the short power_down and input_step runs. The CPU time of CI stays open in signoff/pending. make cputime of 2026-12-22 05:31 on b650437 gave 311 CPU minutes, and .ci/run on a clean clone of 4024a64 took 50:02 on eight cores and 271 CPU minutes.
