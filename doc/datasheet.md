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
| 8 | PD | in | 0 / VDD | Power-down, high: bias, IBIAS path and ladder open, phases held in track, LATCH low |
| 9 to 14 | TRIM[5:0] | in | 0 / VDD | Feedback trim code, MSB first, 32 untrimmed, latched while CLK is high |
| 15 | FORCE | in | 0 / VDD | High: the sub-DAC takes FCODE instead of T, latched as TRIM |
| 16 to 21 | FCODE[5:0] | in | 0 / VDD | Forced sub-DAC word, thermometer coded as T |
| 22 to 27 | T[5:0] | out | 0 / VDD | Comparator word, thermometer, T5 at +5VR/8, D = sum(T) - 3, changes after CLK falls |
| 28 | VOUTP | out | VCMO +- 0.4 V | Positive residue, amplified while CLK is low. The next stage must end its sample by the rise of CLK, because the residue moves as phi2 falls |
| 29 | VOUTN | out | VCMO +- 0.4 V | Negative residue, common mode VCMO up to 50 mV below VCM |
| 30 | VDD | supply | 1.7 to 1.9 V | Supply |
| 31 | VSS | supply | 0 V | Ground |

The module `cal_logic` has the ports below and one parameter, WAIT = 32, the settling wait in clock cycles. Its outputs drive the stage pins of the same name.

| Port | Direction | Function |
|---|---|---|
| clk | in | Stage clock CLK. Outputs change on its rising edge, code is taken on its falling edge |
| rst_n | in | Asynchronous reset, active low, released through a two-stage synchroniser |
| pd | in | Stage power-down PD, taken at the rising edge. The state holds while it is high, and a search not yet done restarts after its fall with the full settling wait |
| avg[3:0] | in | Each comparison averages 2^avg pairs, counts above 8 act as 8. Taken as the search starts |
| code[13:0] | in | Back-end word over +-(VREFP - VREFN) at the stage's own pins, 8192 at zero residue |
| trim[5:0] | out | To TRIM. 32 in reset, the calibrated code once done is high |
| force_dac | out | To FORCE. High during the search |
| fcode[5:0] | out | To FCODE. 000111 (D = 0) and 001111 (D = +1) during the search |
| done | out | High once the search has ended, until the next reset |
| err | out | Rises with done when a word of the search lay at 0 or 16383 or the search ended at code 0 or 63. TRIM then returns to 32 |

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
| Load on VOUTP, VOUTN | 0.3 pF MIM a side through a CMOS switch on phi2, as a load. The residue is read at the rise of CLK |  |

## 4 Power-up, reset and calibration

The supply, references, VCM and IBIAS can come up together. The whole-stage testbench ramps them from zero over 0.2 us with CLK running, holds rst_n low until 0.3 us and releases it then, 0.1 us after the supply is valid. The amplifier's own start-up testbench ramps the supply over 0.5 us, and its output common mode is within 10 mV of VCMO 1.10 us after the start of the ramp at worst (ss_cold). rst_n must therefore be held low until VDD, the references and IBIAS are at their final values, with CLK running at 10 MHz from the release. Slower supply ramps and other clock rates have not been simulated.

After the release, 2 rising edges of CLK pass the reset synchroniser and WAIT = 32 more let the stage settle, so the first forced conversion starts at edge 35, 3.5 us after the release. This wait covers the start-up above. The input must then be held at VR/8 (VINP 0.95 V, VINN 0.85 V) until done rises. The back-end must present the word of each residue, steady, at the falling edge of CLK that ends the next high phase. The back-end must take its span from the stage's VREFP and VREFN pins, because the ladder current lowers it there below that of the sources. The testbench samples VOUTP - VOUTN at the rise of CLK and holds it through that high phase. avg must be steady from the release of rst_n until the search starts.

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

When done rises, FORCE falls and TRIM keeps the calibrated code, and the stage converts its input. A low rst_n restarts the search from code 32. The calibrated code holds the gain within 0.1 % at the temperature and supply at which the search ran. After either moves, the search must be run again.

## 5 Input sampling

