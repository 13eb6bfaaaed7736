# Comparator sampler: bottom-plate park and LATCH timing

## 1 Observation

The first cut of the comparator's input sampler parked each hold capacitor's bottom plate at VCM through a single NMOS (1 um, lvt) once phi1 fell. In the input_step testbench at ss_cold the held differential input of comparator 3 took about 3 ns to move from the tracking level to its held value for a +0.8 V input, while LATCH rose 0.4 ns after phi1 fell. Each comparator therefore decided on a level still in motion: the held pair read 0.11 V where it settles at -0.68 V, and the view of the input at the rise of LATCH was off by up to 0.4 V. With a CMOS park switch (1 um and 2 um) the transition took about 0.5 ns at ss_cold, still ending after LATCH had risen at tt (LATCH 0.39 ns after phi1 at tt).

## 2 Cause

VCM sits at 0.9 V. An NMOS passing 0.9 V with its gate at 1.7 V keeps about 0.1 V of overdrive at ss_cold once the body effect is counted, so it is nearly off, as the MDAC's notes found for its own mid-rail switches. Once the switch was CMOS, the edge of PHI1 and PHI1B, which now carry the sampler switches as well as the MDAC's, set most of the remaining time.

## 3 Fix

The park switch is a CMOS pair of 2 um and 4 um in both the signal and the reference channels, since the reference pair must reach its held level as early as the signal pair. The PHI1 and PHI1B drivers were widened to 3/7.5 um and 6/15 um for their new loads. The first inverter of the LATCH path has a 1.3 um channel, so LATCH rises 0.4 to 0.7 ns after phi1 falls (clkgen_check, latch_gap_ns), after the held inputs have settled at every corner.
