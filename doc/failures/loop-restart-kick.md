# Transistor run started off lock from a stored ring state

The first transistor run started the whole core from the settling run's shared blocks and the core run's ring side with the first reference edge set from the stored ring phase alone. It started 61.9 ps late and was still 51 ps off over its last 20 cycles at tt (DJ 55.6 ps, loop bench, schematic), because a ring restarted from a stored state runs slow over its first periods (284, 261, 254 and 251 ps against 250 at tt). A probe run of the same start now reads the ring's phase 4 ns in, and the first reference edge is set from that.

With the probe the tt run started 0.19 ps off, but fell to −1.45 ps within three cycles, and at ss it went from −4.73 to −6.02 ps, so lock_error read 5.95 ps at ss against 5 (loop bench at ss, schematic). At its first step the restart kicks `vctrl` about 5 mV above its stored level (372.5 against 367.3 mV at tt), which runs the ring about 300 ppm fast until the loop pulls it back. `vctrl` and `zero` are now held at their handed-over levels through switches that open at 3 ns, before the probe's reading and the first reference edge, and a rerun from the tt state held `vctrl` within 0.2 mV of its level until the release.