The sampling capacitors track the input through the bottom-plate switches and the summing-node switch while CLK is high, and the sample is taken as phi1e falls, ahead of phi1. Each comparator samples its input and its two taps at the same instant on 25-unit capacitors behind a copy of that track network scaled to them, so both paths lag the input alike. The comparators decide on the held levels once LATCH rises after phi1 falls, and their kickback stays on their own hold capacitors.

The input_step testbench presents a new column level at every conversion, switched within the first nanosecond of the high phase through 50 ohm a side. It takes full-scale steps both ways, two inputs moving at 21 mV/ns through the sample (one through mid-scale, one through the +0.3 V threshold), and three conversions each at +1.0 V and -1.0 V differential (125 % of full scale). The following table gives its rows at each corner from the sign-off values (doc/runs/signoff/stage1/values.csv). The step error is the worst sampled input after a step, and the tracking lag is the delay of the sample behind the moving input at mid-scale, with the bandwidth 1/(2 pi lag) of a single pole. The aperture error is the difference between a comparator's held input and the MDAC's sample for the moving inputs, counted for comparators within 100 mV of their threshold. The kickback is the move of a comparator's held input before its latch regenerates, counted for comparators within 25 mV of their threshold. The recovery error is that of the first in-range conversion after each overrange block, reconstructed as (D VR + residue)/4.

| Corner | Step error (mV) | Tracking lag (ns) | Input bandwidth (MHz) | Aperture error (mV) | Kickback (mV) | Recovery error (LSB) |
|---|---|---|---|---|---|---|
| tt | 0.0188 | 0.74 | 216 | 2 | 1.8 | 0.32 |
| ss_cold | 0.00545 | 1.91 | 83 | 3.1 | 3.9 | 0.22 |
| ss_hot | 0.00678 | 1.65 | 97 | 6.4 | 1.8 | 0.59 |
| ff_cold | 0.0137 | 0.35 | 459 | 0.38 | 1.3 | 0.28 |

The input source must present each new level within the first nanosecond of the high phase of CLK, through no more than 50 ohm a side, as the testbench does. An input that is still moving at the fall of phi1e is sampled as it was one tracking lag earlier, so its slope at that instant must stay below 0.82 mV/ns to keep the error within one 10-bit LSB (1.56 mV) at ss_cold. The comparators see the same lag, so a moving input costs the redundancy only the aperture error.

## 6 Performance

