# Residue sampled on the phi2 edge

The first settle runs read the residue at 97.9 ns into each cycle, the middle of the 0.2 ns fall of phi2. In the clocked cycles the residue read 0.4071 V and in the held last cycle 0.3994 V, so the error looked like 7.7 mV at tt.

Half-way through the edge the next-stage switch and the MDAC switches are turning off and inject charge into the outputs. The held cycle has no edge.

The settle testbench now reads the residue at 97.8 ns, where the fall of phi2 begins, and the startup testbench reads the common mode 0.3 ns before it. The clocked cycles then agree with the held one within 0.05 mV.
