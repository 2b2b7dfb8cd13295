# Drift step at the 31 to 32 carry left 0.23 and 0.37% at the product reference

The transistor drift run at tt (drift bench, schematic, 250 MHz reference, 150 steps a ring cycle, 30 cycles after the write) found band 31 with `vctrl` 2 mV under 25% of supply at 16 times the reference at 52.9 °C, and band 32 with `vctrl` 2 mV over 75% at 17 times the reference at 28.4 °C. Both steps were written with the code from the logic's own trials, 29 upward and 37 downward, against 36.6 and 43.0 that the model finds exact on the plant fitted from the same run. Upward, the ring was left 0.234% slow and the output's TIE was still growing by 1.3 ps a cycle at +102 ps when the run ended. Downward, it was left 0.370% fast, and the TIE peaked at −51 ps and was back only to −28 ps after 30 cycles. Neither direction slipped within the run. The model predicts one slip upward over 400 cycles (323 ps excursion), and 40 ps and no slip downward. Residual, excursion and settling all miss their rows in both directions.

The codes follow the band step that the finder's counts at bands 0 and 127 give, 188 and 199 quarters (1.150% and 1.146%), and the trials meet that step within a code. The carry itself is 1.289% upward and 1.327% downward in the ring runs at the lock point, 1.12 and 1.16 times that mean step. This accounts for 0.14 and 0.18% of the residuals. The remaining 0.09 and 0.19% come from the whole core and the lock point beyond the window edge, not from the ring runs, and this run does not separate them. The load of the tune gates on `vctrl` is one likely cause. This is the case that the review of the calibrated build found at 31 to 32 (1.37% against 1.15%). The fix belongs to the logic or the ring. The step must be sized for the step of the code change that it makes, measured at the lock band and its neighbours, or the low band bits must be unit-weighted so that a step in lock never crosses a large carry.
