# Block benches

Each block has a bench of its own, run by a make target at tt, ss and ff. These benches are not rows of the sign-off configuration. Every figure below comes from the schematic, in the run named with its table.

## Sampler and pump

The sampler tracks the taps onto 10 fF holds through complementary slvt switches for the track window that `pulsegen` opens on each reference edge. The pump then turns the held differential into charge on `vctrl` during a pulse that starts just after the sampling instant, so the charge per ps of timing error is Q' = gm·S·Tp. The sampled slope S is set by the tap drivers slewing the hold capacitors, so it follows device strength, supply and `cscale`. The pulse Tp comes from three rvt inverters of one fin, each slewing a scaled 1.25 fF, and spreads over corners as the taps' edges do. The transconductor is four segments of slvt pairs, each degenerated about four times its own 1/gm, so gm follows the resistors. The gain code enables the segments as a thermometer (16, 7, 9 and 13 fins at equal current density), which steps Q' geometrically. Steering (about 16 uA) and the preset drive `zero` alone.

The charge bench (`benches/sspd.py charge`) drives the taps at 4 GHz from 35 ps source edges through 100 ohm into 8-fin kit inverters, and places one reference edge at 32 points over a whole ring period and 18 more about the pump's zero. `vctrl` and `zero` are held at mid-rail. The timing error is read on a ring cycle before the reference edge, because the tracking sampler bends the tap edge it samples. Q' is the slope at the pump's zero over ±3.5 ps. The linear range is the span about the zero within which every point lies within 10% of a straight line through the zero, and the pump's own linear range is read the same way on charge against held differential. Each reference edge is a run of 1.1 ns, so one code's curve of 32 points takes about two minutes of CPU. Other benches call `charge_curve` and `steering` with the served header and netlist.

| Charge bench, schematic | tt | ss | ff |
|---|---|---|---|
| Q' at code 0 (fC/ps) | 0.0683 | 0.0593 | 0.0762 |
| Q' at code 1 (fC/ps) | 0.0940 | 0.0816 | 0.1049 |
| Q' at code 2 (fC/ps) | 0.1263 | 0.1084 | 0.1410 |
| Q' at code 3 (fC/ps) | 0.1714 | 0.1425 | 0.1925 |
| Sampled slope S at code 1 (mV/ps) | 30.3 | 19.0 | 47.4 |
| Pump pulse Tp (ps) | 80.1 | 135.3 | 46.7 |
| Pump delay after the sampling instant (ps) | 9.0 | 12.9 | 6.1 |
| gm at code 0 (uS) | 28.2 | 23.0 | 34.5 |
| gm at code 1 (uS) | 38.8 | 31.7 | 47.3 |
| gm at code 2 (uS) | 52.2 | 42.0 | 63.6 |
| gm at code 3 (uS) | 70.9 | 55.4 | 87.0 |
| Linear charge at code 0 (fC) | 0.36 | 0.58 | 0.24 |
| Linear charge at code 1 (fC) | 0.50 | 0.81 | 0.33 |
| Linear charge at code 2 (fC) | 0.69 | 1.07 | 0.44 |
| Linear charge at code 3 (fC) | 0.96 | 2.08 | 0.61 |
| Pump alone linear to, code 0 (uA) | 11.0 | 9.3 | 12.4 |
| Pump alone linear to, code 1 (uA) | 14.9 | 12.6 | 17.2 |
| Pump alone linear to, code 2 (uA) | 20.0 | 16.4 | 23.2 |
| Pump alone linear to, code 3 (uA) | 26.8 | 17.4 | 31.8 |
| Step code 0 to 1 | 1.377 | 1.376 | 1.377 |
| Step code 1 to 2 | 1.343 | 1.328 | 1.344 |
| Step code 2 to 3 | 1.357 | 1.315 | 1.365 |
| Code 3 over code 0 | 2.51 | 2.40 | 2.53 |
| Steering up, down at 30% (uA) | +18.1, -16.7 | +17.2, -15.5 | +19.5, -18.0 |
| Steering up, down at 50% (uA) | +17.8, -17.6 | +16.5, -17.1 | +19.2, -18.9 |
| Steering up, down at 70% (uA) | +16.4, -17.8 | +13.9, -17.4 | +18.0, -19.1 |
| Leakage into vctrl, zero at 30% (pA) | -0, -3 | +4, +33 | -0, -4 |
| Leakage into vctrl, zero at 50% (pA) | -2, -21 | -2, -16 | -4, -34 |
| Leakage into vctrl, zero at 70% (pA) | -8, -73 | -18, -61 | -13, -117 |

