# make cputime and rows at other parameter values

## Case

The make cputime record of 2026-12-22 05:31 timed power_down at four corners with 684 to 721 s each, where the sign-off in the clean-clone CI of 9b3546c, with the same bench, spent 277 to 290 s on each nominal run. `signoff sim CONFIG BENCH --corner C` runs every row of the bench at C, the rows with an `at` key included, whatever corners those rows name. power_half_rate (IBIAS 5 uA, 200 ns) holds at tt only, but each timed run of power_down at ss_cold, ss_hot and ff_cold ran its half-rate case as well. The record therefore counts about 17 CPU minutes that CI does not spend. The settle and loop rows at half rate hold at every corner, so their runs were counted right.

## Fix

nouvra/cputime.py plans one run for each parameter set of a row at that row's own corners, passed with `--at`, and pins the nominal run to the deck's own `.param` values with `--at`, so that `signoff sim` runs that case alone. A shifted parameter that the deck does not set with a plain `.param` stops the plan. tests/test_cputime.py covers the plan, the command line and the faults that repeat a shifted row. The record of 05:31 was written before the fix and was not run again.
