# Sign-off run of 2026-12-21 08:54

Written by `signoff run signoff/stage1.toml -j 6` on commit 912cd86 (build/signoff/stage1/spec/table.md, copied unchanged as the first table below). Verdict SIGNOFF OPEN: lock and faults passed, and 20 of 25 spec items passed. The other five are the rows of signoff/pending (model_agreement, logic_bench and the three flow rows). The amplifier is simulated as extracted from its layout (build/layout/amp.gds of layout/amp.tcl, capacitance only) in every row. The MDAC, comparators, ladder, dac_logic and clock generator are schematics with estimated wire loads. The status column of signoff reads "on the schematic" because those blocks are not drawn. The run took 18 minutes on six cores and 6,206 CPU seconds (user time of the whole run, /usr/bin/time).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.04734 | % | tt | -0.04734 | 0.046879 | met on the schematic |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 0.56706 | mV | tt | 0.56706 | 0.56706 | met on the schematic |
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | at most 0.5 | 0.119 | mV | ss_hot | 0.0005 | 0.119 | met on the schematic |
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.216 | deg | ff_cold | 82.216 | 98.348 | met on the schematic |
| Comparator offset sigma, untrimmed, schematic mismatch at typical | at most 12 | 7.1781 | mV | tt, sigma of 30 samples | 7.1781 | 7.1781 | met on the schematic |
| Input-referred noise, sampled kT/C plus amplifier, differential rms, schematic, estimate from .noise | at most 300 | 147.52 | uV | ss_hot | 133.12 | 147.52 | met on the schematic |
| Power from the supply, references and bias input during conversion, transistors | at most 1.5 | 0.99768 | mW | tt | 0.99768 | 0.99768 | met on the schematic |
| Largest gain step between adjacent trim codes | at most 0.1 | 0.099115 | % | ss_cold | 0.098737 | 0.099115 | met on the schematic |
| Smallest gain step between adjacent trim codes, monotonic trim | at least 0 | 0.09303 | % | ff_cold | 0.09303 | 0.09336 | met on the schematic |
| Gain at trim code 0 above the untrimmed gain | at least 3 | 3.1101 | % | ff_cold | 3.1101 | 3.122 | met on the schematic |
| Untrimmed gain above the gain at trim code 63 | at least 3 | 3.0161 | % | ff_cold | 3.0161 | 3.0271 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin, worse of track and hold phases, extracted amplifier | at least 45 | 72.054 | deg | ss_cold | 72.054 | 86.515 | met on the schematic |
| Power-up to output common mode within 10 mV of its target, supply and bias ramped from zero | at most 2 | 1.0975 | us | ss_cold | 0.9975 | 1.0975 | met on the schematic |
| Calibrated trim code, model against transistors | at most 1 |  | codes |  |  |  | not measured |
| Failed checks of the self-checking bench around the stage model | at most 0 | 2 |  | tt | 2 | 2 | missed |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations in the routed calibration logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup and hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup and hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 |  | dB |  |  |  | not measured (stretch) |
| Gain error before calibration, mean over mismatch | no limit | -0.14578 | % | tt, mean of 30 samples | -0.14578 | -0.14578 | measured on the schematic (stretch) |
| Gain error before calibration, sigma over mismatch | no limit | 0.025472 | % | tt, sigma of 30 samples | 0.025472 | 0.025472 | measured on the schematic (stretch) |
| Area of the drawn amplifier core | no limit | 39583 | um2 | the bounding box of amp | 39583 | 39583 | measured (stretch) |
| Smaller non-overlap of phi1 and phi2 | at least 1 | 1.0666 | ns | ff_cold | 1.0666 | 2.0732 | met on the schematic |
| Larger non-overlap of phi1 and phi2 | at most 3 | 2.0751 | ns | ss_hot | 1.0794 | 2.0751 | met on the schematic |
| Fall of phi1e ahead of the fall of phi1 | at least 0.5 | 1.2215 | ns | ff_cold | 1.2215 | 2.1126 | met on the schematic |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

stage_cal at each corner, from the same run (post.log of each run folder):

| Corner | Trim code | Gain error (%) | Peak residue error (mV) | Ramp faults | Power (mW) |
|---|---|---|---|---|---|
| tt | 31 | -0.047 | 0.57 | 0 | 0.998 |
| ss_cold | 31 | -0.040 | 0.99 | 0 | 0.936 |
| ss_hot | 30 | +0.015 | 0.66 | 0 | 0.944 |
| ff_cold | 30 | +0.047 | 0.27 | 0 | 1.052 |

The planted circuit fault tests/faults/one_unit_bridge.patch was caught: on the patched copy the trim_range_up row gave 1.543 % at ff_cold against at least 3 %, with 4 of 4 corners outside.

## Drawn amplifier, 2026-12-21 09:33

Written by `signoff run signoff/amp.toml -j 4` on commit f1aa2d6, whose amplifier is the one of the stage run above (build/signoff/amp/spec/table.md, copied unchanged below). Verdict SIGNOFF PASS: lock, drc, lvs, pex, spec and faults passed, and lef, rebuilt and goals had nothing to judge. DRC ran the kit's KLayout deck and Magic's full rules, without density and antenna rules. The loop testbench ran at the four locked corners on the extracted amplifier, with the MDAC's schematic as its feedback network.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.216 | deg | ff_cold | 82.216 | 98.348 | met |
| Area of the drawn amplifier, CMFB and bias | no limit | 39583 | um2 | the bounding box of amp | 39583 | 39583 | measured (stretch) |

The planted fault tests/faults/pair_finger_swapped.patch, one finger of the input pair wired to INN, was caught by lvs.
