# Drift-step size one code short after a truncated band step

With the linear step-size code in sixteenths of a test charge, drift_ramp_tt (tt, M = 16) stepped 63 to 64 with code 12 and left -0.045%, and drift_ramp_ss (local Kvco 1.4 times the plant's) took code 8 and left -0.053% against the 0.05% limit. The band step comes from the shared divider truncated to a quarter eighth (109.89 became 109 at tt), and the size divide then rounded 16 · 109 / (4 · 35) = 12.46 down, so the two roundings together lost up to half a code, and one code was 12% of the band step at ss. The size divide now takes the band step at the middle of its truncated quarter, and the code is six bits wide in 1/32 of a test charge, round(32 · band step / chord) held to 1..63.

The upward steps now take codes 25, 17 and 39 at tt, ss and ff and the downward steps 22, 15 and 34, with residuals of at most 0.027% (drift_ramp_ff). Rounding to the nearest code loses 0.1 to 1.2% of a band step in these cases and at most half a code, which is 3.3% at the smallest code (15, ss step down).

The larger error left is the chord itself. The chords start near 30 and 70% of VDD and span a whole test charge (about 19% of VDD), while a step starts at the 25 or 75% window edge and spans about half of one. On the provisional tuning curve the bend between 25 and 30% alone makes the size from the chord 2.1 to 2.5% of a band step too small at the low end and too large at the high end, and the size from the chord differs from the exact one by 1.5 to 4.6% in all (worst at ss). One eighth of chord resolution adds up to 4% more at ff (chord 25).
