# Calibration over mismatch

stage_cal over 8 fixed-seed mismatch samples at tt (benches/cal_mismatch.toml), with the calibrated gain error and trim code of each sample.

Written by `make cal-mismatch` (mk/record.sh) on 2026-12-21 08:08 UTC, commit c3e565f.
Generated file: edit the make target, not this file.

## stage_cal, tt

Command `signoff sim benches/cal_mismatch.toml stage_cal --corner tt --samples 8 -j 3 --out build/cal_mismatch`, started 2026-12-21 08:08 UTC, exit status 0.

```text
stage_cal tt: trim_code=31, gain_error_pct=-0.04734, residue_error_mv=0.56706, ramp_faults=0, reference_v=0.79871, power_mw=0.99768, ramp_min_v=-0.8, ramp_max_v=0.8
stage_cal tt mismatch: trim_code=30..31(sigma 0.518), gain_error_pct=-0.057487..0.068847(sigma 0.0476), residue_error_mv=0.24631..0.81594(sigma 0.213), ramp_faults=0, reference_v=0.79868..0.79874(sigma 1.81e-05), power_mw=0.96053..1.0266(sigma 0.027), ramp_min_v=-0.80001..-0.79999(sigma 9.57e-06), ramp_max_v=0.8..0.8(sigma 1.91e-06)
row gain_error, met on the schematic: -0.0473397 % (at least -0.1, at most 0.1) at tt
row residue_error, met on the schematic: 0.567059 mV (at most 1.5) at tt
row power, met on the schematic: 0.997684 mW (at most 1.5) at tt
row function_tt, met on the schematic: 0 (at most 0) at tt
row function, met on the schematic: 0 (at most 0) at tt
row gain_error_mismatch, measured on the schematic: 0.0260871 % (no limit) at tt sample 1; 8 values from -0.057487 to 0.068847
row trim_code_mismatch, measured on the schematic: 30 codes (no limit) at tt sample 1; 8 values from 30 to 31
Not a sign-off. Schematic of clkgen, ladder, comparator, dac_logic, mdac; runs in build/cal_mismatch/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.04734 | % | tt | -0.04734 | -0.04734 | met on the schematic |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 0.56706 | mV | tt | 0.56706 | 0.56706 | met on the schematic |
| Power from the supply, references and bias input during conversion, transistors | at most 1.5 | 0.99768 | mW | tt | 0.99768 | 0.99768 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gain error after calibration over mismatch, printed against the gain_error row | no limit | 0.026087 | % | tt sample 1 | -0.057487 | 0.068847 | measured on the schematic (stretch) |
| Calibrated trim code over mismatch | no limit | 30 | codes | tt sample 1 | 30 | 31 | measured on the schematic (stretch) |

## Figures of each sample

tt, post.log:

```text
trim_code = 31
gain_error_pct = -0.0473397
residue_error_mv = 0.567059
ramp_faults = 0
reference_v = 0.798715
power_mw = 0.997684
ramp_min_v = -0.799996
ramp_max_v = 0.799999
```

tt_sample_1, post.log:

```text
trim_code = 30
gain_error_pct = 0.0260871
residue_error_mv = 0.246306
ramp_faults = 0
reference_v = 0.798696
power_mw = 1.01526
ramp_min_v = -0.80001
ramp_max_v = 0.800003
```

tt_sample_2, post.log:

```text
trim_code = 31
gain_error_pct = 0.0185726
residue_error_mv = 0.810693
ramp_faults = 0
reference_v = 0.798706
power_mw = 0.991702
ramp_min_v = -0.799988
ramp_max_v = 0.800001
```

tt_sample_3, post.log:

```text
trim_code = 31
gain_error_pct = -0.0375467
residue_error_mv = 0.523327
ramp_faults = 0
reference_v = 0.798739
power_mw = 0.969028
ramp_min_v = -0.800003
ramp_max_v = 0.799999
```

tt_sample_4, post.log:

```text
trim_code = 30
gain_error_pct = 0.0422653
residue_error_mv = 0.312904
ramp_faults = 0
reference_v = 0.798717
power_mw = 1.02661
ramp_min_v = -0.800013
ramp_max_v = 0.800003
```

tt_sample_5, post.log:

```text
trim_code = 31
gain_error_pct = -0.0574874
residue_error_mv = 0.729371
ramp_faults = 0
reference_v = 0.798682
power_mw = 0.991696
ramp_min_v = -0.800005
ramp_max_v = 0.800002
```

tt_sample_6, post.log:

```text
trim_code = 31
gain_error_pct = -0.0255
residue_error_mv = 0.61699
ramp_faults = 0
reference_v = 0.798709
power_mw = 0.960527
ramp_min_v = -0.800011
ramp_max_v = 0.800003
```

tt_sample_7, post.log:

```text
trim_code = 31
gain_error_pct = -0.054719
residue_error_mv = 0.815944
ramp_faults = 0
reference_v = 0.798687
power_mw = 1.02572
ramp_min_v = -0.799997
ramp_max_v = 0.799998
```

tt_sample_8, post.log:

```text
trim_code = 30
gain_error_pct = 0.0688474
residue_error_mv = 0.602283
ramp_faults = 0
reference_v = 0.798711
power_mw = 0.965004
ramp_min_v = -0.79999
ramp_max_v = 0.800001
```
