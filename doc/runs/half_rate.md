# Whole stage at half rate

stage_cal at tt with IBIAS at 5 uA and a 200 ns clock (corner tt_half of benches/half_rate.toml), with the calibration and the 64-point ramp of the full-rate run and the amplifier extracted from its layout.

Written by `make half-rate` (mk/record.sh) on 2026-12-22 00:50 UTC, commit 131cce5.
Generated file: edit the make target, not this file.

## stage_cal, tt at half rate

Command `signoff sim benches/half_rate.toml stage_cal_half_rate --corner tt_half --out build/half_rate`, started 2026-12-22 00:50 UTC, exit status 0.

```text
stage_cal_half_rate tt_half: cal_error=0, trim_code=30, gain_error_pct=0.00014503, residue_error_mv=0.49314, ramp_faults=0, reference_v=0.79873, power_mw=0.51457, ramp_min_v=-0.8, ramp_max_v=0.8
row gain_error_half_rate_stage, met on the schematic: 0.000145031 % (at least -0.1, at most 0.1) at tt_half
row function_half_rate, met on the schematic: 0 (at most 0) at tt_half
row power_half_rate_stage, met on the schematic: 0.514566 mW (at most 0.55) at tt_half
Not a sign-off. Schematic of clkgen, ladder, comparator, dac_logic, mdac; runs in build/half_rate/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration at half rate, whole stage, against the model's gain_error_half_rate row | at least -0.1, at most 0.1 | 0.00014503 | % | tt_half | 0.00014503 | 0.00014503 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration at half rate | at most 0 | 0 |  | tt_half | 0 | 0 | met on the schematic |
| Power from the supply, references and bias input during conversion at half rate | at most 0.55 | 0.51457 | mW | tt_half | 0.51457 | 0.51457 | met on the schematic |
