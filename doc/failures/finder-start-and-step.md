# Finder deck stopped on its first nanosecond

The first finder decks started from 0 V with `uic`, with the supply either present at t = 0 or ramped over 1 ns, and stopped with "timestep too small" between 0.07 and 1.3 ns at tt, with trap or gear integration, and with the logic in d_cosim or replaced by fixed sources. The core has no operating point of its own and its inner nodes charge from 0 V far faster than the solver can follow. The deck now starts from the loop bench's power-up of the core with the ring held still at band 0, and takes 100 steps a ring cycle, since at 50 steps (5 ps) it still stopped within 0.3 ns on `ref_in`. Note also that d_cosim delays its outputs by 1 ns unless its `delay` is set, which held the preset off for the first nanosecond.
