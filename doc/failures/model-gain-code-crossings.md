# Gain code missed the loop rows at the crossings

The gain code was chosen from the chords, which read Kvco times the test charge over C. The test charge follows the bias current, so at ss and −40 °C (6.5 uA of mirror current) the chords read Kvco a third low and the code went to 3, giving 3.94 to 24.7 MHz and 2.05 dB, and at ff, 125 °C and 0.665 V the code went to 0, giving 3.86 MHz and 2.08 dB (model bench at both crossings, plants fitted from schematic block runs).

The code is now chosen from the trip span, the count difference between the upper comparator's 30% and 70% trips, which reads Kvco over a fixed share of VDD whatever the bias and C. The first thresholds (335, 454 and 624 in 1/64 of S/M) were centred on the tt, ss and ff fits, each boundary where two codes sit equally far in ratio from the design centre. At ss and −40 °C they picked code 0, and the model gave 3.25 MHz least bandwidth and 2.41 dB of peaking, because the ring's local Kvco there falls to 293 MHz/V at 25% of VDD against 634 at mid-rail, so the gain products at code 0 spread 0.42 to 1.13 of the centre.

A search over the thresholds (`model.fit.trip_limits`) then gave 381, 506 and 946, which held every fit of the time in code 1 with the ss −40 °C fit at 4.39 to 18.68 MHz. The pump was changed in the same round and its Q' rose about 10% (0.100 to 0.110 fC/ps at ff, code 1), after which code 1 gave 23.2 MHz at ff and 20.9 MHz at ss and −40 °C, and code 0 gave 3.58 MHz and 2.22 dB there. The trip spans of ff (793 to 839) and of ss at −40 °C (744 to 786) lie within 9% of each other, less than the span error taken for the comparator under mismatch, so no threshold gives them different codes. The search now holds tt, ss and ff first and the crossings second, and gives 354, 457 and 512, which picks code 0 at every fit. The ss −40 °C crossing is left with a gain product spread of 2.7 to 1 that no code fits, from the ring's cold Kvco at the window edge.
