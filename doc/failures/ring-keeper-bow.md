# Ring period bowed against band code

With keepers at 0.8 of the stage inverter (52 fins), the period step of one code grew by 9% from code 0 to code 127 at tt, which bowed the period 0.8% away from the straight line through the end codes, twice the 0.4% that the finder budget allows for the shape of W(code). A strong keeper fights each edge for longer as the band slows it. The keepers were cut to 16 fins, a quarter of the stage, and a fixed 6 fF on each node restored the period at code 0. The oscillator bench (schematic) now shows a bow of 0.43% at tt, 0.47% at ss and 0.49% at ff, which is still a little above the allocation.
