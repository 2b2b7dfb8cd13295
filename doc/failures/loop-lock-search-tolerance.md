# Lock search stopped early left the ff frequency law without its points

At ff the lock point's secant search on the ring alone takes all five of its steps, because the ring wanders by about 100 ppm between runs and the search aims at 50 ppm, so the lock stage took 464 s of wall time in the CI run against 270 to 330 s at ss and tt. A search that stopped within 200 ppm, on the grounds that the two-run bench takes its fine control from the frequency law fitted through the ring runs at the lock band, left the ff law with three points. Its quadratic then gave 69.8 MHz/V at lock against 286.5, the settling run ended 14.8 ps from the locked phase, and the transistor run held 13.5 ps with 16.1 ps of DJ (loop bench at ff, schematic).

The search is back at 50 ppm, so that the five points near the target average the ring's wander out of the law.
