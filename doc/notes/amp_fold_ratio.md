# Folding sources against the tail

With 180 uA in each folding source and 200 uA in the tail, a fully steered input pair takes more current than its folding source gives, so the fold node falls and the output cascode on that side turns off until the pair comes back. In a settle testbench run with its input stepped by 0.2 V differential at the start of the fourth cycle (residue 0 to 0.8 V, code 0, ss_hot), the current in M5N fell from 80 uA to 5.1 uA during the step and foldn fell by 0.2 V to 1.37 V. The design then relies on the large-signal input never steering the pair fully.

The folding sources now carry 220 uA (22 fingers), so 20 uA stay in the fold with the pair fully steered, and each output branch carries 120 uA. The output cascodes and sinks were widened to keep their current density (12 fingers of M5 and M7, 6 fingers of M9 and M10). The extra branch current alone cost 2.3 dB of DC gain at tt, so the PMOS cascodes and their copies in the bias went to L = 0.75 and the NMOS cascodes to L = 0.75, the sinks, M10 and the sink reference to L = 1.5, at the same W/L. The folding sources stay at L = 1, because L = 1.5 there tripled the gate load on vbp and lengthened start-up from 0.90 to 1.30 us. M10 keeps the geometry of M9: at L = 1 against M9's 1.5 the output common mode settled 22 mV above VCMO.

In the same stepped run the M5N current now falls no lower than 38 uA and foldn no lower than 1.48 V. The settling error of that 0.8 V step at ss_hot is 0.15 mV (0.09 mV before), under the 0.4 mV that the architecture asks of it at typical.

The table gives the rows that the change touches, each from `signoff sim signoff/stage1.toml BENCH --corner C --out build/...` on 2026-12-21, before and after, on the schematic with its wire loads and the loop testbench as it then stood. The power is -i(vdd) x vdd of the amplifier with IBIAS, from an operating point of the loop network at tt.

| Figure | Corner | Before | After | Limit |
|---|---|---|---|---|
| loop pm_deg | tt, ss_hot, ff_cold | 87.5, 92.9, 85.2 | 84.7, 89.9, 82.3 | at least 60 |
| loop cm_pm_deg | tt, ss_hot, ff_cold | 79.5, 75.9, 81.7 | 84.4, 81.5, 86.4 | at least 45 |
| loop dc_gain_db | tt, ss_hot, ff_cold | 73.5, 73.0, 73.1 | 73.8, 73.2, 73.5 | 72 (architecture) |
| loop dc_gain_swing_db | tt, ss_hot, ff_cold | 70.3, 64.5, 71.1 | 70.3, 64.1, 71.5 | 64 at tt, 55 at 1.7 V |
| settle error_mv | ss_hot | 0.044 | 0.055 | at most 0.5 |
| noise input_uv | ss_hot | 144 | 150 | at most 300 |
| trim step_max_pct | ss_cold | 0.0991 | 0.0991 | at most 0.1 |
| startup time_us | tt, ss_hot | 0.90, 0.90 | 1.10, 1.00 | at most 2 |
| amplifier power, mW | tt | 0.775 | 0.919 | 0.90 (architecture) |

After the change, tt and ff_cold give settling errors of 0.011 and 0.022 mV, noise of 143 and 141 uV and largest trim steps of 0.0989 and 0.0987 %, and start-up takes 1.10 us at ff_cold. The hold-phase CM crossover fell from 21 to 12 MHz at tt, because M10 has less gm at L = 1.5, and the CM margin rose.

The amplifier now draws 0.92 mW, 0.02 mW over its line in the power budget. The stage drew 0.842 mW in the sign-off run of 2026-12-20, so the estimate for the stage is 0.99 mW against the specification's 1.5 mW. At the crossing of ff, 1.7 V and 85 C (low passives) the DC gain is 70.0 dB against 70.2 dB before the change, still under the 72 dB of the architecture (doc/notes/amp_gain_fast_hot.md).
