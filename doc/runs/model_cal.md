# Stage model at tt

The model_cal testbench at tt (block testbenches, fitted parameters, the model's calibration with 16 pairs and the search on transistors), then the model alone with those parameters: calibration over 200 noise seeds with 16 and with 256 pairs, the gain error of each chosen code from a noiseless ramp on the model, and a 4096-point sine record with an ideal 10-bit back-end.

Written by `make model-cal` (mk/record.sh) on 2026-12-21 11:16 UTC, commit 5de3bee.
Generated file: edit the make target, not this file.

## model_cal testbench, tt

Command `signoff sim signoff/stage1.toml model_cal --corner tt --out build/model_cal/signoff`, started 2026-12-21 11:16 UTC, exit status 0.

```text
model_cal tt: vr_v=0.8, threshold0_mv=-493.17, threshold1_mv=-296.03, threshold2_mv=-98.826, threshold3_mv=98.002, threshold4_mv=295.59, threshold5_mv=493.07, gain_code0=1.0302, gain_code1=1.0292, gain_code2=1.0282, gain_code3=1.0272, gain_code4=1.0262, gain_code5=1.0252, gain_code6=1.0242, gain_code7=1.0231, gain_code8=1.0221, gain_code9=1.0211, gain_code10=1.0201, gain_code11=1.0191, gain_code12=1.0181, gain_code13=1.0171, gain_code14=1.0162, gain_code15=1.0152, gain_code16=1.0142, gain_code17=1.0132, gain_code18=1.0122, gain_code19=1.0112, gain_code20=1.0102, gain_code21=1.0093, gain_code22=1.0083 and 58 more
row model_agreement, met on the schematic: 1 codes (at most 1) at tt
row sndr, met on the schematic: 61.0559 dB (at least 58) at tt
Not a sign-off. Schematic of mdac, comparator, ladder, dac_logic, clkgen; runs in build/model_cal/signoff/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated trim code, model against transistors | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 | 61.056 | dB | tt | 61.056 | 61.056 | met on the schematic (stretch) |

## Model records

Command `python3 -m nouvra.model_cal record --seeds 200 --out build/model_cal --params build/model_cal/signoff/spec/model_cal/tt/stage_params.txt`, started 2026-12-21 11:23 UTC, exit status 0.

```text
Parameters: build/model_cal/signoff/spec/model_cal/tt/stage_params.txt
AVG = 4 (16 pairs), 200 noise seeds, 234 cycles from reset (23.4 us):
  trim codes 30 (89), 31 (111)
  calibrated gain error mean -0.0009 %, sigma 0.0478 %, from -0.0436 to +0.0524 %, 0 of 200 beyond 0.1 %
AVG = 8 (256 pairs), 200 noise seeds, 3114 cycles from reset (311.4 us):
  trim codes 30 (38), 31 (162)
  calibrated gain error mean -0.0254 %, sigma 0.0378 %, from -0.0436 to +0.0524 %, 0 of 200 beyond 0.1 %
Sine record: 4096 conversions at trim code 30, input bin 1021 (2.4927 MHz), 0.7552 V peak, ideal 10-bit back-end
  sndr_db = 61.06
  spectrum in build/model_cal/spectrum.csv
```
