# Lock point taken from a lighter ring

The lock point was first found with the ring, taps and output buffer alone, loaded by small capacitors where the TDC flops stand. Inside the whole core the ring then ran 0.2% slow at that `vctrl` (3.992 GHz), far more than 8 mV of fine control. The loop bench now finds the band and `vctrl` in the whole core, with `vctrl` and `zero` held by sources and no reference edge (loop bench, tt).