The table below gives every row of the stage with its limit from the specification and its worst value. The netlist column says what each row simulated. The amplifier is simulated as extracted from its layout, and the MDAC, comparators, ladder, dac_logic and clock generator on their schematics with estimated wire loads. Because those blocks are not drawn, signoff's status reads "on the schematic" for every row, which is left out here. The noise row is an estimate from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | at least -0.1, at most 0.1 | -0.04305 | % | ss_cold | extracted amplifier | met |
| Peak residue error over the ramp after calibration, offset removed, differential at the output | at most 1.5 | 0.84774 | mV | tt | extracted amplifier | met |
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | at most 0.5 | 0.1808 | mV | ss_hot | extracted amplifier | met |
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.294 | deg | ff_cold | extracted amplifier | met |
| Comparator offset sigma, untrimmed, schematic mismatch at typical | at most 12 | 8.8714 | mV | tt, sigma of 30 samples | schematic | met |
| Input-referred noise, sampled kT/C plus amplifier, differential rms, estimate from .noise | at most 300 | 146.12 | uV | ss_hot | extracted amplifier | met |
| Power from the supply, references and bias input during conversion, transistors | at most 1.5 | 1.0128 | mW | tt | extracted amplifier | met |
| Largest gain step between adjacent trim codes | at most 0.1 | 0.099114 | % | ss_cold | extracted amplifier | met |
| Smallest gain step between adjacent trim codes, monotonic trim | at least 0 | 0.093029 | % | ff_cold | extracted amplifier | met |
| Gain at trim code 0 above the untrimmed gain | at least 3 | 3.1101 | % | ff_cold | extracted amplifier | met |
| Untrimmed gain above the gain at trim code 63 | at least 3 | 3.0161 | % | ff_cold | extracted amplifier | met |
| Ramp points reconstructed more than one 10-bit LSB off after calibration, typical | at most 0 | 0 |  | tt | extracted amplifier | met |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | at most 0 | 0 |  | tt | extracted amplifier | met |
| Common-mode loop phase margin, worse of track and hold phases, extracted amplifier | at least 45 | 73.229 | deg | ss_cold | extracted amplifier | met |
| Power-up to output common mode within 10 mV of its target, supply and bias ramped from zero | at most 2 | 1.0975 | us | ss_cold | extracted amplifier | met |
| Calibrated trim code, model against transistors | at most 1 | 1 | codes | ss_cold | model | met |
| Failed checks of the self-checking bench around the stage model | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Violations in the routed calibration logic | at most 0 | 0 |  | tt | routed logic | met |
| Worst setup and hold slack at the slow corner with a 5% derate | at least 0 | 0.2001 | ns | tt | routed logic | met |
| Worst setup and hold slack at the fast corner with a 5% derate | at least 0 | 0.1031 | ns | tt | routed logic | met |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 | 61.052 | dB | ss_hot | model | met (stretch) |
| Gain error before calibration, mean over mismatch | no limit | -0.1349 | % | tt, mean of 30 samples | extracted amplifier | measured (stretch) |
| Gain error before calibration, sigma over mismatch | no limit | 0.024149 | % | tt, sigma of 30 samples | extracted amplifier | measured (stretch) |
| Area of the drawn amplifier core | no limit | 43608 | um2 | the bounding box of amp | layout | measured (stretch) |
| Smaller non-overlap of phi1 and phi2 | at least 1.3 | 1.396 | ns | ff_cold | schematic | met |
| Larger non-overlap of phi1 and phi2 | at most 3 | 2.8198 | ns | ss_hot | schematic | met |
| Fall of phi1e ahead of the fall of phi1 | at least 0.5 | 1.5497 | ns | ff_cold | schematic | met |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | at most 0 | 0 |  | tt | schematic | met |
| Error flag of the start-up search on the whole stage, input at VR/8 | at most 0 | 0 |  | tt | extracted amplifier | met |
| Error flag of the search on the model, input at VR/8 | at most 0 | 0 |  | tt | model | met |
| Lag of the MDAC's sample behind an input moving at 21 mV/ns through mid-scale | at most 3 | 1.9082 | ns | ss_cold | extracted amplifier | met |
| Sampled-input error after a full-scale column step | at most 0.1 | 0.018809 | mV | tt | extracted amplifier | met |
| Sub-ADC's held input against the MDAC's sample, input moving at 21 mV/ns | at most 15 | 6.3732 | mV | ss_hot | extracted amplifier | met |
| Move of a comparator's held differential input before its decision | at most 5 | 3.9195 | mV | ss_cold | extracted amplifier | met |
| First in-range conversion after three at 125 % of full scale, reconstructed, 10-bit LSB | at most 1 | 0.58604 | LSB | ss_hot | extracted amplifier | met |
| Current into the stage's VDD pin in power-down, bias generator off | at most 1 | 0.10804 | uA | ss_hot | extracted amplifier | met |
| Current into the stage's VDD pin in power-down, bias generator left on | at most 1 | 0.08349 | uA | ss_hot | extracted amplifier | met |
| Current into VREFP, VREFN and VCM in power-down | at most 0.1 | 0.0092514 | uA | tt | extracted amplifier | met |
| Conversions from the fall of PD to the first residue within 0.5 mV of the steady one | at most 20 | 9 |  | ss_cold | extracted amplifier | met |
| Move of the latched trim code across a power-down | at most 0 | 0 |  | tt | extracted amplifier | met |
| Power of the stage at IBIAS = 5 uA and a 200 ns period | at most 0.55 | 0.51344 | mW | tt ibias=5e-06 period=2e-07 | extracted amplifier | met |
| Residue settling error for a 0.4 V differential step at half rate (IBIAS 5 uA, 200 ns period), extracted amplifier | at most 0.5 | 0.1269 | mV | ss_hot ibias=5e-06 period=2e-07 | extracted amplifier | met |
| Hold-phase differential loop phase margin at the half-rate bias of 5 uA, extracted amplifier | at least 60 | 83.749 | deg | ff_cold ibias=5e-06 | extracted amplifier | met |
| Common-mode loop phase margin, worse of track and hold phases, at the half-rate bias of 5 uA, extracted amplifier | at least 45 | 77.996 | deg | ss_cold ibias=5e-06 | extracted amplifier | met |
| Gain error at the model's calibrated trim code, 16 pairs, block benches at IBIAS 5 uA and a 200 ns period | at least -0.1, at most 0.1 |  | % |  | extracted amplifier | not measured |

