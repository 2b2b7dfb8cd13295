# Drift-step size one code short after a truncated band step

With the linear step-size code, drift_ramp_tt (tt, M = 16) stepped 63 to 64 with code 12 and left -0.045%, and drift_ramp_ss (local Kvco 1.4 times the plant's) took code 8 and left -0.053% against the 0.05% limit. The band step comes from the shared divider truncated to a quarter eighth (109.89 became 109 at tt), and the size divide then rounded 16 · 109 / (4 · 35) = 12.46 down, so the two roundings together lost up to half a code. The size divide now takes the band step at the middle of its truncated quarter, which gives codes 13 at tt and 9 at ss and residuals of +0.009% and +0.021%. The margin at ss stays thin, because one code is about 6% of the step there (code 8 to 9) and the chord measured from 30% of VDD overstates the gain at the 25% window edge by about 3% on the provisional tuning curve.
