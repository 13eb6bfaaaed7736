# Trim step over mismatch

The trim bench over 30 fixed-seed mismatch samples at tt and ss_cold (benches/trim_mismatch.toml). The limits are those of the locked trim rows.

Written by `make trim-mismatch` (mk/record.sh) on 2026-12-21 05:41 UTC, commit 42bd4a5.
Generated file: edit the make target, not this file.

## Trim bench, tt and ss_cold

Command `signoff sim benches/trim_mismatch.toml trim --corner tt,ss_cold --samples 30 -j 2 --out build/trim_mismatch`, started 2026-12-21 05:41 UTC, exit status 0.

```text
trim tt: step_max_pct=0.098942, step_min_pct=0.093208, range_up_pct=3.1165, range_down_pct=3.0221
trim ss_cold: step_max_pct=0.09911, step_min_pct=0.093356, range_up_pct=3.1218, range_down_pct=3.027
trim tt mismatch: step_max_pct=0.098541..0.099639(sigma 0.000213), step_min_pct=0.092215..0.093366(sigma 0.000222), range_up_pct=3.1047..3.1227(sigma 0.00449), range_down_pct=3.0109..3.0279(sigma 0.00423)
trim ss_cold mismatch: step_max_pct=0.098724..0.099767(sigma 0.000202), step_min_pct=0.092415..0.093514(sigma 0.000213), range_up_pct=3.1104..3.1278(sigma 0.00432), range_down_pct=3.0162..3.0326(sigma 0.00406)
row trim_step, met on the schematic: 0.0991096 % (at most 0.1) at ss_cold; 2 values from 0.098942 to 0.09911
row trim_monotonic, met on the schematic: 0.093208 % (at least 0) at tt; 2 values from 0.093208 to 0.093356
row trim_range_up, met on the schematic: 3.11653 % (at least 3) at tt; 2 values from 3.1165 to 3.1218
row trim_range_down, met on the schematic: 3.02208 % (at least 3) at tt; 2 values from 3.0221 to 3.027
row trim_step_spread, measured on the schematic: 0.0992459 % (no limit) at tt sample 1; 60 values from 0.098541 to 0.099767
Not a sign-off. Schematic of mdac, amp; runs in build/trim_mismatch/spec
```

Table of rows written by the same run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest gain step between adjacent trim codes | at most 0.1 | 0.09911 | % | ss_cold | 0.098942 | 0.09911 | met on the schematic |
| Smallest gain step between adjacent trim codes, monotonic trim | at least 0 | 0.093208 | % | tt | 0.093208 | 0.093356 | met on the schematic |
| Gain at trim code 0 above the untrimmed gain | at least 3 | 3.1165 | % | tt | 3.1165 | 3.1218 | met on the schematic |
| Untrimmed gain above the gain at trim code 63 | at least 3 | 3.0221 | % | tt | 3.0221 | 3.027 | met on the schematic |
| Largest gain step between adjacent trim codes over mismatch, printed against the trim_step row | no limit | 0.099246 | % | tt sample 1 | 0.098541 | 0.099767 | measured on the schematic (stretch) |
