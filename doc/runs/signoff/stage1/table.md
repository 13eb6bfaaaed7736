Copied by make signoff-record from build/signoff/stage1/spec: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF FAIL, finished 2026-12-22 01:55 UTC, 1 of its inputs changed since, checkout at commit 5ed9fb1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.04305 | % | ss_cold | -0.04305 | 0.042344 | met on the schematic |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 0.84774 | mV | tt | 0.84774 | 0.84774 | met on the schematic |
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | at most 0.5 | 0.1808 | mV | ss_hot | 0.0038 | 0.1808 | met on the schematic |
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.294 | deg | ff_cold | 82.294 | 97.907 | met on the schematic |
| Comparator offset sigma, untrimmed, schematic mismatch at typical | at most 12 | 8.8714 | mV | tt, sigma of 30 samples | 8.8714 | 8.8714 | met on the schematic |
| Input-referred noise, sampled kT/C plus amplifier, differential rms, estimate from .noise | at most 300 | 146.12 | uV | ss_hot | 131.86 | 146.12 | met on the schematic |
| Power from the supply, references and bias input during conversion, transistors | at most 1.5 | 1.0128 | mW | tt | 1.0128 | 1.0128 | met on the schematic |
| Largest gain step between adjacent trim codes | at most 0.1 | 0.099114 | % | ss_cold | 0.098736 | 0.099114 | met on the schematic |
| Smallest gain step between adjacent trim codes, monotonic trim | at least 0 | 0.093029 | % | ff_cold | 0.093029 | 0.093359 | met on the schematic |
| Gain at trim code 0 above the untrimmed gain | at least 3 | 3.1101 | % | ff_cold | 3.1101 | 3.122 | met on the schematic |
| Untrimmed gain above the gain at trim code 63 | at least 3 | 3.0161 | % | ff_cold | 3.0161 | 3.0271 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin, worse of track and hold phases, extracted amplifier | at least 45 | 73.229 | deg | ss_cold | 73.229 | 87.645 | met on the schematic |
| Power-up to output common mode within 10 mV of its target, supply and bias ramped from zero | at most 2 | 1.0975 | us | ss_cold | 0.9975 | 1.0975 | met on the schematic |
| Calibrated trim code, model against transistors | at most 1 | 1 | codes | ss_cold | 0 | 1 | met on the schematic |
| Failed checks of the self-checking bench around the stage model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations in the routed calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner with a 5% derate | at least 0 | 0.2001 | ns | tt | 0.2001 | 0.2001 | met |
| Worst setup and hold slack at the fast corner with a 5% derate | at least 0 | 0.1031 | ns | tt | 0.1031 | 0.1031 | met |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 | 61.052 | dB | ss_hot | 61.052 | 61.081 | met on the schematic (stretch) |
| Gain error before calibration, mean over mismatch | no limit | -0.1349 | % | tt, mean of 30 samples | -0.1349 | -0.1349 | measured on the schematic (stretch) |
| Gain error before calibration, sigma over mismatch | no limit | 0.024149 | % | tt, sigma of 30 samples | 0.024149 | 0.024149 | measured on the schematic (stretch) |
| Area of the drawn amplifier core | no limit | 43608 | um2 | the bounding box of amp | 43608 | 43608 | measured (stretch) |
| Smaller non-overlap of phi1 and phi2 | at least 1.3 | 1.396 | ns | ff_cold | 1.396 | 2.6729 | met on the schematic |
| Larger non-overlap of phi1 and phi2 | at most 3 | 2.8198 | ns | ss_hot | 1.4526 | 2.8198 | met on the schematic |
| Fall of phi1e ahead of the fall of phi1 | at least 0.5 | 1.5497 | ns | ff_cold | 1.5497 | 2.7172 | met on the schematic |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Error flag of the start-up search on the whole stage, input at VR/8 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Error flag of the search on the model, input at VR/8 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Lag of the MDAC's sample behind an input moving at 21 mV/ns through mid-scale | at most 3 | 1.9082 | ns | ss_cold | 0.34652 | 1.9082 | met on the schematic |
| Sampled-input error after a full-scale column step | at most 0.1 | 0.018809 | mV | tt | 0.0054495 | 0.018809 | met on the schematic |
| Sub-ADC's held input against the MDAC's sample, input moving at 21 mV/ns | at most 15 | 6.3732 | mV | ss_hot | 0.38394 | 6.3732 | met on the schematic |
| Move of a comparator's held differential input before its decision | at most 5 | 3.9195 | mV | ss_cold | 1.3061 | 3.9195 | met on the schematic |
| First in-range conversion after three at 125 % of full scale, reconstructed, 10-bit LSB | at most 1 | 0.58604 | LSB | ss_hot | 0.21686 | 0.58604 | met on the schematic |
| Current into the stage's VDD pin in power-down, bias generator off | at most 1 | 0.10804 | uA | ss_hot | 0.023604 | 0.10804 | met on the schematic |
| Current into the stage's VDD pin in power-down, bias generator left on | at most 1 | 0.08349 | uA | ss_hot | 0.0035153 | 0.08349 | met on the schematic |
| Current into VREFP, VREFN and VCM in power-down | at most 0.1 | 0.0092514 | uA | tt | 0.0020911 | 0.0092514 | met on the schematic |
| Conversions from the fall of PD to the first residue within 0.5 mV of the steady one | at most 20 | 9 |  | ss_cold | 5 | 9 | met on the schematic |
| Move of the latched trim code across a power-down | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power of the stage at IBIAS = 5 uA and a 200 ns period | at most 0.55 | 0.51344 | mW | tt ibias=5e-06 period=2e-07 | 0.51344 | 0.51344 | met on the schematic |
| Residue settling error for a 0.4 V differential step at half rate (IBIAS 5 uA, 200 ns period), extracted amplifier | at most 0.5 | 0.1269 | mV | ss_hot ibias=5e-06 period=2e-07 | 0.0076 | 0.1269 | met on the schematic |
| Hold-phase differential loop phase margin at the half-rate bias of 5 uA, extracted amplifier | at least 60 | 83.749 | deg | ff_cold ibias=5e-06 | 83.749 | 91.171 | met on the schematic |
| Common-mode loop phase margin, worse of track and hold phases, at the half-rate bias of 5 uA, extracted amplifier | at least 45 | 77.996 | deg | ss_cold ibias=5e-06 | 77.996 | 91.21 | met on the schematic |
| Gain error at the model's calibrated trim code, 16 pairs, block benches at IBIAS 5 uA and a 200 ns period | at least -0.1, at most 0.1 |  | % |  |  |  | not measured |