*Source: doc/runs/signoff/stage1/table.md. Copied by make signoff-record from build/signoff/stage1/spec: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF FAIL, finished 2026-12-22 01:55 UTC, 1 of its inputs changed since, checkout at commit 5ed9fb1.*

The rows that ran at all four corners have the values below.

| Row | tt | ss_cold | ss_hot | ff_cold | Unit | Netlist |
|---|---|---|---|---|---|---|
| Gain error after calibration, ramp slope against 4, whole stage with the extracted amplifier | 0.04234 | -0.04305 | -0.0006692 | 0.03885 | % | extracted amplifier |
| Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier | 0.0059 | 0.0442 | 0.1808 | 0.0038 | mV | extracted amplifier |
| Hold-phase differential loop phase margin, extracted amplifier | 84.73 | 97.91 | 90.21 | 82.29 | deg | extracted amplifier |
| Input-referred noise, sampled kT/C plus amplifier, differential rms, estimate from .noise | 139.4 | 131.9 | 146.1 | 137.5 | uV | extracted amplifier |
| Largest gain step between adjacent trim codes | 0.09894 | 0.09911 | 0.0991 | 0.09874 | % | extracted amplifier |
| Smallest gain step between adjacent trim codes, monotonic trim | 0.09321 | 0.09336 | 0.09334 | 0.09303 | % | extracted amplifier |
| Gain at trim code 0 above the untrimmed gain | 3.117 | 3.122 | 3.121 | 3.11 | % | extracted amplifier |
| Untrimmed gain above the gain at trim code 63 | 3.022 | 3.027 | 3.026 | 3.016 | % | extracted amplifier |
| Ramp points reconstructed more than one 10-bit LSB off after calibration | 0 | 0 | 0 | 0 |  | extracted amplifier |
| Common-mode loop phase margin, worse of track and hold phases, extracted amplifier | 83.01 | 73.23 | 76.44 | 87.65 | deg | extracted amplifier |
| Power-up to output common mode within 10 mV of its target, supply and bias ramped from zero | 0.9975 | 1.097 | 0.9975 | 0.9975 | us | extracted amplifier |
| Calibrated trim code, model against transistors | 0 | 1 | 0 | 0 | codes | model |
| SNDR of a long sine record on the model with an ideal back-end | 61.06 | 61.08 | 61.05 | 61.08 | dB | model |
| Smaller non-overlap of phi1 and phi2 | 1.929 | 2.402 | 2.673 | 1.396 | ns | schematic |
| Larger non-overlap of phi1 and phi2 | 2.009 | 2.436 | 2.82 | 1.453 | ns | schematic |
| Fall of phi1e ahead of the fall of phi1 | 2.07 | 2.6 | 2.717 | 1.55 | ns | schematic |
| Switch codes or latched trim moving while phi2 is high, controls changed 0.2 ns after CLK rises | 0 | 0 | 0 | 0 |  | schematic |
| Error flag of the start-up search on the whole stage, input at VR/8 | 0 | 0 | 0 | 0 |  | extracted amplifier |
| Error flag of the search on the model, input at VR/8 | 0 | 0 | 0 | 0 |  | model |
| Lag of the MDAC's sample behind an input moving at 21 mV/ns through mid-scale | 0.7358 | 1.908 | 1.645 | 0.3465 | ns | extracted amplifier |
| Sampled-input error after a full-scale column step | 0.01881 | 0.00545 | 0.00678 | 0.01365 | mV | extracted amplifier |
| Sub-ADC's held input against the MDAC's sample, input moving at 21 mV/ns | 2.05 | 3.118 | 6.373 | 0.3839 | mV | extracted amplifier |
| Move of a comparator's held differential input before its decision | 1.848 | 3.92 | 1.803 | 1.306 | mV | extracted amplifier |
| First in-range conversion after three at 125 % of full scale, reconstructed, 10-bit LSB | 0.3219 | 0.2169 | 0.586 | 0.2764 | LSB | extracted amplifier |
| Current into the stage's VDD pin in power-down, bias generator off | 0.0609 | 0.0236 | 0.108 | 0.06017 | uA | extracted amplifier |
| Current into the stage's VDD pin in power-down, bias generator left on | 0.03502 | 0.003515 | 0.08349 | 0.03157 | uA | extracted amplifier |
| Current into VREFP, VREFN and VCM in power-down | 0.009251 | 0.002091 | 0.006338 | 0.003104 | uA | extracted amplifier |
| Conversions from the fall of PD to the first residue within 0.5 mV of the steady one | 6 | 9 | 8 | 5 |  | extracted amplifier |
| Move of the latched trim code across a power-down | 0 | 0 | 0 | 0 |  | extracted amplifier |

