# Sign-off run of 2026-12-20 20:33

Written by `signoff run signoff/stage1.toml -j 8` (build/signoff/stage1/spec/table.md, copied unchanged as the first table below). Verdict SIGNOFF OPEN: 20 of 25 spec items passed, the other five are on signoff/pending. Spec group 2114 s on eight cores. All blocks were simulated from their schematics; none is drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.052499 | % | ff_cold | -0.052499 | 0.05106 | met on the schematic |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 0.49671 | mV | tt | 0.49671 | 0.49671 | met on the schematic |
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | at most 0.5 | 0.044143 | mV | ss_hot | 0.0081709 | 0.044143 | met on the schematic |
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 85.194 | deg | ff_cold | 85.194 | 101.49 | met on the schematic |
| Comparator offset sigma, untrimmed, schematic mismatch at typical | at most 12 | 4.9299 | mV | tt, sigma of 30 samples | 4.9299 | 4.9299 | met on the schematic |
| Input-referred noise, sampled kT/C plus amplifier, differential rms, schematic, estimate from .noise | at most 300 | 144.46 | uV | ss_hot | 130.15 | 144.46 | met on the schematic |
| Power from the supply, references and bias input during conversion, transistors | at most 1.5 | 0.84245 | mW | tt | 0.84245 | 0.84245 | met on the schematic |
| Largest gain step between adjacent trim codes | at most 0.1 | 0.09911 | % | ss_cold | 0.098732 | 0.09911 | met on the schematic |
| Smallest gain step between adjacent trim codes, monotonic trim | at least 0 | 0.093026 | % | ff_cold | 0.093026 | 0.093356 | met on the schematic |
| Gain at trim code 0 above the untrimmed gain | at least 3 | 3.1099 | % | ff_cold | 3.1099 | 3.1218 | met on the schematic |
| Untrimmed gain above the gain at trim code 63 | at least 3 | 3.016 | % | ff_cold | 3.016 | 3.027 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin, worse of track and hold phases, extracted amplifier | at least 45 | 73.495 | deg | ss_cold | 73.495 | 81.709 | met on the schematic |
| Power-up to output common mode within 10 mV of its target, supply and bias ramped from zero | at most 2 | 0.8975 | us | tt | 0.8975 | 0.8975 | met on the schematic |
| Calibrated trim code, model against transistors | at most 1 |  | codes |  |  |  | not measured |
| Failed checks of the self-checking bench around the stage model | at most 0 | 2 |  | tt | 2 | 2 | missed |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations in the routed calibration logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup and hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup and hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 |  | dB |  |  |  | not measured (stretch) |
| Gain error before calibration, mean over mismatch | no limit | -0.15141 | % | tt, mean of 30 samples | -0.15141 | -0.15141 | measured on the schematic (stretch) |
| Gain error before calibration, sigma over mismatch | no limit | 0.026515 | % | tt, sigma of 30 samples | 0.026515 | 0.026515 | measured on the schematic (stretch) |
| Area of the drawn amplifier core | no limit |  | um2 |  |  |  | not measured (stretch) |
| Smaller non-overlap of phi1 and phi2 | at least 1 | 1.3033 | ns | ff_cold | 1.3033 | 2.4597 | met on the schematic |
| Larger non-overlap of phi1 and phi2 | at most 3 | 2.4757 | ns | ss_hot | 1.3168 | 2.4757 | met on the schematic |
| Fall of phi1e ahead of the fall of phi1 | at least 0.5 | 1.1687 | ns | ff_cold | 1.1687 | 2.071 | met on the schematic |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

stage_cal at each corner, from the same run:

| Corner | Trim code | Gain error (%) | Peak residue error (mV) | Ramp faults | Power (mW) |
|---|---|---|---|---|---|
| tt | 30 | +0.047 | 0.50 | 0 | 0.842 |
| ss_cold | 30 | +0.051 | 0.53 | 0 | 0.791 |
| ss_hot | 30 | +0.027 | 0.44 | 0 | 0.794 |
| ff_cold | 31 | -0.052 | 0.81 | 0 | 0.892 |
