# Tune changes for the cold ring's local Kvco

At ss and −40 °C the built ring's local Kvco at the 4 GHz band spreads 1.483 to 1 on this build's cells (537.4 to 797.2 MHz/V at band 16), against 1.4, and its range and overlap hold (1.34 to 5.53 GHz, 1.46 steps) (`signoff sim signoff/pll.toml ring --corner ss --at temp=-40`, schematic). The 1.424 recorded earlier at this crossing is not reproduced. The attempts below were read with a scratch deck that takes the ring bench's own probe, schedule and nine-point sweep, finds the band at mid-rail, and serves a copy of the ring in place of the built one. It gives the ring bench's 1.483 at the crossing, the clean-clone CI run's 1.312, 1.357 and 1.557 at tt, ss and ff at the same bands, and 1.319 at ff, 125 °C and 0.665 V.

The least step of the built ring lies at 25 to 31% of supply (537.4 MHz/V), with a second dip at 50 to 56% (561.5), and the greatest at 31 to 37.5% (797.2), where the slvt pair peaks. Three changes of the tune aimed at the bottom of the window were tried, each as nine points at the band nearest 4 GHz (scratch ring runs, schematic):

| Tune (fins) | Band at ss −40 °C | Least and greatest (MHz/V) | ss −40 °C | tt | ss | ff | ff 125 °C 0.665 V |
|---|---|---|---|---|---|---|---|
| slvt 330, lvt 84, sram 200 (built) | 16 | 537.4, 797.2 | 1.483 | 1.312 | 1.357 | 1.557 | 1.319 |
| slvt 380 | 16 | 548.4, 826.4 | 1.507 | | | | |
| slvt 360, lvt 70 | 16 | 501.2, 804.0 | 1.604 | | | | |
| slvt 440, lvt 110 | 16 | 623.4, 873.2 | 1.401 | 1.471 | 1.502 | 1.780 | 1.384 |

A larger slvt pair lifts the bottom step by more than its own peak (50 fins gave 44 MHz/V at 25 to 31% against 29 at 31 to 37.5%). It also pulls the tail down and takes 7 to 17 MHz/V from every step above, so the dip at 50 to 56% becomes the least. A smaller lvt pair deepens that dip, to 501.2 MHz/V with slvt 360 and lvt 70. Both pairs grown together lift the two dips to 633 and 623 MHz/V but still leave the slvt peak 1.401 times above them. At tt, ss and ff the stronger tune pulls the tail further toward ground, and the top eighth of the window compresses (481.6 MHz/V at tt, 468.9 at ss and 433.1 at ff), so all three fail.

None of the three meets 1.4 at the crossing, and the built tune is kept. A tune that holds the cold bottom needs a lower threshold at the bottom of the window without more current at the top, which none of these changes of width gave. The case stands in `signoff/pending` (ring-cold-kvco).
