# Block benches

Each block has a bench of its own, run by a make target at tt, ss and ff. These benches are not rows of the sign-off configuration. Every figure below comes from the schematic, in the run named with its table.

## Oscillator

The ring is four pseudo-differential stages of 64-fin rvt inverters with cross-coupled keepers of 16 fins, lightly starved by a 200-fin footer, and a fixed 6 fF on each of its eight nodes. The fine control `vctrl` drives three stacked pairs of slvt, lvt and sram threshold beside the footer, whose gains peak at staggered points of the window. Each node carries a 7-bit binary array of switched MOS capacitors. Bit k is 2^k unit cells of 23 fins, and the channel of an on switch is its unit's capacitor to the band line. A one-fin pmos on the same band line lifts the source of an off unit to vdd, so no node of the array floats and an off switch loads its node with its drain overlap alone. Every unit has a source of its own with its own wire load, so the bits stay binary at any wire load and the carry steps match the mean step.

The `ring` bench (`benches/ring.py`) loads the ring with the taps, the sampler held off and the output buffer into 100 fF, drives each band bit through 100 ohm and `vctrl` through 1 kohm, and starts every run from a running state of the eight nodes. It sweeps all 128 codes at 25% and 75% of supply, measuring each code over 2.2 periods after 0.2 ns. A change of bit 3 or above settles for two more periods, because the first period after such a change is up to 2 ps short. The two end codes and the two codes either side of 4 GHz are then run at mid-rail, and nine points of the fine window at the band nearest 4 GHz. A carry step is the change of period into code 8, 16, 32 or 64, where the period of a code is the mean of its periods at the two fine limits, and the mean step is the change from code 0 to 127 divided by 127. The start run holds the band nearest 4 GHz at mid-rail for 8 ns, and the start has settled once every later period lies within 100 ppm of the mean of the last eight. A run that stalls under trap integration is run once more with reltol at 1e-4 and trtol at 1, and the bench prints how many did. Each figure below comes from `signoff sim signoff/pll.toml ring --corner X` (schematic) with the bench and ring of this build.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency in the fine range (GHz) | 2.420 | 1.773 | 3.122 | at most 3.5 |
| Highest frequency in the fine range (GHz) | 6.838 | 4.828 | 9.653 | at least 4.5 |
| Least overlap of adjacent bands (band steps) | 1.69 | 1.53 | 1.56 | at least 0.333 |
| Least fine span, 25 to 75% of supply (%) | 2.51 | 2.36 | 2.50 | |
| Largest band step (%) | 1.32 | 1.23 | 1.52 | |
| Period bow against code (%) | 0.61 | 0.80 | 0.55 | |
| Carry steps into codes 8, 16, 32 and 64 (ps) | 1.98, 1.98, 1.99, 2.04 | 2.64, 2.65, 2.68, 2.75 | 1.61, 1.60, 1.61, 1.67 | |
| Mean step (ps) | 2.04 | 2.73 | 1.66 | |
| Least and greatest carry step over the mean step | 0.97, 1.00 | 0.97, 1.01 | 0.96, 1.00 | |
| Least and greatest local Kvco at the 4 GHz band (MHz/V) | 303, 361 | 331, 386 | 258, 329 | |
| Ratio of greatest to least local Kvco | 1.19 | 1.17 | 1.27 | at most 1.4 (project row `kvco_window`) |
| Band and fine control of 4 GHz (V) | 50, 0.323 | 15, 0.341 | 87, 0.328 | |
| First period after the start (%) | −7.3 | −3.6 | −19.8 | |
| Start settled within 100 ppm (ns) | 0.24 | 0.25 | 0.70 | |
| Ring, taps and output buffer power at 4 GHz (mW) | 1.68 | 1.10 | 2.57 | |
| Runs rerun with tighter tolerances | 0 | 0 | 5 | |
| CPU time (min) | 22.1 | 18.4 | 41.2 | |

The tuning curve at tt is in `doc/plots/ring_tuning_tt.png`. The bow grows with the wire load on the units' sources, which an on unit sees only while its switch conducts, so it weighs more as the edges slow at the high codes (0.39% with no wire load, 0.60% at `cwire` and 0.84% at twice `cwire` at mid-rail at tt, nine codes in one run). This is above the 0.4% that the finder allows for the shape of W(code).

At twice `cwire` the carries stay binary. In a carry run at tt (codes 7, 15, 31 and 63 each stepped to the next code in one run, `vctrl` at mid-rail, six periods a code after 0.2 ns, which can read the step into code 64 a little low), the steps into codes 8, 16, 32 and 64 were 1.98, 1.98, 1.99 and 2.00 ps at `cwire` and 2.25, 2.26, 2.27 and 2.20 ps at twice `cwire`, against 2.03 and 2.32 ps for the step from code 40 to 41.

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

The TDC bench (`benches/tdc.py`) drives the eight phases from kit inverters at 4 GHz and sweeps the reference arrival over a whole ring period, counter carries included, and checks that the count and the phase code agree at every arrival.

| Figure | tt | ss | ff |
|---|---|---|---|
| Arrivals checked | 59 | 59 | 59 |
| Count errors | 0 | 0 | 0 |
| Phase errors | 0 | 0 | 0 |
| Count settled after the reference edge (ps) | 620 | 666 | 586 |
| Phase settled after the reference edge (ps) | 115 | 167 | 93 |
| Power, gated off (uW) | 0.20 | 0.29 | 0.18 |
| Power at 4 GHz, enabled (uW) | 17.3 | 15.1 | 20.8 |

The 59 arrivals are 32 steps of a thirty-second of a cycle, 13 steps of 3 ps across a falling edge of `tdc0`, 13 across the rising edge on which the count wraps, and one right after the enables rise.

The flops are four StrongARM sense amplifiers, each comparing `tdc_k` with `tdc_k+4` and holding the result in a NAND latch, so the code resolves eighths of a ring cycle. The counter is a 7-bit maximal-length shift register clocked by `tdc0`, with period 127, so no carry ripples, and `count0` is the level of `tdc0` at the reference edge. Its flops are static, because the held nodes of TSPC flops leaked away within about 1 ns at ss and 125 °C. The logic decodes the pair as follows.

1. The phase n, in eighths since the last rise of `tdc0`, is phase1 + phase2 + phase3 when phase0 is 1, and 7 − (phase1 + phase2 + phase3) otherwise.
2. The count h is 2·idx + count0, modulo 254, where idx is the step number of count7..count1 in the register's sequence from 0000000.
3. Where h and phase0 differ in parity, h gains 1 when n mod 4 is 0 and loses 1 when n mod 4 is 3. Any other disagreement is a bad snapshot.
4. The position is E = (4h + n mod 4) mod 1016, and the ring cycles between two snapshots are ((E2 − E1) mod 1016) / 8, valid below 127 cycles.

The enables must rise at least two ring cycles before the reference edge whose snapshot is used, and `cnt_en` must stay high through the edge on which the last snapshot is read, because dropping it clears the count.
