# CPU time of the whole of CI

`make cputime` of 2026-12-21 13:11 (doc/runs/cputime.txt of that day, 7 runs at once) measured 241 CPU minutes against the budget of 180. The machine ran the same benches at about half the speed of the record committed in e060cc6, where they took 86.9 CPU minutes, so a slow machine alone put the whole of CI over budget.

## Cause

The comparator offset row takes 30 mismatch samples, and each sample ramped its input 40 mV either side of the threshold at 0.2 mV a clock period: 400 periods, 40 us of transient. That one bench took 27.4 of the 241 CPU minutes.

## Fix

The ramp now rises 0.5 mV a period (160 periods, 16 us). The flip is taken at the middle of the step, so the quantisation error is uniform over +-0.25 mV, 0.14 mV rms, which adds less than 0.01 mV in quadrature to a sigma of 7 mV. At tt, `signoff sim signoff/stage1.toml comp_offset --corner tt` on 2026-12-21:

| Step | Nominal offset_mv | Sigma of 30 samples | CPU of one sample |
|---|---|---|---|
| 0.2 mV | -4.77 | 7.18 (sign-off run of 12:41) | 37.6 s |
| 0.5 mV | -4.96 | 7.21 | 13.6 s |

The nominal offsets differ by 0.19 mV, inside the 0.25 mV half step.

`make cputime` of 2026-12-21 16:14 on commit d6fe17c, eight runs at once, measured 123.1 CPU minutes in all, 8.5 of them for the comparator offset row, with a two-core estimate of 62 minutes. The machine ran at the speed of the record in e060cc6 again; at the speed of 13:11 the same runs would take about 240 CPU minutes, of which stage_cal at four corners would be about 105.

## Wall time of the faults check

`.ci/run` on clean clones took 23:23 on ef907a5 (16:19) and 31:09 on 4d00b10 (17:08) with the same benches, 7473 and 9520 user CPU seconds: the machine had slowed again by about a quarter. In the second run the spec group took 1145 s and the faults 666 s. The fault that crossed two trim bits in the stage top failed model_agreement, so signoff reran model_cal at all four corners, and it ran them two at a time (each of the three faults of the stage gets two of the eight cores): two rounds of about 5.3 minutes.

That fault is replaced by `tests/faults/sample_cap_quarter.patch`, a slip in a block that the trim testbench feeds into the model: one sampling capacitor of each MDAC side drawn as the 8-unit array. Its own command, `python3 -m nouvra.model_check --corner tt`, runs model_cal at tt once and judges the gain error at the model's calibrated code against the gain_error row. In a patched copy on 2026-12-21 the command printed a gain error of -74.24 % and failed, in 4 minutes, with model_agreement met at 0 codes, since the transistors' search sees the same capacitor. Signoff runs the command on a clean copy first and on the patched one after it. In `.ci/run` on a clean clone of 97640e7 (18:32 to 18:59) the two runs took 18:51 to 18:55 and 18:55 to 18:59, so the faults check still took 497 s, and the whole run 27:03 with 8023 user CPU seconds. The gain error needs no search on the whole stage, which is about two thirds of model_cal, so the command now sets NOUVRA_MODEL_ONLY=1 and model_cal leaves the search out, printing a line that says so. On the clean checkout at tt the command then took 1:50 in place of about 4:15. model_agreement is still judged at every corner in the spec group; it no longer has a planted fault of its own.

`make cputime` of 2026-12-21 18:31 on cb780cc measured 158.8 CPU minutes with the new fault, its command timed once at 5.0 minutes and counted twice, and a two-core estimate of 79 minutes. stage_cal took 74.8 CPU minutes against 53.3 at 16:14 with an unchanged deck, so the machine was again about 1.4 times slower than at 16:14. At the speed of 13:11, when stage_cal took 93.9 CPU minutes, the whole would be about 200 CPU minutes, over the budget: the margin rests on the machine.

`.ci/run` on a clean clone of 86bbe48 (19:03 to 19:24), with the command leaving the search out: rc 0, SIGNOFF PASS on both configurations, 20:20 wall, 7135 user CPU seconds, spec group 923 s, faults 245 s.

`make cputime` of 19:49 on 0a4a6c5: 135.5 CPU minutes in all, two-core estimate 68 minutes, the model fault's command 2.2 minutes a run and stage_cal 65.0 for its four corners.
