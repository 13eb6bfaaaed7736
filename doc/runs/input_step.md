# Sampled input after column steps

The input_step deck (benches/input_step.toml) at the four locked corners: the whole stage converting a new column level every cycle, with full-scale steps both ways.

Written by `make input-step` (mk/record.sh) on 2026-12-21 06:24 UTC, commit 1fbd432.
Generated file: edit the make target, not this file.

## input_step, locked corners

Command `signoff sim benches/input_step.toml input_step --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/input_step`, started 2026-12-21 06:24 UTC, exit status 0.

```text
input_step tt: sample_error_mv=0.0068375, worst_step_v=1.6, worst_level_v=0.8, still_error_mv=0.0012922, track_lag_ns=2.1938, word_errors=0, conversions=12
input_step ss_cold: sample_error_mv=0.55256, worst_step_v=0.8, worst_level_v=0, still_error_mv=0.0044337, track_lag_ns=6.0993, word_errors=0, conversions=12
input_step ss_hot: sample_error_mv=0.21483, worst_step_v=-0.8, worst_level_v=0, still_error_mv=0.0012089, track_lag_ns=5.4448, word_errors=0, conversions=12
input_step ff_cold: sample_error_mv=0.0037338, worst_step_v=1.6, worst_level_v=0.8, still_error_mv=0.00026223, track_lag_ns=0.8268, word_errors=0, conversions=12
Not a sign-off. Schematic of clkgen, ladder, comparator, dac_logic, mdac and 1 more; runs in build/input_step/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
