# Band units that turned off settled for about a nanosecond

With only a hold resistor on each switch node (2 MΩ at bit 0, falling as the unit grows), a unit that turns off starts from 0 V and its node swings below ground with the ring, so its switch conducts backwards until the resistor has lifted the node. In the model bench at tt the first tuning point of each run read 0.7% low, which gave a local Kvco of 70 to 806 MHz/V, and the ring bench at ss showed a period bow of 3.3% and a local Kvco ratio of 1.67.

A diode-connected pmos beside each hold resistor now lifts the node to a threshold below vdd. In a transient run at tt stepping the band from 63 to 64 at mid-rail, the period settled within 0.1% of its final value after 1.3 ns, and the steps from 3 ns onward gave a local Kvco ratio of 1.29 at tt and 1.20 at ss. A diode of twice the fins in slvt settled in about 0.7 ns, but its faster lift kicked the ring nodes through the band capacitors, and the phase moved by 31.6 ps over the transient against 16.4 ps, so the smaller diode stands. The ring bench waits 2 ns before its first point and 1 ns after each change of code.
