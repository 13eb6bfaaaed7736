# Stage model at tt

The model_cal testbench at tt (block testbenches, fitted parameters, the model's calibration with 16 pairs and the search on transistors), then the model alone with those parameters: calibration over 200 noise seeds with 16 and with 256 pairs, the gain error of each chosen code from a noiseless ramp on the model, and a 4096-point sine record with an ideal 10-bit back-end.

Written by `make model-cal` (mk/record.sh) on 2026-12-21 19:23 UTC, commit 86bbe48.
Generated file: edit the make target, not this file.

## model_cal testbench, tt

Command `signoff sim signoff/stage1.toml model_cal --corner tt --out build/model_cal/signoff`, started 2026-12-21 19:23 UTC, exit status 0.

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

## Figures and parameters of the model_cal run

tt, command.log:

```text
vr_v = 0.8
threshold0_mv = -493.174
threshold1_mv = -296.026
threshold2_mv = -98.8255
threshold3_mv = 98.0018
threshold4_mv = 295.586
threshold5_mv = 493.068
gain_code0 = 1.03023303
gain_code1 = 1.02921468
gain_code2 = 1.02819836
gain_code3 = 1.02718404
gain_code4 = 1.02617172
gain_code5 = 1.02516139
gain_code6 = 1.02415306
gain_code7 = 1.02314671
gain_code8 = 1.02214233
gain_code9 = 1.02113993
gain_code10 = 1.02013950
gain_code11 = 1.01914103
gain_code12 = 1.01814451
gain_code13 = 1.01714995
gain_code14 = 1.01615733
gain_code15 = 1.01516664
gain_code16 = 1.01417788
gain_code17 = 1.01319105
gain_code18 = 1.01220615
gain_code19 = 1.01122317
gain_code20 = 1.01024209
gain_code21 = 1.00926292
gain_code22 = 1.00828565
gain_code23 = 1.00731027
gain_code24 = 1.00633678
gain_code25 = 1.00536517
gain_code26 = 1.00439544
gain_code27 = 1.00342758
gain_code28 = 1.00246159
gain_code29 = 1.00149746
gain_code30 = 1.00053519
gain_code31 = 0.99957476
gain_code32 = 0.99861620
gain_code33 = 0.99765946
gain_code34 = 0.99670456
gain_code35 = 0.99575149
gain_code36 = 0.99480024
gain_code37 = 0.99385082
gain_code38 = 0.99290320
gain_code39 = 0.99195739
gain_code40 = 0.99101339
gain_code41 = 0.99007118
gain_code42 = 0.98913077
gain_code43 = 0.98819214
gain_code44 = 0.98725530
gain_code45 = 0.98632023
gain_code46 = 0.98538694
gain_code47 = 0.98445541
gain_code48 = 0.98352566
gain_code49 = 0.98259765
gain_code50 = 0.98167140
gain_code51 = 0.98074689
gain_code52 = 0.97982413
gain_code53 = 0.97890310
gain_code54 = 0.97798380
gain_code55 = 0.97706623
gain_code56 = 0.97615039
gain_code57 = 0.97523625
gain_code58 = 0.97432384
gain_code59 = 0.97341313
gain_code60 = 0.97250412
gain_code61 = 0.97159681
gain_code62 = 0.97069119
gain_code63 = 0.96978727
offset_mv = 0.461254
tau_ns = 4.06062
slew_v_per_us = 100.626
hold_ns = 46.6134
noise_uv = 140.788
model_trim = 30
model_gain_error_pct = 0.05239
sndr_db = 61.0559
transistor_trim = 31
search_done_us = 2.4
code_diff = 1
cpu_trim_s = 36.1
cpu_settle_s = 28.7
cpu_subadc_s = 21.4
cpu_noise_s = 4.2
cpu_model_s = 0.3
cpu_search_s = 139.8
```

## Model records

Command `python3 -m nouvra.model_cal record --seeds 200 --out build/model_cal --params build/model_cal/signoff/spec/model_cal/tt/stage_params.txt`, started 2026-12-21 19:27 UTC, exit status 0.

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
