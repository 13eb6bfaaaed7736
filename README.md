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
| amp | cells/amp.spice | folded-cascode OTA, switched-capacitor CMFB, cascode bias from IBIAS, VCMI and VCMO |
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

## 3 Set-up

The project needs the `signoff` command of this machine, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` builds the Verilator library of the calibration logic, runs the tests (`make test`, pytest) and then `signoff run signoff/stage1.toml`. CI (`.ci/run`) runs the same target.

## 4 Make targets

The targets are listed in the following table.

| Target | Action |
|---|---|
| `make typ` | whole stage at tt through calibration and the 64-point ramp, prints the trim code, gain error and peak residue error |
| `make corner C=ss V=1.7 T=-20` | the same at one process (tt, ss, ff), supply and temperature |
| `make test` | pytest: measurement code, calibration logic in Icarus, d_cosim smoke deck |
| `make check` | tests, then the whole sign-off |
| `make logic-test` | calibration logic testbenches in Icarus |
| `make trim-mismatch` | trim step over 30 mismatch samples at tt and ss_cold, recorded in doc/runs/ |
| `make cal-mismatch` | stage_cal over 8 mismatch samples at tt, gain error and trim code of each, recorded in doc/runs/ |
| `make input-step` | sampled input after full-scale column steps at the four locked corners, recorded in doc/runs/ |
| `make crossings` | every bench at the corner crossings outside the locked set, stage_cal at the passive ones, recorded in doc/runs/ |
| `make crossings-short` | the same without stage_cal |
| `make cputime` | CPU time of each bench at tt, recorded in doc/runs/ |
| `make layout`, `make pex`, `make model-cal`, `make datasheet` | not built yet, listed in signoff/pending |

## 5 Layout of the repository

Cells are in `cells/`, benches in `benches/`, the calibration logic in `rtl/`, the measurement code in `nouvra/` with its tests in `tests/`, and the sign-off configuration and open items in `signoff/`. Design notes on each failure met on the way are in `doc/notes/`, and the review of the plan is `doc/design_review.rst`.
