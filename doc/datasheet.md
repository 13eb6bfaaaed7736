# Nouvra first pipeline stage: datasheet

Written by make datasheet (nouvra/datasheet.py). Generated file: edit the generator, not this file.

## 1 Description

Nouvra is the first stage of a column-shared 10-bit, 10 MS/s pipeline ADC for an image-sensor readout, on SKY130 at 1.8 V. It samples a 1.6 V differential input, resolves it to seven levels with six StrongARM comparators, and amplifies the residue by four in a flip-around MDAC around a folded-cascode amplifier with switched-capacitor common-mode feedback. The feedback capacitance carries a 6-bit binary trim that joins the summing node through a two-unit bridge capacitor, so that each code moves the gain by less than 0.1 % over a range of more than 3 %.

At start-up, with the input held at VR/8, the calibration logic forces two adjacent sub-DAC codes, reads the step of the residue through the 14-bit back-end and sets the trim by a successive-approximation search. The stage is the SPICE cell `stage1` (cells/stage1.spice) and the logic is the SystemVerilog module `cal_logic` (rtl/cal_logic.sv), which sits outside the cell.

## 2 Pins

The subcircuit `stage1` has the ports below, in the order of its `.subckt` line. Buses are listed MSB first. Digital levels are those of VDD.

| Position | Pin | Direction | Level | Function |
|---|---|---|---|---|
| 1 | VINP | in | 0.5 to 1.3 V | Positive input, tracked while CLK is high, sampled as phi1e falls |
| 2 | VINN | in | 0.5 to 1.3 V | Negative input, 1.6 V differential full scale about VCM |
| 3 | VREFP | in | 1.3 V | Upper reference of the ladder and sub-DAC |
| 4 | VREFN | in | 0.5 V | Lower reference, VR = VREFP - VREFN = 0.8 V |
| 5 | VCM | in | 0.9 V | Input common mode and reference midpoint |
| 6 | IBIAS | in | 10 uA | Bias current, sunk by the stage |
| 7 | CLK | in | 0 / VDD | Conversion clock, high is track (phi1), low is amplify (phi2) |
| 8 to 13 | TRIM[5:0] | in | 0 / VDD | Feedback trim code, MSB first, 32 untrimmed, latched while CLK is high |
| 14 | FORCE | in | 0 / VDD | High: the sub-DAC takes FCODE instead of T, latched as TRIM |
| 15 to 20 | FCODE[5:0] | in | 0 / VDD | Forced sub-DAC word, thermometer coded as T |
| 21 to 26 | T[5:0] | out | 0 / VDD | Comparator word, thermometer, T5 at +5VR/8, D = sum(T) - 3, changes after CLK falls |
| 27 | VOUTP | out | VCMO +- 0.4 V | Positive residue, amplified while CLK is low and sampled at the fall of phi2 |
| 28 | VOUTN | out | VCMO +- 0.4 V | Negative residue, common mode VCMO up to 50 mV below VCM |
| 29 | VDD | supply | 1.7 to 1.9 V | Supply |
| 30 | VSS | supply | 0 V | Ground |

The module `cal_logic` has the ports below and one parameter, WAIT = 32, the settling wait in clock cycles. Its outputs drive the stage pins of the same name.

| Port | Direction | Function |
|---|---|---|
| clk | in | Stage clock CLK. Outputs change on its rising edge, code is taken on its falling edge |
| rst_n | in | Asynchronous reset, active low, released through a two-stage synchroniser |
| avg[3:0] | in | Each comparison averages 2^avg pairs, counts above 8 act as 8. Taken as the search starts |
| code[13:0] | in | Back-end word over +-(VREFP - VREFN), 8192 at zero residue |
| trim[5:0] | out | To TRIM. 32 in reset, the calibrated code once done is high |
| force_dac | out | To FORCE. High during the search |
| fcode[5:0] | out | To FCODE. 000111 (D = 0) and 001111 (D = +1) during the search |
| done | out | High once the search has ended, until the next reset |

## 3 Operating conditions

The stage is specified under the conditions below. The source impedances are those of the whole-stage testbench (benches/stage_cal.sp), which the calibration, ramp and power rows of section 6 use. The four corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C) and ss_hot (1.7 V, 85 C) with high passives, and ff_cold (1.9 V, -20 C) with low passives.

