# Block benches

Each block has a bench of its own, run by a make target at tt, ss and ff. These benches are not rows of the sign-off configuration. Every figure below comes from the schematic, in the run named with its table.

## Sampler and pump

The charge bench drives the sampler with a 4 GHz differential waveform from kit inverters and sweeps its timing against the sampling instant, with `vctrl` held at mid-rail (`benches/sspd.py charge`, gain code 01, fine sweep).

| Figure | tt | ss | ff |
|---|---|---|---|
| Sampled slope S (mV/ps) | 42.4 | 22.1 | 66.3 |
| Charge a cycle per ps of error (fC/ps) | 0.143 | 0.080 | 0.231 |
| Static offset (ps) | −11.7 | −17.8 | −7.3 |
| Pump pulse Tp (ps) | 103.7 | 137.4 | 81.8 |

The transconductance over the four gain codes is 19.3, 32.0, 45.5 and 57.2 uS at tt (coarse sweeps). The pulse bench (`benches/sspd.py pulses`) gives a track window of 80.4 ps and a reference edge of 7.4 ps at tt.

The preset source settles `zero` and `vctrl` within 7 mV of its value in 15 to 51 ns and 21 to 59 ns, but under a 17 uA load it drops 10 to 22 mV, a Thevenin resistance of 0.6 to 1.3 kohm against the plan's 400 ohm (`benches/sspd.py preset`). The preset drives `zero` alone, and `vctrl` follows through R, because pass devices large enough for 400 ohm on both nodes leak more than the pump corrects in lock. This stands in `signoff/pending`.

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
