# Lower window comparator failed at slow and cold

The lower comparator first used the same nmos-input StrongARM latch as the upper one, and at the slow corner at -40 C and 0.665 V it never switched on the 25% threshold (0.166 V). Its input pair sat about 100 mV below threshold there, so the precharged nodes did not discharge within the evaluation half-period. The lower comparator now has a pmos input pair, which sees about 0.5 V of gate drive at that level. The failure was shown by the support_comp bench run at ss models with -40 C.
