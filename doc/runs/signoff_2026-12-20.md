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

## Repaired benches, single-bench runs of 2026-12-21

After this run, five benches were repaired after the review of the first landing (findings F2, F7, F8, F9 and F11 of the design review). The following table lists the changes.

| Bench | Change |
|---|---|
| settle | Next-stage switch of stage_cal (2/0.15 um NMOS, 4/0.35 um PMOS). Phases come from the clkgen cell. The input steps in the last track phase, so the residue moves from 0 to 0.4 V against a next-stage capacitor that holds 0 V, and it is read at the stage's own fall of phi2 (phi2 rise of the held cycle plus the phi2 width that the generator makes in the cycle before). |
| noise | Next-stage switch of stage_cal. |
| startup | Next-stage switch of stage_cal. The output common mode is timed to within 10 mV of VCMO at the same instant, and the final difference is printed as cm_error_mv. |
| clkgen_check | Each phase is loaded with the gates that the stage hangs on it (21 sampling and reset switches, 2 X resets, 8 CMFB switches and a logic inverter on PHI1 and PHI1B, 2 switches on PHI1E and PHI1EB, 2 feedback switches, 8 CMFB switches, 6 code gates and the 9 MDAC drivers on PHI2 and PHI2B) instead of 200 fF. |
| comp_offset | The outer comparator (+0.5 V taps, 1.15 V and 0.65 V) is measured beside the inner one. offset_mv is the outer comparator, whose sigma is the larger, and the inner one prints as offset_inner_mv. |

Each bench was run alone on the same schematics with `signoff sim signoff/stage1.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold -j 2` (comp_offset with `--samples 0`, and again at tt with its 30 mismatch samples). No whole sign-off was run. The following table gives the new figures by corner beside the old ones, which are the worst and the range of the table above, since that run kept no figure by corner.

| Row | Limit | Old worst (range) | tt | ss_cold | ss_hot | ff_cold | New worst |
|---|---|---|---|---|---|---|---|
| settling, mV | at most 0.5 | 0.0441 at ss_hot (0.0082 to 0.0441) | 0.0087 | 0.0204 | 0.1255 | 0.0036 | 0.1255 at ss_hot, met |
| noise, uV | at most 300 | 144.46 at ss_hot (130.15 to 144.46) | 138.45 | 133.20 | 146.62 | 136.29 | 146.62 at ss_hot, met |
| startup, us | at most 2 | 0.8975 at tt (0.8975) | 0.8975 | 0.8975 | 0.8975 | 0.9975 | 0.9975 at ff_cold, met |
| nonoverlap_min, ns | at least 1 | 1.3033 at ff_cold (1.3033 to 2.4597) | 1.4798 | 1.8327 | 2.0732 | 1.0666 | 1.0666 at ff_cold, met |
| nonoverlap_max, ns | at most 3 | 2.4757 at ss_hot (1.3168 to 2.4757) | 1.4903 | 1.8665 | 2.0751 | 1.0794 | 2.0751 at ss_hot, met |
| bottom_plate_lead, ns | at least 0.5 | 1.1687 at ff_cold (1.1687 to 2.071) | 1.6145 | 2.0094 | 2.1126 | 1.2215 | 1.2215 at ff_cold, met |
| comparator_offset, mV sigma of 30 at tt | at most 12 | 4.93, inner comparator | 7.18 | | | | 7.18, outer comparator, met |

The settling error at ss_hot is about three times the old figure, because the next-stage capacitor now starts 0.4 V away from the residue. The non-overlap at ff_cold lost 0.24 ns to the real gate load and keeps 0.067 ns of margin. Figures of the same runs that no row judges are listed below.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| startup.cm_error_mv, final CM less VCMO | +2.06 | -4.92 | -1.86 | +6.36 |
| comp_offset.offset_mv, outer, no mismatch | -4.77 | -3.97 | -4.48 | -5.41 |
| comp_offset.offset_inner_mv, no mismatch | -1.84 | -1.33 | -1.51 | -2.62 |
| settle.phi2_width_ns, from the clkgen cell | 48.42 | 48.03 | 47.81 | 48.84 |

Over the 30 mismatch samples at tt, offset_mv spans -19.96 to +12.62 mV (sigma 7.18) and offset_inner_mv -12.59 to +10.13 mV (sigma 4.95).

## Planted circuit fault, run of 2026-12-21

tests/faults/one_unit_bridge.patch was applied to a copy of the project and `signoff sim signoff/stage1.toml trim --corner tt` was run there. The trim step fell to 0.0491 % and the range to 1.5465 % up and 1.5227 % down, so the trim_range_up and trim_range_down rows missed, as the fault's entry in signoff/stage1.toml expects.
