# Back-end words cleared at the capture edge

The first complete stage_cal run at tt ended with trim code 0 and a gain error of +3.77 %. The forced residues were right (+0.402 V for D = 0 and -0.401 V for D = +1 at code 32, a step of 8229 codes), but the search dropped every trial bit.

The quantizer bits were gated by CLK, so that they would not chatter while the residue settled. The logic captures the word at the falling edge of CLK, which is exactly where the gate closed, and through equal bridge delays it read zeros. Every step then measured 0 codes.

The bits are no longer gated. The back-end's second hold stage changes only while CLK is high and holds from early in the falling edge, so the word is steady at the capture edge.
