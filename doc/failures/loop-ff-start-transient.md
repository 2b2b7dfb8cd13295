# Loop start at ff

The whole-core power-up run (ring held still, supply stepped from 0 V at t = 0) stopped with "timestep too small" on `steer_dn` at ff and −40 °C once the segmented pump replaced the first one. The step drove the pump's control inputs through their 1 kohm sources faster than the solver could follow at the fast corner's gate speed. The supply now ramps over 1 ns in the power-up run, as the model bench's pump deck already does, and the run completes at every corner.

The ring in the core then started about 40% slow at ff and settled with a time constant near 0.8 ns, against 12% and 0.3 ns at tt. The held runs took the core's frequency from every period after the sampling instant, so at ff they read the core 0.85% slow where it ran within 0.05%, and the correction of `vctrl` that followed left it 0.29% fast. The core's frequency is now taken over the last four periods of each held run, and `vctrl` is moved only when the core is more than 500 ppm from the target.
