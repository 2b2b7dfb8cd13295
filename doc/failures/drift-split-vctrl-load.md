# Drift-step split left vctrl behind zero under the ring's load

The drift-step source split its charge 78 to 2 fins, as C1 to C2, but `vctrl` also carries the ring's tune gates, the preset pass device and the window comparator's input. Block runs of the cell into the loop filter with every `vctrl` load of the core (ring running at band 31 with `vctrl` at 25% of vdd for steps up and at band 32 with 75% for steps down, pump enabled with its pulse low and preset off, sampler holding on the taps, comparator idle) read the load by charge balance over a code-44 step and from a 6 fC charge on `vctrl` alone. The net leakage into `vctrl` at the edge (1 to 63 nA) was taken out by a matching lock current, as the pump does in lock, so `vctrl` starts each step at rest (ring split runs on copies of the cell, schematic):

| Corner | C on `vctrl` over the step, up / down (fF) | Load beyond C2, up / down (fF) | Small-signal C at the edge, up / down (fF) | Share of `vctrl` needed, up / down (%) |
|---|---|---|---|---|
| tt | 301 / 337 | 61 / 97 | 282 / 327 | 3.10 / 3.46 |
| ss | 337 / 361 | 61 / 85 | 319 / 349 | 3.02 / 3.23 |
| ff | 268 / 315 | 64 / 111 | 248 / 313 | 3.24 / 3.79 |

The 78-to-2 split gives `vctrl` 2.53 to 2.57% of the charge, so 0.3 ns after a code-44 step `vctrl` trailed `zero` by 12.4 mV up and 18.7 mV down at tt, 10.1 and 13.7 mV at ss, and 16.4 and 27.1 mV at ff, and R then relaxed it over 4.6 to 10 ns. With the ring's gain over the step (366 to 1014 MHz/V) this costs 19 to 28 ps at the output over the relaxation.

Pairs of 94 to 3 fins (up) and 84 to 3 (down) match C2 plus the load at tt (ring split runs on a copy of the cell, code 44):

| Corner | Lag after the step, up / down (mV), 78:2 | Lag, up / down (mV), 94:3 and 84:3 | Output time, up / down (ps), 94:3 and 84:3 |
|---|---|---|---|
| tt | −12.4 / −18.7 | −0.4 / +0.1 | −3.0 / −2.0 |
| ss | −10.1 / −13.7 | +1.8 / +4.4 | +0.6 / +4.6 |
| ff | −16.4 / −27.1 | −4.3 / −6.7 | −5.0 / −6.5 |

A negative lag means `vctrl` moved less than `zero`. At tt `vctrl` still swings by 1.0 to 1.5 mV in the few ns after the step while the comparator's input filter (82 kΩ into 20 fF) catches up, and the output time at tt also carries a slow drift of the leakage as `vctrl` leaves the edge. At code 60 the lag at tt is −1.4 mV up and +0.6 mV down (swing 2.6 and 1.5 mV, output time −4.5 and −0.5 ps) against −16.9 and −24.2 mV (−25.6 and −34.7 ps) for the 78-to-2 cell, and +1.8 and +6.0 mV at ss and −7.0 and −6.4 mV at ff. One ratio cannot hold 1 mV at every corner, because C1 and C2 follow `cscale` while the gate load does not, and the load at the top edge grows from 85 fF at ss to 111 fF at ff. The share needed therefore spans 3.02 to 3.24% up and 3.23 to 3.79% down, and by interpolation between the two runs the best single ratio would still leave about ±3 mV up and ±6 mV down at ss and ff. The wider split devices raise the charge a code at codes 16 to 64 by 0.3 to 1.5% up and by at most 0.4% down. The drift-step bench then gives 0.975 to 0.994 of the share up and 0.980 to 0.986 down at tt, 1.015 to 1.057 and 0.999 to 1.015 at ss, and 0.974 to 0.993 and 1.026 to 1.034 at ff, against 0.966 to 0.991, 0.977 to 0.984, 1.000 to 1.053, 0.995 to 1.014, 0.965 to 0.990 and 1.024 to 1.031 for the 78-to-2 cell in the same runs (drift step bench on copies of the cell, schematic). That bench has no ring on `vctrl`, so with these pairs its split column reads `vctrl` 8 to 25% above `zero` at codes 16 to 64, where the 78-to-2 cell reads about 2% below.
