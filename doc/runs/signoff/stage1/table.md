Copied by make signoff-record from build/signoff/stage1/spec: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF PASS, finished 2026-12-21 19:23 UTC, commit 86bbe48.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.04734 | % | tt | -0.04734 | 0.046879 | met on the schematic |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 0.56706 | mV | tt | 0.56706 | 0.56706 | met on the schematic |
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | at most 0.5 | 0.119 | mV | ss_hot | 0.0005 | 0.119 | met on the schematic |
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.216 | deg | ff_cold | 82.216 | 98.348 | met on the schematic |
| Comparator offset sigma, untrimmed, schematic mismatch at typical | at most 12 | 7.2141 | mV | tt, sigma of 30 samples | 7.2141 | 7.2141 | met on the schematic |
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
| Calibrated trim code, model against transistors | at most 1 | 1 | codes | tt | 0 | 1 | met on the schematic |
| Failed checks of the self-checking bench around the stage model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations in the routed calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner with a 5% derate | at least 0 | 0.419 | ns | tt | 0.419 | 0.419 | met |
| Worst setup and hold slack at the fast corner with a 5% derate | at least 0 | 0.1582 | ns | tt | 0.1582 | 0.1582 | met |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 | 61.056 | dB | tt | 61.056 | 61.07 | met on the schematic (stretch) |
| Gain error before calibration, mean over mismatch | no limit | -0.14578 | % | tt, mean of 30 samples | -0.14578 | -0.14578 | measured on the schematic (stretch) |
| Gain error before calibration, sigma over mismatch | no limit | 0.025472 | % | tt, sigma of 30 samples | 0.025472 | 0.025472 | measured on the schematic (stretch) |
| Area of the drawn amplifier core | no limit | 39583 | um2 | the bounding box of amp | 39583 | 39583 | measured (stretch) |
| Smaller non-overlap of phi1 and phi2 | at least 1 | 1.0666 | ns | ff_cold | 1.0666 | 2.0732 | met on the schematic |
| Larger non-overlap of phi1 and phi2 | at most 3 | 2.0751 | ns | ss_hot | 1.0794 | 2.0751 | met on the schematic |
| Fall of phi1e ahead of the fall of phi1 | at least 0.5 | 1.2215 | ns | ff_cold | 1.2215 | 2.1126 | met on the schematic |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
