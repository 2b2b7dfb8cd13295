# Test charge fell a third at slow and cold, and the gain code came out one step high

At ss models, −40 °C and 0.665 V the steering current was 10.8 uA against about 16 uA at the corners, so the test charge of 20 cycles fell to 867 fC against 1344 fC at ss and 125 °C (model bench with the block runs at that crossing, schematic). The steering mirrors copy the beta-multiplier bias, whose current goes as 1/(mobility R²) and drops to 6.5 uA in the 2-fin mirror there, while the pump's Q' does not move (0.081 fC/ps at code 1, as at ss). The logic reads the ring's gain as the frequency change of one test charge, so it took Kvco a third low, chose gain code 3 at every ratio, and the fitted loop reached 3.94 MHz, 24.7 MHz and 2.05 dB against at least 4 MHz, at most 20 MHz and at most 2 dB, together with the ring's own local Kvco spread of 1.84 to 1 at that crossing. The steering source is to be derived from a replica of a pump segment (a current of its overdrive over its degeneration resistor), so that the test charge follows Q' and the code choice cancels it; not yet done.