| Quantity | Value | Source in the testbench |
|---|---|---|
| Supply VDD | 1.8 V, 1.7 to 1.9 V | 0.5 ohm |
| Temperature | -20 to 85 C |  |
| VREFP | 1.3 V | 25 ohm |
| VREFN | 0.5 V | 25 ohm |
| VCM | 0.9 V | 50 ohm |
| IBIAS | 10 uA into the pin | current source from VDD |
| CLK | 10 MHz, 50 % duty, 0.2 ns edges, high is track | 50 ohm |
| Input VINP, VINN | 1.6 V differential full scale, common mode 0.9 V | 50 ohm a side |
| Load on VOUTP, VOUTN | 0.3 pF MIM a side through a CMOS switch on phi2 |  |

## 4 Power-up, reset and calibration

The supply, references, VCM and IBIAS can come up together. The whole-stage testbench ramps them from zero over 0.2 us with CLK running, holds rst_n low until 0.3 us and releases it then, 0.1 us after the supply is valid. The amplifier's own start-up testbench ramps the supply over 0.5 us, and its output common mode is within 10 mV of VCMO 1.10 us after the start of the ramp at worst (ss_cold). rst_n must therefore be held low until VDD, the references and IBIAS are at their final values, with CLK running at 10 MHz from the release. Slower supply ramps and other clock rates have not been simulated.

After the release, 2 rising edges of CLK pass the reset synchroniser and WAIT = 32 more let the stage settle, so the first forced conversion starts at edge 35, 3.5 us after the release. This wait covers the start-up above. The input must then be held at VR/8 (VINP 0.95 V, VINN 0.85 V) until done rises. The back-end must present the word of each residue, steady, at the falling edge of CLK that ends the next high phase. The testbench samples VOUTP - VOUTN at the rise of CLK and holds it through that high phase. avg must be steady from the release of rst_n until the search starts.

Each of the six comparisons of the search takes 2^AVG pairs of conversions, one spare conversion and one decision cycle. The number of rising CLK edges from the release of rst_n to done is 2 + WAIT + 1 + 6 (2 x 2^AVG + 1), as the following table gives at 10 MHz. The logic testbench tb_cal_search checks done at this edge for AVG = 0, 4, 8, 12 and 15. The transistor testbench runs AVG = 0.

| AVG | Pairs | CLK edges | Time (us) |
|---|---|---|---|
| 0 | 1 | 53 | 5.3 |
| 1 | 2 | 65 | 6.5 |
| 2 | 4 | 89 | 8.9 |
| 3 | 8 | 137 | 13.7 |
| 4 | 16 | 233 | 23.3 |
| 5 | 32 | 425 | 42.5 |
| 6 | 64 | 809 | 80.9 |
| 7 | 128 | 1577 | 157.7 |
| 8 | 256 | 3113 | 311.3 |

When done rises, FORCE falls and TRIM keeps the calibrated code, and the stage converts its input. A low rst_n restarts the search from code 32.

## 5 Input settling

The sampling capacitors track the input through the bottom-plate switches and the summing-node switch while CLK is high, and the sample is taken as phi1e falls, ahead of phi1. The input_step testbench presents a new column level at every conversion, switched within the first nanosecond of the high phase through 50 ohm a side, with full-scale steps both ways, and reads the sampled input at the fall of phi1e. Its record (doc/runs/input_step.md) gives the figures below. The tracking lag is the delay of the sample behind an input ramp of 8 mV/ns, and the bandwidth is 1/(2 pi lag) of a single pole.

| Corner | Worst sampled-input error (mV) | Tracking lag (ns) | Input bandwidth (MHz) |
|---|---|---|---|
| tt | 0.0095 | 2.21 | 72 |
| ss_cold | 0.55 | 6.06 | 26 |
| ss_hot | 0.227 | 5.44 | 29 |
| ff_cold | 0.00727 | 0.83 | 192 |

The input source must present each new level within the first nanosecond of the high phase of CLK, through no more than 50 ohm a side, as the testbench does. The stage then settles a full-scale step to within the errors above. An input that is still moving at the fall of phi1e is sampled as it was one tracking lag earlier, so its slope at that instant must stay below 0.26 mV/ns to keep the error within one 10-bit LSB (1.56 mV) at ss_cold.

## 6 Performance

