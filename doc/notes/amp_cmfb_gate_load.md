# Start-up with the whole sink on the CMFB

With all 120 uA of sink current in M10 (108 um a side at L = 1.5) and the 34 fF bank capacitors, the startup testbench on the schematic took 1.4975 us at ff_hot_lv and at ss_cold_lowrc, against 1.2975 us at ff_hot_lv before the change (`signoff sim benches/crossings.toml startup --corner ff_hot_lv,ss_cold_lowrc --schematic`, 2026-12-21). The outputs stayed at the rail for seven clock periods after the supply ramp instead of four, and the limit is 2 us.

## Cause

Only the bank capacitors bring the sense node and the M10 gates up from ground. Each half period a bank moves the node by CA / (CA + Cg) of its distance from the target, where Cg is the gate capacitance of M10 on the sense node. With 34 fF against about 1.9 pF that is under 2 % a half period, and doubling M10 doubled Cg.

## Fix

The bank capacitors are 65 fF (5.6 x 5.6 um). The same schematic runs then took 1.0975 us at both crossings, and the extracted amplifier takes 0.9975 to 1.1975 us at the four locked corners and the four crossings (doc/notes/amp_cm_error_fast_hot.md). Each output carries about 31 fF more. The settling error at ss_hot on the schematic went from 0.075 to 0.084 mV (`signoff sim signoff/stage1.toml settle --corner ss_hot --schematic`, 2026-12-21), against the 0.5 mV limit.
