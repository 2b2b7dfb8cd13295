# Ring sweep stalled at ff

With the unit-cell band array, the ring bench at ff stopped with a time step too small on `band6` in four of its eight sweep runs, the first at the first band change 1.11 ns into the run (schematic). The stall went away at that point with the clamps of bit 6 removed, with reltol at 1e-4, with trtol at 1 or with gear integration, but trtol at 1 alone stalled again later in the run, one-fin clamps on every bit still stalled, and gear read code 0 0.49% slow. With reltol at 1e-4 and trtol at 1 together the whole first sweep ran through. That array's bench ran a deck that stalled under trap once more with both, and printed how many runs needed it. Such a run reads code 0 at ff 0.11% faster than the default tolerances (the default 2 ps step also reads it 0.15% slow against a 1 ps step), which shifts the overlap by at most about 0.15 of a step where a tightened run meets a default one.
