# Model bench read uneven comparator levels after the resize

With the 16-fin comparator pairs, the model bench at tt and ff stopped with "the levels do not move steadily one way" (`signoff sim signoff/pll.toml model`, schematic). It read the input level on the comparator's isolated `sense` node at each clock edge, and the wider pairs' kick, recovering through 82 kohm and 20 fF over more than one 1 ns clock, left that node uneven from edge to edge against a ramp of 1.5 mV a clock.
The bench now reads the level on `vctrl`, the port the loop compares, and runs the thresholds at a 1 ps step. Both corners then met every model row (bandwidth 4.62 to 14.66 MHz, peaking at most 1.81 dB).
