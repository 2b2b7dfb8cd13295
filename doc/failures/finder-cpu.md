# Finder runs over the 10-minute CPU aim

A finder run at tt and ratio 14 took 766 CPU seconds at the former 2.22 ps step: power-up 86, lead to reset release 9, reset synchroniser 156, band-0 count 151, settling period at band 127 41, band-127 count 146, divide 120 and read window 56 (finder deck with the solver's time printed against its CPU, schematic). At 100 steps a cycle of the 9.46 GHz band-0 ring (1.058 ps) the ff main run took 1403 s: 14 to reset release, 280 to the first count, 328 at band 0, 119 settling, 321 at band 127, 235 in the divide and 105 reading. Device evaluation takes 89 to 93% of a run, at 3.6 to 3.9 Newton iterations a step, the step is the maximum step throughout, and the logic fixes the simulated time at twelve reference periods and the read window.

Neither solver setting tried made it cheaper. Reltol at 2e-3 saved 3% of the iterations, and gear integration took more steps and read band 0 0.17% slow (8 ns runs at tt). A run cannot change its maximum step once begun, so the band-127 and read phases pay for band 0's step, and the finder runs stay over the aim (`signoff/pending`, finder-cpu).

KLU and looser tolerances did not help either. The first 8 ns of the tt run at ratio 16 (1.49 ps step) took 112.4 CPU seconds as built, 115.8 s with `.options klu` and 111.4 s with abstol at 1e-10 A and vntol at 1e-5 V (the CI run's deck cut at 8 ns, on a machine running three loop benches).
