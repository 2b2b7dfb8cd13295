# Drift step at the 63 to 64 carry slipped one cycle on transistors

The transistor drift-step run at tt (band 63 to 64 written with code 18 on the same reference edge, the core locked at 3.834 GHz with `vctrl` 2 mV below the window) lost lock for one output cycle: the ring's period fell from 261 ps to 175 ps within the write cycle and took about eight cycles to recover, so the ring gained 1.1 cycles (290 ps) before the pump pulled it back. At the carry every band bit changes, and with each bit driven through 1 kohm the switches of bits 0 to 5 lose their channel before the 1485-fin switches of bit 6 form theirs, so for a while the ring runs near band 0, and the newly connected band capacitors' floating sources then settle for about 2 ns. The step charge itself landed as sized (`zero` moved 85.8 mV against 86 mV). The fix lies in the band write, not the charge, and is open: the ring's band switches, or the order in which the logic changes the band bits at a carry, must keep the ring's load from dropping through the write.
