# CPU of the ring, TDC and comparator benches

The clean-clone CI run took about 100 minutes on 8 cores against a 65-minute bound, and the ring, TDC and comparator benches with the TDC's planted fault asked for about 140 CPU minutes of it. Each was measured alone with `signoff sim` on this machine beside two other workers' runs (schematic), then cut without easing a figure. Together they now take about 84 CPU minutes. Two runs of one bench differed by a quarter in CPU with the load of the machine, so single figures are good to about that. Before the change the TDC bench was measured at tt only, the comparator bench's figure is its earlier `signoff sim` run at tt, and the ring bench's ss and ff figures come from the CI run, where sharing inflated its CPU.

| Bench, one corner | CPU before (min) | CPU after (min) | Wall before (min) | Wall after (min) |
|---|---|---|---|---|
| `ring`, tt | 13.9 | 11.5 and 8.5 in two runs | 7.8 | 6.8 and 4.9 |
| `ring`, ss | 10.9 in the CI run | 10.4 | | 6.1 |
| `ring`, ff | 13.8 in the CI run | 8.7 | | 5.1 |
| `tdc`, tt | 13.1 | 8.2 | 6.7 | 4.8 |
| `tdc`, ss | | 5.6 | | 3.1 |
| `tdc`, ff | | 5.5 | | 3.2 |
| `tdc` under `counter_state_wire`, tt, ss and ff | about 13 each | 8.0, 5.8, 6.8 | | 4.6, 3.1, 3.9 |
| `comparator_mismatch`, tt | 23.7 | 15.9 | about 24 | 9.0 |

The ring bench's windows were sized for the slow corner at every corner. They now follow the corner's own slowest ring, which saves a fifth of the CPU at tt and a third at ff and nothing at ss, where the ring is as slow as the old allowance. The TDC bench now runs 20 to 22 arrivals at a corner against 44, with three-point sweeps across each `tdc0` edge and coarse arrivals only in the eighths of the cycle that the sweeps leave, while the slowest ring's arrivals moved from 2.0 to at least 2.1 ns apart. Its CPU follows the ring cycles simulated, about 4 s a cycle at tt whatever the ring's speed. The comparator bench's ramps were cut from 70 mV either side of each tap to 45 mV below and 70 mV above each threshold's centre (comparator-ramp-lag), and its seeds run two at a time.

KLU gave no gain on either deck: the TDC deck's first 4 ns at 7 GHz took 108.5 s of CPU with it against 105.0 s without, and the ring's fine-control run 97.0 s against 95.5 s, with the same frequencies to 0.1 ppm. The first ss run of the changed ring bench stopped at once on a Python error, because a local name hid the function that writes the band sources; a unit test that runs the bench's deck step against a stand-in simulator now covers it.
