# Wake-up from power-down slower than start-up

With only the IBIAS switch and the parking devices of the power-down section, the amplifier woke up more slowly than it starts from zero supply. The runs used a transient testbench of the amplifier with the MDAC and the next-stage load, kept outside the project, on the schematic at the four locked corners (2026-12-21). IBIAS came from a PMOS mirror that PD turns off, the phases were held in track while PD was high, and a 100 ns clock ran after PD fell. A VR/8 input was converted with the sub-DAC at zero, and each residue was read 2.5 ns before the end of phi2. The output common mode came within 10 mV of VCMO 0.89 to 1.09 us after PD fell, and the residue came within 0.5 mV of its steady value at the 7th to 12th conversion. The startup testbench settles in 1.0 us from a 0.5 us supply ramp.

## Cause

At the fall of PD the bias restarts in sequence. ibias_in charges from VSS in about 100 ns. MB1 then pulls vbp, about 3 pF of folding-source gate, down from VDD with 10 uA, which took 300 ns. Only then does MP5 charge VCMI and the summing nodes, about 4 pF, with its own 10 uA. Until VCMI is near its level the tail source is in triode and the outputs sit at VDD. At power-up the PMOS gates start at VSS and the supply rises past them, so vbp is never pulled down from VDD.

## Fix

Two lvt devices act only far from the operating point. XMW1 lifts VCMI from VDD while VCMI is more than a threshold below vci, and XMW2 pulls vbp down while vbp is more than a threshold above vcp. In the operating point of the loop testbench they leak at most 1.5 nA and 3.6 nA (ss_hot), which moves VCMI by 0.19 mV and vbp by 34 uV. The current into VDD in power-down rose from 2.3 to 5.7 nA at tt. In `signoff sim signoff/stage1.toml loop settle noise trim startup --corner tt,ss_cold,ss_hot,ff_cold -j 2 --schematic` on commits 2f6dec0 and 0d4296a (2026-12-21), the rows stayed within 0.02 deg, 0.005 mV and 0.02 uV of their values before the power-down devices, the trim figures did not move, and start-up at ff_cold fell from 1.0 to 0.9 us.

The wake-up in the same testbench is given in the following table, as the time from the fall of PD to the first sample after which every sample lies within the bound, with the number of that conversion. The run at ss_hot without the boosts had the bias source left on in power-down.

| Corner | Common mode within 10 mV, before | After | Residue within 0.5 mV, before | After |
|---|---|---|---|---|
| tt | 0.99 us | 0.59 us | 0.89 us (9) | 0.59 us (6) |
| ss_cold | 1.09 us | 0.69 us | 1.19 us (12) | 0.89 us (9) |
| ss_hot | 1.09 us | 0.59 us | 1.09 us (11) | 0.79 us (8) |
| ff_cold | 0.89 us | 0.69 us | 0.69 us (7) | 0.49 us (5) |

What remains is the approach of VCMI to its level through the replica's 24 kohm and the summing nodes, with a time constant near 200 ns at ss_cold.
