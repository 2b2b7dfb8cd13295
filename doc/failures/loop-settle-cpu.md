# The settling run took 34 minutes of CPU at tt

The settling run of 20 reference cycles took 2043 s of one core at tt, over the 30 minutes allowed a corner (loop bench, tt, with a load average of 10 to 11 on the 8 cores). A reference cycle of the whole core cost 94 s under that load against 72 s on a quieter machine, and every run carries the 4.5 ns lead and the 311 devices of the static counter. The TSPC counter cut the deck only from 732 to 715 devices, so it saves little. That split bench was held back (see loop-hold-run-start).
