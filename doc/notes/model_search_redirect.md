# Comparisons in the control section of the search deck

The first model_cal run at tt stopped after the transistor search with "ambiguous output redirect" and an empty search_trim. The control section read the trim bits with `let code = 1*(v(trim0)[last] > 0.9) + ...`. In an ngspice control line, `>` redirects the output of the command to a file, so every comparison became a redirect and the line failed. The run had reached done at 3.0 us, so only the reading was wrong.

The deck now uses the `gt` operator for each comparison. The same holds for `<`, which must be written `lt`. A second slip of the same first run, `$&pa[0]` in an `alter` of the sub-ADC deck, failed because `$&` takes a plain vector name and no index, so benches/subadc.sp keeps one scalar a ramp end.
