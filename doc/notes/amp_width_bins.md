# Mirror ratios across the kit's width bins

The first bias network fed the 180 uA tail from a 4 um reference and the sinks from a 4 um diode, while the tail and sinks were single devices 72 um and 14 um wide. In the open-loop testbench at tt the tail carried 204 uA and the fixed sinks 41 uA instead of 35 uA, and the SC CMFB, which only level-shifts, let the output common mode sit 50 mV under VCMO.

The kit bins nfet_01v8 and pfet_01v8 by width per finger (breaks at 1, 3, 5 and 7 um among others), so a 4 um reference and a 72 um copy use different model cards. Part of the error was also the reference diode's drain at 0.7 V against 0.3 V on the copies.

Every mirrored device is now drawn in fingers of the reference's width (tail nf=20 of 4 um, sinks nf=4 of 6 um, folding sources nf=18 of 17.5 um, cascodes of 14.3 um and 6 um), and the references are cascoded with the same gates as the core, so their drains sit where the copies' do. The output common mode now lands within 2 mV of VCMO at tt.
