# Drift-step charge too small at ff with the ring at its low Kvco edge

In the logic bench case drift_ramp_ff (provisional ff plant, M = 16, local Kvco scaled to 1/1.4 of the plant's), both band steps, 63 to 64 and 64 to 65, left a frequency jump of -0.23% against the 0.05% limit, with step_size at its largest code. The band step there is 0.74% and the local gain 153 MHz/V, so the step needs 1.24 test charges, while the four size codes (0.55 times 1.15 to the power k) reach only 0.84. The size codes must span the charge that the band step and the chord call for at every corner, which needs a wider or finer step-charge table, or a ring whose band step and Kvco keep the ratio inside 0.55 to 0.84 test charges.