The table below gives every row of the stage with its limit from the specification and its worst value. The netlist column says what each row simulated. The amplifier is simulated as extracted from its layout, and the MDAC, comparators, ladder, dac_logic and clock generator on their schematics with estimated wire loads. Because those blocks are not drawn, signoff's status reads "on the schematic" for every row, which is left out here. The noise row is an estimate from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.04734 | % | tt | extracted amplifier | met |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 0.56706 | mV | tt | extracted amplifier | met |
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | at most 0.5 | 0.119 | mV | ss_hot | extracted amplifier | met |
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.216 | deg | ff_cold | extracted amplifier | met |
| Comparator offset sigma, untrimmed, schematic mismatch at typical | at most 12 | 7.2141 | mV | tt, sigma of 30 samples | schematic | met |
| Input-referred noise, sampled kT/C plus amplifier, differential rms, schematic, estimate from .noise | at most 300 | 147.52 | uV | ss_hot | extracted amplifier | met |
| Power from the supply, references and bias input during conversion, transistors | at most 1.5 | 0.99768 | mW | tt | extracted amplifier | met |
| Largest gain step between adjacent trim codes | at most 0.1 | 0.099115 | % | ss_cold | extracted amplifier | met |
| Smallest gain step between adjacent trim codes, monotonic trim | at least 0 | 0.09303 | % | ff_cold | extracted amplifier | met |
| Gain at trim code 0 above the untrimmed gain | at least 3 | 3.1101 | % | ff_cold | extracted amplifier | met |
| Untrimmed gain above the gain at trim code 63 | at least 3 | 3.0161 | % | ff_cold | extracted amplifier | met |
| Ramp points reconstructed more than one 10-bit LSB off after calibration, typical | at most 0 | 0 |  | tt | extracted amplifier | met |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | at most 0 | 0 |  | tt | extracted amplifier | met |
| Common-mode loop phase margin, worse of track and hold phases, extracted amplifier | at least 45 | 72.054 | deg | ss_cold | extracted amplifier | met |
| Power-up to output common mode within 10 mV of its target, supply and bias ramped from zero | at most 2 | 1.0975 | us | ss_cold | extracted amplifier | met |
| Calibrated trim code, model against transistors | at most 1 | 1 | codes | tt | model | met |
| Failed checks of the self-checking bench around the stage model | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Violations in the routed calibration logic | at most 0 | 0 |  | tt | routed logic | met |
| Worst setup and hold slack at the slow corner with a 5% derate | at least 0 | 0.419 | ns | tt | routed logic | met |
| Worst setup and hold slack at the fast corner with a 5% derate | at least 0 | 0.1582 | ns | tt | routed logic | met |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 | 61.056 | dB | tt | model | met (stretch) |
| Gain error before calibration, mean over mismatch | no limit | -0.14578 | % | tt, mean of 30 samples | extracted amplifier | measured (stretch) |
| Gain error before calibration, sigma over mismatch | no limit | 0.025472 | % | tt, sigma of 30 samples | extracted amplifier | measured (stretch) |
| Area of the drawn amplifier core | no limit | 39583 | um2 | the bounding box of amp | layout | measured (stretch) |
| Smaller non-overlap of phi1 and phi2 | at least 1 | 1.0666 | ns | ff_cold | schematic | met |
| Larger non-overlap of phi1 and phi2 | at most 3 | 2.0751 | ns | ss_hot | schematic | met |
| Fall of phi1e ahead of the fall of phi1 | at least 0.5 | 1.2215 | ns | ff_cold | schematic | met |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | at most 0 | 0 |  | tt | schematic | met |

*Source: doc/runs/signoff/stage1/table.md. Copied by make signoff-record from build/signoff/stage1/spec: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF PASS, finished 2026-12-21 19:23 UTC, commit 86bbe48.*

The rows that ran at all four corners have the values below.

| Row | tt | ss_cold | ss_hot | ff_cold | Unit | Netlist |
|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | -0.04734 | -0.04009 | 0.01462 | 0.04688 | % | extracted amplifier |
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | 0.0023 | 0.0312 | 0.119 | 0.0005 | mV | extracted amplifier |
| Hold-phase differential loop phase margin, extracted amplifier | 84.75 | 98.35 | 90.38 | 82.22 | deg | extracted amplifier |
| Input-referred noise, sampled kT/C plus amplifier, differential rms, schematic, estimate from .noise | 140.8 | 133.1 | 147.5 | 139.1 | uV | extracted amplifier |
| Largest gain step between adjacent trim codes | 0.09894 | 0.09911 | 0.0991 | 0.09874 | % | extracted amplifier |
| Smallest gain step between adjacent trim codes, monotonic trim | 0.09321 | 0.09336 | 0.09334 | 0.09303 | % | extracted amplifier |
| Gain at trim code 0 above the untrimmed gain | 3.117 | 3.122 | 3.121 | 3.11 | % | extracted amplifier |
| Untrimmed gain above the gain at trim code 63 | 3.022 | 3.027 | 3.026 | 3.016 | % | extracted amplifier |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | 0 | 0 | 0 | 0 |  | extracted amplifier |
| Common-mode loop phase margin, worse of track and hold phases, extracted amplifier | 81.85 | 72.05 | 75.28 | 86.51 | deg | extracted amplifier |
| Power-up to output common mode within 10 mV of its target, supply and bias ramped from zero | 0.9975 | 1.097 | 0.9975 | 1.097 | us | extracted amplifier |
| Calibrated trim code, model against transistors | 1 | 1 | 0 | 0 | codes | model |
| SNDR of a long sine record on the model with an ideal back-end | 61.06 | 61.07 | 61.06 | 61.07 | dB | model |
| Smaller non-overlap of phi1 and phi2 | 1.48 | 1.833 | 2.073 | 1.067 | ns | schematic |
| Larger non-overlap of phi1 and phi2 | 1.49 | 1.867 | 2.075 | 1.079 | ns | schematic |
| Fall of phi1e ahead of the fall of phi1 | 1.615 | 2.009 | 2.113 | 1.222 | ns | schematic |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | 0 | 0 | 0 | 0 |  | schematic |

