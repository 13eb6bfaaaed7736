# Device count of the extracted amplifier

Magic extracts every drawn finger as a device of its own, so the first drawing of the amplifier gave 226 MOS in build/extracted/amp.spice against 71 MOS instances in cells/amp.spice, and the whole stage about 970. Device evaluation is most of the run time of stage_cal, and the drawn amplifier had added about a quarter to it.

## Fix

Fingers were kept where matching needs them: the common-centroid input pair with its dummies, the interdigitated pairs of cascodes, folding sources and sinks, the two mirrored CMFB banks and the one-finger bias references. Everything else is drawn in fewer and wider fingers, within the kit's widest bin (7 to 100 um), and the schematic's nf follows the layout. The table gives the fingers of each group.

| Group | Before | After |
|---|---|---|
| Input pair, dummies included | 18 of 5 um | 18 of 5 um |
| Tail MT | 20 of 4 um | 4 of 40 um |
| Input cascodes M2 | 16 of 5 um | 4 of 20 um |
| Folding sources M3 | 44 of 17.5 um | 16 of 49.9 um |
| PMOS cascodes M5 | 24 of 21.45 um | 8 of 64.35 um |
| NMOS cascodes M7 | 24 of 9 um | 4 of 54 um |
| Sinks M9 and M10 | 24 of 9 um | 8 of 27 um, M10 alone |
| CMFB switches | 32 | 32 |
| Bias | 24 | 24 |
| Total | 226 | 118 |

The counts come from `signoff extract signoff/amp.toml amp` on commits 4ae805d and 65ff2c5, 2026-12-21. The stage should hold about 862 MOS. Rows of one device type now share a line of tiles of different finger widths, and the bounding box grew from 36,128 to 39,583 um2.

stage_cal was not run. The startup testbench at tt, which holds the MDAC, the amplifier and six clock buffers, spent 50.0 s loading its matrix with the first drawing and 39.9 s with the new one, at 39,942 and 39,696 Newton iterations (the bench's deck rerun by hand on one thread with `rusage`, 2026-12-21).

The power-down devices added 15 MOS, each drawn as one finger, so the extracted amplifier holds 133 MOS and its bounding box is 96.65 by 451.19 um (43,608 um2), from `signoff run signoff/amp.toml` on 2026-12-22 after the merge of the power-down rows.
