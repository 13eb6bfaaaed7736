# DC gain at ff, 1.7 V, 85 C

The loop testbench at the crossing of fast transistors, 1.7 V and 85 C gave dc_gain_db = 70.8 at zero swing, under the 72 dB target, and 62.8 dB with 0.4 V on each output, above the 55 dB floor for 1.7 V. Both phase margins hold there (88.0 and 80.1 degrees). The four locked corners give 73.0 to 74.3 dB.

The fold node sets the gain. At 85 C on fast devices the 180 uA folding sources (L = 1) fall to about 31 kohm, and the input pair's conductance doubles, which the cascode M2 only partly hides.

Lengthening the folding sources to L = 1.5 and the PMOS cascodes to L = 0.75, at equal W/L, reached 72.0 dB there in the open-loop testbench. It also more than doubles the gate area of the folding sources and moves the fold-node pole down, so it is not applied. The corner is outside the locked set, and the gain there is listed as unmet.

After the folding sources went to 220 uA (doc/notes/amp_fold_ratio.md), the crossing was run again as `signoff sim signoff/stage1.toml loop --corner ff_cold --at vdd=1.7 --at temp=85` on 2026-12-21, which keeps the low passives of ff_cold. It gives 70.0 dB at zero swing and 62.0 dB with swing, against 70.2 and 61.4 dB in the same run before the change. An operating point there shows the two sides of the output nearly equal (about 3.1 Mohm up and 4.0 Mohm down in an earlier sizing), and the folding sources, with 0.23 V across them, set the PMOS side. Folding sources at L = 1.5 gave 70.8 dB but lengthened start-up to 1.30 us, so they stay at L = 1 and the gain at this crossing stays listed as unmet.
