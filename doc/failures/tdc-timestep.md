# TDC bench stopped on a too-small timestep with a slow ring

At tt with the ring at 2.0 GHz, the tdc bench's full deck stopped at 44.24 ns with "timestep too small" on a phase driver's input, 12 ps after a reference edge that arrived just before a falling edge of `tdc0`. Its largest step had been set to a hundredth of a ring cycle (5 ps at 2 GHz), against the 2 ps that every earlier run of the bench used. The bench now keeps a 2 ps largest step at every ring frequency, and the same deck at 2.0 GHz then ran to its end with no count or phase error. Run time does not favour a longer step, because the edges set the step count: a 4 ns trial at 7 GHz took 80 s with 2 ps and 89 s with 10 ps.
