# Counter snapshot pulse too weak to write its latches under mismatch

Two of the five seeds of the finder's mismatch bench at tt never wrote a band. Their finder decks were run again with the draws of seeds 1 and 3 and with the counter's inner nodes and the logic's decode written out on every reference edge (finder runs at tt through the block bench, schematic). The replay of seed 3 stalled at band 0 where the CI run had held band 127, because each latch write was marginal and the run's step differed slightly, but both seeds showed the same fault. The counter's state register ran correctly, one step on every tdc0 rise, but the snapshot latches did not follow it:

| Die | Where it stalled | Snapshot pulse peak | Pulse width at mid-rail | What the latches held |
|---|---|---|---|---|
| seed 3 draws | band 0, R0 for the whole run | 0.52 to 0.54 V | 19 to 22 ps | one count from 15 ns to the end, only the phase moving |
| seed 1 draws | band 127, R127 from cycle 7 | 0.59 to 0.63 V | 24 to 27 ps | bits 3 and 6 missed their writes of a one on five of twelve edges, so the positions jumped (816, 546, 589 where 880, 944 were due) |

The pulse came from an 8-fin NOR gate that drove the eight latches' clocked devices, 24 fins, and the pulse_b inverter directly. Its output had only three 1-fin gate delays to rise before the delay chain closed it, so it never reached the rail, and the latch's 2-fin input stage could not pull its store across the keeper's threshold in that time. The tdc bench without mismatch showed the same pulse at 0.65 to 0.68 V at tt, so the cell had little margin on any die.

The NOR gate now drives only a 4-fin inverter, which drives pulse_b, and a second 4-fin inverter drives pulse, so the pulse reaches the rail. The middle inverter of the delay chain is stacked, which widens the pulse by about one gate delay to pay for the buffers, and the slave of the second synchroniser has 2 fins, so the edge that opens the pulse is sharp. A buffered pulse behind the unchanged three-gate chain reached the rail but was only 14 ps wide at ff, and the latches missed every count at 9.5 GHz. A chain of five gate delays wrote every latch but closed the pulse 3 ps after the first state change at ss. Scratch runs of the tdc deck with the chosen cell gave no count or phase error at ff and 9.5 GHz, ss and 5.75 GHz and tt and 7.0 GHz, without mismatch and with two or three seeds of 15 mV on the counter and flops, and at 2.0 and 1.15 GHz at tt. The pulse peaks at 0.67 to 0.76 V and is 22 to 45 ps wide, and it closes 7 to 15 ps before the first state change.

With the new cell the finder's mismatch bench at tt writes every seed's band on the 12th edge, +0.103, +0.371, +0.576, +0.117 and +0.200% at seeds 0 to 4 (`signoff sim signoff/pll.toml finder_mismatch --corner tt`, schematic), and the tdc bench decodes every arrival at tt, ss and ff with settling of 1865, 1925 and 1833 ps.
