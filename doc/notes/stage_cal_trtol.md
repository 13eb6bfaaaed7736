# CPU time of stage_cal and the XSPICE trtol override

The make cputime record of 2026-12-20 gives stage_cal 2342 CPU seconds at tt, timed on the deck before the back-end change, against a budget of 20 minutes a corner. On the first 0.6 us at tt the landed deck took 19,944 Newton iterations and 4,720 timepoints, 1,357 of them rejected (ngspice `rusage all`, 2026-12-21).

## Causes

Every run of the deck logs "Reducing trtol to 1 for xspice 'A' devices". ngspice lowers the truncation-error tolerance of the whole circuit from its default of 7 to 1 as soon as any XSPICE device is present, so the analog stage ran with a tolerance seven times tighter than every block testbench. This is also why raising trtol in `.options` changed nothing, because the override is applied after the options are read. The control variable `xtrtol` sets the value that the override uses. With `set xtrtol=7` the same 0.6 us took 10,711 iterations and 2,283 timepoints.

The back-end quantizer divided the held residue by the live reference span. Its low bits toggled at every ripple of VREFP - VREFN, and each toggle was a bridge event and a breakpoint. The logic reads the word only during the search, so the word is now held at zero while FORCE is low, and the reference span passes through the same track-and-hold as the residue. The word then moves once a cycle, at the rise of CLK. This gave 8,925 iterations, against 8,722 with the back-end removed and 8,452 with the logic and its bridges removed as well.

A digital clock that feeds the logic directly and the analog CLK through one dac_bridge was also tried. It took 9,060 iterations on the same 0.6 us, so it was not kept.

## Result

The table compares whole runs of the landed deck and the new one (`signoff sim signoff/stage1.toml stage_cal --corner C`, both on 2026-12-21, on the schematic). The new deck took 648 to 699 CPU seconds a corner with five other simulations sharing the machine. Later the same day, with the drawn amplifier extracted into the stage (118 MOS of the amplifier, commit 65ff2c5), it took 694 to 772 CPU seconds a corner with six other simulations running. The first extraction of the amplifier, with 226 MOS, had taken 1,104 s of analysis at ss_cold against 882 s for its schematic, at the same 227,000 Newton iterations (doc/notes/amp_extracted_device_count.md).

| Corner | Trim code, landed / new | Gain error (%), landed / new | Peak residue error (mV), landed / new |
|---|---|---|---|
| tt | 30 / 30 | +0.0473 / +0.0461 | 0.50 / 0.52 |
| ss_cold | 30 / 31 | +0.0511 / -0.0473 | 0.53 / 1.19 |
| ss_hot | 30 / 30 | +0.0274 / +0.0262 | 0.44 / 0.45 |
| ff_cold | 31 / 30 | -0.0525 / +0.0391 | 0.81 / 0.46 |

At ss_cold and ff_cold the balance lies within one back-end code of the threshold at the last trial bit. The last step read 8188 and 8190 codes at ss_cold (threshold 8188, a bit is kept above it) and 8189 and 8188 at ff_cold, in the landed and the new deck. The residues of the two decks differ there by 16 to 51 uV, which is the Newton tolerance of reltol = 1e-4 on a 0.4 V residue, so the last bit at these two corners is decided within the simulator's own tolerance. In both cases the new deck ends on the code whose ramp gain error is the smaller.

To compare the ramp at equal codes, the new deck was run with TRIM held at the landed codes (ss_cold 30, ff_cold 31) from fixed sources, the logic otherwise unchanged. It gave +0.0503 % and 0.54 mV at ss_cold, and -0.0543 % and 0.83 mV at ff_cold. At equal trim codes the gain error of the two decks agrees within 0.002 % at every corner. The larger residue error at ss_cold with code 31 comes from the gain error's slope, which adds to the error of the first ramp point after the 0.9 V input step instead of offsetting it.
