# Trim decisions within one back-end code

With one pair a comparison (AVG = 0), a noise-free stage and the balance 0.1 trim step above a rounding point (16.6, 60.6), the true step at the trial code is 8188.84 codes. One back-end code on the difference is 0.127 trim step, so whether the bit is kept depends on how the two words are quantized.

The behavioural stand-in that the logic testbenches first ran around rounded each word on its own (12323.42 and 4134.58 became 12323 and 4135). The measured step of 8188 does not exceed 8188, the bit was dropped, and the two cases were listed misses.

The back-end of the stage model truncates each word, and the testbenches give the model a residue offset of exactly 37 codes. Both words then carry the same fraction, so the measured step is odd (12323 and 4134 give 8189) and the bit is kept whenever the true step is at least 8188 codes. The two cases pass on the model. With an offset of 37.5 codes they fail again, so at AVG = 0 a balance within about 0.13 trim step of a rounding point can still end on either code, depending on the fraction of the offset. tb_cal_search keeps both balances at that offset as the cases b16.6h and b60.6h, listed as misses in tests/logic/misses.txt. Averaging with noise on the words removes the bias.
