# Drift-step down charge 7 to 12% above its share of the test charge

With the down sinks copied through a pmos copy of 8 fins into an nmos diode of 8 fins, the down step delivered 1.07 to 1.09 of its share of the test charge at tt, 1.08 to 1.12 at ss and 1.11 to 1.13 at ff (codes 1 to 32), while the up step stayed within 0.98 to 1.06. The copy and the sinks both run at a higher drain voltage than the diodes they follow, and at 20 nm length that adds several percent at each stage. Sinks taken straight from `vbias` without the steering source's stack gave 1.39. The copy is now 11 fins into a diode of 12.
