# Trim decisions within one back-end code

With one pair a comparison (AVG = 0), a noise-free stage and the balance 0.1 trim step above a rounding point (16.6, 60.6), the search returned the code below the nearest one. The true step at the trial code is 8188.84 codes, but the two words are rounded on their own (12323.42 and 4134.58 become 12323 and 4135), so the measured step is 8188. That does not exceed 8188, and the bit is dropped as specified.

One back-end code on the difference is 0.127 trim step, so a balance within about that distance of a rounding point can go either way at AVG = 0. Changing the test to at least 8188 only moves the miss to the other side (16.4 and 60.4 then fail), which the bench also checks. Averaging with noise on the words removes the bias. The two cases stay in the search bench and fail.
