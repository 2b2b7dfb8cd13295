# Band inputs sat near mid-rail behind small output drivers

In the first finder deck each logic output reached the core through a 2-fin kit inverter, and the band inputs were still between 0.2 and 0.3 V a nanosecond after reset (finder bench, tt). The band inputs carry the gates of the ring's band switches, 11880 fins on `band6` alone, so a small driver slews them for several nanoseconds while the ring runs between bands. The bench now drives each band bit through two kit inverters whose output stage has 4 fins for bit 0 and twice as many for each bit above (256 on `band6`), and the band outputs of `pll_ctrl` will need drivers of the same strength in the flow.
