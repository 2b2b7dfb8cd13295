# TDC bench stopped on a too-small timestep with a slow ring

At tt with the ring at 2.0 GHz, the tdc bench's full deck stopped at 44.24 ns with "timestep too small" on a phase driver's input, 12 ps after a reference edge that arrived just before a falling edge of `tdc0`. Its largest step had been set to a hundredth of a ring cycle (5 ps at 2 GHz), and the solver could not follow the edges that the sense amplifiers and synchronisers make there from such a step. The bench now keeps a 2 ps largest step at every ring frequency, as before, and the same deck at 2.0 GHz then ran to its end with no count or phase error; a step of 10 ps was no faster, because the edges set the step count.
