# MDAC switches at mid-rail on a 1.7 V slow corner

With the MDAC's first transmission gates, the settle testbench gave error_mv = 55.3 mV at ss_cold (residue 0.307 V at the sample against 0.362 V held), the loop testbench a hold-phase phase margin of 45.2 degrees with the crossover at 116 MHz, and the noise testbench 199 uV for the hold-phase term. With low passives at ss, -20 C the phase margin was 42.3 degrees. The same runs at tt and ff_cold were well inside their limits, and ss_hot gave 0.395 mV against 0.5 mV.

Those gates used nfet_01v8 and pfet_01v8 at L = 0.15, driven to the 1.7 V supply. With both terminals at 0.875 V, the PMOS (threshold near 1 V at ss, -20 C) is off and the NMOS barely conducts with its body effect. A DC run of the switch subcircuits gave the on-resistances in the table below.

| Switch | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mdac_switch_wide (Cf to output) | 1.5 kohm | 3.9 kohm | 21.6 kohm | 0.55 kohm |
| mdac_switch | 3.3 kohm | 8.0 kohm | 51.6 kohm | 1.2 kohm |

With 21.6 kohm in series with Cf, the feedback network gains a pole-zero pair inside the loop bandwidth, the crossover moves out, and the residue cannot settle in 47 ns.

The MDAC's gates are now built from nfet_01v8_lvt (L = 0.15) and pfet_01v8_lvt (L = 0.35, the kit's shortest), which gives 1.6 kohm for the wide switch at ss_cold. At ss_cold the testbenches now give error_mv = 0.015 mV, pm_deg = 101.5, cm_pm_deg = 73.5 and amp_uv = 112 uV, and at ss_hot error_mv = 0.044 mV. The next-stage sampling switch in the amplifier testbenches uses the same lvt devices.
