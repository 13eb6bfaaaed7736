# Corner crossings

Every bench but stage_cal, at the supply, temperature and passive crossings beyond the four locked corners, and stage_cal at the two passive crossings. The corners are defined in benches/crossings.toml, and the locked rows judge every figure. Slow and cold at 1.7 V is the locked corner ss_cold, so that crossing is taken at 1.9 V.

Written by `make crossings` (mk/record.sh) on 2026-12-21 08:08 UTC, commit c3e565f.
Generated file: edit the make target, not this file.

## Short benches at the crossings

Command `signoff sim benches/crossings.toml settle loop comp_offset noise trim startup mdac_gain clkgen_check dac_race --corner ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_cold_highrc --samples 0 -j 3 --out build/crossings/short`, started 2026-12-21 08:08 UTC, exit status 0.

```text
settle ss_cold_hv: vsupply=1.9, rise_clocked=2.5339e-07, fall_clocked=3.0186e-07, rise_held=3.5339e-07, residue_sample=0.39944, residue_final=0.39944, error_mv=0.0022, residue_v=0.39944, phi2_width_ns=48.465
settle ff_hot_lv: vsupply=1.7, rise_clocked=2.5375e-07, fall_clocked=3.0206e-07, rise_held=3.5375e-07, residue_sample=0.39923, residue_final=0.39925, error_mv=0.023, residue_v=0.39925, phi2_width_ns=48.304
settle ss_cold_lowrc: vsupply=1.7, rise_clocked=2.5451e-07, fall_clocked=3.025e-07, rise_held=3.5451e-07, residue_sample=0.39934, residue_final=0.39934, error_mv=0.0005, residue_v=0.39934, phi2_width_ns=47.983
settle ff_cold_highrc: vsupply=1.9, rise_clocked=2.5266e-07, fall_clocked=3.0148e-07, rise_held=3.5266e-07, residue_sample=0.39942, residue_final=0.39942, error_mv=0.0031, residue_v=0.39942, phi2_width_ns=48.815
loop ss_cold_hv: dm_gain_db=76.041, dm_ugf_hz=3.8013e+07, dm_phase_deg=-94.421, cm_hold_ugf_hz=1.9229e+07, cm_hold_phase_deg=-90.106, cm_track_ugf_hz=6.8434e+07, cm_track_phase_deg=-101.69, swing_gain_db=73.651, pm_deg=85.579, ugf_mhz=38.013, cm_pm_hold_deg=89.894, cm_pm_track_deg=78.312, cm_ugf_hold_mhz=19.229, cm_ugf_track_mhz=68.434, cm_pm_deg=78.312, dc_gain_db=76.041, dc_gain_swing_db=73.651, swing_v=0.39993
loop ff_hot_lv: dm_gain_db=70.14, dm_ugf_hz=2.9976e+07, dm_phase_deg=-95.411, cm_hold_ugf_hz=1.4264e+07, cm_hold_phase_deg=-86.522, cm_track_ugf_hz=4.8792e+07, cm_track_phase_deg=-94.314, swing_gain_db=62.474, pm_deg=84.589, ugf_mhz=29.976, cm_pm_hold_deg=93.478, cm_pm_track_deg=85.686, cm_ugf_hold_mhz=14.264, cm_ugf_track_mhz=48.792, cm_pm_deg=85.686, dc_gain_db=70.14, dc_gain_swing_db=62.474, swing_v=0.39985
loop ss_cold_lowrc: dm_gain_db=74.488, dm_ugf_hz=4.8089e+07, dm_phase_deg=-87.393, cm_hold_ugf_hz=1.708e+07, cm_hold_phase_deg=-89.575, cm_track_ugf_hz=5.2537e+07, cm_track_phase_deg=-102.28, swing_gain_db=70.51, pm_deg=92.607, ugf_mhz=48.089, cm_pm_hold_deg=90.425, cm_pm_track_deg=77.716, cm_ugf_hold_mhz=17.08, cm_ugf_track_mhz=52.537, cm_pm_deg=77.716, dc_gain_db=74.488, dc_gain_swing_db=70.51, swing_v=0.39992
loop ff_cold_highrc: dm_gain_db=74.351, dm_ugf_hz=3.5341e+07, dm_phase_deg=-95.895, cm_hold_ugf_hz=1.8847e+07, cm_hold_phase_deg=-89.924, cm_track_ugf_hz=7.0773e+07, cm_track_phase_deg=-98.675, swing_gain_db=72.247, pm_deg=84.105, ugf_mhz=35.341, cm_pm_hold_deg=90.076, cm_pm_track_deg=81.325, cm_ugf_hold_mhz=18.847, cm_ugf_track_mhz=70.773, cm_pm_deg=81.325, dc_gain_db=74.352, dc_gain_swing_db=72.247, swing_v=0.39992
noise ss_cold_hv: onoise_uv=415.72, csample_pf=1.5783, input_uv=123.52, amp_uv=104.06, ktc_uv=66.55, band_hz=1e+10
noise ff_hot_lv: onoise_uv=536.45, csample_pf=1.1138, input_uv=164.05, amp_uv=134.29, ktc_uv=94.231, band_hz=1e+10
noise ss_cold_lowrc: onoise_uv=497.99, csample_pf=1.1063, input_uv=147.85, amp_uv=124.66, ktc_uv=79.491, band_hz=1e+10
noise ff_cold_highrc: onoise_uv=407.35, csample_pf=1.5858, input_uv=121.68, amp_uv=101.97, ktc_uv=66.393, band_hz=1e+10
trim ss_cold_hv: step_max_pct=0.099125, step_min_pct=0.093371, range_up_pct=3.1223, range_down_pct=3.0275
trim ff_hot_lv: step_max_pct=0.098692, step_min_pct=0.092982, range_up_pct=3.1086, range_down_pct=3.0146
trim ss_cold_lowrc: step_max_pct=0.098732, step_min_pct=0.093026, range_up_pct=3.11, range_down_pct=3.016
trim ff_cold_highrc: step_max_pct=0.099119, step_min_pct=0.093365, range_up_pct=3.1221, range_down_pct=3.0273
startup ss_cold_hv: time_us=0.9975, cm_error_mv=-2.2273, cm_final_v=0.87168
startup ff_hot_lv: time_us=1.0975, cm_error_mv=3.7543, cm_final_v=0.87937
startup ss_cold_lowrc: time_us=1.1975, cm_error_mv=-0.98308, cm_final_v=0.87939
startup ff_cold_highrc: time_us=0.9975, cm_error_mv=-0.55802, cm_final_v=0.86931
clkgen_check ss_cold_hv: vsupply=1.9, p1off=2.6208e-07, p1boff=2.6217e-07, eoff=2.6053e-07, eboff=2.6061e-07, p2on=2.6361e-07, p2bon=2.6371e-07, lon=2.6235e-07, p2off=3.1209e-07, p2boff=3.1222e-07, p1on=3.1361e-07, p1bon=3.137e-07, eon=3.1374e-07, ebon=3.1381e-07, loff=3.1053e-07, idd=-1.0973e-05, nonoverlap_ns=1.392, nonoverlap_max_ns=1.4335, early_ns=1.4796, latch_gap_ns=0.1752, latch_lead_ns=3.0814, power_uw=20.849
clkgen_check ff_hot_lv: vsupply=1.7, p1off=2.6227e-07, p1boff=2.6242e-07, eoff=2.6047e-07, eboff=2.6055e-07, p2on=2.6396e-07, p2bon=2.6408e-07, lon=2.625e-07, p2off=3.1229e-07, p2boff=3.1241e-07, p1on=3.1398e-07, p1bon=3.1408e-07, eon=3.141e-07, ebon=3.1418e-07, loff=3.1051e-07, idd=-1.2075e-05, nonoverlap_ns=1.5381, nonoverlap_max_ns=1.5672, early_ns=1.7233, latch_gap_ns=0.0732, latch_lead_ns=3.4646, power_uw=20.527
clkgen_check ss_cold_lowrc: vsupply=1.7, p1off=2.6272e-07, p1boff=2.6285e-07, eoff=2.6061e-07, eboff=2.6071e-07, p2on=2.6472e-07, p2bon=2.6484e-07, lon=2.6305e-07, p2off=3.1273e-07, p2boff=3.1289e-07, p1on=3.1473e-07, p1bon=3.1484e-07, eon=3.1489e-07, ebon=3.1498e-07, loff=3.106e-07, idd=-9.7104e-06, nonoverlap_ns=1.8327, nonoverlap_max_ns=1.8666, early_ns=2.0094, latch_gap_ns=0.1971, latch_lead_ns=4.1273, power_uw=16.508
clkgen_check ff_cold_highrc: vsupply=1.9, p1off=2.6172e-07, p1boff=2.6181e-07, eoff=2.6044e-07, eboff=2.605e-07, p2on=2.6289e-07, p2bon=2.6298e-07, lon=2.6191e-07, p2off=3.1171e-07, p2boff=3.1181e-07, p1on=3.1288e-07, p1bon=3.1296e-07, eon=3.1297e-07, ebon=3.1304e-07, loff=3.1044e-07, idd=-1.1785e-05, nonoverlap_ns=1.0666, nonoverlap_max_ns=1.0795, early_ns=1.221, latch_gap_ns=0.1053, latch_lead_ns=2.4369, power_uw=22.392
dac_race ss_cold_hv: vsupply=1.9, p2rise=6.4049e-08..5.6405e-07, p2fall=1.1228e-07..6.1227e-07, p1rise=1.1424e-07..6.1423e-07, l0=-3.31e-08..1.5559e-07, l1=-3.4886e-08..1.9, l2=-3.2619e-08..1.9, l3=-2.3602e-08..1.9, l4=-2.3602e-08..1.9, l5=-2.3602e-08..1.9, l6=3.1139e-09..1.9, l7=3.1139e-09..1.9, l8=3.1139e-09..1.9, l9=3.1139e-09..1.9, l10=3.1139e-09..1.9, l11=3.1139e-09..1.9, race_errors=0, code_errors=0, dac_clear_ns=1.7313
dac_race ff_hot_lv: vsupply=1.7, p2rise=6.434e-08..5.6434e-07, p2fall=1.1248e-07..6.1248e-07, p1rise=1.1454e-07..6.1454e-07, l0=4.8293e-05..4.8302e-05, l1=4.8297e-05..1.7, l2=4.8297e-05..1.7, l3=4.8293e-05..1.7, l4=4.8293e-05..1.7, l5=4.8278e-05..1.7, l6=4.8299e-05..1.7, l7=4.8299e-05..1.7, l8=4.8299e-05..1.7, l9=4.8299e-05..1.7, l10=4.8299e-05..1.7, l11=4.8299e-05..1.7, race_errors=0, code_errors=0, dac_clear_ns=1.8896
dac_race ss_cold_lowrc: vsupply=1.7, p2rise=6.5268e-08..5.6527e-07, p2fall=1.1294e-07..6.1294e-07, p1rise=1.155e-07..6.155e-07, l0=-1.463e-08..7.824e-08, l1=-1.0896e-08..1.7, l2=-1.4658e-08..1.7, l3=-2.4493e-08..1.7, l4=-2.4493e-08..1.7, l5=-4.1065e-07..1.7, l6=1.9239e-09..1.7, l7=1.9085e-09..1.7, l8=1.9239e-09..1.7, l9=1.9085e-09..1.7, l10=1.9239e-09..1.7, l11=1.9085e-09..1.7, race_errors=0, code_errors=0, dac_clear_ns=2.2545
dac_race ff_cold_highrc: vsupply=1.9, p2rise=6.3215e-08..5.6322e-07, p2fall=1.1186e-07..6.1186e-07, p1rise=1.1335e-07..6.1335e-07, l0=2.333e-07..1.7821e-06, l1=2.3744e-07..1.9, l2=2.3758e-07..1.9, l3=2.333e-07..1.9, l4=2.333e-07..1.9, l5=2.3646e-07..1.9, l6=2.3261e-07..1.9, l7=2.3237e-07..1.9, l8=2.3237e-07..1.9, l9=2.3237e-07..1.9, l10=2.3237e-07..1.9, l11=2.3237e-07..1.9, race_errors=0, code_errors=0, dac_clear_ns=1.3242
comp_offset ss_cold_hv: vsupply=1.9, idd=-1.3118e-06, idd5=-1.3686e-06, vpflip=0.94874, vnflip=0.85022, vpflip5=1.1474, vnflip5=0.6516, tclkr=3.501e-07, tclkf=4.501e-07, tqr=3.5152e-07, tqf=4.5163e-07, tqr5=3.5109e-07, tqf5=4.512e-07, offset_mv=-4.2885, offset_inner_mv=-1.5803, decision_ns=1.0968, decision_inner_ns=1.5303, power_uw=2.6004, power_inner_uw=2.4925
comp_offset ff_hot_lv: vsupply=1.7, idd=-1.4427e-06, idd5=-1.4877e-06, vpflip=0.9482, vnflip=0.85033, vpflip5=1.1464, vnflip5=0.65201, tclkr=3.501e-07, tclkf=4.501e-07, tqr=3.5115e-07, tqf=4.5125e-07, tqr5=3.5093e-07, tqf5=4.5103e-07, offset_mv=-5.7528, offset_inner_mv=-2.229, decision_ns=0.9291, decision_inner_ns=1.1499, power_uw=2.529, power_inner_uw=2.4527
comp_offset ss_cold_lowrc: vsupply=1.7, idd=-1.2147e-06, idd5=-1.27e-06, vpflip=0.94875, vnflip=0.85068, vpflip5=1.1472, vnflip5=0.65224, tclkr=3.501e-07, tclkf=4.501e-07, tqr=3.5167e-07, tqf=4.5181e-07, tqr5=3.5124e-07, tqf5=4.5137e-07, offset_mv=-5.166, offset_inner_mv=-2.0348, decision_ns=1.273, decision_inner_ns=1.7078, power_uw=2.159, power_inner_uw=2.065
comp_offset ff_cold_highrc: vsupply=1.9, idd=-1.2702e-06, idd5=-1.317e-06, vpflip=0.94834, vnflip=0.85016, vpflip5=1.1469, vnflip5=0.65124, tclkr=3.501e-07, tclkf=4.501e-07, tqr=3.5104e-07, tqf=4.5111e-07, tqr5=3.5078e-07, tqf5=4.5085e-07, offset_mv=-4.403, offset_inner_mv=-1.9243, decision_ns=0.7539, decision_inner_ns=1.0102, power_uw=2.5023, power_inner_uw=2.4133
mdac_gain ss_cold_hv: residue_plus=0.39951, residue_minus=-0.39951, input_plus=0.099984, input_minus=-0.10001, gain_error_pct=-0.11887
mdac_gain ff_hot_lv: residue_plus=0.39921, residue_minus=-0.39921, input_plus=0.10001, input_minus=-0.099992, gain_error_pct=-0.19599
mdac_gain ss_cold_lowrc: residue_plus=0.39936, residue_minus=-0.39936, input_plus=0.099996, input_minus=-0.099995, gain_error_pct=-0.15695
mdac_gain ff_cold_highrc: residue_plus=0.39947, residue_minus=-0.39947, input_plus=0.10001, input_minus=-0.10001, gain_error_pct=-0.14521
row settling, met on the schematic: 0.023 mV (at most 0.5) at ff_hot_lv; 4 values from 0.0005 to 0.023
row phase_margin, met on the schematic: 84.1051 deg (at least 60) at ff_cold_highrc; 4 values from 84.105 to 92.607
row noise, met on the schematic: 164.051 uV (at most 300) at ff_hot_lv; 4 values from 121.68 to 164.05
row trim_step, met on the schematic: 0.0991248 % (at most 0.1) at ss_cold_hv; 4 values from 0.098692 to 0.099125
row trim_monotonic, met on the schematic: 0.0929819 % (at least 0) at ff_hot_lv; 4 values from 0.092982 to 0.093371
row trim_range_up, met on the schematic: 3.10864 % (at least 3) at ff_hot_lv; 4 values from 3.1086 to 3.1223
row trim_range_down, met on the schematic: 3.01457 % (at least 3) at ff_hot_lv; 4 values from 3.0146 to 3.0275
row cm_phase_margin, met on the schematic: 77.7157 deg (at least 45) at ss_cold_lowrc; 4 values from 77.716 to 85.686
row startup, met on the schematic: 1.1975 us (at most 2) at ss_cold_lowrc; 4 values from 0.9975 to 1.1975
row nonoverlap_min, met on the schematic: 1.0666 ns (at least 1) at ff_cold_highrc; 4 values from 1.0666 to 1.8327
row nonoverlap_max, met on the schematic: 1.8666 ns (at most 3) at ss_cold_lowrc; 4 values from 1.0795 to 1.8666
row bottom_plate_lead, met on the schematic: 1.221 ns (at least 0.5) at ff_cold_highrc; 4 values from 1.221 to 2.0094
row control_race, met on the schematic: 0 (at most 0) at ss_cold_hv; 4 values from 0 to 0
Not a sign-off. Schematic of clkgen, mdac, ladder, comparator, dac_logic; runs in build/crossings/short/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | at most 0.5 | 0.023 | mV | ff_hot_lv | 0.0005 | 0.023 | met on the schematic |
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 84.105 | deg | ff_cold_highrc | 84.105 | 92.607 | met on the schematic |
| Input-referred noise, sampled kT/C plus amplifier, differential rms, schematic, estimate from .noise | at most 300 | 164.05 | uV | ff_hot_lv | 121.68 | 164.05 | met on the schematic |
| Largest gain step between adjacent trim codes | at most 0.1 | 0.099125 | % | ss_cold_hv | 0.098692 | 0.099125 | met on the schematic |
| Smallest gain step between adjacent trim codes, monotonic trim | at least 0 | 0.092982 | % | ff_hot_lv | 0.092982 | 0.093371 | met on the schematic |
| Gain at trim code 0 above the untrimmed gain | at least 3 | 3.1086 | % | ff_hot_lv | 3.1086 | 3.1223 | met on the schematic |
| Untrimmed gain above the gain at trim code 63 | at least 3 | 3.0146 | % | ff_hot_lv | 3.0146 | 3.0275 | met on the schematic |
| Common-mode loop phase margin, worse of track and hold phases, extracted amplifier | at least 45 | 77.716 | deg | ss_cold_lowrc | 77.716 | 85.686 | met on the schematic |
| Power-up to output common mode within 10 mV of its target, supply and bias ramped from zero | at most 2 | 1.1975 | us | ss_cold_lowrc | 0.9975 | 1.1975 | met on the schematic |
| Smaller non-overlap of phi1 and phi2 | at least 1 | 1.0666 | ns | ff_cold_highrc | 1.0666 | 1.8327 | met on the schematic |
| Larger non-overlap of phi1 and phi2 | at most 3 | 1.8666 | ns | ss_cold_lowrc | 1.0795 | 1.8666 | met on the schematic |
| Fall of phi1e ahead of the fall of phi1 | at least 0.5 | 1.221 | ns | ff_cold_highrc | 1.221 | 2.0094 | met on the schematic |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | at most 0 | 0 |  | ss_cold_hv | 0 | 0 | met on the schematic |

## stage_cal at the passive crossings

Command `signoff sim benches/crossings.toml stage_cal --corner ss_cold_lowrc,ff_cold_highrc -j 3 --out build/crossings/stage_cal`, started 2026-12-21 08:16 UTC, exit status 0.

```text
stage_cal ss_cold_lowrc: trim_code=31, gain_error_pct=-0.041512, residue_error_mv=0.64285, ramp_faults=0, reference_v=0.79848, power_mw=0.94148, ramp_min_v=-0.8, ramp_max_v=0.8
stage_cal ff_cold_highrc: trim_code=31, gain_error_pct=-0.037825, residue_error_mv=0.49134, ramp_faults=0, reference_v=0.79888, power_mw=1.047, ramp_min_v=-0.8, ramp_max_v=0.8
row gain_error, met on the schematic: -0.0415121 % (at least -0.1, at most 0.1) at ss_cold_lowrc; 2 values from -0.041512 to -0.037825
row residue_error, met on the schematic: 0.642847 mV (at most 1.5) at ss_cold_lowrc; 2 values from 0.49134 to 0.64285
row power, met on the schematic: 1.047 mW (at most 1.5) at ff_cold_highrc; 2 values from 0.94148 to 1.047
row function_tt, met on the schematic: 0 (at most 0) at ss_cold_lowrc; 2 values from 0 to 0
row function, met on the schematic: 0 (at most 0) at ss_cold_lowrc; 2 values from 0 to 0
Not a sign-off. Schematic of clkgen, ladder, comparator, dac_logic, mdac; runs in build/crossings/stage_cal/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.041512 | % | ss_cold_lowrc | -0.041512 | -0.037825 | met on the schematic |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 0.64285 | mV | ss_cold_lowrc | 0.49134 | 0.64285 | met on the schematic |
| Power from the supply, references and bias input during conversion, transistors | at most 1.5 | 1.047 | mW | ff_cold_highrc | 0.94148 | 1.047 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration, typical | at most 0 | 0 |  | ss_cold_lowrc | 0 | 0 | met on the schematic |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | at most 0 | 0 |  | ss_cold_lowrc | 0 | 0 | met on the schematic |
