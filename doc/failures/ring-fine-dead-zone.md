# Ring fine gain dead in the lower third of the window

The first tune path was one stacked rvt pair with its gates on `vctrl`, and its local gain at the 4 GHz band at tt ran 7, 35, 137, 340, 490, 485, 404 and 323 MHz/V over the eight steps from 25 to 75% of VDD (ring bench points, schematic). The pair is below threshold up to about 40% of VDD, and above it the gain of a triode device at a 50 mV tail peaks and then falls with mobility loss and series resistance, so one flavour can be flat over no more than about 0.15 V. A DC study of the footer conductance showed that an slvt and an sram pair alone still leave 1.6:1 at ff and −40 °C, and that a pmos follower in front of the gate shifts it by 0.15 to 0.3 V, which depends on the corner and is too much. The tune path is now three stacked pairs in slvt, lvt and sram, whose gain peaks are staggered across the window, with an rvt device at VDD below the slvt pair to flatten its peak. At the band nearest 4 GHz the local gain now stays within 1.19:1 at tt, 1.16:1 at ss and 1.28:1 at ff (ring bench, schematic).
