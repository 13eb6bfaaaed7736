# Trim step over mismatch

The trim bench over 30 fixed-seed mismatch samples at tt and ss_cold (benches/trim_mismatch.toml). The limits are those of the locked trim rows.

Written by `make trim-mismatch` (mk/record.sh) on 2026-12-21 08:36 UTC, commit acd7aed with uncommitted changes.
Generated file: edit the make target, not this file.

## Trim bench, tt and ss_cold

Command `signoff sim benches/trim_mismatch.toml trim --corner tt,ss_cold --samples 30 -j 2 --out build/trim_mismatch`, started 2026-12-21 08:36 UTC, exit status 0.

```text
trim tt: step_max_pct=0.098944, step_min_pct=0.093209, range_up_pct=3.1166, range_down_pct=3.0221
trim ss_cold: step_max_pct=0.099115, step_min_pct=0.09336, range_up_pct=3.122, range_down_pct=3.0271
trim tt mismatch: step_max_pct=0.098555..0.099625(sigma 0.000212), step_min_pct=0.092228..0.093363(sigma 0.000219), range_up_pct=3.1051..3.1227(sigma 0.00446), range_down_pct=3.0113..3.0278(sigma 0.00419)
trim ss_cold mismatch: step_max_pct=0.098742..0.099755(sigma 0.000201), step_min_pct=0.09243..0.093514(sigma 0.00021), range_up_pct=3.111..3.1278(sigma 0.00427), range_down_pct=3.0168..3.0326(sigma 0.00402)
row trim_step, met on the schematic: 0.0991148 % (at most 0.1) at ss_cold; 2 values from 0.098944 to 0.099115
row trim_monotonic, met on the schematic: 0.093209 % (at least 0) at tt; 2 values from 0.093209 to 0.09336
row trim_range_up, met on the schematic: 3.11659 % (at least 3) at tt; 2 values from 3.1166 to 3.122
row trim_range_down, met on the schematic: 3.02212 % (at least 3) at tt; 2 values from 3.0221 to 3.0271
row trim_step_spread, measured on the schematic: 0.0992515 % (no limit) at tt sample 1; 60 values from 0.098555 to 0.099755
Not a sign-off. Schematic of mdac; runs in build/trim_mismatch/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest gain step between adjacent trim codes | at most 0.1 | 0.099115 | % | ss_cold | 0.098944 | 0.099115 | met on the schematic |
| Smallest gain step between adjacent trim codes, monotonic trim | at least 0 | 0.093209 | % | tt | 0.093209 | 0.09336 | met on the schematic |
| Gain at trim code 0 above the untrimmed gain | at least 3 | 3.1166 | % | tt | 3.1166 | 3.122 | met on the schematic |
| Untrimmed gain above the gain at trim code 63 | at least 3 | 3.0221 | % | tt | 3.0221 | 3.0271 | met on the schematic |
| Largest gain step between adjacent trim codes over mismatch, printed against the trim_step row | no limit | 0.099252 | % | tt sample 1 | 0.098555 | 0.099755 | measured on the schematic (stretch) |
