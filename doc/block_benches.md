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

TDC_TABLE
