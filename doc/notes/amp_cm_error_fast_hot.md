# Static common-mode error at ff, 1.7 V, 85 C

At the crossing of fast transistors, 1.7 V, 85 C and low passives (ff_hot_lv in benches/crossings.toml), the startup testbench on the extracted amplifier of commit 4ae805d gave time_us = 3.0975 and cm_error_mv = 11.62 (`signoff sim benches/crossings.toml startup --corner ff_hot_lv`, 2026-12-21). The output common mode settled within 1 us but never came within 10 mV of VCMO. The same run with `--schematic` gave 8.8 mV. The currents and gate voltages below come from those runs' decks, rerun by hand with more nodes saved. Such hand runs must keep signoff's .spiceinit, because the deck run without it (no `ngbehavior=hsa`) gave -0.9 mV where signoff gave +13.6 mV on the amplifier before the 220 uA resize.

## Cause

Two effects add up.

The tail carried 188 to 189 uA instead of 200 uA at that crossing, because its drain sat at 0.177 V against a Vdsat of 0.155 V (80 um at L = 1), while the folding sources kept 219 uA. The sinks therefore had to take about 5.5 uA more than their reference gives. The SC CMFB moves the M10 gates away from VBN by the common-mode error itself, and M10 carried only half of the sink current at gm = 0.86 mS, so that current needed a gate shift of 5.3 mV on the extracted amplifier and 7.5 mV on the schematic.

In the extracted cell the common-mode error was twice that gate shift (11.6 against 5.3 mV), while on the schematic it was 8.8 against 7.5 mV. Every period, each bank plate on the sense side moves between VBN and the sense node, so its stray capacitance to fixed nodes takes a charge in proportion to the gate shift. The correction that reaches the M10 gates is divided by 1 + Cx/CA, where Cx is that stray capacitance and CA the bank capacitor. Cx was about 36 fF per plate (the MIM bottom plate, the metal 2 bars and the metal 3 trunk to the routing channel) against 34 fF of CA. A copy of the run with the extracted capacitances of those four plates removed gave 7.0 mV.

## Fix

The amplifier was changed as follows.

| Change | Effect |
|---|---|
| M9 removed, M10 carries the whole 120 uA (108 um a side, L = 1.5) | half the gate shift for each microampere |
| Tail 160 um in 4 fingers, MB0, MB1 and MB4 at 8 um | Vdsat 0.12 V, 195 uA at ff_hot_lv |
| Bank capacitors 65 fF (5.6 x 5.6 um) with the sense-side plate as the top plate | Cx/CA about 0.2 |
| Sense-side plates routed on metal 3 trunks at their capacitors, not in the channel | Cx 10 to 14 fF a plate |

Widening the fingers also moved the mirror ratios, which doc/notes/amp_finger_width_ratio.md describes, and the larger M10 gate slowed start-up, which doc/notes/amp_cmfb_gate_load.md describes.

The table gives the common-mode error at the end of the run and the start-up time on the extracted amplifier, before (commit 4ae805d) and after (commit 65ff2c5). The figures come from `signoff sim signoff/stage1.toml startup --corner tt,ss_cold,ss_hot,ff_cold -j 3` and `signoff sim benches/crossings.toml startup loop --corner ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_cold_highrc -j 3`, each with its own `--out` folder, on 2026-12-21. The limit is 10 mV by 2 us.

| Corner | CM error before (mV) | CM error after (mV) | time_us before | time_us after |
|---|---|---|---|---|
| tt | +1.70 | +0.14 | 1.1975 | 0.9975 |
| ss_cold | -2.14 | -2.28 | 1.0975 | 1.0975 |
| ss_hot | +1.17 | -0.51 | 1.0975 | 0.9975 |
| ff_cold | +3.30 | +0.92 | 1.1975 | 1.0975 |
| ss_cold_hv | -2.00 | -2.23 | 1.0975 | 0.9975 |
| ff_hot_lv | +11.62 | +3.75 | 3.0975 | 1.0975 |
| ss_cold_lowrc | +4.30 | -0.98 | 1.2975 | 1.1975 |
| ff_cold_highrc | -3.63 | -0.56 | 1.0975 | 0.9975 |

The larger bank capacitors and M10 raise the common-mode crossover in the track phase at the locked corners, which was between 38 and 43 MHz, to between 55 and 61 MHz. The worse common-mode phase margin there falls from between 88.1 and 94.9 degrees to between 72.1 and 86.5 degrees, against the limit of 45 degrees (`signoff sim signoff/stage1.toml loop --corner tt,ss_cold,ss_hot,ff_cold -j 3` on both commits, 2026-12-21).
