# Settling error under the simulator's resolution

At tt the settle testbench prints error_mv = 0.0082 (0.00032 with an earlier MDAC), and `signoff sim signoff/stage1.toml settle --corner tt` refuses the figure as one that seems to lack its unit's prefix. The residue there settles with a time constant of about 4.3 ns, so 47 ns of phi2 leave about 8 uV, and with reltol = 1e-4 on outputs near 0.9 V two runs of the same deck with different time steps read the sampled residue 4 uV apart. Figures under about 0.01 mV are therefore at the resolution of the run, which is far under the 0.5 mV limit.

The figure is printed in mV as measured. The settle entry of the signoff configuration needs `as_printed = ["error_mv"]` for signoff to take it at every corner, since all four now print under 0.05 mV.
