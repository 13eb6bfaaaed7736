# Comparisons in the control section of the search deck

The first model_cal run at tt stopped after the transistor search with "ambiguous output redirect" and an empty search_trim. The control section read the trim bits with `let code = 1*(v(trim0)[last] > 0.9) + ...`. In an ngspice control line, `>` redirects the output of the command to a file, so every comparison became a redirect and the line failed. The run had reached done at 3.0 us, so only the reading was wrong.

The deck now uses the `gt` operator for each comparison. The same holds for `<`, which must be written `lt`. A second slip of the same first run, `$&pa[0]` in an `alter` of the sub-ADC deck, failed because `$&` takes a plain vector name and no index, so benches/subadc.sp keeps one scalar a ramp end.

The error-flag line of benches/stage_cal.sp repeated the slip as `let cal_error = flag_end > 0.5`, so the run of make cal-error on 2026-12-22 printed the flag's voltage (cal_error = 1.8) where a count of 0 or 1 was meant. The flag was high there and TRIM was 32, as the row wants; the passing runs printed 0 because the flag sat at 0 V. The line now uses `gt`.
