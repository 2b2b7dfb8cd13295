# Drift-step charge short by the control voltage past the window edge

On the fitted plants five of the six drift-ramp cases left band-write jumps of 0.053 to 0.156% against the 0.05% limit, with step sizes 8 to 20% below the size that holds the frequency (18 against 19.6 at tt going up, 17 against 20.8 at tt going down, 14 against 16.9 at ss going up). The size from the chords is right for a step taken at the window edge. The chords span 1.00 to 1.02 test charges from 26 to 28% and down from 72 to 73% of VDD, and their local Kvco differs from that over the span of a step from the 25 or 75% edge by no more than -2 to +4%, so the sizes computed from the plant's own tuning curve from the edge (18.1, 14.3 and 24.6 going up, 18.0, 13.6 and 24.6 going down at tt, ss and ff) match the codes chosen within one code. The "exact" size printed by the bench is right. It is taken from the model's tuning at the control voltage of the band write, and the residuals agree with the shortfall from it.

The shortfall is the control voltage past the window edge at the band write, 5.6 to 12.9 mV (1.5 to 2.8 codes). Four consecutive comparator checks 16 cycles apart take 48 to 64 cycles, and with the 1%-per-5000-cycle ramp the loop drives the control voltage beyond the edge in that time. The fitted tuning points end at 25 and 75% of VDD and the model holds the frequency flat beyond them, so that voltage buys no frequency, the phase error grows to 13 ps (tt, going up) and 29 ps (tt, going down) before the write, and the step must first cover it. A fixed allowance in the size would only fit this ramp rate and would overshoot on a slow drift, so the size computation is unchanged.

With the track comparator clocked every 4 cycles instead of 16 (four checks kept), the control voltage at the write stays within about 3 mV of the edge and five of the six cases pass, with residuals of -0.034 to +0.036%. drift_ramp_down_tt still leaves +0.064%, since chord_high (50) gives code 17 against 18.0 from the edge. The cases stay listed as misses until the track cadence or the model's tuning beyond the window is settled. The bench line now gives the control voltage past the window edge at each write.
