# Run time of the whole-stage testbench

The first stage_cal run at tt stopped at its 40-minute limit before the end of the 12.6 us transient. A 1 us piece of the same deck took 7.7 minutes of CPU: about 10,500 timepoints and 41,000 Newton iterations, at 6.4 ms of device evaluation each for about 820 MOS devices.

Most timepoints sit in the first 4 ns after each clock edge, where the clock generator, comparators, control latches and switch drivers switch one after another (about 300 points an edge). The rest of the cycle was held to 0.5 ns steps by the print step, which also set the largest internal step. Raising trtol did not change the count, so the steps at the edges are set by convergence, not by the truncation error.

The deck now uses the KLU solver and device bypass, allows internal steps of up to 5 ns, and drives the next-stage sampling switch from the stage's own phi2 in place of a second clock generator. Measured on the first 0.7 us (146 s), this cut the analysis time from 459 s to about 210 s a simulated microsecond, the second clock generator not counted. The noise testbench keeps the default solver, because KLU breaks .noise.
