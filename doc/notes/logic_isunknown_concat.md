# $isunknown on a concatenation in Icarus 13

In Icarus Verilog 13.0, `$isunknown({trim, force_dac, fcode, done})` returned 1 while every bit was 0 or 1, and the reset bench counted 1499 unknown outputs on a clean run. The same call on a named vector gives the right answer.

The reset bench assigns the outputs to one packed vector and tests that vector.
