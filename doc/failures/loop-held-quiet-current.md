# Locked phase from held runs that had not settled

The first held runs of the behavioural core started from the power-up's state with a 1.5 ns lead and took the charge into `vctrl` over 56% of a reference period. The quiet current into the held `vctrl` outside the pump pulse was 500 nA in the first 4 ns at tt and settled to 118 nA only after about 12 ns (190 to 57 nA at ss), so each held run read the pump's zero through a transient, and the part of the period left out of the window left out part of the quiet current (30 ns held runs, schematic). The settling run at ss then ended 4.8 ps from that locked phase.

The behavioural core now runs four reference cycles with `vctrl` held first, and every held run and the settling run start from its end. The held runs take the charge over a whole reference period. The locked phase at ss moved from −57.7 to −48.5 ps, at tt from −39.7 to −40.1 ps. The settling run at ss still ends 4.88 ps from the locked phase after 40 cycles, since the slow tail of the filter's doublet (R·C1 of 259 ns at ss) has not decayed.