*Source: doc/runs/signoff/stage1/values.csv, from the same run.*

## 7 Typical curves

The curves below are at tt. Each caption names the netlist and the run that made it.

![Figure 1](datasheet_residue.png)

*Figure 1. Residue against input of the 64-point ramp after calibration at tt, with the seven decision regions and the ideal residue (grey). Netlist: amp extracted from layout, clkgen, ladder, comparator, dac_logic, mdac on schematics. Run: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF PASS, finished 2026-12-21 19:23 UTC, commit 86bbe48.*

![Figure 2](datasheet_trim.png)

*Figure 2. Hold-phase gain against trim code at tt, relative to the untrimmed gain (geometric mean of codes 31 and 32). Netlist: amp extracted from layout, mdac on schematics. Run: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF PASS, finished 2026-12-21 19:23 UTC, commit 86bbe48.*

![Figure 3](datasheet_loop.png)

*Figure 3. Differential loop gain and phase in the hold phase at tt, trim code 32. Netlist: amp extracted from layout, mdac on schematics. Run: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF PASS, finished 2026-12-21 19:23 UTC, commit 86bbe48.*

![Figure 4](datasheet_settle.png)

*Figure 4. Residue for a 0.4 V differential step at 10 MS/s at tt, and its error against the final value. Netlist: amp extracted from layout, clkgen, mdac on schematics. Run: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF PASS, finished 2026-12-21 19:23 UTC, commit 86bbe48.*

## 8 Stage model

The real-number model of the stage takes its gain, offset, settling and noise from the block testbenches at each corner. Its rows are below.

| Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|
| Calibrated trim code, model against transistors | at most 1 | 1 | codes | met on the schematic |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 | 61.056 | dB | met on the schematic (stretch) |

*Source: doc/runs/signoff/stage1/table.md. Copied by make signoff-record from build/signoff/stage1/spec: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF PASS, finished 2026-12-21 19:23 UTC, commit 86bbe48.*

![Figure 5](datasheet_spectrum.png)

*Figure 5. Output spectrum of the model, 4096-point sine record at tt, ideal back-end. Netlist: model. Run: Written by `make model-cal` (mk/record.sh) on 2026-12-21 19:23 UTC, commit 86bbe48 (doc/runs/model_cal.md).*

## 9 Drawn amplifier

The amplifier, its switched-capacitor CMFB and its bias are one cell, drawn by layout/amp.tcl from the kit's device generators. The input pair is 18 fingers of 5 um in ABBA order about the centre, with a dummy finger at each end. Every port is labelled on a vertical metal 3 trunk at the left. CMFB and CMGATE are the two ends of the wire to the M10 gates and must be joined, as they are in `stage1`.

![Figure 6](amp_layout.png)

*Figure 6. Layout of the amplifier. Netlist: layout. Run: make layout (layout/amp.tcl, rendered by layout/amp_png.py), committed in 65ff2c5.*

The drawn amplifier's own rows are below.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.216 | deg | ff_cold | met |
| Area of the drawn amplifier, CMFB and bias | no limit | 39583 | um2 | the bounding box of amp | measured (stretch) |

*Source: doc/runs/signoff/amp/table.md. Copied by make signoff-record from build/signoff/amp/spec: sign-off run `signoff run` in build/signoff/amp, verdict SIGNOFF PASS, finished 2026-12-21 19:04 UTC, commit 86bbe48.*
