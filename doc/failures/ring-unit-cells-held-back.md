# Unit-cell band array held back

A band array of 23-fin unit cells, each with its own source lifted to vdd by a one-fin pmos while its bit is off, kept every carry within 0.96 to 1.00 of the mean step at 0.15 and 0.3 fF and met every ring row at tt, ss and ff (`signoff sim signoff/pll.toml ring`, schematic). Its period bowed 0.55 to 0.80% from the line through the end codes, and with plants fitted from it the logic bench's drift step down at ss left 0.051 and 0.056% against 0.05%, the ff chord measure moved to within 0.5% of the code 1 threshold, and the loop bench's band probe at ss found the ring near 2 GHz at band 96.
The product keeps the earlier array with floating sources until the bow is mended, because a met row may not be lost. The attempt is recorded in ring-tied-source, ring-carry-settle, ring-ff-trap-stall and ring-source-wire-bow.
