# Slew rate of the model taken from the switch kick

The first fit of the settle record gave the stage model a slew rate of 0.51 V/ns at tt, five times the rate at which the residue actually moves. The largest slope of the held phase was not on the step. When phi2 rises, the switches kick the differential output 0.12 V the wrong way within half a nanosecond, and the recovery from that kick was the steepest part of the record. The residue then moves toward its final value at about 0.10 V/ns before the one-pole tail (4.06 ns) takes over.

The fit now takes the rate only in the direction of the final value, while the output lies between 10 % and 90 % of the way from the previous residue to the final value. At tt this gives 0.101 V/ns. The unit test adds a kick of the same size to its synthetic record.
