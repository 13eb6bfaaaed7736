# Nouvra: calibrated 2.5-bit first pipeline stage

Nouvra is the first stage of a column-shared 10-bit, 10 MS/s pipeline ADC for an image-sensor readout, on SKY130 at 1.8 V. It samples a 1.6 V differential input, resolves it to seven levels with six StrongARM comparators, and amplifies the residue by four in a flip-around MDAC around a folded-cascode amplifier. The feedback capacitance carries a 6-bit binary trim that joins the summing node through a two-unit bridge capacitor, so each step moves the gain by less than 0.1 % over a range of more than 3 %. At start-up a successive-approximation search in the calibration logic sets the trim from the measured DAC step, and holds the interstage gain error within 0.1 %. Both held at the four locked corners in the sign-off run of 2026-12-20 20:33 (section 2).

## 1 Block diagram

The stage is one SPICE cell, `cells/stage1.spice`, that wires six leaf blocks. The calibration logic is SystemVerilog and sits outside the cell.

```
           VREFP VREFN VCM                          TRIM[5:0] FORCE FCODE[5:0]
               |   |    |                                     |
VINP/VINN --+--|---|----|--> mdac (Cs x3, Cf, bridge, trim) <-- dac_logic (phi1 latches,
            |  |   |    |         |  summing node     ^         force mux, switch codes)
            |  v   v    v         v                   |              ^
            +-> ladder + 6 comparators --- T[5:0] ----+--------------+
                                  amp (folded cascode, SC CMFB, bias) --> VOUTP/VOUTN
CLK --> clkgen --> phi1, phi1e, phi2, LATCH         IBIAS --> amp bias, VCMI
```

The leaf cells are listed in the following table.

| Cell | File | Contents |
|---|---|---|
| amp | cells/amp.spice | folded-cascode OTA, switched-capacitor CMFB, cascode bias from IBIAS, VCMI and VCMO, drawn in layout/amp.tcl (section 3) |
| mdac | cells/mdac.spice | Cs1 to Cs3 and Cf of 32 MIM units a side, bridge, 63-unit trim, bottom-plate CMOS switches and drivers |
| comparator | cells/comparator.spice | StrongARM latch with four inputs and an RS latch |
| ladder | cells/ladder.spice | 16 res_high_po segments from VREFP to VREFN |
| dac_logic | cells/dac_logic.spice | phi1 latches for TRIM, FORCE and FCODE, force mux, three-level switch codes |
| clkgen | cells/clkgen.spice | non-overlapping phases and the comparator clock |

## 2 Results

All figures in the following table come from the sign-off run of 2026-12-20 20:33 (`signoff run signoff/stage1.toml -j 8`, verdict SIGNOFF OPEN), recorded in `doc/runs/signoff_2026-12-20.md`, except the mismatch figures of the trim step, which come from `make trim-mismatch` of 2026-12-21 (`doc/runs/trim_mismatch.md`). Every block ran from its schematic at the four locked corners (tt; ss at 1.7 V, -20 C and 85 C; ff at 1.9 V, -20 C), unless the row names fewer.

| Figure | Limit | Result (worst, where) | Status |
|---|---|---|---|
| Gain error after calibration | within +-0.1 % | -0.052 % (ff_cold); +0.047 % at tt, trim code 30 | met |
| Peak residue error, tt | at most 1.5 mV | 0.50 mV | met |
| Ramp points more than one 10-bit LSB off | 0 | 0 at every corner | met |
| Residue settling error, 0.4 V step | at most 0.5 mV | 0.044 mV (ss_hot) | met |
| Differential loop phase margin, hold | at least 60 deg | 85.2 deg (ff_cold) | met |
| Common-mode loop phase margin, worse phase | at least 45 deg | 73.5 deg (ss_cold) | met |
| Comparator offset sigma, 30 samples at tt | at most 12 mV | 4.93 mV | met |
| Input-referred noise, estimate from .noise | at most 300 uV | 144 uV (ss_hot) | met |
| Power, tt | at most 1.5 mW | 0.842 mW | met |
| Largest trim step | at most 0.1 % | 0.0991 % (ss_cold); 0.0998 % worst of 30 mismatch samples at ss_cold, 0.0996 % at tt | met |
| Smallest trim step | at least 0 % | 0.0930 % (ff_cold) | met |
| Trim range up and down | at least 3 % | 3.110 % and 3.016 % (ff_cold) | met |
| Start-up to output common mode within 10 mV, tt | at most 2 us | 0.90 us | met |
| Gain error before calibration, 30 samples at tt | no limit | mean -0.151 %, sigma 0.027 % | measured |
| Self-checking logic bench | 0 failures | 2 listed misses, no model yet | open (signoff/pending) |
| Model against transistors, SNDR, logic flow | as specified | not built yet | open (signoff/pending) |