Q' at one code lies within ±12.5, ±12.5, ±13.1 and ±14.9% of its middle value over the three corners (codes 0 to 3). The codes step by 1.32 to 1.38, so code 3 gives only 2.4 to 2.5 times code 0, short of the 3 to 1 aimed for, and code 2 (0.126 fC/ps at tt) sits at the design centre. The pump alone stays linear beyond 14 uA from code 2 up at every corner, but the charge curve is linear over less, because the held differential bends within about ±5 ps (tt) of the zero and the sampled voltage saturates within about ±12 ps. At ff the steep tap edge (47 mV/ps) and the short pulse limit the linear charge further, and 1.4 fC a cycle is reached only at ss at code 3.

The pulse bench (`sspd_pulses`, `benches/block.py --deck`) loads `pulsegen` with the sampler and the pump, and the preset bench (`sspd_preset`) presets from empty filter capacitors of `loop_filter`, loads `zero` with 17 uA from 80 to 110 ns and releases at 120 ns.

| Pulse and preset benches, schematic | tt | ss | ff |
|---|---|---|---|
| Reference edge, 20 to 80% (ps) | 3.7 | 5.4 | 2.7 |
| Track window (ps) | 79.9 | 104.6 | 63.1 |
| Track fall, 80 to 20% (ps) | 4.4 | 6.1 | 3.4 |
| Pump pulse (ps) | 80.5 | 135.4 | 47.2 |
| Pump start after the sampling instant (ps) | 8.2 | 12.3 | 5.4 |
| Preset source (V) | 0.350 | 0.336 | 0.365 |
| `zero`, `vctrl` within 7 mV after preset (ns) | 27.2, 34.4 | 43.4, 52.5 | 15.4, 20.9 |
| Drop of `zero` under 17 uA (mV) | 14.8 | 18.4 | 10.1 |
| Preset Thevenin resistance (ohm) | 871 | 1084 | 592 |
| Pump supply, preset and released at code 0 (uA) | 1467, 66.5 | 1154, 60.1 | 1931, 82.9 |

The preset drives `zero` alone and `vctrl` follows through R, because pass devices large enough for 400 ohm on both nodes leak more than the pump corrects in lock. Its Thevenin resistance stands in `signoff/pending`.

## Bias and window comparator

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| vbias (V) | 0.413 | 0.426 | 0.404 | `support_bias` |
| 2-fin mirror current (uA) | 10.8 | 11.2 | 11.4 | `support_bias` |
| Start-up from 0 V, 100 ps ramp (ns) | 12.6 | 21.2 | 6.5 | `support_bias` |
| Bias power (uW) | 20.9 | 18.9 | 25.8 | `support_bias` |
| Threshold error at 25 and 75% (mV) | +0.95, +1.16 | +1.17, +1.37 | +0.69, +0.43 | `support_comp` |
| Kickback onto `vctrl` a clock edge (fC) | 0.0009 | 0.0019 | 0.0003 | `support_comp` |
| Comparator power at 15.6 MHz (uW) | 1.26 | 0.98 | 1.73 | `support_comp` |

## TDC flops and counter

