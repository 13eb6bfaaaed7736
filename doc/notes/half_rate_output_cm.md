# Output common mode at half the bias current

The startup testbench at tt on the schematic amplifier with IBIAS at 5 uA and a 200 ns clock leaves the output common mode 4.26 mV above VCMO after 6 us, and 4.24 mV after 3 us, so the error is static. At 10 uA and 100 ns it is 0.003 mV. The startup time is 1.80 us against 1.00 us at full rate, both within the 2 us of the startup row.

The bias current causes it, not the clock. At 5 uA with a 100 ns clock the error is 4.28 mV, and at 10 uA with a 200 ns clock it is 0.29 mV. VCMO itself moves from 0.874 to 0.887 V, as expected from the 10 kohm resistor and the quarter of IBIAS in XMB6, and the loop follows it. The widths of the folding sources and output sinks were balanced at 10 uA (cells/amp.spice), and each microampere of excess in the sinks costs about 0.6 mV of error there. Whether that balance shifts at 5 uA has not been simulated.

No row covers the common-mode error at half rate, and the settle_half_rate and cm_phase_margin_half_rate rows hold at the four corners on the schematic amplifier. The error is left to the amplifier's design.
