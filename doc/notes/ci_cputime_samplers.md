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

## 3 Fix

The ramps of comp_offset and subadc step by 2 mV a period instead of 0.5 mV, which reads each trip point within 1 mV, about a tenth of the offset sigma, and comp_offset's memory check takes its steps at 0.2 ns. Nothing was done for the whole-stage runs. make cputime was not re-run after the change, and the CPU time of CI is open in signoff/pending.
