# Two-run loop bench cost more CPU than the whole run

A loop bench with a 120-cycle settling run on a behavioural oscillator (eight sources playing one recorded period of the transistor ring nodes, driven by a phase that integrates the fitted frequency against `vctrl`) and a transistor run of 10 plus 20 cycles started from its state took 127 to 130 CPU minutes a corner at tt and ss, against about 76 for the whole 40-cycle run (held runs 37 to 39, settling run 32 to 47, transistor run 56 at 106 s a cycle on a loaded machine; loop bench, schematic). It met every loop row at tt and ss (settled 2.66 and 0.73 ps, DJ 1.22 and 1.02 ps, spur -61.5 and -60.6 dBc, count errors 0), with one lock-check wake-up in the hold window.
At ss the transistor run started 0.3 ps from lock and moved to about +4 ps within ten cycles, so its correction read with the wrong sign (see loop-behavioural-offset). The bench is held back and the sign-off bench stays the whole run. This is the third attempt at the loop's CPU time, after the TSPC counter (732 to 715 devices) and the split bench of loop-hold-run-start. The 30-cycle transistor run alone exceeds 30 CPU minutes on this 715-device core, so the specification's two-run arrangement cannot meet the 30-minute aim either.
