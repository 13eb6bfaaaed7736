# Residue clip of the model taken at the overrange ask

The first fit of the model's clip ran the settle testbench with its input step raised to 0.4 V, so that the held residue asks for 1.6 V differential, the residue of an input at 125 % of full scale with D = +3. The fit took the final value as the clip only where it fell more than 10 % short of the ask, and failed at tt (schematic amplifier): the residue reached 1.5195 V, 95 % of the ask.

The amplifier compresses rather than clips. The same testbench at tt gives 1.6644 V for an ask of 2.0 V (step 0.5 V) and 1.7240 V for 2.4 V (step 0.6 V), so no single level bounds the output. The residue of the overrange case is the value that the model needs, because no conversion in range asks for more than about 0.8 V (a full-scale input at D = +3).

The fit now takes the final value at the 1.6 V ask as the clip, whatever its distance from the ask. It still requires the record to be flat within 1 mV over the last 100 ns and the value to be positive and below 1.05 times the ask. Residues between the clip and 1.6 V, which the transistors give about 5 % compressed, are clipped in the model instead.
