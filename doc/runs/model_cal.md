# Stage model at tt

The model_cal testbench at tt (block testbenches, fitted parameters, the model's calibration with 16 pairs and the search on transistors), then the model alone with those parameters: calibration over 200 noise seeds with 16 and with 256 pairs, the gain error of each chosen code from a noiseless ramp on the model, and a 4096-point sine record with an ideal 10-bit back-end.

Written by `make model-cal` (mk/record.sh) on 2026-12-22 19:15 UTC, commit 203feaa.
Generated file: edit the make target, not this file.

## model_cal testbench, tt

Command `signoff sim signoff/stage1.toml model_cal --corner tt --out build/model_cal/signoff`, started 2026-12-22 19:15 UTC, exit status 0.

```text
model_cal tt: vr_v=0.8, threshold0_mv=-500.75, threshold1_mv=-303.25, threshold2_mv=-101.75, threshold3_mv=101.75, threshold4_mv=303.25, threshold5_mv=500.75, gain_code0=1.0302, gain_code1=1.0292, gain_code2=1.0282, gain_code3=1.0272, gain_code4=1.0262, gain_code5=1.0252, gain_code6=1.0241, gain_code7=1.0231, gain_code8=1.0221, gain_code9=1.0211, gain_code10=1.0201, gain_code11=1.0191, gain_code12=1.0181, gain_code13=1.0171, gain_code14=1.0161, gain_code15=1.0152, gain_code16=1.0142, gain_code17=1.0132, gain_code18=1.0122, gain_code19=1.0112, gain_code20=1.0102, gain_code21=1.0093, gain_code22=1.0083 and 63 more
row model_agreement, met on the schematic: 0 codes (at most 1) at tt
row sndr, met on the schematic: 61.0566 dB (at least 58) at tt
row model_error_flag, met on the schematic: 0 (at most 0) at tt
Not a sign-off. Schematic of mdac, comparator, ladder, dac_logic, clkgen; runs in build/model_cal/signoff/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated trim code, model against transistors | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 | 61.057 | dB | tt | 61.057 | 61.057 | met on the schematic (stretch) |
| Error flag of the search on the model, input at VR/8 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

## Figures and parameters of the model_cal run

tt, command.log:

```text
vr_v = 0.8
threshold0_mv = -500.752
threshold1_mv = -303.249
threshold2_mv = -101.748
threshold3_mv = 101.752
threshold4_mv = 303.248
threshold5_mv = 500.748
gain_code0 = 1.03022543
gain_code1 = 1.02920710
gain_code2 = 1.02819079
gain_code3 = 1.02717648
gain_code4 = 1.02616417
gain_code5 = 1.02515386
gain_code6 = 1.02414554
gain_code7 = 1.02313921
gain_code8 = 1.02213484
gain_code9 = 1.02113246
gain_code10 = 1.02013204
gain_code11 = 1.01913358
gain_code12 = 1.01813708
gain_code13 = 1.01714253
gain_code14 = 1.01614992
gain_code15 = 1.01515925
gain_code16 = 1.01417050
gain_code17 = 1.01318369
gain_code18 = 1.01219880
gain_code19 = 1.01121583
gain_code20 = 1.01023476
gain_code21 = 1.00925561
gain_code22 = 1.00827835
gain_code23 = 1.00730298
gain_code24 = 1.00632951
gain_code25 = 1.00535791
gain_code26 = 1.00438820
gain_code27 = 1.00342035
gain_code28 = 1.00245438
gain_code29 = 1.00149026
gain_code30 = 1.00052800
gain_code31 = 0.99956759
gain_code32 = 0.99860904
gain_code33 = 0.99765232
gain_code34 = 0.99669743
gain_code35 = 0.99574437
gain_code36 = 0.99479314
gain_code37 = 0.99384372
gain_code38 = 0.99289612
gain_code39 = 0.99195033
gain_code40 = 0.99100634
gain_code41 = 0.99006415
gain_code42 = 0.98912375
gain_code43 = 0.98818514
gain_code44 = 0.98724831
gain_code45 = 0.98631325
gain_code46 = 0.98537997
gain_code47 = 0.98444846
gain_code48 = 0.98351873
gain_code49 = 0.98259073
gain_code50 = 0.98166449
gain_code51 = 0.98074000
gain_code52 = 0.97981725
gain_code53 = 0.97889623
gain_code54 = 0.97797695
gain_code55 = 0.97705939
gain_code56 = 0.97614356
gain_code57 = 0.97522945
gain_code58 = 0.97431704
gain_code59 = 0.97340635
gain_code60 = 0.97249735
gain_code61 = 0.97159006
gain_code62 = 0.97068446
gain_code63 = 0.96978054
offset_mv = 0.476345
tau_ns = 4.13643
slew_v_per_us = 100.655
hold_ns = 45.6538
noise_uv = 139.374
clip_v = 1.5246
wake_conversions = 20
# wake_conversions from the limit of the wake-up row, no wake-up testbench given
model_trim = 30
model_err = 0
model_gain_error_pct = 0.05106
sndr_db = 61.0566
transistor_trim = 30
search_err = 0
search_done_us = 2.4
code_diff = 0
cpu_trim_s = 54.5
cpu_settle_s = 39.2
cpu_subadc_s = 24.8
cpu_noise_s = 5.5
cpu_swing_s = 34.0
cpu_model_s = 0.5
cpu_search_s = 170.6
```

## Model records

Command `python3 -m nouvra.model_cal record --seeds 200 --out build/model_cal --params build/model_cal/signoff/spec/model_cal/tt/stage_params.txt`, started 2026-12-22 19:20 UTC, exit status 0.

```text
Parameters: build/model_cal/signoff/spec/model_cal/tt/stage_params.txt
AVG = 4 (16 pairs), 200 noise seeds, 234 cycles from reset (23.4 us):
  trim codes 30 (99), 31 (101)
  error flag raised in 0 of 200
  calibrated gain error mean +0.0026 %, sigma 0.0481 %, from -0.0450 to +0.0511 %, 0 of 200 beyond 0.1 %
AVG = 8 (256 pairs), 200 noise seeds, 3114 cycles from reset (311.4 us):
  trim codes 30 (50), 31 (150)
  error flag raised in 0 of 200
  calibrated gain error mean -0.0210 %, sigma 0.0417 %, from -0.0450 to +0.0511 %, 0 of 200 beyond 0.1 %
Sine record: 4096 conversions at trim code 30, input bin 1021 (2.4927 MHz), 0.7552 V peak, ideal 10-bit back-end
  sndr_db = 61.06
  spectrum in build/model_cal/spectrum.csv
```
