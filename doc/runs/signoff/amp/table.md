Copied by make signoff-record from build/ds_sim/amp/spec: `signoff sim signoff/amp.toml loop --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/ds_sim/amp`, started 2026-12-21 12:51 UTC, commit 8722086 with uncommitted changes, not a sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.216 | deg | ff_cold | 82.216 | 98.348 | met |
