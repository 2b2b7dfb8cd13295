# Band-step case built on the wrong band

On the fitted tt plant the band_step case landed the finder on band 59 at -2.09% instead of 1.4% slow, so it tested a two-band miss. The plant edit moved the band the finder was expected to write (58, from a raw code of 58.29), but the three-period counts D0 and D127 are whole eighths, and with D0 rounded down and D127 rounded up the divide gives 58.67 and writes 59, which the edit had left 0.67% further off.

The whole band table is now scaled first so that the finder's code is a whole number, and the chosen band is then moved to 1.4% slow. Before the run the edit is checked: every rounding of the two counts must give the chosen band, that band must land within 0.05% of the intended miss and be unable to reach the target inside the window, and the next band toward the target must reach it. A plant that fails any of these fails the case with the reason. On the fitted tt plant the finder now writes band 58 at -1.41%, and the fine loop steps once to 57 (-0.72%) and locks.
