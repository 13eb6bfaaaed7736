# Mirror ratios of wide fingers

When the copies were first drawn in fewer, wider fingers at the plain width ratio (folding sources 8 fingers of 48.125 um against the 17.5 um reference MP1, sinks 4 fingers of 27 um against the 9 um MN2, tail 4 fingers of 40 um against the 8 um MB0), the sinks came out short of their demand at every corner. In the operating point of the loop testbench on the schematic, the M10 gates sat between 1.8 and 6.0 mV below VBN, where they should sit at VBN. That offset adds straight to the static common-mode error (doc/notes/amp_cm_error_fast_hot.md).

## Cause

The kit's models give a wide finger a current that differs from the width ratio, even inside one width bin, because their parameters follow 1/W there. A reference diode at 10 uA with copies at equal density, each held at the drain voltage it has in the amplifier, gave the deviations in the table. That deck was run by hand at 1.8 V with nominal passives and is not kept. Across a bin edge the error is larger still, which is why MB0, MB1 and MB4 went from 4 to 8 um together with the tail.

| Copy against reference | tt 27 C | ss -20 C | ss 85 C | ff -20 C | ff 85 C |
|---|---|---|---|---|---|
| PMOS L = 1, 48.125 um against 17.5 um | -2.4 % | -2.4 % | -1.9 % | -3.0 % | -2.4 % |
| NMOS L = 1.5, 27 um against 9 um | +1.1 % | +2.0 % | +1.7 % | +0.3 % | +0.2 % |
| NMOS L = 1, 40 um against 8 um | +1.5 % | +2.8 % | +2.5 % | +0.3 % | +0.3 % |
| NMOS L = 1, 8 um against 4 um (two bins) | +6.8 % | +9.2 % | +7.7 % | +6.3 % | +5.0 % |

At tt the folding sources lost about 5 uA a side, and the tail and sinks gained about 1.5 and 1.3 uA a side, all of which the sinks must give back through the CMFB.

## Fix

The folding sources are 3.7 % wider than 22 times MP1, 8 fingers of 49.9 um (399.2 um a side), and the schematic comment says why. The table gives the M10 gate voltage less VBN in the operating point of the loop testbench on the schematic, before and after that change. The runs were `signoff sim signoff/stage1.toml loop --corner tt,ss_cold,ss_hot,ff_cold --schematic -j 3` and `signoff sim benches/crossings.toml loop --corner ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_cold_highrc --schematic -j 3` on 2026-12-21, and the operating point was printed by rerunning each run's deck by hand with the gate voltages saved.

| Corner | 385 um (mV) | 399.2 um (mV) |
|---|---|---|
| tt | -4.22 | +0.01 |
| ss_cold | -6.03 | -2.12 |
| ss_hot | -5.53 | -0.72 |
| ff_cold | -2.91 | +0.84 |
| ss_cold_hv | -5.93 | -2.02 |
| ff_hot_lv | -1.83 | +2.75 |
| ss_cold_lowrc | -4.87 | -1.04 |
| ff_cold_highrc | -4.15 | -0.31 |

The folding sources now carry 222 uA at tt, and the amplifier draws 0.927 mW there against 0.919 mW before the redraw (operating point of the loop network on the extracted amplifier, IBIAS included).
