Copied by make signoff-record from build/signoff/amp/spec: sign-off run `signoff run` in build/signoff/amp, verdict SIGNOFF PASS, finished 2026-12-21 19:04 UTC, commit 86bbe48.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.216 | deg | ff_cold | 82.216 | 98.348 | met |
| Area of the drawn amplifier, CMFB and bias | no limit | 39583 | um2 | the bounding box of amp | 39583 | 39583 | measured (stretch) |
