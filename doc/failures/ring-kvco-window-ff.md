# Local Kvco over the window at ff with junction areas

On the ring with junction areas the local fine gain at the 4 GHz band falls in the top eighth of the window at every corner, because the tail is then pulled near ground and the ring's own stacked pull-down limits the current. The cold ff corner also staggers the three flavours' peaks further apart. The ring bench gave 1.29 at tt, 1.389 at ss and 1.562 at ff (459.6 to 717.7 MHz/V), against 1.4.

Thirteen changes of the tune were tried, each as nine points of the window at the 4 GHz band with 3 ns of settling (ring runs, schematic). None beat the built tune at ff:

| Change of the tune (fins) | tt | ss | ff |
|---|---|---|---|
| slvt 260, sram 260 | 1.47 | 1.63 | 1.62 |
| slvt 230, lvt 110, sram 280 | 1.45 | 1.64 | 1.70 |
| slvt 200, lvt 110, sram 280 | 1.55 | 1.70 | |
| slvt 200, lvt 140, sram 320 | | 1.78 | |
| slvt 230, lvt 110, sram 280, footer 100 | 1.56 | 1.67 | |
| slvt 170, lvt 140, sram 360 | 1.53 | 1.53 | |
| lvt 120, sram 160 | 1.60 | 1.44 | 1.96 |
| slvt 300, lvt 120, sram 240, footer 110 | 1.50 | 1.34 | 1.84 |
| lvt 100, degeneration 60 | 1.73 | 1.58 | 2.13 |
| slvt 280, lvt 130, footer 120 | 1.57 | 1.41 | 1.95 |
| an rvt pair of 80, lvt 70, sram 220 | 1.47 | | 1.76 |
| an rvt pair of 120, lvt 60 | 1.53 | | 1.86 |
| an rvt pair of 60, sram 300, footer 110 | 1.55 | | 1.89 |

The first six rows read the window 0.6 ns after the start of their run, before the band units' start-up was known, so their first step reads high. A pair that turns on late adds a bump where it peaks but does not lift the top eighth, where the compression sets the gain. The row stands in `signoff/pending`.
