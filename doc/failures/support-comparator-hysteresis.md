# Window comparator thresholds offset by the hold latch

The first window comparator fed each StrongARM output straight into a NAND set-reset latch, and its thresholds came out 3 to 17 mV above the ladder ratios at tt and ss. The latch state changed the gate load on one StrongARM output only, so each comparator favoured its previous decision and behaved as if it had hysteresis. Each output now drives an inverter of its own ahead of a NOR latch, which gives both outputs the same load in either state. The offset was shown by the support_comp bench at tt and ss with a rising vctrl ramp.
