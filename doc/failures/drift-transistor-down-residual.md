# Transistor drift step from band 64 to 63 left 0.33% of frequency

The transistor drift run at tt from the settled lock (benches/drift.py, schematic, 150 steps a ring cycle) stepped both ways across the carry without a slip, through the band drivers and with the logic's timing. The step from 63 to 64, with `vctrl` 2 mV under 25% of supply, wrote code 9 and left −0.025% with 29.8 ps of excursion. The step from 64 to 63, with `vctrl` 2 mV over 75%, wrote code 10 and left +0.334%, and the phase error was still growing by 3.1 ps a cycle at −55 ps when the run ended ten cycles later. The code is the logic's, from its band-step count and the chord over one test charge, which at this reference moves `vctrl` by 189 mV, so the chord for a down step averages the fine gain from 48 to 75% of supply, while the step itself runs from 76 to 67%, the top of the window, where the ring bench finds the local gain lowest. The step size therefore comes out short. A test charge that spans only the step's own stretch of the window, or a chord taken from the window edge over a fraction of the test charge, is the fix, and it belongs to the calibration over temperature, which is not built.
