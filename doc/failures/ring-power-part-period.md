# Ring bench's supply power read over part of a period

When the ring bench's windows were cut to the corner's own ring, the output buffer's power at the 4 GHz band at tt moved from 0.251 to 0.269 mW while the ring's stayed at 1.376 mW (`signoff sim signoff/pll.toml ring --corner tt`, schematic). Each supply current was averaged by a measure over the middle fine-control point's window, 5.8 ring periods before and 4.4 after, and the part period weighed the buffer's edge charge into the 100 fF spine by a different share.

The currents are now written with the waveform and averaged over whole ring periods, rise to rise, inside that window. The output buffer then reads 0.250 mW at tt, and the sum of ring, taps and buffer 1.67, 1.11 and 2.58 mW at tt, ss and ff against 1.67, 1.10 and 2.59 mW in the clean-clone CI run (schematic).
