# Lock point taken from a lighter ring

The lock point was first found with the ring, taps and output buffer alone, loaded by small capacitors where the TDC flops stand. Inside the whole core the ring then ran 0.2% slow at that `vctrl` (3.992 GHz), far more than 8 mV of fine control. The loop bench now finds the band and `vctrl` on the ring with the loads it has in the core (taps, output buffer into the spine, sampler held off, flop inputs and the loop filter), and then moves `vctrl` once by the local gain to the frequency that the whole core's held runs measure, which was 78 ppm lower at tt (loop bench, tt).
