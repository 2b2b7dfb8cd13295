# Loop model wrote the band on the rising edge and read the drift excursion only at reference edges

In lock `pll_ctrl` starts the drift step's charge on a rising edge and moves the band on the falling edge half a period later, so the band's jump lands in the middle of the charge's ramp. The loop model applied the band and the charge together at the rising edge and took the excursion from the ring phase at reference edges only. The ring then ran a whole cycle at the new band against a ramp that had only begun, and the model's drift step at the 63 to 64 carry read 17.4 to 18.6 ps at tt (the former model on the plant fitted by `signoff sim signoff/pll.toml model --corner tt` on this tree, model), about (Δf/f)·Tref/2 and four times what the logic's sequence gives.

The model now runs the first half of the write cycle at the old band and the second half at the new one whenever `pump_en` is high, and keeps the rising edge for writes outside lock. The excursion is the peak move of the ring phase from the locked phase over every sample time of each period, the falling edge among them. The same run gives 3.72 to 5.58 ps at tt with no slip and residuals of at most 0.0351% (model). An exact step, made by scaling the step unit of that run's plant so that the code lands exactly, gives 3.62 to 3.90 ps (scratch runs of the model), below the 4.22 and 4.25 ps of (Δf/f)·Tref/8 up and down, because the fitted tuning curve bends near the window edges so the first half of the ramp moves the frequency by less than half the band step. The worst case (5.58 ps, 63 to 64 with the local Kvco at 1) comes from its residual of 0.0351%, whose phase grows for nine reference cycles before the loop turns it. In the same invocation at tt and −40 °C, the step from 63 to 64 with the local Kvco at 1/1.4 peaks at 6.32 ps, above the 6 ps of the deterministic-jitter row, because its code of 40 against 41.48 exact leaves 0.038% (model).
