# Loop start at ff

The whole-core power-up run (ring held still, supply stepped from 0 V at t = 0) stopped with "timestep too small" on `steer_dn` at ff and −40 °C once the segmented pump replaced the first one. The step drove the pump's control inputs through their 1 kohm sources faster than the solver could follow at the fast corner's gate speed. The supply now ramps over 1 ns in the power-up run, as the model bench's pump deck already does, and the run completes at every corner.

The ring in the core then started about 40% slow at ff and settled with a time constant near 0.8 ns, against 12% and 0.3 ns at tt. The held runs took the core's frequency from every period after the sampling instant, so at ff they read the core 0.85% slow where it ran within 0.05%, and the correction of `vctrl` that followed left it 0.29% fast. The core's frequency is now taken over the last four periods of each held run.

Taking the last four periods was not enough. A later ff run read the core 655 ppm slow where it ran fast, moved `vctrl` the wrong way, and started the settling run about 0.13% fast, which the loop could not pull in before it slipped a cycle (settled error 89.8 ps, one count error, loop bench at ff). The ring's own run had also drifted 1353 ppm between the halves of its window, so the lock point it gave was biased the same way. The ring's run now settles for 6 ns before its window, and the whole-core runs wait 4.5 ns before the first reference edge, as the first loop bench did.

Leaving `vctrl` alone when the core ran within 500 ppm of the target cost the ss corner its margin: started 138 ppm slow, the loop was still 5.32 ps from the locked phase after 40 cycles, inside the pole-zero doublet (loop bench at ss, clean-clone CI run). `vctrl` is corrected once in every run again.

With the longer settle, the search for the fine control on the ring's own run at ff no longer met 50 ppm in five steps (it ended 135 ppm low, the points wandering by about 100 ppm between runs). The search now keeps its nearest point when that lies within 500 ppm, and the core's correction, which measures the core itself, uses the chord gain over 45 to 55% of supply rather than the local slope between the search's last points, which such wandering can corrupt.