The TDC bench (`benches/tdc.py`) drives the eight phases from kit inverters and checks that the count and the phase code agree at every reference arrival. Each run has one deck at the slowest and one at the fastest ring that the finder can meet at the corner's process. The slow end is 2.0 GHz at every process, because a slow ring holds the counter's dynamic nodes longest. The fast end is the ring bench's fastest code with about 3% added: 7.0 GHz at tt, 5.6 GHz at ss (which also covers 5.45 GHz at −40 °C) and 9.9 GHz at ff. At ff, 125 °C and 0.665 V the ring reaches only 7.22 GHz, so `make bench-tdc` runs that crossing at 7.4 GHz.

A deck starts with two arrivals with the enables low, which must read the cleared code, and raises the enables while `tdc0` is low. Later arrivals sweep across a rising and a falling edge of `tdc0` in turn, centred 24 ps before the edge, where the phase flops and the counter decide at tt and ss, and one more arrival falls at the middle of each part of the ring cycle that no sweep arrival falls in. At the slowest ring of a run the arrivals are at least 2.1 ns apart, so that a settling past 2000 ps can be read, and at a faster ring at least four ring cycles and 0.4 ns apart. The settling of an arrival is the last time any output comes within 10% of supply of the rail that it holds at the next arrival, and an output that still moves 50 ps before a next arrival closer than 2.1 ns fails the run. The skew is where `count0` turns less where `phase0` turns in a sweep.

| Schedule | Parts of a cycle | Points a sweep | Rising sweep | Arrivals a deck | Run by |
|---|---|---|---|---|---|
| short (default) | 8 | 3, 15 ps apart | an early rising edge | 8 to 12 | the `tdc` sign-off bench at every corner |
| full (`--full`) | 16 | 9, 5 ps apart | its middle point on the edge on which the count wraps, 127 rises after the enable | 20 to 30 | `make bench-tdc`, at every corner and both crossings |

The figures below come from the former schedule, with arrivals four ring cycles apart, 8 or 16 steps over a cycle, sweeps of 7 or 9 points and the settling read as the last mid-rail crossing up to 50 ps before the next arrival. The present short schedule's figures are in the README.

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| Schedule | full | full | full | short | short |
| Ring, slow and fast end (GHz) | 2.0, 7.0 | 2.0, 5.6 | 2.0, 9.9 | 2.0, 5.6 | 2.0, 9.9 |
| Arrivals checked | 68 | 68 | 68 | 44 | 44 |
| Count errors | 0 | 0 | 0 | 0 | 6 (9.9 GHz) |
| Phase errors | 0 | 0 | 0 | 0 | 0 |
| Count settled after the reference edge, slow and fast ring (ps) | 1119, 404 | 1167, 523 | 1085, 288 | 1144, 501 | 1112, 313 |
| Phase settled after the reference edge (ps) | 169 | 136 | 70 | 220 | 69 |
| Skew, `count0` less `phase0` (ps) | 4 | −8 | 5 | −5 | none at 9.9 GHz |
| Power, gated off, fast ring (uW) | 0.55 | 0.51 | 0.81 | 0.34 | not printed |
| Power, enabled, fast ring (uW) | 31.6 | 21.8 | 53.8 | 20.7 | not printed |

The tt column joins two runs: the 2.0 GHz deck of the full schedule with its own `--ring-ghz 2.0`, and the 7.0 GHz deck, which ran with a largest step of 1.43 ps; the gated and enabled power at tt come from the short run of the sign-off bench. The tt and ss sweeps were then still 4 ps steps centred 20 ps before the edge. Every figure is from the schematic.

At the ff crossing the 9.9 GHz deck failed: `count0` stayed 1 across both sweeps, so the bench found no crossing and exited 1, and the 2.0 GHz deck had no error. The ring's fastest code at that crossing has not been measured.

