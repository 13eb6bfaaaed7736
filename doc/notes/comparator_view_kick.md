# Comparator kickback: scale against disturbance

## 1 Observation

Read as the move of each comparator's held differential input after LATCH rose, the kickback in input_step was 23 to 55 mV at tt, also for comparators 5 mV from their threshold. Comparator 1 at -0.28 V saw its held signal pair drop from 256 mV to 234 mV within 0.2 ns of LATCH, and its held reference pair from 273 mV to 249 mV in the same interval.

## 2 Cause

When the tail turns on, each input device forms its channel and its gate capacitance rises from the overlap to about two thirds of Cox W L. The hold capacitor then shares its charge with a larger load, so every held difference shrinks by the same share (about 9 % here). The comparison of the signal pair against the reference pair does not change, because all four gates carry matched devices. The remaining move, up to 4 mV for a comparator 5 mV from its threshold at tt, arrives with the regeneration, after the latch nodes have begun to split.

## 3 Fix

The input_step measurement takes each comparator's view of the input, the held signal difference over the held reference difference times the tap difference, and the kickback is the largest move of that view from the rise of LATCH until the latch nodes have split by 2 % of the supply, for comparators whose input lies within 25 mV of their threshold.

Measured that way, the kickback was 5.63 mV at ss_cold (comparator 1, 18 mV from its threshold) with hold capacitors of 16 units (8 x 8 um). The hold capacitors were raised to 25 units (10 x 10 um), with the input, top-plate and park switches widened by 1.5 to 1.6 times so that the channel keeps the MDAC's tracking lag, and the kickback fell to 4.77 mV at ss_cold and 1.4 to 3.1 mV at the other corners (input_step at the four corners on the schematic, 2026-12-21).
