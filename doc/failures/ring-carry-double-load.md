# Band carries loaded the ring twice and kicked its phase

A change of band code delayed the ring's phase at every carry, whichever way it went: 20.9 ps from 63 to 64 and 18.0 ps back, and 5.0 and 4.2 ps at 31 to 32, at tt with `vctrl` at mid-rail, and 15.7 to 22.7 ps and 3.3 to 7.3 ps over 25 to 75% of supply, against −0.5 to +1.0 ps for bit 0 alone. The kick is read on the rising zero crossings of p0 − p4 as the gap, at the change, between a line fitted to the edges of the 2.5 ns before it and one fitted to the edges from 3 ns after it, so a clean step of frequency reads zero (kick runs of the ring with taps, sampler, outbuf and `band_drive`, the band stepped through the drivers from 20 ps edges, schematic). The new units are grounded at once. A unit that turns off starts with its switch node at 0 V, so the ring's dips take the node below ground and turn the switch back on, and the diode-connected pmos lifts it only to a threshold below vdd. The node then clamps on that diode at every dip until the hold resistor has taken it to vdd, about a nanosecond later, and for that time both sets of units load the ring.

Each attempt below ran on copies of the cells at tt with `vctrl` at mid-rail (kick runs as above, schematic). Turning on the new units late through a lag in `band_drive` moves the kick by about 1 ps per ps of lag at 63 to 64 and leaves the ring near band 0 for the lag, and an intended lag reads as skew against the 10 ps of `band_skew` (73 ps in the shorter one). A faster lift with the diode in place made the kick larger, because a larger diode clamps harder through the same tail, and a pull-up pulse to vdd loads the ring for its own width. With the pulse and no diode the kick falls to a few picoseconds, but the first edge after the change can still move by up to 14 ps and recover on the next. That excursion seems to follow the order in which the new units draw charge from the ring nodes and the released ones return it, and it changes with where in the ring's cycle the change lands, which each run samples once. Moving the band's rising edges by only 2 ps moved every kick by about 3 ps, so the balance is a matter of a few picoseconds of timing, and the 6 ps of the deterministic-jitter row is not yet met through a carry.

| Cells | 63 to 64 (ps) | 64 to 63 (ps) | 31 to 32 (ps) | 32 to 31 (ps) | Code 0 at 75% of supply (GHz) |
|---|---|---|---|---|---|
| As built | 20.9 | 18.0 | 5.0 | 4.2 | 6.651 |
| `band_drive` rising edges 14 to 74 ps late | −56.6 | −12.7 | −20.0 | −8.8 | |
| `band_drive` rising edges about 200 ps late | −231 | −166 | −106 | −76 | |
| Diodes and band inverses four times larger (bits 3 to 6) | 33.1 | 34.2 | 13.3 | 15.4 | |
| Pulse to vdd of about 35 ps (half the switch's fins, rvt), diode kept | 7.5 | 6.2 | | | |
| Pulse of about 55 ps, diode kept | 16.3 | 14.6 | 7.5 | 7.2 | |
| Pulse of about 35 ps (half the switch's fins, rvt), no diode | −1.0 | 0.6 | −2.2 | −2.0 | 6.265 |
| As above, with `band_drive` rising edges 45 to 60 ps late | −50.8 | −35.6 | | | |
| Pulse (a quarter of the switch's fins, rvt), no diode | −2.1 | −3.9 | −2.3 | −2.8 | |
| Pulse of about 40 ps (a quarter of the switch's fins, slvt), no diode | 1.7 | −0.5 | −0.3 | −1.4 | 6.528 |
| As above, with the last pmos of `band_drive` halved (rising edges 2 ps later) | −4.2 | −5.6 | −3.6 | −4.3 | |

Over 25 to 75% of supply at tt the half-fin rvt pulse gives −2.3 to +0.8 ps of kick and first-edge excursions of up to −7.1 ps, and the quarter-fin slvt pulse gives −1.7 to +2.6 ps with up to −14.4 ps on the first edge (63 to 64 at 25%). The slvt pulse gives −3.9 to +3.8 ps at ss, with up to −16.1 ps on the first edge. The lift device's diffusion sits on the switch node of every off unit, so the half-fin rvt pulse lowers code 0 at tt by 5.8%, more than the 4.2% by which the fastest code clears 4.5 GHz at ss (4.687 GHz in the ring bench), and it was not run there. With the slvt pulse the band switches 3.22 to 1 at tt against 3.28, code 0 reaches 4.608 GHz at ss and 75% against 4.687, code 127 is unchanged, and the band drivers' skew is 2.19 ps at tt and 3.31 ps at ss (`band_drive` deck and ring points on the copies, schematic). None of these is in the cells.
