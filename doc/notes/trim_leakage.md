# Trim range read low at 85 C

The first whole sign-off run gave a trim range of 2.88 % up and 2.80 % down at ss_hot, against 3.12 % and 3.03 % at tt, while the step sizes stayed near 0.09 %.

The trim testbench holds the hold phase static and measures its gain by AC analysis. Its only DC path to the summing nodes was 10 Tohm across the feedback. At 85 C the junction leakage of the switches on the summing nodes pulled them to 0.54 V, 0.45 V below VCMI, read from the operating point at ss_hot, and the NMOS input pair was starved. In clocked operation the summing nodes keep the charge of the VCMI reset for one 50 ns hold phase, and the leak does not act there.

Reading at 10 kHz instead of 100 Hz did not change the figures, since the operating point was the same. A read at 1 MHz made the steps uneven by another 2 %, because the loop gain there is a few hundred and changes with the feedback.

The summing nodes are now tied to VCMI through 1 Gohm, with 10 Gohm across the feedback, and the gain is read at 100 kHz. At tt the figures at 10 kHz and 100 kHz agree to 0.001 % and the steps follow the 1/Cf curve of the array (6.1 % between the first and the last step).
