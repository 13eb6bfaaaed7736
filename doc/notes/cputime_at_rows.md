# make cputime and rows at other parameter values

## Case

The make cputime record of 2026-12-22 05:31 timed power_down at four corners with 684 to 721 s each, where the sign-off in the clean-clone CI of 9b3546c, with the same bench, spent 277 to 290 s on each nominal run. `signoff sim CONFIG BENCH --corner C` runs every row of the bench at C, the rows with an `at` key included, whatever corners those rows name. power_half_rate (IBIAS 5 uA, 200 ns) holds at tt only, but each timed run of power_down at ss_cold, ss_hot and ff_cold ran its half-rate case as well. The record therefore counts about 17 CPU minutes that CI does not spend. The settle and loop rows at half rate hold at every corner, so their runs were counted right.

## Fix

nouvra/cputime.py plans one run for each parameter set of a row at that row's own corners, passed with `--at`, and pins the nominal run to the deck's own `.param` values with `--at`, so that `signoff sim` runs that case alone. A shifted parameter that the deck does not set with a plain `.param` stops the plan. tests/test_cputime.py covers the plan, the command line and the faults that repeat a shifted row. The record of 05:31 was written before the fix.

## Record after the fix

make cputime of 2026-12-22 19:41 to 20:18 on 7e88487 timed power_down's nominal runs at 267 to 310 s a corner and its half-rate case once, at tt, in 313 s, near the 277 to 290 s of the nominal runs in the CI of 9b3546c. The record gives 258.5 CPU minutes in all. Each of the four nominal power_down runs printed exit 1: `signoff sim` with `--at ibias=10u --at period=100n` judges every row of the bench at those values, so power_half_rate read the nominal power, 0.942 mW at ss_cold to 1.066 mW at ff_cold against its 0.55 mW (spec/table.md of each run in build/cputime/stage1, not committed), and every other row of those runs was met. The half-rate case at tt gave 0.513 mW. The sign-off judges that row at 5 uA and 200 ns only. The exit flags of the record mark these runs; their CPU times are those of the simulations the sign-off makes.