*Source: doc/runs/signoff/stage1/values.csv, from the same run.*

## 7 Typical curves

The curves below are at tt. Each caption names the netlist and the run that made it.

![Figure 1](datasheet_residue.png)

*Figure 1. Residue against input of the 64-point ramp after calibration at tt, with the seven decision regions and the ideal residue (grey). Netlist: amp extracted from layout, clkgen, ladder, comparator, dac_logic, mdac on schematics. Run: `signoff sim signoff/stage1.toml stage_cal --corner tt -j 2 --out build/datasheet/stage_cal`, started 2026-12-22 19:15 UTC, commit 203feaa, not a sign-off.*

![Figure 2](datasheet_trim.png)

*Figure 2. Hold-phase gain against trim code at tt, relative to the untrimmed gain (geometric mean of codes 31 and 32). Netlist: amp extracted from layout, mdac on schematics. Run: `signoff sim signoff/stage1.toml trim loop settle --corner tt -j 2 --out build/datasheet/short`, started 2026-12-22 19:15 UTC, commit 203feaa, not a sign-off.*

![Figure 3](datasheet_loop.png)

*Figure 3. Differential loop gain and phase in the hold phase at tt, trim code 32. Netlist: amp extracted from layout, mdac on schematics. Run: `signoff sim signoff/stage1.toml trim loop settle --corner tt -j 2 --out build/datasheet/short`, started 2026-12-22 19:15 UTC, commit 203feaa, not a sign-off.*

![Figure 4](datasheet_settle.png)

*Figure 4. Residue for a 0.4 V differential step at 10 MS/s at tt, and its error against the final value. Netlist: amp extracted from layout, clkgen, mdac on schematics. Run: `signoff sim signoff/stage1.toml trim loop settle --corner tt -j 2 --out build/datasheet/short`, started 2026-12-22 19:15 UTC, commit 203feaa, not a sign-off.*

## 8 Stage model

The real-number model of the stage takes its gain, offset, settling and noise from the block testbenches at each corner. Its rows are below.

| Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|
| Calibrated trim code, model against transistors | at most 1 | 1 | codes | met on the schematic |
| SNDR of a long sine record on the model with an ideal back-end | at least 58 | 61.052 | dB | met on the schematic (stretch) |

*Source: doc/runs/signoff/stage1/table.md. Copied by make signoff-record from build/signoff/stage1/spec: sign-off run `signoff run` in build/signoff/stage1, verdict SIGNOFF FAIL, finished 2026-12-22 01:55 UTC, 1 of its inputs changed since, checkout at commit 5ed9fb1.*

![Figure 5](datasheet_spectrum.png)

*Figure 5. Output spectrum of the model, 4096-point sine record at tt, ideal back-end. Netlist: model. Run: Written by `make model-cal` (mk/record.sh) on 2026-12-22 19:15 UTC, commit 203feaa (doc/runs/model_cal.md).*

## 9 Modes

### 9.1 Power-down

