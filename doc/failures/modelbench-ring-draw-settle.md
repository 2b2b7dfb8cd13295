# Ring's draw from vctrl read before the ring had settled

The model bench's first schedule for the ring's static draw held `vctrl` at 30, 50 and 70% of supply for 1.2 ns each after a 2 ns start, and read −23.7, −1.37 and −1.19 nA at tt (ring at band 35, schematic). A longer run of 3 ns a level showed why. From the power-up the draw at 30% falls from −48 to −14 nA over the first 4.5 ns with a time constant near 4 ns, a step down from 70 to 30% starts at +225 nA and is still 17 nA after 2.5 ns, and a rising step settles within 1 nA in 0.5 ns. Settled, the draw is under 1 nA at every level.

The levels are now taken rising, the first held 12 ns from the power-up and the others 3 ns, and each is read over whole ring periods of its last nanosecond. At tt the draw then reads −0.87, −0.04 and −0.36 nA.
