# Two-run loop bench cost more CPU than the whole run

A loop bench with a 120-cycle settling run on a behavioural oscillator (eight sources playing one recorded period of the transistor ring nodes, driven by a phase that integrates the fitted frequency against `vctrl`, with the taps, flops and counter still on transistors) and a transistor run of 10 plus 20 cycles started from its state took 127 to 130 CPU minutes a corner at tt and ss (held runs of the whole core 37 to 39, settling run 32 to 47, transistor run 56 at 106 s a cycle on a machine with about 40 runnable processes on 8 cores; loop bench, schematic). The whole 40-cycle transistor run of that build took 49.7 CPU minutes for its settling run and 23 for its held runs. The two-run bench met every loop row at tt and ss (settled 2.66 and 0.73 ps, DJ 1.22 and 1.02 ps, spur -61.5 and -60.6 dBc, count errors 0), with one lock-check wake-up in the hold window, and at ss its transistor run held lock 4 ps from the behavioural run (see loop-behavioural-offset).

The arrangement asks for ten transistor cycles started in lock, and the rows for the last 20, so a transistor run of 24 cycles serves both, and the cost came from three choices rather than the arrangement: a settling run three times longer than needed, the locked phase from held runs of the whole core, and CPU inflated by sharing. The bench now settles for 40 cycles on a behavioural core with the flops and counter replaced by their input loads, takes the locked phase from held runs of that core, runs 24 transistor cycles, and every ngspice run waits for one of the machine's slots.
