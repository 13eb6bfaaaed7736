# Comparator kickback on the taps and the input

## 1 Observation

The offset seen by benches/comp_offset.sp moved with the size of the ladder's tap capacitors, and it moved much further when all six comparators shared one ladder and one input. The second case was run as a variant of comp_offset with the six comparators on a single ladder, the input fed through 100 ohm per side, and the comparator under test at either the +0.1 V threshold (comparator 3) or the +0.5 V threshold (comparator 5). The table gives the nominal offset at tt (no mismatch). The runs of comparator 5 with six comparators used a 1 mV ramp step over a span of 150 mV.

| Tail width | Tap capacitor | Comp. 3 alone | Comp. 3 of six | Comp. 5 alone | Comp. 5 of six |
|---|---|---|---|---|---|
| 4 um | 0.52 pF | -5.2 mV | -1.8 mV | -21.7 mV | not run |
| 4 um | 1.9 pF | -1.1 mV | +9.7 mV | -3.0 mV | +62.7 mV |
| 0.5 um | 0.52 pF | not run | not run | -16.4 mV | -22.0 mV |
| 0.5 um | 1.9 pF | -2.5 mV | +2.6 mV | -5.4 mV | +4.7 mV |

## 2 Cause

When the tail turns on, each input device forms its channel, and the gate must supply a charge of roughly Cox W L (Vgs - Vt). At the threshold of comparator j the input sits at the same levels as its taps, so the device at the higher level (1.15 V against 0.65 V for comparator 5) draws several times the charge of its partner. On the reference side this charge comes from the tap capacitor and lowers REFP - REFN, which gives a negative offset. On the input side the six comparators draw it through the source resistance and lower INP - INN, which gives a positive offset. Kickback cancellation with clocked dummy devices on every input was tried and made both cases worse, because the dummies return their charge at the clock edge, well before the input devices take theirs.

## 3 Fix

The tail device was narrowed from 4 um to 0.5 um, so the input devices draw their charge over about a nanosecond instead of about 100 ps. The voltage drop across the source resistance falls in proportion. The tap capacitors were raised from 0.52 pF to 1.9 pF (30 x 30 um MIM, six of them). With both changes the shift stays within about 5 mV for comparators 3 and 5. The decision time at 10 mV overdrive rose from 0.7 ns to 1.76 ns at the slowest corner (ss_hot), inside the 3 ns allowed.

The input shift scales with the source resistance that drives the stage. The 100 ohm case above was the only one run, so the shift at 200 ohm is not yet known. Comparators 0 and 5 carry the largest level difference, and only comparator 5 was run.
