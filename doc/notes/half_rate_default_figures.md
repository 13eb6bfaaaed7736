# Default-rate figures after the rate parameters

The clock edges of the settle, startup and mdac_gain testbenches are now written from `period` (for example `{period/2 - 2n}` in place of `48n`). `signoff sim signoff/stage1.toml settle loop noise trim startup mdac_gain --corner tt --schematic --samples 0` was run before and after the change. Every row figure printed the same: settle error_mv 0.0024, loop pm_deg 85.114 and cm_pm_deg 80.547, noise input_uv 143.78, the four trim figures, and startup time_us 0.9975. Two figures that no nominal row judges moved: startup cm_error_mv from 0.0030448 to 0.0034569, and the mdac_gain gain_error_pct from -0.13311 to -0.13374.

The expressions give edge times that differ from the written numbers in the last bit. The instance parser reads `100n` as 1.0000000000000001e-07, while the .param value is 1e-07. A shift of one part in 10^16 of an edge changes the time steps that ngspice takes, and with reltol = 1e-4 the result moves within its tolerance. Changing only the six clock periods of the old mdac_gain deck from `100n` to `1e-7` moved its gain_error_pct from -0.13311 to -0.13582, more than the change above.

No fix is needed. The mdac_gain figure resolves about 0.003 %, against a spread over mismatch of 0.025 %.
