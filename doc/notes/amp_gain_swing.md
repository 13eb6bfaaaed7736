# Gain with swing at ss_hot

With an uncascoded input pair (40/0.15) and 70 uA in each output branch, the open-loop testbench gave 65.7 dB at zero swing and 49.6 dB with 0.4 V on each output at ss_hot, against 72 dB and 55 dB.

The pair's drain conductance (52 uS at L = 0.15) sat in parallel with the folding source on the fold node and set the PMOS side's output resistance to about 1.2 Mohm. With swing, the output cascodes ran at 0.15 V against a Vdsat of 0.15 V, because the folding sources and sinks held 0.28 V and 0.33 V.

An NMOS cascode (M2P, M2N, L = 0.25) now sits on the pair, biased about 0.3 V over the tail replica. The folding sources and cascodes were widened for lower Vdsat, and the triode devices of the cascode-gate stacks were resized so the folding sources hold about 0.22 V and the sinks about 0.25 V. The branches also carry 80 uA instead of 70 uA for slew. The loop testbench gives 73.0 dB and 64.5 dB at ss_hot.