PD high opens the IBIAS path inside the amplifier, cuts its bias with every gate parked at a rail, opens the ladder at both ends and holds it at VCM, and holds the clock generator in track with LATCH low. The trim latches stay transparent and keep the code that the logic holds, and cal_logic holds its state while its pd input is high. The power_down testbench converts a constant input at trim code 32, enters power-down with the chip's bias generator switched off by the same PD, wakes up, and enters power-down again with the bias generator left on, so its output rises to its compliance at the IBIAS pin. Each current is the average over the second microsecond of a power-down. The wake-up is the number of conversions from the fall of PD to the first residue within 0.5 mV of the steady one. The following table gives its rows (doc/runs/signoff/stage1/values.csv).

| Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Current into the stage's VDD pin in power-down, bias generator off | 0.0609 | 0.0236 | 0.108 | 0.06017 |
| Current into the stage's VDD pin in power-down, bias generator left on | 0.03502 | 0.003515 | 0.08349 | 0.03157 |
| Current into VREFP, VREFN and VCM in power-down | 0.009251 | 0.002091 | 0.006338 | 0.003104 |
| Conversions from the fall of PD to the first residue within 0.5 mV of the steady one | 6 | 9 | 8 | 5 |
| Move of the latched trim code across a power-down | 0 | 0 | 0 | 0 |

### 9.2 Half rate

With IBIAS at 5 uA and a 200 ns clock every current of the amplifier halves. The following rows were simulated at those values at every corner, the loop rows at 5 uA alone since that testbench has no clock.

| Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Residue settling error for a 0.4 V differential step at half rate (IBIAS 5 uA, 200 ns period), extracted amplifier | 0.0079 | 0.0076 | 0.1269 | 0.0096 |
| Hold-phase differential loop phase margin at the half-rate bias of 5 uA, extracted amplifier | 84.55 | 91.17 | 87.47 | 83.75 |
| Common-mode loop phase margin, worse of track and hold phases, at the half-rate bias of 5 uA, extracted amplifier | 86.45 | 78 | 80.71 | 91.21 |

The power at half rate is 0.5134 mW at tt (power_down testbench at 5 uA and 200 ns). The gain error at half rate from the model was not measured in the run that these values come from. The whole stage at half rate, calibration and ramp on transistors at tt, is recorded outside CI in doc/runs/half_rate.md (make half-rate). IBIAS of 5 and 10 uA and clock periods of 100 and 200 ns are the only values simulated.

### 9.3 Overrange and calibration input

An input beyond full scale saturates the residue, which compresses towards the amplifier's swing rather than clipping hard. The first in-range conversion after three at 125 % of full scale reconstructs within the recovery error of section 5.

The search forces D = 0 and D = +1, whose residues are 4 Vin and 4 Vin - VR. Both must lie within the back-end's range of +-VR and the residue's range of +-0.8 V, so the search is valid for a calibration input from 0 mV to 200 mV differential, VR/8 at its centre. Outside it a word reaches a rail of the back-end, or the step compresses until the search runs to code 0 or 63, and err rises with done while TRIM returns to 32. A whole-stage run with the input at 0.35 V during calibration is recorded outside CI in doc/runs/cal_error.md (make cal-error).

## 10 Drawn amplifier

The amplifier, its switched-capacitor CMFB and its bias are one cell, drawn by layout/amp.tcl from the kit's device generators. The input pair is 18 fingers of 5 um in ABBA order about the centre, with a dummy finger at each end. Every port is labelled on a vertical metal 3 trunk at the left. CMFB and CMGATE are the two ends of the wire to the M10 gates and must be joined, as they are in `stage1`.

![Figure 6](amp_layout.png)

*Figure 6. Layout of the amplifier. Netlist: layout. Run: make layout (layout/amp.tcl, rendered by layout/amp_png.py), committed in 33406ba.*

The drawn amplifier's own rows are below.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Hold-phase differential loop phase margin, extracted amplifier | at least 60 | 82.294 | deg | ff_cold | met |
| Area of the drawn amplifier, CMFB and bias | no limit | 43608 | um2 | the bounding box of amp | measured (stretch) |

*Source: doc/runs/signoff/amp/table.md. Copied by make signoff-record from build/signoff/amp/spec: sign-off run `signoff run` in build/signoff/amp, verdict SIGNOFF PASS, finished 2026-12-22 00:51 UTC, commit 5ed9fb1.*
