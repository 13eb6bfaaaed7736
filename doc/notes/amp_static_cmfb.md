# Static phases and the SC CMFB operating point

In the loop and noise testbenches the switches are held static, so nothing defines the charge on the CMFB capacitors at DC. The first operating point put both outputs at 0.06 V at tt, and a 1 Gohm leak from the sense node to a reference shifted it by 0.17 V, since the junctions of the CMFB switches leak a few pA into that node.

In clocked operation the refresh holds the sense node one VBN - VCMO step below the output common mode. Both testbenches now build that level from the output average through 1 Gohm resistors, a source set to VBN - VCMO after a first operating point, and 100 Mohm into the sense node. The path acts below about 10 kHz, far under the loop crossovers.

The same testbenches give the floating summing nodes their DC path from the outputs through 1 Gohm. Tied straight to the outputs, it put the input pair at the output common mode (0.875 V) instead of VCMI, which cost 1.3 dB of gain at ss_hot. A source of VCMI - VCMO in series with each resistor now holds the pair at VCMI, as after the phi1 reset.
