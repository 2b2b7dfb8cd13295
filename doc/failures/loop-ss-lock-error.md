# Lock error at ss over the limit in the two-run loop bench

In the clean-clone CI run the transistor run at ss held −4.23 to −5.10 ps from the locked phase over its last 20 cycles, so lock_error read 5.101 ps against 5 (loop bench at ss, schematic). It started at −4.67 ps, where the settling run had ended (settled error 4.88 ps), and the lock check's wake-up of the flops and counter from edge 8 moved it by about −0.55 ps. The handover itself was clean.

The settling run showed the cause. Over its last cycles the filter's charge (C1 on `zero` plus C2 on `vctrl`) fell by 0.16 fC a cycle at an error of −4.86 ps, where the held runs' charge curve (0.11 fC/ps) gives −0.53 fC, so the loop saw about 0.37 fC a cycle more than the held runs at the same error. At tt the same reading gave about 0.17 fC less. Neither the comparator's clock (0.002 to 0.01 fC a comparator cycle with the held `vctrl`) nor the current into the held `zero` (0.05 nA) accounts for it.

The sampler and pump carry part of a cycle's charge over into the next. A held run of the ss deck extended to four cycles read 0.014, 0.421, 0.473 and 0.482 fC at the same error (−48.4 to −48.6 ps), and at tt −1.081, −1.290, −1.309 and −1.312 fC. The former held runs read only the first cycle after the presettle, whose reference phase is not the held run's own, so every point of the charge curve carried the presettle's cycle with it, and the locked phase at ss sat about 4 ps from the loop's own zero (held runs of the ss and tt decks from the CI run's presettle, schematic).

The held runs now run three cycles at their own reference phase and read the charge of the third, which is within 0.01 fC of the fourth.
