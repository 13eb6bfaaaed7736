# Sampled input after column steps

The input_step deck (benches/input_step.toml) at the four locked corners: the whole stage converting a new column level every cycle, with full-scale steps both ways.

Written by `make input-step` (mk/record.sh) on 2026-12-21 16:55 UTC, commit 1af1d70.
Generated file: edit the make target, not this file.

## input_step, locked corners

Command `signoff sim benches/input_step.toml input_step --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/input_step`, started 2026-12-21 16:55 UTC, exit status 0.

```text
input_step tt: sample_error_mv=0.009502, worst_step_v=1.6, worst_level_v=0.8, still_error_mv=8.3204e-05, track_lag_ns=2.2091, word_errors=0, conversions=12
input_step ss_cold: sample_error_mv=0.55012, worst_step_v=0.8, worst_level_v=0, still_error_mv=0.0032161, track_lag_ns=6.0583, word_errors=0, conversions=12
input_step ss_hot: sample_error_mv=0.22697, worst_step_v=0.8, worst_level_v=0, still_error_mv=0.0017059, track_lag_ns=5.4399, word_errors=0, conversions=12
input_step ff_cold: sample_error_mv=0.0072714, worst_step_v=1.6, worst_level_v=0.8, still_error_mv=0.00098867, track_lag_ns=0.82919, word_errors=0, conversions=12
Not a sign-off. Schematic of clkgen, ladder, comparator, dac_logic, mdac; runs in build/input_step/spec
```

The run judged no rows: its spec/table.md holds only the header.
