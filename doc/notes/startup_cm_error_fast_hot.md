# Output common mode off VCMO at ff, 1.7 V, 85 C

## 1 Observation

Once the startup testbench compared the output common mode with VCMO instead of with its own final value, the crossing of fast transistors with 1.7 V and 85 C (ff_hot_lv in benches/crossings.toml, low passives) gave time_us = 3.0975, the last phi2 of the run, against the 2 us limit of the startup row. The common mode settles within 1 us there, but 13.6 mV above VCMO, and a 6 us run of the same deck held 13.6 mV to its end. The table gives the final difference at each corner that was run on 2026-12-21 (`signoff sim signoff/stage1.toml startup --corner tt,ss_cold,ss_hot,ff_cold -j 2` and `make crossings-short`).

| Corner | CM less VCMO (mV) | time_us |
|---|---|---|
| tt | +2.1 | 0.8975 |
| ss_cold | -4.9 | 0.8975 |
| ss_hot | -1.9 | 0.8975 |
| ff_cold | +6.4 | 0.9975 |
| ss_cold_hv | -4.7 | 0.8975 |
| ss_cold_lowrc | +0.8 | 0.8975 |
| ff_cold_highrc | +0.7 | 0.8975 |
| ff_hot_lv | +13.6 | 3.0975 (missed) |

## 2 Cause

The switched-capacitor CMFB moves the gates of the M10 sinks away from VBN by the common-mode error itself, so any current that the fixed sinks M9 do not match must be carried by an error of about dI / gm10. At the end of the last phi2 at ff_hot_lv, the folding source M3P carried 179.5 uA and the input device M1P 93.8 uA, leaving 85.7 uA for the sinks against 80 uA at their reference. M10P took 46.0 uA instead of 40 uA with gm = 0.58 mS, which needs 10 to 14 mV of gate shift. The tail runs short at that crossing (about 188 uA, twice the 93.8 uA of M1P with the input at zero) while the folding sources keep 180 uA, so the fixed sinks no longer take the difference.

The same deck run by hand without the signoff .spiceinit (ngbehavior=hsa) gave -0.9 mV at ff_hot_lv and -6.4 mV at ff_cold, so figures of this testbench must only be compared under the signoff settings.

## 3 Fix

None in the testbench, which now measures what the startup row states. The amplifier is being redrawn with a new folding current, so the fold-to-tail ratio, or a CMFB with more than unity gain from the common-mode error to the sinks, belongs to that work. Until then the crossing stays listed as unmet in signoff/pending. The locked corners hold the row, with 3.6 mV of margin at ff_cold.
