# Finder wrote the band 15 reference cycles after reset release

On the transistor core at tt and ratio 16 the band was written on the 15th reference edge after reset release, against the specification's 12 cycles (finder bench, schematic, 100 steps a ring cycle). `pll_ctrl` spent two edges in its reset synchroniser and one on the anchor of the first count, started the divide one edge after the band-127 count had been stored, took three rounds of three quotient bits, and loaded the band one edge after the divider's `done`. The divide now starts on the edge that ends the band-127 count, from operands formed from that count before it is stored, takes two rounds of five quotient bits, and the band is loaded on the edge of the last round from the quotient the divider is about to store. The band is written on the 12th edge after reset release, with the synchroniser and the counting periods unchanged.
