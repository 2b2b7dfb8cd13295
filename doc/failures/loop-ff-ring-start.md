# The loop at ff started 1.75% slow

At ff the transistor loop slipped a cycle every four reference periods and never locked (loop bench, ff, first CI run). The lock point had been read from the ring's first 2.5 ns after power-up, but at −40 °C the ring's period grows from 130 ps to 255.7 ps over its first 3.5 ns, while the floating nodes behind its band switches charge. The band and `vctrl` were therefore chosen for a ring 1.75% faster than the one that ran. The band nets also started at 0 V and charged the band switches' gates through their 1 kohm sources. The band and `vctrl` are now read from the ring with its loads after 3 ns, with the band nets starting at their levels, and every run of the whole core starts the ring from the last point of that run.
