# Held runs counted charge from their own start

With the long lead before the first reference edge removed, the held runs of the locked-phase search found a pump charge 2.6 fC too negative at every timing error, which moved the pump's zero by about 20 ps (loop bench, tt). The runs started with `uic`, and the band and gain nets outside the core, `vctrl` and `zero` had no initial value, so they started at 0 V: the held source charged `vctrl` with a 6 A spike in the first 0.1 ns, and the band switches' gates charged through their 1 kohm sources over about a nanosecond while the ring ran 10% fast. Every run now starts these nets at their levels, takes the ring's nodes from the last point of its own run, gives the first reference edge 1.5 ns, and takes the charge of a cycle from 0.25 ns before the sampling instant.