The planted fault `counter_state_wire` (the fifth flop takes the fourth flop's output instead of its complement) gave 34 code errors in 36 arrivals at tt, and 42 in 44 at ss and ff, with the former short schedule, and gives 20 in 20 at tt, 21 in 22 at ss and 20 in 20 at ff with the present one.

The flops are four StrongARM sense amplifiers, each comparing `tdc_k` with `tdc_k+4` and holding the result in a NAND latch, so the code resolves eighths of a ring cycle. The counter is a 7-bit maximal-length shift register with period 127, so no carry ripples, and `count0` is the level of `tdc0` at the reference edge. Its flops (`tspc_counter_flop`) are TSPC flops on the rising edge of `tdc0`, gated by `cnt_en`, so every dynamic node is refreshed within one ring cycle while the counter counts. The first counter's TSPC ripple stages held their state for several cycles and leaked away within about 1 ns at ss and 125 °C. With `cnt_en` low the clock stops low and a pull-up holds every flop cleared. The synchronisers that time the snapshot one ring cycle after the reference edge, and the eight snapshot latches that drive `count7..count0`, are static. The counter holds 294 transistors, against 311 for the static register it replaced. The logic decodes the pair as follows.

1. The phase n, in eighths since the last rise of `tdc0`, is phase1 + phase2 + phase3 when phase0 is 1, and 7 − (phase1 + phase2 + phase3) otherwise.
2. The count h is 2·idx + count0, modulo 254, where idx is the step number of count7..count1 in the register's sequence from 0000000.
3. Where h and phase0 differ in parity, h gains 1 when n mod 4 is 0 and loses 1 when n mod 4 is 3. Any other disagreement is a bad snapshot.
4. The position is E = (4h + n mod 4) mod 1016, and the ring cycles between two snapshots are ((E2 − E1) mod 1016) / 8, valid below 127 cycles.

The enables must rise at least two ring cycles before the reference edge whose snapshot is used, and `cnt_en` must stay high through the edge on which the last snapshot is read, because dropping it clears the count.

## Frequency finder

The finder bench (`benches/finder.py`) runs the finder's own core (`cells/finder_core.spice`) with `pll_ctrl` simulated by Icarus inside ngspice through d_cosim, at one ratio a run. The core holds `refbuf`, the ring, taps, TDC flops and counter, and the preset path (`gm_pump` with its pulse input low, `loop_filter` and `bias`) on transistors, with the sampler held on the taps and `outbuf` into 100 fF as loads, 623 devices in all. `clk_cmp` and `rearm` end in 1 Mohm, and `above` and `below` are held low through 1 kohm. A small wrapper (`benches/finder_ctrl.sv`) gathers the logic's inputs into one vector and its outputs into another, and straps the ratio. The reference is a 100 ps edge through 50 ohm into `refbuf`, and the buffered `ref_clk` clocks the logic through an adc_bridge. Every output reaches the core through two kit inverters, except `preset`, `tdc_en` and `cnt_en`, which reset high and leave the wrapper inverted through one 8-fin inverter, because the dac_bridge holds every output low until the d_cosim output delay has passed. The band outputs have output stages of 4 fins at bit 0 and twice as many for each bit above, because `band6` carried 11880 fins of switch gate on the ring before junction areas (576 fins now).

| Bridge | Setting |
|---|---|
| adc_bridge (`ref_clk`, phase, count, `above`, `below`) | threshold at mid-rail, 5 ps delay |
| d_cosim output delay | 30 ps |
| dac_bridge into the output drivers | 20 ps edges |

Each run starts from the finder core's power-up with the ring's devices in place and its nodes held at band 0, `vctrl` and `zero` at half the supply, the level of the preset source. The run then starts from an operating point held at those levels rather than from them with `uic`, since the kit's inner device nodes take no `.ic` and a `uic` start rang the reference input under the trapezoidal rule at ff; `xmu` is 0.49 for the same reason. Reset is released midway between reference edges, at the first such instant after a lead of 0.3 ns, which can fall before the first edge. Each ratio has its own reference delay (2.500, 2.561, 2.627, 2.693 and 2.729 ns for ratios 14 to 18), so the reference meets the ring at a different phase in every run. The logic synchronises the reset over two edges, counts three periods at band 0 (edges 3 to 6) and, after one settling period, three at band 127 (edges 7 to 10), divides in two rounds of five quotient bits, and writes the band on edge 12 with the preset release.

The band error is the ring's frequency over eight periods from the first rising crossing 1 ns after the preset falls, against M·250 MHz. The ring settles in its new band within 0.5 ns of the write. The pump's pulse input is held low, so nothing but the preset's release and leakage moves `vctrl` inside the window; the bench prints `vctrl` before the write and over the window, and corrects nothing. The cycle count is the number of reference rising edges after reset release up to and including the edge that writes the band. The logic's counts D0 and D127 (eighths of a ring cycle over three periods) come from the wrapper's log. The step is 100 steps a cycle of the ring at band 0 at the corner, which a 2.2 ns probe of the held core measures before the run (1.490, 2.106 and 1.058 ps at tt, ss and ff). At 100 and 200 steps the ring's frequency at band 0 differs by 0.033% at tt and 0.034% at ff, and the run fails when its own band-0 ring got fewer than 98 steps a cycle.

| Finder bench, schematic | M = 14 | M = 15 | M = 16 | M = 17 | M = 18 |
|---|---|---|---|---|---|
| Band error at tt, ss, ff (%) | −0.425, +0.291, −0.976 | −0.413, +0.509, −0.434 | −0.088, +0.050, −0.728 | +0.271, +0.275, −0.745 | −0.138, +0.305, −0.742 |
| Band code at tt, ss, ff | 80, 34, 125 | 69, 25, 111 | 59, 18, 100 | 50, 11, 90 | 43, 5, 81 |
| Reference edges from reset release to the write | 12 | 12 | 12 | 12 | 12 |

D0 and D127 read 644 and 262 eighths at tt, 456 and 196 at ss, and 907 and 332 at ff, within one eighth at every ratio, and `vctrl` moves at most 1.5 mV over the window. Figures from `signoff sim signoff/pll.toml finder --corner C --at ratio=M` at the former fixed step of 2.22 ps, 763 to 1048 s of CPU a run. The runs at 100 steps of band 0 are in the README (Frequency finder on transistors).

The `finder_mismatch` sign-off bench repeats the run at tt over seeds 0 to 4 of a 15 mV one-sigma `delvtrand` on every FinFET of the cells, with a draw of its own for every placement of a repeated subcircuit, seed k at ratio 14 + k, three seeds at once, and prints each seed's band error and the worst (0.715%, seed 0).

## Drift-step source

The drift-step source (`drift_step`) moves `vctrl` by one band step within the reference cycle of a band write, so that the ring's frequency holds across the write. Its current is binary weighted over seven bits of 5 fins a unit. A copy of the steering-down source, with its stack, feeds a 17-fin pmos diode, so one code gives about 5.5 uA and 64 codes over one reference cycle make the test charge of 20 cycles of steering. The current and capacitance therefore cancel in the ratio of the step to the test charge. The diode has 17 fins rather than 16 because, at this current density, the sources' higher drain voltage adds about 6%. The down sinks follow through a 15-fin copy into a 17-fin nmos diode, which takes back what the copy's and the sinks' higher drain voltage adds. Each bit has a switch on its drain side of the same width as its source, and pass gates hand the one-cycle `step_up` or `step_dn` pulse to the switches of the bits set in `step_size`. The summed current is split 78 to 2 fins between `zero` and `vctrl`, in proportion to C1 and C2, so both nodes move together and R carries no current afterwards. A step up is sourced through a pmos pair and a step down sunk through an nmos pair, so each pair has full gate drive where the tracker uses it. While the pulse is low, the up summing node is held at vss and the down one at vdd, and a code change moves no switch gate.

| Port | Function |
|---|---|
| `step_up`, `step_dn` | One-cycle pulse from `pll_ctrl` on the edge of the band write, up for a band step up (vctrl below the window), down otherwise |
| `step_size6` to `step_size0` | Step in sixty-fourths of the test charge, 1 to 127 |
| `vbias` | Bias from `bias`, shared with the steering |
| `vctrl`, `zero` | Loop filter nodes |

The block bench (`benches/drift_step.py`, `make bench-drift`) drives the pulse and the code from kit inverters with 20 ps source edges, loads `vctrl` and `zero` with `loop_filter` and the idle `gm_pump`, and takes its bias from `bias`. `zero` starts through 1 Mohm at 25% of VDD for a step up and at 75% for a step down, where the tracker takes them, and the charge is summed through probes into each node. The test charge is the mean of the steering currents at mid-rail over 20 reference cycles, from the same operating point as the charge bench's steering. The split is the move of `vctrl` less the move of `zero` 0.3 ns after the pulse, as a share of the move of `zero`. The disturbance is a code change from 0 to 127 and back with the pulse low and `vctrl` at mid-rail. Every node of the step runs has 1 Gohm to ground (`rshunt`), as in the charge bench. The leakage is read from operating points without it, with `vctrl` and `zero` held, at codes 0 and 127 (which agree within 0.4 pA). The ss corner runs at 125 °C and the ff corner at −40 °C.

| Drift-step bench, schematic | tt | ss | ff |
|---|---|---|---|
| Test charge (fC) | 1415.8 | 1345.2 | 1525.2 |
| Step up over its share of the test charge, codes 1, 16, 44, 64, 127 | 0.717, 0.991, 0.980, 0.966, 0.912 | 0.936, 1.053, 1.024, 1.000, 0.893 | 0.682, 0.990, 0.979, 0.965, 0.907 |
| Step down over its share, codes 1, 16, 44, 64, 127 | 0.690, 0.983, 0.984, 0.977, 0.939 | 0.788, 1.014, 1.007, 0.995, 0.937 | 0.723, 1.031, 1.032, 1.024, 0.973 |
| Move of `zero` at code 44, up and down (mV) | 98.8, 99.2 | 85.4, 83.9 | 125.1, 131.8 |
| `vctrl` against `zero` after the pulse, worst code (%) | −2.17 | −1.93 | −2.36 |
| Charge of a code change with the pulse low (fC) | −0.013 | −0.012 | −0.014 |
| Largest move of `vctrl` on that change (mV) | 0.003 | 0.002 | 0.004 |
| Leakage into `zero` at 25, 50 and 75%, pulse low (pA) | −3, −46, −201 | +204, −37, −771 | −4, −74, −322 |
| Leakage into `vctrl` at 25, 50 and 75%, pulse low (pA) | −0, −1, −5 | +5, −1, −20 | −0, −2, −8 |

The logic writes codes 16 to 70 at the band carry, and over codes 16 to 64 the ratio stays within 0.97 to 1.05 at every corner. At one code it lies within ±3.1% (up) and ±2.4% (down) of its middle value over the three corners. The ratios at codes 16 to 64 are within 2.3% of those of the former cell of 1/32 a code at the same charge, and the down step matches the up step within 1.2% at tt, while it lies 0.5 to 3.7% below it at ss and 4 to 6% above it at ff. Code 1 gives only 0.68 to 0.94 of its share, because the summing nodes' swing, on the drain capacitance of all seven switches, costs a few femtocoulombs at every step. Code 127 falls to 0.89 to 0.97, because a step of 210 to 360 mV moves the summing node toward the sources and they lose drain voltage. `vctrl` ends about 2% short of the move of `zero`, so the filter resistor carries a little current after the pulse. A code change with the pulse low moves `vctrl` by a few microvolts, under 0.002% of a step at code 44. The leakage, at most 0.8 nA out of `zero` at 75% and ss, is 3 aC a reference cycle, about 0.03 ps of static phase offset at the pump's 0.1 fC/ps.