The stage_cal figures at each corner and the CPU time of each bench are in `doc/runs/`.

## 3 Drawn amplifier

The amplifier, its switched-capacitor CMFB and its bias are one cell, drawn by one Magic Tcl script (`layout/amp.tcl`) from the kit's device generators. `make layout` writes `build/layout/amp.gds` and the picture `doc/amp_layout.png`. The devices stand in rows by matching group, and each row keeps the size and finger count of cells/amp.spice. Every device terminal runs on metal 1 to a horizontal metal 2 bar of its net, laid across the diffusion or in a zone just above or below the row. Bars of nets that leave their row end on vertical metal 3 trunks in the channel at the left, where every port and the probed nets cmsense, vbn and vcmo are labelled.

The rows are listed in the following table, from the bottom of the cell.

| Row | Devices | Arrangement |
|---|---|---|
| decap | CDI, CDB, CDO | MIM caps on VCMI, VBN and VCMO |
| resistors | RG, RM, RR, RC | res_high_po, RR and RC snaked in five segments |
| nbias_low, nbias_high | NMOS references, cascodes and replicas | one tile a device, each in its own tap ring |
| tail | MT | 20 fingers with a shared source |
| pair | M1P, M1N | 18 fingers: two-finger units ABBA ABBA about the centre, a dummy finger at each end tied to the tail |
| cascode_in | M2P, M2N | two-finger units ABBA ABBA |
| sinks | M9P/M9N, M10P/M10N | two arrays of 12 fingers, units ABBAAB with shared sources |
| cascode_n | M7P, M7N | two-finger units ABBA ABBA ABBA |
| cmfb_caps, bank_a_n/p, bank_b_n/p | sense and bank capacitors, 32 switches | OUTP side on the left, mirrored about the output axis |
| cascode_p | M5P, M5N | two-finger units ABBA ABBA ABBA |
| folding | M3P, M3N | 44 fingers, units ABBA repeated, shared source |
| pbias_low, pbias_high | PMOS references, cascodes and replicas | one tile a device, wells merged |

CMFB and CMGATE are the two ends of the wire from the CMFB gate resistor to the M10 gates. They are one net in use: the stage and every testbench join them, and the loop testbench breaks the common-mode loop there, so the break survives extraction and LVS. Each stage bench simulates the amplifier as extracted by `signoff extract` (capacitance only), because signoff/stage1.toml gives the amplifier its layout.

The drawn amplifier passed its own sign-off on 2026-12-21 06:18 (`signoff run signoff/amp.toml -j 2`, verdict SIGNOFF PASS, recorded in `doc/runs/amp_signoff_2026-12-21.md`), with the results in the following table. In that configuration the loop testbench uses the MDAC's schematic as the feedback network around the extracted amplifier.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS against cells/amp.spice | match |
| Hold-phase phase margin, extracted, four corners | 82.0 deg (ff_cold) to 98.3 deg, limit 60 deg |
| Area, bounding box | 36,128 um2 (105.2 um x 343.3 um) |
| Planted fault, one pair finger on INN | caught by lvs |

