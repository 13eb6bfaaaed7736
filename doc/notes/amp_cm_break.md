# Break point of the common-mode loop

The loop testbench broke the CM loop with its source across the CMFB gate resistor (between cmfb and cmsense), which shorted the resistor. The pole that the resistor makes with the M10 gates was therefore missing from the measured margin.

The amplifier now brings the two ends of the wire from the resistor to the M10 gates out as ports, CMFB and CMGATE. The stage and every testbench except loop join them, and loop.sp places its series source and current injection there, so the resistor stays inside the loop. Both ends are labelled ports in the layout, so the break survives extraction and LVS without an element that the extracted netlist lacks. The testbench now prints both CM crossovers (cm_ugf_hold_mhz and cm_ugf_track_mhz). Its next-stage load is the switch of stage_cal (nfet_01v8_lvt 2/0.15 and pfet_01v8_lvt 4/0.35) instead of twice that size.

The table gives the loop testbench on the schematic before and after this change and the removal of the wire-load capacitors from cells/amp.spice, from `signoff sim signoff/stage1.toml loop --corner C --out build/...` on 2026-12-21.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| pm_deg, before | 84.7 | 97.2 | 89.9 | 82.3 |
| pm_deg, after | 85.1 | 99.4 | 90.9 | 82.5 |
| cm_pm_hold_deg, before | 91.2 | 90.0 | 90.5 | 92.8 |
| cm_pm_hold_deg, after | 91.0 | 90.3 | 90.5 | 92.5 |
| cm_pm_track_deg, before | 84.4 | 79.9 | 81.5 | 86.4 |
| cm_pm_track_deg, after | 83.8 | 79.1 | 80.8 | 86.2 |
| cm_ugf_hold_mhz, after | 12.1 | 13.3 | 11.1 | 12.7 |
| cm_ugf_track_mhz, after | 43.3 | 48.9 | 41.4 | 43.5 |

With the crossovers at 11 to 49 MHz, the resistor pole near 1.35 GHz costs at most about 2 degrees, and the margins moved by less than one degree.
