# Ring with a fixed load missed the low end at ff

The first ring with ideal band capacitors kept the 64-fin single stage and slowed code 0 with a fixed 25 fF on each node. At `vctrl` 75% for code 0 and 25% for code 127 it ran 7.38 to 2.63 GHz at tt, 4.71 to 1.59 GHz at ss and 11.50 to 4.43 GHz at ff (ring runs at the two end codes, schematic), so range_low failed at ff. The corners spread the ring by 1.9 to 2.4 to 1 at a fixed code, part of it the ±15% of `cscale` on ideal capacitors, and a fixed load scales with the band and takes up range.

The stage is now two stacked 58-fin devices a side with no fixed load, which slows the ring by its own gate load rather than by an ideal capacitor, and the band spans about 3.4 to 1 at tt. Its first cut gave 4.70 GHz at ss code 0 and 3.20 GHz at ff code 127, and the ring bench's figures are in the README.
