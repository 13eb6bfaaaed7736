Copied by make signoff-record from build/signoff/amp/spec: sign-off run `signoff run` in build/signoff/amp, verdict SIGNOFF PASS, finished 2026-12-22 00:51 UTC, commit 5ed9fb1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.294 | deg | ff_cold | 82.294 | 97.907 | met |
| Area of the drawn amplifier, CMFB and bias | no limit | 43608 | um2 | the bounding box of amp | 43608 | 43608 | measured (stretch) |
