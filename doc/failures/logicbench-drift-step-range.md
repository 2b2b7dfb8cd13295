# Drift-step charge too small at ff with the ring at its low Kvco edge

In the logic bench case drift_ramp_ff (provisional ff plant, M = 16, local Kvco scaled to 1/1.4 of the plant's), both band steps, 63 to 64 and 64 to 65, left a frequency jump of -0.23% against the 0.05% limit, with step_size at its largest code. The band step there is 0.74% and the local gain 153 MHz/V, so the step needs 1.24 test charges, while the four geometric size codes (0.55 times 1.15 to the power k) reached only 0.84. The size code is now linear and six bits wide, with a step charge of step_size/32 test charges (0 to 1.97), and the logic picks round(32 · band step / chord) held to 1..63. The ff steps now take code 39 and leave +0.021 and +0.027%, and the steps down with the ring slowing take code 34 and leave -0.021 and -0.015%.
