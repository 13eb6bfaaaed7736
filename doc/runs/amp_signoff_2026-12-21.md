# Sign-off run of the drawn amplifier, 2026-12-21 06:18

Written by `signoff run signoff/amp.toml -j 2` on the layout of commit 9086f90 (build/signoff/amp/spec/table.md, copied unchanged below). Verdict SIGNOFF PASS: lock, drc, lvs, pex, spec and faults passed, and lef, rebuilt and goals had nothing to judge. An earlier run at 05:49 (`-j 1`, commit fcabc21, whose layout script wrote the same GDS) gave the same figures. DRC ran the kit's KLayout deck and Magic's full rules, without density and antenna rules. The loop testbench ran at the four locked corners on the extracted amplifier, with the MDAC's schematic as its feedback network.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 81.978 | deg | ff_cold | 81.978 | 98.276 | met |
| Area of the drawn amplifier, CMFB and bias | no limit | 36128 | um2 | the bounding box of amp | 36128 | 36128 | measured (stretch) |

The planted fault tests/faults/pair_finger_swapped.patch was caught by lvs: "nfet_01v8: 24 in the layout, 23 in the schematic (parallel ones as one); in the layout, port INN also has 1 nfet_01v8 gate".