The following table compares the extracted amplifier with its schematic at the four locked corners, each entry as extracted / schematic. The figures come from `signoff sim signoff/stage1.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold`, once as it stands and once with `--schematic`, on 2026-12-21. The settle and noise testbenches still load the stage through the 4/0.15 and 8/0.35 um next-stage switch, and only loop uses the 2/0.15 and 4/0.35 um switch of stage_cal.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| loop pm_deg | 84.6 / 85.1 | 98.3 / 99.6 | 90.2 / 90.9 | 82.0 / 82.5 | at least 60 |
| loop cm_pm_deg | 92.7 / 83.8 | 88.1 / 79.1 | 89.4 / 80.8 | 94.9 / 86.1 | at least 45 |
| loop dc_gain_db | 73.8 / 73.8 | 74.8 / 74.9 | 73.0 / 73.2 | 73.7 / 73.5 | 72 (architecture) |
| loop dc_gain_swing_db | 70.3 / 70.3 | 70.8 / 71.0 | 64.0 / 64.1 | 71.7 / 71.5 | 64 at tt, 55 at 1.7 V |
| settle error_mv | 0.021 / 0.015 | 0.026 / 0.021 | 0.072 / 0.052 | 0.026 / 0.023 | at most 0.5 |
| noise input_uv (estimate from .noise) | 141 / 143 | 133 / 136 | 148 / 150 | 140 / 141 | at most 300 |
| trim step_max_pct | 0.0989 / 0.0989 | 0.0991 / 0.0991 | 0.0991 / 0.0991 | 0.0987 / 0.0987 | at most 0.1 |
| trim range_down_pct | 3.022 / 3.022 | 3.027 / 3.027 | 3.027 / 3.027 | 3.016 / 3.016 | at least 3 |

The whole stage with the extracted amplifier ran through calibration and the 64-point ramp at tt in `make pex` on 2026-12-21 (about 35 minutes on one core). It gave trim code 30, a gain error of +0.050 %, a peak residue error of 0.34 mV, no ramp faults and 0.989 mW, against +0.047 %, 0.50 mV and 0.842 mW on the schematic of the sign-off run of 2026-12-20, before the folding sources were raised to 220 uA (doc/notes/amp_fold_ratio.md). stage_cal on the extracted amplifier was not run at the other three corners.

## 4 Set-up

The project needs the `signoff` command of this machine, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` builds the Verilator library of the calibration logic, runs the tests (`make test`, pytest), draws the amplifier (`make layout`) and then runs `signoff run signoff/amp.toml` and `signoff run signoff/stage1.toml`, so that every run judges the layout of its own commit. CI (`.ci/run`) runs the same target. Magic, KLayout with its Python module (`$PYTHON_EXE`) and netgen are needed for the layout.

## 5 Make targets

The targets are listed in the following table.

| Target | Action |
|---|---|
| `make typ` | whole stage at tt through calibration and the 64-point ramp, prints the trim code, gain error and peak residue error |
| `make corner C=ss V=1.7 T=-20` | the same at one process (tt, ss, ff), supply and temperature |
| `make test` | pytest: measurement code, calibration logic in Icarus, d_cosim smoke deck |
| `make check` | tests, the layout, then the whole sign-off of the drawn amplifier and of the stage |
| `make logic-test` | calibration logic testbenches in Icarus |
| `make trim-mismatch` | trim step over 30 mismatch samples at tt and ss_cold, recorded in doc/runs/ |
| `make cal-mismatch` | stage_cal over 8 mismatch samples at tt, gain error and trim code of each, recorded in doc/runs/ |
| `make input-step` | sampled input after full-scale column steps at the four locked corners, recorded in doc/runs/ |
| `make crossings` | every bench at the corner crossings outside the locked set, stage_cal at the passive ones, recorded in doc/runs/ |
| `make cputime` | CPU time of every bench at each corner and sample set, with the faults and the two-core estimate, recorded in doc/runs/cputime.txt |
| `make layout` | draws the amplifier (layout/amp.tcl) into build/layout/amp.gds and renders doc/amp_layout.png |
| `make pex` | extracts the amplifier (`signoff extract`), then runs stage_cal at tt on it and prints the trim code, gain error and peak residue error marked as extracted |
| `make model-cal`, `make datasheet` | not built yet, listed in signoff/pending |

## 6 Layout of the repository

Cells are in `cells/`, benches in `benches/`, the layout script of the amplifier in `layout/`, the calibration logic in `rtl/`, the measurement code in `nouvra/` with its tests in `tests/`, and the sign-off configurations (`stage1.toml` for the stage, `amp.toml` for the drawn amplifier) and the open items in `signoff/`. The planted layout fault is `tests/faults/pair_finger_swapped.patch`. Design notes on each failure met on the way are in `doc/notes/`, and the review of the plan is `doc/design_review.rst`.
