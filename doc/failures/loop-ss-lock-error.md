# Lock error at ss over the limit in the two-run loop bench

In the clean-clone CI run the transistor run at ss held −4.23 to −5.10 ps from the locked phase over its last 20 cycles, so lock_error read 5.101 ps against 5 (loop bench at ss, schematic). It started at −4.67 ps, where the settling run had ended (settled error 4.88 ps), and the lock check's wake-up of the flops and counter from edge 8 moved it by about −0.55 ps (−0.45 ps at tt). The handover itself is clean: the first cycles stay within 0.1 ps of the settling run's end at tt and ss.

The −4.6 ps is an offset between the loop's equilibrium and the locked phase of the held runs, not a tail of the phase step: the settling run's error moves by only 0.014 ps a cycle over its last ten cycles. In the settling run the quiet current into the filter between pump pulses is −35 nA at ss (+26 nA at tt), while the held runs, with `vctrl` and `zero` held, draw about 57 nA (118 nA at tt) into `vctrl`. The difference, about 0.37 fC a cycle at ss, is 3.3 ps at the pump's 0.11 fC/ps, which is most of the offset. Why the quiet current differs between the held runs and the loop is not found yet. The whole-core bench of the former build, with its locked phase from whole-core held runs over 56% of the period at gain code 1, read 3.45 ps at ss.
