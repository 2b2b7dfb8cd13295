# Ring bench misread the 63 to 64 step

The first sweep with unit-cell band switches gave a step of 1.63 ps into code 64 and 2.45 ps into code 65 at tt, against 2.04 ps for a code elsewhere (ring bench, schematic). A step of 63 to 64 run alone settles within two periods, but its first period is about 2 ps short, and the 0.2 ns settle of the sweep left that period inside the window of code 64. In that array's bench every code whose change moved bit 3 or above settled for two more periods, which gave 2.04 ps into code 64 at tt. The array is held back from the product (see ring-unit-cells-held-back).
