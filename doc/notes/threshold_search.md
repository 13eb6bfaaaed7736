# Comparator trip points by binary search

benches/comp_offset.sp and benches/subadc.sp find the trip point of each comparator by a binary search that runs inside the netlist. A search register, in benches/threshold_search.spice, reads the comparator's decision once a clock period and sets the differential input of the next conversion. Each threshold is then known after ten conversions, where the linear ramps that the benches used before took 40 (comp_offset) and 30 (subadc).

## Search

The first two conversions are taken at the nominal threshold, while the clock generator and the latch settle. Each of the next eight moves the input by 64 mV / 2^(k+1) for conversion k, down after a high decision and up after a low one. After the last move the input lies at the middle of the 0.5 mV interval that holds the trip point, and that value is the result, within 0.25 mV. The register captures Q while CLK is low, some 45 ns after the decision, and passes it on at the rise of CLK. The input therefore moves at the start of the track phase with a 1 ns edge, 50 ns ahead of the sample.

| Port | Meaning |
|---|---|
| CLK | clock of the comparator under test |
| Q | decision of the comparator |
| ACC | offset of the differential input from the nominal threshold, V |
| EDGE | 1 where every decision of the search went the same way |

| Parameter | Value | Meaning |
|---|---|---|
| search_warmup | 2 | conversions at the nominal threshold |
| search_steps | 8 | conversions of the search |
| search_range | 64 mV | half the span searched |
| search_stop | 10.25 periods | end of the transient, after the last move |

A comparator whose trip point lies more than 63.5 mV from its nominal threshold gives the same decision at every conversion and leaves EDGE high. The bench then prints an error line in place of that comparator's figure, which makes signoff fault the run and model_cal stop. The result is never clipped to the range.

tests/test_threshold_search.py runs the register on two ideal comparators with known trip points of +7.3 mV, -12.1 mV and +-60 mV about their nominal thresholds, each on both comparators, and on trip points beyond the range, which must fail.

## comp_offset step run

The step run is kept as it was, centred on the result of the search, with its three settling decisions and the memory check of 10 mV. Its conversions cost about a third of a comp_offset sample now. It could be shortened by a settling decision, but the history that the memory check starts from would change, so it was left alone.

The power figures are taken in the step run over its two steady low decisions (100 to 300 ns). Over the search they read 5 % (outer comparator) and 13 % (inner) higher at tt, because the search toggles Q at many conversions and each toggle charges the logic load. Over the ramp, Q toggled once in 30 conversions.

## Cause

Since the comparators sample through their own track networks (doc/notes/ci_cputime_samplers.md), a conversion in these benches costs about four times the timepoints it did, and the ramps pay that at every period. The ramp run of comp_offset at tt took 11,550 accepted timepoints (289 a period) and 40 s of analysis over its 40 periods. The deck of commit d565060, one comparator without the sampler or the clock generator, with its step set to 2 mV for the same 40 periods, took 2911 timepoints (73 a period) and 1.6 s. A linear ramp spends one conversion on each 2 mV of its span, while a binary search halves the interval at each conversion.

## Results

`signoff sim signoff/stage1.toml comp_offset --corner tt --samples 3 --schematic` on 2026-12-22, with the former ramp of 2 mV steps, the search, and the former ramp at 0.5 mV steps over +-24 mV as a reference. The nominal row is ngspice on the deck alone. The offsets are in mV.

| Run | Ramp, 2 mV | Search | Ramp, 0.5 mV |
|---|---|---|---|
| Sample 1, outer | 20.024 | 20.752 | 20.966 |
| Sample 1, inner | 6.000 | 5.248 | 5.051 |
| Sample 2, outer | 0.015 | 0.251 | 0.530 |
| Sample 2, inner | 6.158 | 6.251 | 6.641 |
| Sample 3, outer | 6.008 | 6.751 | 7.005 |
| Sample 3, inner | 0.092 | 0.749 | 0.524 |
| Nominal, outer | 0.066 | -0.251 | |
| Nominal, inner | 2.168 | 1.251 | |

The search differs from the 2 mV ramp by at most 0.92 mV (nominal, inner), inside that ramp's own step of 2 mV, and from the 0.5 mV ramp by at most 0.39 mV. The decision times agree within 0.006 ns and the power figures within 0.8 %.

The sub-ADC thresholds at tt were taken through model_cal's own thresholds(), with signoff's tt header less mismatch and the schematic cells, in V.

| Comparator | Ramp, 2 mV | Search | Ramp, 0.25 mV over +-6 mV |
|---|---|---|---|
| 0 | -0.499929 | -0.500752 | -0.500718 |
| 1 | -0.303952 | -0.303249 | -0.303037 |
| 2 | -0.101898 | -0.101748 | -0.101738 |
| 3 | 0.102082 | 0.101752 | 0.102024 |
| 4 | 0.302099 | 0.303248 | 0.302978 |
| 5 | 0.500098 | 0.500748 | 0.500693 |

The search lies within 1.15 mV of the 2 mV ramp and within 0.28 mV of the fine one.

`signoff sim signoff/stage1.toml model_cal --corner tt --schematic` with the search gave the same six thresholds, and model_agreement was met at 0 codes.

## CPU time

User CPU seconds, one ngspice thread, ramp and search run side by side on the same machine.

| Run | Ramp | Search |
|---|---|---|
| comp_offset, tt, 3 samples, signoff -j 1 | 164.5 | 71.1 |
| comp_offset, one sample | 54.8 | 23.7 |
| subadc at tt, through thresholds() | 68.1 | 29.1 |

Of a comp_offset sample, loading the kit's models takes about 6 s and the step run about 11 s, the same as before. The search itself takes about 11 s where the ramp took about 40 s.
