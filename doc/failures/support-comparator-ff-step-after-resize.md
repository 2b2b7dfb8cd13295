# Window comparator bench stopped at ff after the offset resize

With the 16-fin input pairs, the comparator bench at ff stopped with a time step too small at the first clock edge (1.11 ns) of the 25 and 75% run, on the ladder tap `tap75`, while the 30 and 70% run went through. The likely cause is the larger kick of the wider pairs, which reaches the ladder taps through the rearm select switches, where only `cwire` holds the node, and which the solver cannot follow with a 2 ps step. The same run with a 1 ps maximum step goes through at ff, with threshold errors of -2.2 mV at 25% and -1.8 mV at 75%, so the bench's threshold runs need a 1 ps step.
