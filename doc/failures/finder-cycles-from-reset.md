# Finder wrote the band 15 reference cycles after reset release

On the transistor core at tt and ratio 16 the band was written on the 15th reference edge after reset release, against the specification's 12 cycles (finder bench, schematic, 100 steps a ring cycle). The plan's budget of 12 counts from the first snapshot the finder reads, and leaves out the two edges of the reset synchroniser in `pll_ctrl` and the anchor edge of the first count. The count from the first snapshot is 12 as in the logic bench. The logic or the budget must change to meet the row: for example the synchroniser's edges can overlap the first count, or the divide can take fewer edges. The bench still counts from reset release.
