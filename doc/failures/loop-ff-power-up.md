# Loop power-up at ff

The whole-core power-up run (ring held still, supply stepped from 0 V at t = 0) stopped with "timestep too small" on `steer_dn` at ff and −40 °C once the segmented pump replaced the first one. The step drove the pump's control inputs through their 1 kohm sources faster than the solver could follow at the fast corner's gate speed. The supply now ramps over 1 ns in the power-up run, as the model bench's pump deck already does, and the run completes at every corner.
