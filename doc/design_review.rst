==================================
Nouvra first stage: design review
==================================

1 Scope
=======

The plan of the stage was reviewed against its requirements before design
work started. Each reviewer worked concrete cases through the plan by hand
and reported only faults with a failing case. The plan was then fixed. A
second reading of the plan added cases C1 and C2.

The landed stage, with every block on its schematic, was reviewed next.
Its netlists, benches, run records and CI were read, and some cases were run
outside CI. That review added cases F1 to F12.

The stage with its amplifier drawn was reviewed as landed, which added cases
H1 to H4, and the plan for the drawn signal path, the modes, the second stage
and the pipeline was reviewed before it was built, which added cases G1 to G5.

The table below keeps each fault, its severity, the fix, and the test or run
that covers it. A result is given only where that run has been made.

2 Findings
==========

The findings are listed in the order in which they were raised. Cases R, C
and G were found on the plan, cases F and H on the landed stage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the ends of full scale the residue is +-0.8 V, so each output sits
       at 0.5 V or 1.3 V. An amplifier budgeted for +-0.6 V keeps 46 dB at
       1.7 V and misses the input by 2.6 LSB.
     - high
     - Residue range of +-0.8 V. Gain floors of 64 dB at 0.4 V per side at
       typical and 55 dB at 1.7 V. A 0.8 V step settles to 0.4 mV at typical.
     - The loop bench prints dc_gain_swing_db at 0.4 V per side at every
       corner. The stage_cal ramp runs from -0.8 V to +0.8 V.
   * - R2
     - Keeping a bit while the step exceeds 8192 codes truncates, so the
       calibrated error lies between 0 and +0.096 %, and reaches +0.106 %
       with the back-end code.
     - high
     - The keep threshold is 8188 codes, the target less half a step, so the
       search ends on the nearest code.
     - tb_cal_search in Icarus (make logic-test), around the stage model,
       feeds balances between codes from both sides and checks the nearest
       code. Two cases within one back-end code of a rounding point, with
       half a code of residue offset, are listed misses.
   * - R3
     - With one bridge unit and 5.5 fF on X, the range below the untrimmed
       gain is 2.995 % at cap low. A one-unit bridge also has 0.22 % sigma.
     - high
     - Two-unit bridge. X totals 130 units, with a termination of 64 units
       that absorbs the estimated 12 fF of wire and switch load.
     - The trim bench at all four corners. make trim-mismatch records the
       step over 30 mismatch samples at tt and ss_cold in
       doc/runs/trim_mismatch.md (largest step 0.0998 %, at ss_cold).
   * - R4
     - The amplifier was sized on the nominal load. At ss the MIM caps are
       22 % larger, tau rises to 6.2 ns and the settling error to 1.2 mV.
     - medium
     - The amplifier is sized at ss_hot with cap high, for at least 1.25 mS.
     - The settle bench at ss_cold and ss_hot.
   * - R5
     - TRIM, FORCE and FCODE change at the rise of CLK and can reach the caps
       while the next stage still samples, shifting the residue by about
       200 codes. The 1 ns default bridge delay hides this.
     - medium
     - The controls pass through latches in the stage, transparent in phi1.
     - stage_cal runs with d_cosim and bridge delays of 0.1 ns. The dac_race
       deck changes FCODE and TRIM 0.2 ns after the rise of CLK.
   * - R6
     - The calibration target is VR of the quantizer, while the DAC switches
       the stage pins, which carry the ladder current through 25 ohm. The
       calibrated gain error becomes +0.125 %.
     - medium
     - The back-end quantizer spans +-(VREFP - VREFN) read at the stage pins.
     - stage_cal drives each reference through 25 ohm.
   * - R7
     - In phi1 the output load is about a sixth of that in phi2, so a CM loop
       with 45 degrees in phi2 has about 22 degrees in phi1.
     - medium
     - The CM loop is held to 45 degrees in both phases.
     - The loop bench prints cm_pm_hold_deg and cm_pm_track_deg, and
       cm_pm_deg as the worse of the two.
   * - R8
     - At reltol = 1e-4, with faults and a model run, CI on two cores passed
       120 minutes.
     - medium
     - reltol = 1e-4 everywhere, stage_cal budgeted at 12 CPU minutes a
       corner, planted faults only on short benches.
     - make cputime records the CPU time of each bench at tt in
       doc/runs/cputime.txt. In that record stage_cal took 39 CPU minutes
       at tt, over its budget, and the overrun is listed in signoff/pending
       (ci_time).
   * - R9
     - A 1 Gohm DC path on the floating summing node integrates to 0.77 mV rms
       of its own noise from 1 Hz.
     - low
     - The noise bench uses a noiseless resistor and prints its band.
     - The noise bench (band_hz).
   * - C1
     - The search could start before the stage is powered. A stage ready at
       1.9 us with reset released as the supply arrives would clear bits 5,
       4 and 3 and end near code 7, about 2.4 % high.
     - high
     - The wait after reset is 32 cycles (3.2 us), longer than the 2 us
       start-up limit, behind a two-stage reset synchroniser.
     - stage_cal ramps supply, references and bias from zero and releases
       reset at 0.3 us. tb_cal_wait checks the wait count.
   * - C2
     - Noise on the calibration readings was missing from the gain budget.
       At 300 uV input noise the difference of two 16-reading averages has
       a sigma of 0.053 %, which with rounding and the quantizer exceeds
       0.1 % at two sigma.
     - medium
     - AVG[3:0] selects 1 to 256 pairs of conversions. The budget holds the
       reading noise as a fourth term, sigma 0.032 % at 16 pairs and 180 uV,
       0.008 % at 256 pairs. Silicon uses 256.
     - make model-cal (doc/runs/model_cal.md, 2026-12-21 11:16): 200 noise
       seeds on the model at tt with 141 uV input noise. At 16 pairs the
       search ends on code 30 or 31 and the calibrated gain error spans
       -0.044 % to +0.052 % (sigma 0.048 %), at 256 pairs the same two codes,
       mostly 31. No seed exceeds 0.1 %.
   * - F1
     - stage_cal took 39 CPU minutes at tt in the make cputime record of
       2026-12-20, and the clean-clone CI run (.ci/run) of commit e7d31a7
       took 47 minutes on eight cores. On a two-core machine that leaves
       little of the 120-minute limit of CI, with the model, the drawn
       amplifier and the faults still to come.
     - high
     - A stage_cal bench whose digital interface and back-end cost little,
       with reltol = 1e-4 and every block on transistors. stage_cal is
       budgeted at 20 CPU minutes a corner, CI at 150 CPU minutes before the
       model and 180 after.
     - make cputime over every bench, corner and sample set
       (doc/runs/cputime.txt, 2026-12-21): stage_cal 11.8 to 13.3 CPU
       minutes a corner on the extracted amplifier, 89 CPU minutes for the
       benches and the fault on a spec row, about 44 minutes on two cores.
       The whole stage sign-off of 2026-12-21 08:54 took 103 CPU minutes.
       doc/notes/stage_cal_trtol.md shows the trim codes and gain errors
       against the landed deck.
   * - F2
     - stage_cal loaded the stage through a 2/4 um next-stage switch, while
       the settle, loop and noise benches used 4/8 um.
     - low
     - One next-stage switch in every bench.
     - The settling, phase_margin, noise and stage_cal rows, met at the
       four corners in the sign-off run of 2026-12-21 08:54.
   * - F3
     - The largest trim step is 0.0991 % at ss_cold in the sign-off run of
       2026-12-20, and 0.0996 % worst of 30 mismatch samples at tt in make
       trim-mismatch of the same day, against 0.1 %. The mismatch record was
       made at tt only.
     - medium
     - None to the design, because a range of +-3 % needs a mean step of
       0.0952 % and the step varies by about 6 % across the codes. The
       mismatch record is also made at ss_cold.
     - The trim_step row at the four corners. make trim-mismatch at tt and
       ss_cold (doc/runs/trim_mismatch.md, 2026-12-21): the largest step is
       0.0998 % worst of 30 samples at ss_cold and 0.0996 % at tt.
   * - F4
     - dac_logic wrote one latch thirteen times, in 250 device lines and
       33 kB, where the MDAC uses small subcircuits for its repeated switches
       and drivers.
     - low
     - Latch, force mux and decoder written once each as subcircuits, with
       the same devices, sizes, junction areas, wire loads and ports.
     - The flattened netlist was compared device for device with the
       previous one and matched. dac_race printed the same values before and
       after at the four corners (``signoff sim signoff/stage1.toml dac_race
       --corner tt,ss_cold,ss_hot,ff_cold``, 2026-12-21). stage_cal met at
       the four corners in the sign-off run of 2026-12-21 08:54.
   * - F5
     - The trim mismatch record (benches/trim_mismatch.toml) restated the
       step and monotonic limits as rows of its own.
     - low
     - The record takes the locked trim rows and adds only a stretch row
       with no limit that asks for the samples.
     - make trim-mismatch (doc/runs/trim_mismatch.md).
   * - F6
     - The make cputime record of 2026-12-20 timed stage_cal with the
       back-end sampling at the fall of phi2, a deck that has since changed.
     - low
     - The record is made again on the faster stage_cal bench of F1 and the
       extracted amplifier, over every corner and sample set.
     - make cputime (doc/runs/cputime.txt, 2026-12-21).
   * - F7
     - The settle deck held its input constant, so the next-stage capacitor
       already held the final residue when phi2 started, and at ss_hot the
       deck read 2 ns after the stage's own sample instant. The folding
       sources carry 180 uA against a 200 uA tail, so a fully steered pair
       starves the fold node during large steps.
     - low
     - The input is stepped so that the residue moves by 0.4 V from the
       previous cycle, and the residue is read at the stage's own sample
       instant. The folding sources carry 220 uA against the 200 uA tail,
       so 20 uA stays in the fold of a fully steered pair.
     - The settling row, 0.119 mV worst at ss_hot in the sign-off run of 2026-12-21 08:54.
   * - F8
     - clkgen_check loaded every phase with 200 fF, while in the stage PHI1B
       drives about 330 fF of switch gates and PHI1E about 17 fF. The
       non-overlap of 1.30 ns at ff_cold in the sign-off run of 2026-12-20
       is likely 0.1 to 0.2 ns smaller in the stage.
     - low
     - Each phase is loaded with the gates that it drives in the stage.
     - The nonoverlap_min, nonoverlap_max and bottom_plate_lead rows. The
       smaller non-overlap fell to 1.067 ns at ff_cold in the sign-off run of 2026-12-21 08:54,
       against at least 1 ns.
   * - F9
     - comp_offset measured the +-0.1 V comparator, whose four input devices
       all conduct. At the +-0.5 V taps (1.15 V and 0.65 V) one device a side
       is nearly off, which raises the offset by about 1.4 times and makes
       the threshold follow the input common mode.
     - low
     - The outer comparator is measured too, and the worse sigma is
       reported.
     - The comparator_offset row (comp_offset, 30 samples at tt) judges the
       outer comparator: 7.18 mV sigma in the sign-off run of 2026-12-21 08:54, where the
       inner one gives 4.95 mV.
   * - F10
     - The loop bench broke the CM loop across the CMFB gate resistor. The
       pole of that resistor with the M10 gates, near 1.35 GHz, was left out
       and is worth about 4 to 5 degrees at the crossover.
     - low
     - The CM loop is broken at a wire, so the resistor stays in the loop,
       and both CM crossovers are printed.
     - The cm_phase_margin row, 72.1 degrees worst at ss_cold in
       the sign-off run of 2026-12-21 08:54.
   * - F11
     - The startup bench timed the output common mode to the final value of
       its own run, not to VCMO. An SC CMFB with a static error would still
       pass.
     - low
     - Start-up is timed to abs(CM - VCMO) < 10 mV, and the final difference
       is printed.
     - The startup row, 1.10 us worst in the sign-off run of 2026-12-21 08:54. At the
       crossing ff, 1.7 V, 85 C the final difference was 11.6 mV until the
       CMFB took the whole sink current (doc/notes/amp_cm_error_fast_hot.md),
       and is 3.75 mV now.
   * - F12
     - The MDAC sample lags the input by a few nanoseconds, most at ss and
       near mid-rail at 1.7 V where the CMOS sampling switches are weakest,
       while the comparators decide on the input after CLK falls. An input
       still moving fast at the sampling instant lands outside the
       redundancy at ss. No bench stepped the input by more than 25 mV
       between conversions, while a column-shared converter sees a new level
       at each conversion.
     - medium
     - A short deck of the whole stage (benches/input_step.sp) that steps the
       input across full scale from one conversion to the next, through 50
       ohm a side. The datasheet states how settled the input must be at the
       sampling instant, and the input bandwidth that follows.
     - make input-step at the four locked corners (doc/runs/input_step.md,
       2026-12-21): the worst sampled-input error is 0.55 mV at ss_cold, for
       a 0.8 V step landing on mid-scale, with 6.1 ns of tracking lag.
       doc/datasheet.md (section 5, make datasheet) gives the input
       bandwidth of each corner from that record, 26 MHz at ss_cold, and a
       slope below 0.26 mV/ns at the sampling instant for one 10-bit LSB.
       That record target has since given way to the input_step rows of CI
       (case H1), and the datasheet reads them from the sign-off values.

   * - G1
     - The X budget of 130 Cu within 1 % allows a trim that fails: X at
       128.7 Cu gives a largest step of 0.1002 %, and 30 fF of stray resized
       away at nominal puts ff_cold at 131.31 Cu and the range below the
       untrimmed gain at 2.998 %.
     - high
     - CX at least 129.6 Cu at cap high and at most 130.6 Cu at cap low,
       with at most 20 fF of stray that does not follow the cap corners.
     - Open. The MDAC is not drawn yet (architecture 8.2). The trim bench on
       the extracted MDAC at the four corners and the passive crossings, and
       a note of the extracted X, will cover it.
   * - G2
     - Residues of +0.4 and -0.4 V make the second stage decide +2 and -2 on
       the same caps, so the first stage's measured step carries the second
       stage's DAC mismatch, about 0.04 % sigma for 8-unit groups.
     - high
     - The second stage gets FORCE and FCODE, its DAC steps are measured
       first and the first stage's step is corrected with them.
     - Open. The second stage is not built (architecture 10). Calibration
       over mismatch through the chain will cover it.
   * - G3
     - A half-rate stage_cal would add about 65 CPU minutes to CI, and a
       chain of two stages about 28 CPU minutes a corner.
     - high
     - The calibrated gain error at half rate comes from the model fed by
       half-rate block benches (model_half_rate), with the transistor run
       recorded outside CI (make half-rate). The chain will replace stage_cal
       as the one whole-circuit run at each corner.
     - The half-rate rows in the sign-off run of 2026-12-22 00:52 on
       commit 131cce5. After the comparator samplers, make cputime of
       2026-12-22 05:31 gave 311 CPU minutes and the clean-clone CI of
       4024a64 271 CPU minutes in 50 minutes, over the budget and open as
       ci_time in signoff/pending. The chain is open (architecture 10).
   * - G4
     - The comparators latch after phi1 on the bare input, about 5 ns after
       the MDAC's sample at ss_cold, so an input moving at 11.8 mV/ns gives
       59 mV of decision error. Latching earlier would put the kickback into
       the sample.
     - medium
     - Each comparator samples its input and taps at the fall of phi1e on
       hold capacitors behind a scaled copy of the MDAC's track network, and
       latches on the held value.
     - The decision_aperture and kickback rows of input_step at the four
       corners: 6.4 mV (ss_hot) and 3.9 mV (ss_cold) at worst in
       the sign-off run of 2026-12-22 00:52 on commit 131cce5.
   * - G5
     - Sinking the IBIAS pin to VSS in power-down keeps the bias source's
       10 uA flowing from VDD.
     - medium
     - A series switch opens the IBIAS path, the row is the current into the
       stage's own VDD pin, and the bench feeds IBIAS from a mirror that turns
       off with PD, then once from one left on.
     - The power_down rows at the four corners: 0.108 uA into VDD with the
       bias generator off, 0.083 uA with it on, 0.0093 uA into the
       references and a wake-up of 9 conversions at worst, in
       the sign-off run of 2026-12-22 00:52 on commit 131cce5.
   * - H1
     - At ss_cold the MDAC's sample lags a moving input by 6.1 ns and a
       0.8 V column step leaves 0.55 mV, because each side's 128 units
       charge through one small summing-node switch. The comparators decide
       on the bare input several nanoseconds later.
     - medium
     - The summing-node switch is four times and the sampling switches twice
       their former width, and the comparators are sampled as in G4.
     - The track_lag, column_step and decision_aperture rows of input_step,
       1.91 ns (ss_cold) and 0.019 mV (tt) at worst in
       the sign-off run of 2026-12-22 00:52 on commit 131cce5.
   * - H2
     - The smallest non-overlap of the clock generator is 1.067 ns at ff_cold
       against 1 ns, and the drawn MDAC will add wiring on the phase lines.
     - low
     - Longer delay lines, phase loads in clkgen_check with the new switches
       and 60 fF of wiring on each phase line, and a nonoverlap_min row of
       1.3 ns.
     - The clkgen rows at the four corners, 1.40 ns (ff_cold) to 2.82 ns
       (ss_hot) in the sign-off run of 2026-12-22 00:52 on commit 131cce5.
   * - H3
     - The drawn blocks have no floor plan. The amplifier is 94 by 421 um,
       and nothing sets the shape of the blocks still to be drawn.
     - low
     - Every drawn block at most 100 um wide, and the stage's area reported
       from its blocks placed in one column.
     - Open. The MDAC, comparator and ladder are not drawn yet. The
       amplifier with its power-down rows is 96.65 by 451.19 um
       (signoff run signoff/amp.toml, 2026-12-22 00:51).
   * - H4
     - About 4 % of dice fall outside 0.1 % after calibration, from the
       sigma of 0.048 % over 8 samples in make cal-mismatch.
     - low
     - None to the design now. The record is to be re-run with 16 samples
       on the extracted blocks, and the share outside 0.1 % stated in the
       datasheet.
     - Open until the signal path is drawn.

3 Checked and found sound
=========================

The sub-DAC decode, the direction of the search, the 8192-code target, kT/C
over the corners, the power table, the comparator budget, the decision delay
at ss_cold, the calibration input lying on a threshold, trim codes 0 and 63,
reset during the search, start-up of the SC CMFB from any charge, and
monotonicity of the binary trim were worked through and showed no fault.
