# input_step's decision error read as a missing prefix

## Case

`signoff sim signoff/stage1.toml input_step --corner ff_cold` printed decision_error_mv = 0.38394 and judged the decision_aperture row "not measured": against a limit of 15 mV the figure looked as if it were printed in volts. The whole sign-off took the same figure, because its worst case (6.37 mV at ss_hot) lies near the limit, but a run at ff_cold alone exits 1. make cputime met it at 05:31.

## Fix

The figure is right: at ff_cold the track network is fast and the held input lags the MDAC's sample by a fraction of a millivolt. signoff/stage1.toml lists decision_error_mv under the input_step bench's as_printed, beside the other small figures of that bench.
