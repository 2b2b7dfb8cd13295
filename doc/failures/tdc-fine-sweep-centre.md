# TDC bench's fine sweeps missed the counter's decision at ss

At ss the counter's `count0` turned between 36 and 32 ps before a rising edge of `tdc0` (5.6 GHz ring) and the phase code between 28 and 24 ps before it, while the sweeps were centred 20 ps before the edge for tt at 4 GHz. A sweep of ±18 ps then held only one side of the decision at 6.3 GHz, and the bench exited 1 on the missing crossing, as a shorter ±8 ps sweep would have at 5.6 GHz. The sweeps are now centred 24 ps before the edge in 5 ps steps, ±20 ps for the full schedule and ±15 ps for the short one, which holds every decision seen at tt and ss.
