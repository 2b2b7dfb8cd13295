# Phase read on the taps moved with the sampler

The first search for the locked phase read the timing error on `tap_p` and `tap_n`. Shifting the reference by 2.4 ps moved that error by only 1.2 ps, so the second round of the search never bracketed the pump's zero. The sampler's switches load the taps while they track, so the tap crossing nearest the sampling instant is pulled by the sampling itself. The phase is now read on the ring nodes `p0` and `p4`, which the taps isolate, and the search brackets the zero at −37.8 ps in two rounds (loop bench, tt).
