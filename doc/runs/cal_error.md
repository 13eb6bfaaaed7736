# Calibration with the input off VR/8

stage_cal at tt with the input held at +0.35 V through the calibration, where the forced residue of D = 0 passes the range that the amplifier resolves. The error flag must rise with done and TRIM must return to 32. The ramp after it runs at that code, so the gain error rows are not met by design.

Written by `make cal-error` (mk/record.sh) on 2026-12-22 01:16 UTC, commit a8f3819.
Generated file: edit the make target, not this file.

## stage_cal, tt, calibration input 0.35 V

Command `signoff sim signoff/stage1.toml stage_cal --corner tt --at vcal=0.35 --out build/cal_error`, started 2026-12-22 01:16 UTC, exit status 1.

```text
stage_cal tt vcal=0.35: cal_error=1.8, trim_code=32, gain_error_pct=-0.14891, residue_error_mv=1.8664, ramp_faults=0, reference_v=0.79868, power_mw=1.0128, ramp_min_v=-0.8, ramp_max_v=0.8
row gain_error, missed on the schematic: -0.148914 % (at least -0.1, at most 0.1) at tt vcal=0.35
row residue_error, missed on the schematic: 1.86644 mV (at most 1.5) at tt vcal=0.35
row power, met on the schematic: 1.01276 mW (at most 1.5) at tt vcal=0.35
row function_tt, met on the schematic: 0 (at most 0) at tt vcal=0.35
row function, met on the schematic: 0 (at most 0) at tt vcal=0.35
row cal_error_flag, missed on the schematic: 1.8 (at most 0) at tt vcal=0.35
Not a sign-off. Schematic of clkgen, ladder, comparator, dac_logic, mdac; runs in build/cal_error/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.14891 | % | tt vcal=0.35 | -0.14891 | -0.14891 | missed on the schematic |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 1.8664 | mV | tt vcal=0.35 | 1.8664 | 1.8664 | missed on the schematic |
| Power from the supply, references and bias input during conversion, transistors | at most 1.5 | 1.0128 | mW | tt vcal=0.35 | 1.0128 | 1.0128 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration, typical | at most 0 | 0 |  | tt vcal=0.35 | 0 | 0 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | at most 0 | 0 |  | tt vcal=0.35 | 0 | 0 | met on the schematic |
| Error flag of the start-up search on the whole stage, input at VR/8 | at most 0 | 1.8 |  | tt vcal=0.35 | 1.8 | 1.8 | missed on the schematic |
